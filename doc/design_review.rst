Design review
=============

The dinramp column converts each channel with a ramp generator shared by 16
columns, an auto-zeroed continuous-time comparator per column and a
behavioural counter and latches, all built from the matched primitives of
release 0.1. Before design work began, the plan was given to reviewers who had
no part in it and who received only the requirements and the plan. They
worked concrete cases through it at the worst corner (headroom, range,
stability and start-up with real loads) and recomputed its budgets. Only
faults that could be shown with a failing case were reported. The cases of the
first review were checked against single-device ngspice runs of the kit at
tt, ss and ff before the plan was fixed.

Each case names the test or run that shows it, and many of those depend
on blocks that are not built yet. Today the primitive library (mirrors,
pairs, MiM arrays, guard rings and the abutment cell) is signed off, the
sizing code is in place, and the comparator exists at schematic level with
its benches. The ramp generator and the converter that joins it to 17
columns exist at schematic level with their benches, and the calibration
sequencer, counter and latches in behavioural Verilog. The ramp generator
drawn today is the current-driven first cut. The integrating generator of
the fourth review is in the plan and in a study script outside CI (section
Integrator study).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - R1
     - Five trim bits of 2 % span only 1.62:1. The untrimmed slope spreads
       from 0.61 to 1.60 of typical in simulation and from about 0.51 to
       1.80 on silicon, so at ss a 1.05 V input is reached after the 25 us
       frame or not at all.
     - high
     - Seven binary trim legs span 0.5 to 2.0 of the nominal slope and are
       set by a two-frame calibration at power-up (the plan, section
       Calibration at power-up). S2 and S3 below show limits of this fix.
     - ``test_first_plan_trim_cannot_cover_the_spread`` and
       ``test_fixed_trim_covers_both_spreads`` in ``tests/test_sizing.py``.
       The ramp generator's trim table (``tests/cases/ramp/trim_table.csv``,
       made by ``tests/cases/ramp/make_trim_table.py``) gives the slope at the
       lowest, middle and top codes and every fine code around the middle at
       tt, ss and ff from -40 C to 85 C. ``benches/ramp_crossings.sh`` finds
       the trim needed at the nominal code between 0.62 and 1.85 over nine
       crossings, inside 0.5 to 2.0. The conversion bench calibrates the trim
       from one ramp at every corner, to coarse 51, 123 and 13 at tt, ss and
       ff (V4).
   * - R2
     - The preamp noise was computed from the whole tail current, although
       the expression takes the current of one input device, and the load
       and auto-zero loop noise were left out. At ff the total comes to
       358 uV to 421 uV against the 342 uV limit.
     - high
     - I_D is the current of one device, kappa comes from gm/I_D, and load
       and loop noise are added. With Cs of 800 fF, k of 0.5 and degenerated
       loads the budget totals 258 uV (the plan, section Noise budget).
     - ``test_first_plan_tail_current_as_id_fails`` and
       ``test_expression_with_one_device_current_matches_the_pair_derivation``
       in ``tests/test_sizing.py``; the budget is in ``doc/sizing.md``
       (301 uV at ff). ``benches/noise.sp`` on the comparator's schematic
       reads 0.209, 0.139 and 0.287 LSB at tt, ss and ff after the redesign
       of N4, and ``test_input_noise_against_the_sizing_hand_value`` holds
       the tt figure against the sizing's 0.276 LSB.
   * - R3
     - The frame added up to 23.00 us instead of 23.98 us, which left about
       2 us of slack at ss. Quartering the comparator tail adds only 0.24 us
       to 0.42 us of delay, so the planted tail fault would still meet the
       conversion-time row.
     - high
     - The sizing code recomputes the timing and picks the lowest f_clk that
       converts full scale within 25 us at ss. The sizing report puts the
       slack at ss beside the delay the fault adds, and a fault that is not
       caught goes on the pending list with its analysis (the plan, section
       Timing).
     - ``test_first_plan_frame_sum_fails``,
       ``test_first_plan_slack_hides_the_tail_fault`` and
       ``test_fault_is_caught_at_ss`` in ``tests/test_sizing.py``. By hand the
       quartered tail adds 267 ns against 100 ns of slack at ss. The
       fault ``comparator_tail_quartered`` in ``signoff/adc_column.toml``
       waits for the comparator's layout, because conversion_time is held
       on the schematic. On the schematic the quartered tail makes the
       comparator decide 4.4 us early, not late, which
       ``comparator_tail_quartered_node_range`` catches through the gate's
       node range.
   * - R4
     - The offset bench re-trimmed the mismatched ramp in every sample, so
       the trim residual (about 3 LSB sigma at mid-scale) was counted as
       column offset against the 1.0 LSB limit.
     - high
     - Offset is taken as the decision level, V(RAMP) at the output edge
       minus VIN, less the typical delay times the slope. The trim residual
       is common to a chip and stays out of the figure (the plan, section
       Offset budget).
     - ``benches/offset.sp`` in ``signoff/adc_column.toml``: 0.37 LSB sigma
       over 40 samples at tt on the schematic of the redesigned comparator
       (0.25 LSB before N4's redesign). ``tests/test_offset_bench.py`` reads
       a 1.0 mV series source as 1.0 LSB more and 1 fC on the gate by hand.
   * - R5
     - When 15 quiet columns decide together, they kick the shared ramp by
       about 1 LSB through the pair's Cgd, and the swept column shows a DNL
       near +1 LSB. Grounded capacitors in the bench hide this. The first
       port table also released RESET before the bottom plates moved onto
       the ramp, which lifts the ramp start to about 0.31 V.
     - high
     - The linearity bench loads the ramp with 16 extracted columns, 15 of
       which decide together. Kickback is budgeted at 0.02 LSB per column,
       and RESET is held through the hand-over (the plan, sections Timing
       and Comparator).
     - ``test_kickback_without_a_cascode_fails_and_with_one_passes`` in
       ``tests/test_sizing.py``. ``benches/kickback.sp`` on the comparator's
       schematic reads 0.0021, 0.0018 and 0.0023 LSB a column at tt, ss and
       ff after the redesign of N5. ``test_phase_order`` in
       ``tests/test_rtl.py`` holds RESET high through the hand-over: AZ
       falls after 144 clocks (2.9 us), SAMPLE one clock later, and RESET
       one clock after that. The linearity bench loads the ramp with 16
       columns and the reference column on the schematic, not yet
       extracted, 15 of which decide together near mid-scale (V2).
   * - R6
     - At ss, -40 C and 1.62 V a stage 1 made of an nfet pair, pfet diode
       loads and a tail needs 1.66 V to 1.85 V, because pfet_01v8 needs
       1.0 V to 1.1 V of source-gate voltage there (1.09 V at W/L 4/1 and
       0.2 uA in a single-device run). A self-biased pfet cascode mirror
       needs 2.56 V, so mirror_p_copy_error fails at ss.
     - high
     - Every stack is checked at ss in the sizing code, and the comparator
       gates follow a node-range rule. Stage 1 starts from a pfet pair with
       degenerated nfet loads. Each pfet cascode takes a separate
       low-voltage bias (the plan, sections Headroom and node range and
       Ramp generator).
     - The mirror bench at ss takes the cascode bias from the bench through
       the separate VCAS port of the mirror. ``test_first_plan_stacks_do_not_fit_at_ss``
       and ``test_fixed_stacks_fit_at_ss`` in ``tests/test_sizing.py`` (the
       pfet 4/1 load reads 1.089 V of source-gate voltage at ss in the kit
       fixtures). The redesigned comparator breaks the stage-1 and stage-2
       stacks by the single-device estimate at ss while its frame bench holds
       every row there (N6).
   * - R7
     - The counter started at the ramp pedestal and ignored t_d. At
       t_d = 0.3 us inputs above about 1.035 V clip and codes 0 to 14 are
       never produced. The linearity bench cannot show this.
     - high
     - The power-up calibration sets a counter start offset that absorbs
       the pedestal and t_d (the plan, section Calibration at power-up).
     - ``test_first_plan_counter_clips_and_misses_low_codes`` and
       ``test_calibrated_offset_reads_the_end_codes_within_one`` in
       ``tests/test_sizing.py``. In ``tests/test_rtl.py``,
       ``test_units[counter_offset]`` checks that the counter starts at the
       offset, and ``test_frozen_trim`` checks the latched codes against
       the ramp model's decision times with the comparator's measured t_d
       (181 ns to 236 ns). The conversion bench latches 52.4 mV and 1.0476 V
       at every corner (rows code_low and code_high, V4).
   * - R8
     - IBN came untrimmed from the reference, so the comparator draws
       1.93 uA to 2.16 uA at ff against the 2.0 uA limit. At ss a
       full-scale step between frames is still about 4 LSB from its final
       value when auto-zero ends.
     - medium
     - IBN is a copy of the trimmed ramp current. Auto-zero is sized to
       settle a full-scale step at ss, which gives 2.0 us (the plan,
       sections Current budget and Timing).
     - ``test_untrimmed_bias_leaves_the_step_unsettled_at_ss`` in
       ``tests/test_sizing.py``; the case of the untrimmed current at ff
       stays in as a listed miss (1.75 uA with the kit's spread). Auto-zero
       comes out at 2.9 us, set at ff (``doc/sizing.md``). The row
       comparator_current on the comparator's schematic reads 1.16 uA to
       1.29 uA over the corners (``benches/frame.sp``). The two-frame step of
       the conversion bench reads 1.9, 4.7 and 0.9 LSB at tt, ss and ff
       against 0.1 LSB (row step_settle, V3).
   * - R9
     - Grouping gate area by gate net puts the input and output devices of
       a mirror in one group, so a correct mirror fails on row pitch and a
       wrong one passes. A MiM array has no gates to group.
     - medium
     - Each transistor is identified by its drain net and grouped with its
       matched set. MiM units are grouped by top-plate net (the plan,
       section Primitive library).
     - Unit tests of the geometry check (``tests/test_geometry.py``), with
       devices identified by their source and drain nets, a shifted device
       in both orders, a three-output mirror with a hand-calculated centroid
       and a missing layer. Grouping by top-plate net will be tested with
       the unit-capacitor array, which is not built yet.
   * - R10
     - With an nfet pair auto-zeroed near VDD less one pfet source-gate
       voltage, the gate rises about 0.66 V above that level after the
       decision and passes VDD at ff. This case turned up while the other
       cases were checked against the kit.
     - medium
     - The node-range rule holds at every corner over the whole frame (the
       plan, section Headroom and node range).
     - ``test_fixed_gate_stays_in_range_everywhere`` in
       ``tests/test_sizing.py``; the first plan's gate reaches 2.111 V at ff,
       above VDD but inside VDD + 0.2 V, and stays in as a listed miss. The
       rows gate_low_margin and gate_high_margin hold every floating gate
       (g1, g2, ga, gb, vl) over a full-scale frame on the schematic, and
       ceiling_gate_low_margin and ceiling_gate_high_margin hold them at the
       top trim code with the ramp at its ceiling (``benches/ceiling.sp``,
       least 0.19 V at ff).
   * - R11
     - The benches of the first plan came to about 400 full-frame
       transients, because every run searched for the trim.
     - medium
     - Calibration is modelled by one short ramp, a computed code and one
       check run, and offset samples use a short frame. S2 below shows a
       failure that this model hides.
     - ``test_ci_estimate_against_hand_count`` in ``tests/test_sizing.py``
       (43.2 frame equivalents leave 97 s per extracted frame on two cores),
       and the measured CI time in each closing note.

Second review
-------------

A second review of the fixed plan found the four cases below by reading
alone. The figures in each case were recomputed from the numbers in the
plan and agree. The calibration sequencer runs in Icarus against a ramp model
fitted to the ramp generator's trim table (``tests/test_rtl.py``). The
conversion bench is not built yet. Each
rule will go into the description of the part it concerns, and each case is
listed in ``signoff/pending`` under the adc_column rows until a run shows
that the rule is met.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Rule for the ramp generator, calibration and conversion bench
     - Status
   * - S1
     - The slope is trimmed only at power-up, but a beta-multiplier near
       weak inversion gives a current that follows T/R, about +0.33 % per K
       before the resistor adds its own drift. Calibrated at 27 C and
       implanted at 37 C, a 1.05 V input reads about 991 instead of 1023.
       Calibrated at 85 C and cooled to 27 C, the slope falls to 0.84 and
       the conversion takes 27.7 us plus t_d, so no decision falls inside
       the frame. Every bench trims afresh at its own temperature and
       passes.
     - high
     - The reference must be temperature-compensated or the calibration
       repeated during operation, with a stated drift allowance between
       calibrations. The conversion bench adds a run with the trim frozen
       from another temperature.
     - ``test_temperature_step`` in ``tests/test_rtl.py`` (85 C to 27 C and
       back at tt, the span back within one count of 1024 inside its bound
       both ways) and ``test_frozen_trim`` (a trim frozen at 85 C and read
       at 27 C clips every top code at 1023, and one frozen at 27 C and read
       at 85 C reads the codes that the model gives).
       ``test_cold_step_steps_up_while_vrefh_runs_out`` holds the loop's
       direction at ss while VREFH does not decide. The conversion bench's
       frozen-trim run is not built yet.
   * - S2
     - On a slow die at 0.61 of nominal slope and mid trim (code 64, a gain
       of 1.26) the ramp rises at 37 mV/us and ends at 0.86 V after the
       22.96 us left in a 25 us frame. The 1.05 V calibration frame never
       trips, so there is no second count and no trim. The crossing would
       also need about 1400 counts, beyond a 10-bit counter. The benches
       replace the sequence with a short ramp and a computed code, so they
       pass at ss.
     - high
     - Calibration frames are made longer, with an 11-bit count, so that
       they reach 1.05 V at half the nominal slope. Both frames are repeated
       after trimming to set the start offset, and the real sequencer is run
       once at ss.
     - ``test_slow_die_calibrates`` in ``tests/test_rtl.py``: power-up from
       the top code and tracking at ss, with dies at 0.61 and 0.51 of the
       nominal slope at -40 C. Two dies below the trim's 0.5 of nominal stay
       in as listed misses. The d_cosim run of the real sequencer against
       the extracted ramp generator at ss is not run yet.
   * - S3
     - Seven binary legs over 0.5 to 2.0 step by 1.18 % of nominal. A die
       at 1.60 needs a setting of 0.625, where half a step is 0.94 % of the
       slope rather than 0.6 %. A slope 0.94 % slow needs about 1033 counts
       for a 1.05 V input, and a 10-bit counter wraps to about 9. A fast
       slope never reaches the top 10 codes. Even ±0.6 % is 6 counts. INL
       and DNL use an endpoint fit on ramp levels and no row limits the
       latched full-scale code, so no bench sees this.
     - high
     - Fine trim legs are added until the worst half-step is under 0.05 %.
       The counter saturates instead of wrapping. The conversion bench fails
       on a wrong latched code at 0.05 V or 1.05 V.
     - ``test_units[counter_saturation]`` in ``tests/test_rtl.py`` (1022,
       1023, then 1023 one clock past and after 2100 clocks), and no fold
       in ``test_temperature_step`` and ``test_frozen_trim``. The conversion
       bench latches 1.0476 V as 1022 or 1023 at every corner, with no fold
       (V4).
   * - S4
     - Start-up of the beta-multiplier is checked only with VDD rising in
       10 us. With 1 pF on the mirror gate line that edge injects about
       160 nA, comparable with the reference current, and can start the loop
       when the start-up branch is too weak or works only on an edge. An
       implant supply that charges a reservoir capacitor may take 10 ms and
       inject 0.16 nA. The reference can then stay at zero current, with no
       ramp and no IBN for any column on the chip. Every row still passes,
       because each bench starts from a working bias point.
     - high
     - Start-up is checked at every corner with a 10 ms supply rise and
       from a forced zero-current state at steady VDD. The start-up branch
       must work at DC.
     - ``benches/ramp_startup.sp`` in ``signoff/adc_column.toml`` on the ramp
       generator's schematic: after a 10 ms rise the reference is within
       1 % when VDD settles at tt, ss and ff, and from a forced zero-current
       state it settles in 45.9 us, 63.3 us and 33.3 us against 100 us
       (``signoff sim`` of the start-up bench at each corner, reltol 1e-4).
       At the default reltol of 1e-3 the forced run at ff drifted 2 % and
       read the whole 200 us window; the deck now sets 1e-4, where the
       default and KLU solvers agree. The
       injection leaks 5, 0.01 and 142 ppm of the reference in operation.
       A copy of the netlist without the injection devices never settled in
       the forced run at tt. ``tests/test_ramp_startup_power.py`` runs the
       bench on a stand-in without them, and the bench then fails the run.

Third review: calibration worked through
----------------------------------------

One reader worked the changed calibration through with the plan's own
numbers and found four more cases by hand. T1 and T2 are covered by the
behavioural sequencer tests in ``tests/test_rtl.py`` and T3 by the
conversion bench. T4 waits for the d_cosim run of the sequencer, and stays
listed in ``signoff/pending`` under the adc_column rows. T5 came from that
d_cosim run at ss, outside CI, and is covered by a behavioural test.
T6 came from a later d_cosim run with the T5 rule, and is covered the same
way.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - T1
     - A 10-bit counter that stops at 1023 cannot read the target span of
       1024. On a die at 0.61 the second power-up pair reads 957 and sets a
       slope that needs 25.37 us for full scale. Counted from the start
       offset, the span never exceeds 1023, so tracking slows the ramp until
       inputs above 0.55 V clip.
     - high
     - The reference column has its own 11-bit count from RESET falling,
       and a missing VREFH decision reads as the frame-end count.
     - ``test_units[reference_frame_end]``,
       ``test_units[reference_saturation]``, ``test_slow_die_calibrates``
       (0.61 and 0.51 of nominal), ``test_temperature_step`` and
       ``test_sequencer[track_undecided]`` in ``tests/test_rtl.py``. With
       the sized 2.9 us auto-zero the frame-end count is 1093, only about
       1022 above a slow ramp's VREFL count at ss, so the sequencer steps the
       trim up in any window with an undecided VREFH frame.
       ``test_cold_step_steps_up_while_vrefh_runs_out`` read 38 steps down
       without that rule and 38 up with it.
   * - T2
     - With a dead zone of exactly one count, a true offset of 66.5 counts
       toggles every column's start offset about 625 times a second, which
       adds up to 0.5 LSB rms inside the LFP band.
     - medium
     - The offset moves only when the averaged error exceeds 0.75 count.
     - ``test_offset_half_count`` in ``tests/test_rtl.py`` (the VREFL count
       on a half count for 200 windows) and
       ``test_sequencer[track_offset_limit]`` (12 and 13 counts summed over
       16 pairs). A one-count dead zone is not run for comparison.
   * - T3
     - The latched codes at 0.05 V and 1.05 V clip at 0 and 1023, so a trim
       2 % fast with a start 2 clocks late passes both, while 0.55 V reads
       520. The endpoint-fit INL removes the error.
     - medium
     - Latched codes at 52.4 mV (2) and 1.0476 V (1021), each within one
       code.
     - Rows code_low and code_high on the conversion bench at every
       corner. 52.4 mV reads 0 at ss and 1.0476 V reads 1023 at tt and ss,
       each one code past the row (V4).
   * - T4
     - The d_cosim run of the real sequencer loads RAMP with one column, so
       the slope is 3.7 times nominal and the trim needed at ss is below
       the range. The run fails because of the bench.
     - medium
     - That run loads RAMP with the other 16 columns' extracted input
       networks.
     - ``benches/sequencer_run.py`` at ss, outside CI, loads RAMP with the
       16 columns and the reference column of the converter's schematic.
       The first power-up pair at the top code reads a span of 769, and
       the trim falls to (86, 2), inside the range. The second pair then
       lowered the trim the wrong way (T5). With the T5 rule a 14-frame run
       ends power-up at (127, 0), and the first pair is seen to run before
       the bias settles (T6). The Icarus shim reported 21 time reversals,
       so the run is not yet clean (doc/rtl.md).
   * - T5
     - In the d_cosim run of ``benches/sequencer_run.py`` at ss the first
       power-up pair read VREFL 37 and VREFH 806 and set (86, 2). In the
       second pair VREFL read 97 and VREFH did not decide, so the frame-end
       count of 1093 gave a span of 996 and the ratio step lowered the code
       to (82, 23), a slower ramp for one that had not reached VREFH.
       Tracking needs at least 147 fine steps to climb back, at one step
       per 16-pair window (0.8 ms), so the top codes clip for at least
       0.12 s.
     - medium
     - A power-up pair with VREFH undecided raises the code by 1/16 and is
       repeated without counting, so power-up ends after two decided pairs.
       At the top code such a pair counts and the code stays there.
     - ``test_sequencer[powerup_undecided]`` in ``tests/test_rtl.py``, fed
       with the run's counts. It read (82, 23) with calibrated set before
       the fix, and (94, 2) with calibrated low after it, until a decided
       pair ends power-up. The d_cosim run with the fix (14 frames at ss)
       raises the code through five undecided pairs to the top and ends
       power-up at (127, 0) (doc/rtl.md).
   * - T6
     - In a later d_cosim run of ``benches/sequencer_run.py`` at ss, with
       the T5 rule, the first power-up pair started as rst_n rose, with the
       trim at the top code (127, 63). It read VREFL 37 and VREFH 806 (span
       769), while the same code read 44 and 1059 (span 1015) twelve frames
       later. The reference loop, the cascode bias and the columns' bias
       from IBN had not settled. The start-up rows allow the reference
       100 us, and the cascode bias settles over hundreds of microseconds.
       The first ratio step set (86, 2), far too slow, and power-up took
       five more pairs of the T5 rule to climb back.
     - medium
     - After reset the sequencer runs SETTLE_FRAMES whole frames (12, so
       300 us) at the top code with the usual phases and uses none of
       their counts. The first pair then starts on a VREFL frame. The
       choice is stated in doc/rtl.md.
     - ``test_first_pair_waits_for_the_bias`` in ``tests/test_rtl.py``
       feeds the run's early counts to frames that start before 300 us and
       the settled counts after. It read the first pair at 0 us and
       (86, 2) before the fix, and at 300.0 us and (127, 0) after it. The
       wait shifts the ramp model's noise draws, and
       ``test_offset_half_count`` now reads 5 offset moves against 4, a
       listed miss. The d_cosim run with the wait (20 frames at ss, doc/rtl.md)
       reads the settled span from the first counted pair.
   * - T7
     - In the d_cosim run at ss with the wait, VREFL read 62 at (127, 63)
       in settled frames but 42 in the first pair after the code stepped
       up from (124, 0), so the ramp's bias moves for more than a frame
       after a trim step and that pair's span (986) sets (122, 7). At ss
       a span of 1024 also puts VREFH at about 1090 counts, 3 inside the
       frame-end count of 1093, so small errors leave VREFH undecided.
     - medium
     - Not mended. A power-up pair could skip the frames right after a
       trim step, and the frame budget is V1's.
     - ``benches/sequencer_run.py`` at ss, outside CI. No RTL test yet.

Review of the release 0.1 cells
-------------------------------

A review of the landed mirrors and rings drew sizes that the three listed
sizes do not cover and tried to assemble blocks from the cells. Each case was
repaired at its cause and is kept as a test or a sign-off item.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A mirror at nfet_01v8 W 5.065, L 2.5, 3 fingers failed DRC, LVS
       and the geometry check, because Magic saved the generated device
       without a magscale line and the footprint reader took it at half
       size. A ptap ring cell at W 0.425, L 1 failed the same way.
     - high
     - Footprints are read at each file's own scale. W 5.065 and 0.425 are
       now refused (C2), and the nearest drawable sizes W 5.07 and 0.43,
       whose devices Magic also saves without a magscale line, are built.
     - ``regress_mirror_scale`` and ``regress_ring_scale`` in
       ``tests/cases/regression_cells.toml``, through the geometry check in
       ``tests/test_layout.py`` and through drc, lvs and pex in
       ``signoff run signoff/primitives.toml``; a .mag read with and
       without the scale line in ``tests/test_layout.py``
   * - C2
     - Every W or L of an odd number of 5 nm steps is drawn 5 nm large by
       the generator. A pfet ring cell at W 1, L 0.155 read L 0.16 in LVS,
       and a mirror at W 0.425, L 0.155 read W 0.86 against 0.85.
     - high
     - Such sizes are refused before Magic runs, with the cell's name and
       the nearest drawable sizes.
     - Refusal cases in ``tests/test_primitives.py``; ``regress_ring_short``
       and ``regress_mirror_narrow`` (L 0.16, W 0.43) built, with every gate
       measured against the schematic's W and L in ``tests/test_layout.py``
       and signed off
   * - C3
     - With the deep n-well left out, every check still passed and the
       extracted VPW was the substrate.
     - high
     - The ring_dnw cells gain a substrate ring outside the deep n-well and
       a SUB port, so LVS tells VPW from the substrate. The geometry check
       requires a deep n-well under a ptap ring that sits inside an ntap
       ring, and n-well over its edge.
     - Fault ``deep_nwell_removed`` (fails lvs) in
       ``signoff/primitives.toml``; deep n-well cases in
       ``tests/test_geometry.py``
   * - C4
     - The off-grid, unknown-device and odd-count refusals did not name the
       cell, and the README did not list the odd-count refusal.
     - low
     - Every refusal names the cell; the README lists every refused input.
     - Message cases in ``tests/test_primitives.py``
   * - C5
     - The mirror bench ran at 1 uA with the output at mid-supply, but the
       column runs its mirrors at 0.2 uA to 0.8 uA with outputs that move
       over the ramp's range.
     - medium
     - The bench runs at 0.4 uA with the nfet output swept from 0.3 V to
       1.15 V and the pfet output from 0 V to 1.15 V, and takes the worst
       point. The pfet mismatch is a stretch row of our own, and the nfet
       mismatch is compared with a Pelgrom hand value.
     - Mirror bench in ``signoff run signoff/primitives.toml``;
       ``tests/test_mirror_bench.py``
   * - C6
     - The notes described A B B A at 1:1 where B A A B was drawn, and
       B A B at 1:2 where B A B B A B was drawn.
     - low
     - The notes describe the point-symmetric array as drawn, and each
       results table names the commit of its run.
     - ``doc/primitives.md``
   * - C7
     - The mirror had one output and a whole ratio of at least 1, so the
       comparator's three bias currents and the ramp's 13 trim legs would
       each need a cell of their own with its own reference and ring,
       matched neither with each other nor with one reference.
     - high
     - The mirror takes a reference and a list of outputs in units, all in
       one point-symmetric array.
     - ``mirror_multi_*`` cells signed off; arrangement cases in
       ``tests/test_primitives.py``; the multi-output bench
   * - C8
     - No cell could be placed by abutment. The origin was not the box
       corner, the n and p cells of one size differed in height, the pfet
       n-well reached 0.2 um past its ring, and the ports were met3
       squares inside the ring.
     - high
     - Every cell has its origin at the lower-left of an abutment box on
       the unithd site, n and p cells of one size share the box, every
       layer keeps half of the kit's spacing inside it, and every port
       reaches the top edge on met2 or met3.
     - Box, port and well tests in ``tests/test_layout.py``; ``abutment_m``
       through drc, lvs and pex

   * - C9
     - A random-size review (seed 20261222, 36 records) found every mirror
       and ring with two or more fingers below L 0.26 um drawn with its
       ports shorted. The generator then puts gate contacts on alternate
       sides, and the bottom ones landed on the source and drain drops.
       DRC passed, and the geometry check, LVS and extraction failed.
     - high
     - Such a unit is drawn as one-finger devices side by side, which keeps
       W, L and the array's symmetry.
     - ``regress_ring_interleaved``, ``regress_mirror_interleaved`` and the
       failing random record ``regress_mirror_random`` in
       ``tests/cases/regression_cells.toml``, through the geometry check,
       the drawn-size test and sign-off

Findings of the sizing code
---------------------------

Working the plan through ``dinramp/sizing/`` with the kit's operating
points changed several of its numbers (auto-zero 2.9 us, f_clk 49.6 MHz,
noise 301 uV at ff after the comparator's redesign). ``doc/sizing.md``
states each change with its reason. N1 and N2 came from the sizing and the
comparator's first simulations, N3 to N8 from the comparator's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - Stage 1's auto-zero level is set by nothing, because both the tail
       and the loads are current sources. Where the loads win, the gate
       falls below -0.22 V at ss, outside the node range. A first cut of the
       comparator showed the same after auto-zero: with the gates released
       the drains' common mode drifted 0.7 V within the frame.
     - high
     - The loads sink 0.35 uA each against the 0.8 uA tail, so in auto-zero
       the tail wins and sets the level. After auto-zero the load gates are
       coupled to both drains through MiM caps, a switched-capacitor
       common-mode loop (``doc/comparator.md``).
     - ``test_loads_above_the_tail_put_the_gate_out_of_range`` in
       ``tests/test_sizing.py``; the rows gate_low_margin and
       gate_high_margin of ``signoff/adc_column.toml`` on the schematic. The
       redesign of N4 keeps the same principle with a common-mode sink of
       0.7 uA under resistor loads.
   * - N2
     - The sizing took the decision delay as one stage-1 time constant
       (89 ns at ss). The comparator's schematic decides 234 ns after the
       crossing at ss, so at the sized 49.2 MHz full scale takes 25.09 us.
     - high
     - The sizing takes the delay that ``benches/frame.sp`` measures where
       it is longer than its estimate, keeps 100 ns for the extracted
       netlist, and gives 49.6 MHz. The redesign of N4 needed 49.7 MHz until the
       wider input switches of N8 shortened the delay at ss again.
     - ``test_measured_delay_stands_where_it_is_longer`` and
       ``test_frame_bench_runs_at_the_sized_clock_and_auto_zero`` in
       ``tests/test_sizing.py``; conversion_time on the schematic (24.92 us
       at ss, back at 49.6 MHz after N8)

   * - N3
     - The crossing study of the comparator's frame bench finds sf at
       1.62 V, -40 C with high passives deciding 410 ns after the
       crossing, so full scale takes 25.07 us. The clock is sized on the
       signed-off corners' delays (234 ns at ss).
     - medium
     - Not mended yet. A 2 MOhm gain limit in place of 3 MOhm brings it to
       25.01 us but makes ff decide 85 ns early, and a shorter nfet stage 2
       and output stage save only 14 ns. Rev B (N4) still misses there:
       444 ns and 25.07 us at 49.7 MHz, against 292 ns at ss. Listed in
       ``signoff/pending``.
     - ``benches/comparator_crossings.sh``, outside CI

   * - N4
     - The comparator's schematic read 0.455 LSB rms of input noise at tt
       and 0.625 LSB at ff against the 0.35 LSB limit (``benches/noise.sp``),
       1.6 times the sizing's value. The nfet loads carried about two thirds
       of the conversion noise, and the noise that auto-zero stored on the
       common-mode node and on the stage-2 gate reached the output, because
       stage 2 read DP alone.
     - high
     - Mended by a redesign. Stage 1 has res_xhigh_po loads (0.96 MOhm) to a
       common node with a 0.7 uA common-mode sink, so the sink's noise is
       common mode, and stage 2 is a differential nfet pair with a pfet
       mirror load that rejects it. Attempts on the way: 0.2 V of
       degeneration under the old loads (0.554 LSB at tt); the loads' gates
       on the midpoint of the gain resistor (0.454 LSB at tt); resistor
       loads to VSS with the differential stage 2 (fails at ss, where the
       resistor drop leaves the tail no room); a 0.5 MOhm load to the
       common sink (0.445 LSB at ff, stage-1 gain too low). The 16 um C2 and
       a stage-2 pair of W 2 um, L 1 um trade noise against delay.
     - ``benches/noise.sp`` in ``signoff/adc_column.toml``: 0.209, 0.139 and
       0.287 LSB at tt, ss and ff. ``tests/test_noise_bench.py`` holds the
       tt figure against the sizing and the charge weights of g1, ga and gb
       against frames with a known charge

   * - N5
     - One deciding column moved the current-driven ramp by 0.071 LSB at tt
       and 0.077 LSB at ff against the 0.02 LSB budget, a common-mode kick of
       the tail node and both drains at the decision.
     - high
     - Mended by the redesign of N4. Stage 1 no longer swings between its
       rails at the decision, because its differential gain is set by the
       resistor loads and its common mode by the sink.
     - ``benches/kickback.sp``: 0.0021, 0.0018 and 0.0023 LSB a column at
       tt, ss and ff. At tt two columns read 0.0035 LSB, 1.66 times one
       column, a listed miss in ``tests/test_psrr_kickback_delay.py``. A
       kick of about 2 uV is near the resolution of the bench's straight
       trend. With the trend window moved to 600 ns to 400 ns, 300 ns to
       200 ns and 800 ns to 200 ns before the edge, outside CI, one column
       read 0.0021 LSB each time and two columns 0.0027 to 0.0036 LSB. A
       known charge of 1 and 2 LSB still reads 1.00 and 1.99 LSB

   * - N6
     - By the sizing's single-device points at ss (1.62 V, -40 C) the
       stage-1 stack with the drawn 0.96 MOhm loads needs 1.852 V and the
       stage-2 stack 1.826 V. The largest load that keeps the sink
       saturated by that estimate is 0.418 MOhm.
     - medium
     - Not mended. The frame bench at ss holds every row, but both tails
       leave saturation in auto-zero there. The stage-1 tail does so by
       design, so the pair runs at the sink's current, and the sink stays
       10 mV above its saturation voltage. The stage-2 tail node reads
       15.5 mV at the end of auto-zero against 243 mV at tt, so stage 2 is
       not fitted at ss either (F3). A load at the bound costs the noise
       row at ff (N4). Listed in ``signoff/pending`` and as listed misses
       in ``dinramp/sizing/notes.py``.
     - ``test_fixed_stacks_fit_at_ss``, ``test_drawn_load_lies_inside_its_bound``
       and ``test_no_limit_is_broken`` in ``tests/test_sizing.py`` (strict
       xfail); ``benches/frame.sp`` at ss. The stage-2 tail node and the
       sink's node were read at 2.89 us in a copy of the frame bench,
       outside CI, and no row holds them yet (F3)

   * - N7
     - A first cut of the redesign auto-zeroed stage 2 through pfet
       switches. At ss the stage-2 gates sit near 0.5 V, where pfet_01v8 at
       -40 C does not conduct, so ga stayed 0.16 V off d3 at the end of
       auto-zero while every row still held.
     - high
     - The stage-2 switches are nfets (W 0.42 um, L 0.5 um) on AZ, which
       conduct at every corner's stage-2 level (0.52 V at ss to 1.14 V at
       ff).
     - Found by reading the ss frame's node voltages at the end of
       auto-zero. No bench row measures the auto-zero residue of ga and gb
       yet.

   * - N8
     - The comparator's input and ramp switches (W 0.42 um transmission
       gates) have a dead zone at ss, 1.62 V and -40 C, where neither device
       conducts: 0.3 uS near 0.8 V against 340 uS near 0.1 V. A mid-scale
       input would not settle on Cs within auto-zero, and Cs would lag the
       ramp. The comparator's benches did not see it, because they decide
       at 1.05 V at ss. It was found with the ramp generator under 17
       columns, whose ramp sped up by half between 0.66 V and 0.85 V
       (81 LSB of INL).
     - high
     - The switches are an nfet of W 0.84 um with a pfet_01v8_lvt of
       W 1.68 um, L 0.35 um, which conduct at least 32 uS over the range at
       ss. Every comparator row was run again on this schematic.
     - ``benches/ramp_linearity.sp`` at ss (4.3 LSB after the change, P2);
       a transmission-gate sweep at ss outside CI. No comparator bench
       converts a mid-scale input at ss yet
   * - N9
     - The transient check of the noise row reads the decision spread about
       19 % above the .noise figure at tt: 1.19 with a spread of 0.06 in a
       200-decision run at the test's seed, and 1.194 in the 150-decision
       run that the unit test made before, against its window of 1.2. That
       window could not catch a .noise figure a factor of 2 too high in
       power. A 100-decision run with a 40 mV approach instead of 15 mV read
       1.10, so the approach may be too short for the comparator to settle
       onto the ramp (about one sigma of evidence).
     - low
     - Not mended. The unit test runs 26 decisions after 2 warm-up climbs
       and holds the ratio within a factor of 1.3 either way, which a factor
       of 2 in power (0.71 or 1.41) leaves.
     - ``test_transient_noise_sized_from_the_noise_analysis_agrees`` in
       ``tests/test_noise_bench.py``; the 200-decision run outside CI

Findings of the ramp generator
------------------------------

The ramp generator's benches on its schematic found the following cases.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Across the coarse 63 to 64 carry the fine range overlaps the next
       coarse code by 24.8 fine steps without mismatch, but the coarse legs'
       mismatch (a sigma of 15.6 fine steps, 0.37 of a coarse step, at the
       carry, for units of about 5 nA in weak inversion) leaves 2 of 40
       samples without overlap, the least at -15.2 fine steps. Tracking
       would then step backwards across that carry. The first count, 5 of
       40 with the least at -7.8, came from a bench that ramped each code
       after a new parse; the bench now reads the four currents of one
       parse at a held ramp.
     - high
     - Not mended. The overlap is 1.6 sigma; a fine range wide enough for
       three sigma (about 2.1 coarse steps) breaks the half-step rule at the
       bottom of the trim range, and halving the sigma takes coarse units of
       four times the area. Candidates are
       unary upper coarse legs, which need a decoder in the ramp generator,
       or coarse units at a higher current density.
     - ``benches/ramp_trim_overlap.sp``, rows trim_overlap and
       trim_coarse_rise (40 samples); listed in ``signoff/pending``
   * - P2
     - Under 17 comparator columns the ramp's own INL reads 3.16 LSB at tt,
       2.53 LSB at ss and 3.67 LSB at ff at the calibrated code against the
       0.5 LSB share of our own (3.4, 4.3 and 2.4 LSB at the fixed code
       42/28), while the generator on a linear 6.7 pF load reads 0.006 LSB
       at tt. With the columns' bias moved onto a line of its own, outside
       CI, tt still reads 3.16 LSB, so IBN is not the path. Each
       column's load on RAMP, Cs in series with the gate node, changes as
       the ramp rises and as each column decides, so the slope follows the
       input pattern. The column's inl row will see the same.
     - high
     - Not mended. The pair's gate capacitance is about half of Cs and
       changes when the pair steers. Candidates are a smaller pair against
       a larger Cs, which costs noise or area, or a ramp driven from a low
       impedance. Listed in ``signoff/pending``.
     - The linearity bench's ramp (``benches/conversion.py``, with
       ``benches/ramp_linearity.py``) now reads 4.58, 3.22 and 5.00 LSB at
       tt, ss and ff, with 15 columns deciding together near mid-scale. The
       figures above came from ``benches/ramp_linearity.sp``, whose columns'
       inputs were spread over the range and which the linearity bench
       replaced;
       rows ramp_inl and ramp_dnl; the fit against synthetic bows in
       ``tests/test_ramp_linearity.py``
   * - P3
     - With a reset switch of W 4 um (the sizing's least, 3.8 um) the 17
       bottom plates lift the held ramp by about 0.32 V at hand-over, and one
       clock later it still stands 0.81 LSB up at tt and 4.2 LSB at ss. The
       sizing's switch resistance is low by about half.
     - high
     - The switch was W 16 um (eight fingers of 2 um, L 0.15 um), which
       started the ramp within 0.061 LSB of VSS at the fixed code. It is now
       W 28 um (ring_dnw_reset, eight fingers of 3.5 um, L 0.18 um, P5):
       at the calibrated code the ramp starts within 0.052 LSB of VSS at
       every corner, and the VREFL and VREFH frames differ by 0.003 LSB.
       At W 20 um and L 0.18 um it read 0.235 LSB at ss.
     - ``benches/ramp_handover.sp``, rows handover_settle and
       handover_difference
   * - P4
     - The kit's pfet_01v8 model bin at W 0.42 um, L 20 um has a negative
       Pclm at ss and -40 C, and ngspice stops on it, so the start-up chain
       of the first cut could not be simulated at ss.
     - medium
     - The chain is drawn at W 0.5 um, L 20 um, whose bin is valid at
       every corner that was run.
     - ``benches/ramp_crossings.sh`` and ``benches/ramp_startup.sp`` at ss
   * - P5
     - At the fixed code 42/28 the generator alone on a linear load bowed
       0.179 LSB at ss (1.62 V, -40 C), where that code gives half the
       nominal slope. At the calibrated code ss read 0.021 LSB, but ff
       (1.98 V, 85 C, coarse 10) read 0.124 LSB against the 0.1 LSB row of
       our own. An ideal switch in place of the reset switch gave 0.030 LSB:
       the 16 um switch at L 0.15 um leaked 65 pA at 0.05 V and 411 pA at
       1.05 V at ff, and the kit's bin at W 2 um, L 0.15 um leaks five times
       the bin at L 0.18 um per um.
     - medium
     - The reset switch is W 28 um at L 0.18 um (P3). The bow reads 0.006,
       0.008 and 0.035 LSB at tt, ss and ff, and the cascode fault, which
       the bow could not judge before, is caught by ramp_bow.
     - ``benches/ramp_bow.sp``, row ramp_bow; the fault
       ramp_cascode_min_length; a leakage sweep of the switch outside CI
   * - P6
     - At the calibrated code at ss the ramp's DNL under 17 columns reads
       0.147 LSB against the 0.1 LSB row of our own, at 0.05 V, 1.2 us after
       RESET falls. The slope swings from 83 mV/us to 33 mV/us and back to
       45 mV/us in the first 2 us after the hand-over. With the columns' bias
       on a line of its own, outside CI, ss reads 0.009 LSB: the columns'
       bias devices kick IBN when the columns leave auto-zero, and IBN also
       sets the ramp current through the output copy. At the fixed code the
       ramp reached 0.05 V later, after the swing.
     - medium
     - Not mended. A column bias line of its own, fed through a pfet
       mirror from two or from eight units on the trimmed current, read
       0.135 LSB at ss in both cases, so the ideal line of the diagnostic is
       not reached by a real copy; that change was not kept. A longer
       hand-over is the next candidate. Listed in ``signoff/pending``.
     - Row ramp_dnl on the linearity bench's ramp, which reads 0.120 LSB at
       ss with 15 columns deciding together near mid-scale (0.112 LSB before
       its largest step went from 50 ns to 20 ns, V5). The figures
       above came from ``benches/ramp_linearity.sp``, which that bench
       replaced

Findings of the conversion bench
--------------------------------

The conversion bench (``benches/conversion.py``, doc/conversion.md) runs the
converter's schematic with the counter and latches in Verilog. It found the
following cases.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Full scale decides at the frame's end. With the real ramp the
       reference column reads VREFL at 66 to 69 counts (the pedestal, a
       start that is slower than the mean slope after the hand-over, and
       t_d), where the sizing's stand-in ramp gives about 60. Full scale then
       decides 1239 to 1241 clocks into the 1240-clock frame: 25.01 us at
       tt, 24.96 us at ss and 25.03 us at ff. A column that stepped from
       0.05 V decides about 2 clocks sooner (V3), so the figure also
       depends on the previous frame.
     - high
     - Not mended. The clock must be sized with the real ramp's VREFL count
       and t_d, which takes it above 49.6 MHz and changes every bench's
       clock, or the ramp must start at its mean slope. Listed in
       ``signoff/pending``.
     - Row conversion_time on the conversion bench at tt, ss and ff
   * - V2
     - With 15 columns deciding together near mid-scale, the transition
       levels give an INL of 3.0 to 5.0 LSB against 1.0 LSB. This is P2 seen
       through the converter: the columns' load on RAMP changes as the ramp
       rises and as they decide. The mid-scale columns' latched codes agree
       with the transition levels within one code, and DNL stays at or below
       0.10 LSB with no missing codes.
     - high
     - Not mended (P2). Listed in ``signoff/pending``.
     - Rows inl, dnl, missing_codes and codes_against_transitions on the
       linearity bench; the fit against a ramp with a known 2.0 LSB bow in
       ``tests/test_conversion_bench.py``
   * - V3
     - A column stepped from 0.05 V to 1.05 V decides 1.9 LSB at tt, 4.7 LSB
       at ss and 0.9 LSB at ff sooner than a column held at 1.05 V, against
       the 0.1 LSB that auto-zero must settle. Two comparators on the
       stand-in ramp of ``benches/frame.sp``, run outside CI, read
       -0.015 LSB at tt, 4.53 LSB at ss and -0.05 LSB at ff, and still
       4.51 LSB at ss with a 5 % faster ramp that decides 1 us before the
       frame's end. So auto-zero leaves the step unsettled at ss, as R8 warned, although the
       sizing sets 2.9 us from its settling estimate at ff. The larger
       figures at tt and ff in the converter are not traced.
     - high
     - Not mended. Listed in ``signoff/pending``.
     - Row step_settle on the conversion bench
   * - V4
     - One calibration ramp scales the trim by the span it reads, but the
       slope does not follow the trim units exactly. The reference span then
       reads 1023 to 1025 counts instead of 1024, and the predicted start
       offset is up to 2 counts off the reference column's own VREFL count.
       52.4 mV reads 3, 0 and 3 and 1.0476 V reads 1023, 1023 and 1022 at
       tt, ss and ff, against 2 and 1021 within one code. On the chip the
       tracking loop removes such errors over 16 frame pairs, which the
       bench does not model.
     - medium
     - Not mended. Listed in ``signoff/pending``.
     - Rows code_low, code_high and code_against_hand_count on the conversion
       bench
   * - V5
     - The conversion run's decisions do not converge with the time step.
       At tt the full-scale decision reads 25.0119, 25.0030 and 25.0076 us
       at largest steps of 20, 10 and 5 ns, and step settling 1.89, 1.09
       and 1.21 LSB, while a tenth of conversion_time's margin there is
       1.2 ns. A tighter trtol leaves the 20 ns run unchanged. The
       calibration ramp's span moves by 1.4 clocks from 20 ns to 50 ns,
       which moves the trim by about five fine steps.
     - medium
     - Not mended. The conversion and calibration runs stay at 20 ns, and
       the linearity run moves from 50 ns to 20 ns, where its figures are
       within a tenth of their margins of a 10 ns run. A bench that must
       time a decision near its row needs a finer timing method, such as
       breakpoints around the expected decision. Listed in
       ``signoff/pending``.
     - The accuracy probes in doc/conversion.md
   * - V6
     - DNL, missing codes and conversion time fail at ss with the
       primitives' extracted netlists; DNL and missing codes fail at ff
       after the sequencer's power-up trim step (T7).
     - high
     - Not mended. Listed in ``signoff/pending``.
     - Runs outside CI; no bench

Fourth review: the built column and the integrating ramp
--------------------------------------------------------

The column was read once more on its schematic, with runs of its benches,
and three faults turned up that the tables above do not hold (F1 to F3).
Because the ramp bows under the columns' load (P2, V2), the plan then
replaced the current-driven generator with a precharged Miller integrator
(the plan, section Ramp generator). The integrating generator change was
reviewed once more, and six failing cases were found in it (U1 to U6). Each
fix is in the plan. The runs of the review also showed that in normal frames
at ss no comparator is already high when RESET falls.

None of the tests, rows or runs that the last column names is built or run
yet. Issue 20 (integrating ramp), issue 21 (comparator fitted at ss) and
issue 22 (trim range and frame timing) will add them.

Load of the ramp
~~~~~~~~~~~~~~~~

To find why the ramp bows, the linearity frame was run at tt on the
schematic with ideal elements placed in copies of the deck only. Every
variant went through the bench's own calibration. The integrating
generator's rows will be read against this table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Load or driver on RAMP
     - INL (LSB)
     - Crosstalk (LSB)
   * - First cut, trimmed current into the line's own 9.3 pF
     - 4.57
     - +11.3
   * - 25 pF on the line, current scaled with it
     - 1.67
     - not reported
   * - 50 pF on the line, current scaled with it
     - 0.86
     - not reported
   * - 90 pF on the line, current scaled with it
     - 0.49
     - +1.16
   * - Ideal unity-gain driver
     - 0.005
     - -0.09
   * - Ideal unity-gain driver behind 1 kOhm
     - 0.023
     - not reported
   * - Ideal unity-gain driver behind 10 kOhm
     - 0.25
     - -0.60

While RAMP is well below a column's input, the column loads it with
415 fF. The load peaks 17 fF higher when RAMP is 0.1 V to 0.3 V above the
input and then settles 9 fF above its first value, so it follows RAMP minus
VIN. Most of the crosstalk comes from full-scale columns. Their input device
enters triode at the hand-over and takes about 9 fC from RAMP while it
recovers, so with every input high the ramp reaches 50 mV 22 clocks later
than with every input low.

Failing cases
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 32 18

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - F1
     - On the real ramp the reference column reads VREFL at 69 counts at
       ff. The VREFH target of 69 + 1024 = 1093 counts is then the count
       that the sequencer gives an undecided frame, so every tracking
       window sees VREFH undecided and steps the trim up and back down. The
       span settles at 1022.9 counts, and 1.0476 V reads 1020. With VREFL
       at 72 and 76 counts the span settles at 1020.0 and 1016.5.
     - high
     - The ramp window, from RESET falling to the frame's end, holds the
       measured VREFL count plus 1024 plus 8 counts at every signed-off
       corner and every crossing (the plan, section Timing).
     - Not built or run yet. Issue 22: sequencer cases with the ramp
       model's start pedestal at 58, 69, 72 and 76 counts, and the
       conversion bench at every corner
   * - F2
     - The conversion bench trims ss to coarse 123, fine 40, which is
       165.95 of the 170.5 units at the top code, and the sequencer run at
       ss settles at (127, 0), which is 169 units. A signed-off corner then
       has 0.9 % of the trim range to spare, before the resistor's
       temperature coefficient that the combined models leave out (U6).
     - high
     - The trim range covers the slope spread of every signed-off corner
       and every crossing with 25 % to spare at each end, with the older
       library's resistor coefficient applied to the reference (the plan,
       section Calibration).
     - Not built or run yet. Issue 22: the trim_range row
   * - F3
     - At ss (1.62 V, -40 C) the stage-2 tail node is at 15.5 mV when
       auto-zero ends, against 243 mV at tt. The tail is deep in triode,
       and stage 2 no longer rejects stage 1's common mode, which agrees
       with the 35.6 dB PSRR at ss.
     - medium
     - Every tail and sink stays in saturation through auto-zero at ss
       (the plan, section Comparator).
     - Not built or run yet. Issue 21: saturation rows of our own on the
       frame bench at ss, and psrr at ss. The node levels were read again
       in a copy of the frame bench outside CI (N6)
   * - U1
     - When RESET rises, the reset switch pulls the line down by up to
       1.1 V in about 10 ns, which drags X about 1.1 V below VX. The
       capacitor's 9.5 pC, or 21 pC after a top-code frame at ff, must then
       return through X. A node fed from the reference sources well under
       1 uA and cannot bring X to within 0.1 mV of VX by RESET falling.
     - high
     - A switch across the capacitor discharges it into the held line, the
       amplifier in unity gain then charges X to VX, and the output switch
       closes at RESET falling (the plan, section Ramp generator).
     - Not built or run yet. Issue 20: a row of our own on V(X) at RESET
       falling after a full-scale frame and after a top-code frame at ss
   * - U2
     - The comparator's first stage as planned, a pfet pair over nfet loads
       degenerated with resistors, needs about 1.68 V at ss by hand (tail
       0.15 V, pair 0.95 V, degeneration 0.53 V, load 0.05 V), above the
       1.62 V supply.
     - high
     - The sizing code chooses a stage-1 form and degeneration that fit at
       ss with margin, and redoes the noise budget for it (the plan,
       section Comparator).
     - Not built or run yet. Issue 21: the sizing's stack check at ss, and
       the saturation rows of the frame bench at ss
   * - U3
     - The plan drew the integrator's input pair as pfet_01v8_lvt, which
       the specification does not name. A pfet_01v8 pair of W 20 um,
       L 0.5 um needs 1.01 V of source-gate voltage at ss, so a VX of 0.4 V
       leaves it too little headroom.
     - medium
     - A pfet_01v8 pair with its n-well on the common source and VX near
       0.25 V, 1.41 V in all at ss. A low-threshold device is used only
       where a named device cannot meet a row, and the design notes give
       the reason (the plan, sections Ramp generator and Comparator).
     - Not built or run yet. Issue 20: the sizing's stack check
   * - U4
     - RAMP follows X, so the amplifier's input noise and the noise of VX
       reach every decision one for one, about 87 uV rms (0.09 LSB) in the
       comparator's 1 MHz at 85 C. The plan measured only the noise of the
       sink current, which is about 0.2 uV.
     - medium
     - A row of our own, ramp_noise, takes the .noise at RAMP of the
       closed-loop generator band-limited by the comparator, at most
       0.1 LSB rms, and its sum with the comparator's noise is printed (the
       plan, section Noise budget).
     - Not built or run yet. Issue 20: ramp_noise at every corner
   * - U5
     - The amplifier supplies the capacitor's current as well as the
       line's, 0.78 uA at the nominal slope and about 2.3 uA at the top trim
       code on the fastest die at ff. That is more than the 2 uA that the
       first plan gave the output stage, so the first power-up ramp would
       slew and its span would not follow the code.
     - medium
     - A pfet common-source output stage sources the top-code current
       without slewing and draws at most 2.5 uA in normal frames (the plan,
       section Ramp generator).
     - Not built or run yet. Issue 20: a ramp run at the top trim code at
       ff
   * - U6
     - The plan said that ngspice leaves out the temperature coefficient of
       res_xhigh_po. It is the combined library that sign-off uses that
       gives none, while the kit's older ngspice library gives
       R(-40 C)/R(85 C) = 1.20 (section Risks without a failing case). The
       simulated spread is therefore narrower than on silicon, the
       reference moves by about +0.47 % per K, and the slope of S1, cooled
       from 85 C to 27 C, runs about 23 % slow rather than 16 %.
     - medium
     - The trim range and the temperature-step cases are sized with the
       older library's coefficient, and the design notes state the gap (the
       plan, section Calibration).
     - Not built or run yet. Issue 22: the trim_range row

Integrator study
----------------

Building the integrator for issue 20 found four failing cases in the plan's
generator. They come from ``benches/integrator_study.py``, outside CI, on a
linear stand-in for the columns (doc/ramp.md, Integrator study). None is
mended in the cell yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U7
     - With the Miller capacitor on the ramping line, stage 1 must carry Cc
       times the slope all through the ramp. For a pair in weak inversion
       the share of its tail is slope/(2 n U_T GBW) whatever the tail, about
       0.6 at a GBW of 1.1 Mrad/s at the nominal slope and 1.5 at the top
       code, so the top-code ramp slews (U5 again).
     - high
     - Explored: a trimmed-current copy sinks Cc times the slope from stage
       1's output in ramp frames, a ratio of MiM capacitors and nfet units.
       Open.
     - integrator_study at tt: 7.89 LSB without the copy against 3.89 with
       one (Cc 0.65 pF)
   * - U8
     - After the plan's unity-gain step OUT sits at VX, and it falls to VSS
       when the output switch closes, which kicks stage 1's output through
       a Miller capacitor on OUT. In the plan's first step the amplifier has
       no feedback and saturates, and it recovers at the tail current over
       Cc.
     - high
     - Explored: Cc on RAMP with its plate grounded during RESET, Cc2 on
       OUT during RESET only, the input on OUT in the first two steps, and
       a dummy line load on OUT during RESET so that the output current
       does not step at RESET falling. Open.
     - integrator_study with Cc straight on RAMP: 0.403, 0.546 and
       0.296 LSB at tt, ss and ff on the linear stand-in
   * - U9
     - A transmission gate of W 10/20 um at L 0.15 um reads 80.6 kOhm at
       0.9 V at ss, 1.62 V and -40 C. Inside the loop it kinks the ss ramp
       by +5.4 and -4.4 LSB between 0.8 V and 0.96 V.
     - high
     - Explored: Cc straight from RAMP to stage 1's output with no gate,
       grounded through the held line during RESET. Gates of W 16/32 um and
       8/16 um had cut ss only to 2.40 LSB, and raised tt to 3.27 and ff to
       4.60 through their charge at RESET falling. Open until the cell
       carries it.
     - integrator_study at ss: 5.41 LSB with the gate, 0.546 without; a DC
       sweep of one gate alone
   * - U10
     - In every variant the INL is set by the loop's settling after RESET
       falls, in the first 0.1 V to 0.2 V of the ramp, while VREFL decides
       about 1.1 us after the edge. The start is not settled by 0.05 V.
     - high
     - Open: the start must settle before 0.05 V at every corner, with the
       17 real columns on the line.
     - integrator_study at tt: 0.403 LSB at Cc 1.06 pF against 2.31 at
       0.81 pF and 1.36 at 1.35 pF; the replica start 1.45 to 17.2 LSB. The
       cell on the branch integrator through the linearity bench: 2.26,
       8.69 and 5.26 LSB at tt, ss and ff against 4.57, 3.04 and 4.97 for
       the first cut, with a ring of about 2.6 us at ff; 1.84, 7.12 and
       4.22 with a common-gate output switch and a sink on OUT; 2.34, 5.12
       and 3.76 with twice the amplifier's currents, at 10.6 uW at ff

Risks without a failing case
----------------------------

Three risks were raised for which no failing case could be shown at first.

- The cascode-L fault may raise INL by only 0.45 LSB if the ramp mirror
  still keeps 0.3 V across its cascode at the top of the ramp. The planted
  fault would then pass, and the miss will go on the pending list with its
  analysis. The design is not weakened to catch it. With the fault built
  (``tests/faults/ramp_cascode_min_length.patch``), the generator alone on
  a linear load reads its slope 0.167 % lower at 1.05 V than at 0.05 V,
  against 0.021 % without, and ``benches/ramp_bow.sp`` reads 0.23 LSB
  against 0.017 LSB at tt, both at the fixed code. At the calibrated code,
  with the reset switch of P5, ramp_bow reads 0.200, 0.221 and 0.241 LSB at
  tt, ss and ff under the fault against 0.006, 0.008 and 0.035 LSB without,
  so sign-off catches the fault on the generator's own bow. On spec:inl
  it cannot be judged, because the converter's INL misses without it (V2),
  so that fault entry stands on the pending list.
- The third review's reader raised the reset switch's settling at
  hand-over, where the reference column puts 0.4 pC more onto the ramp in
  VREFH frames than in VREFL frames. ``benches/ramp_handover.sp`` now runs
  both frames under 17 columns and found a failing case (P3), which is
  mended.
- The first review noted that ngspice does not apply the temperature
  coefficient of res_xhigh_po. Measured, the gap lies between the kit's two
  model libraries. One resistor of W 0.35 um, L 130 um with 1 V across it
  was run at tt from -40 C to 85 C with each library, outside CI, and read
  the currents below.

  .. list-table::
     :header-rows: 1
     :widths: 40 15 15 15 15

     * - Model library
       - -40 C (uA)
       - 27 C (uA)
       - 85 C (uA)
       - R(-40 C)/R(85 C)
     * - Combined library that sign-off uses
         (``libs.tech/combined/sky130.lib.spice``)
       - 1.043134
       - 1.043128
       - 1.043146
       - 1.00
     * - The kit's older ngspice library
         (``libs.tech/ngspice/sky130.lib.spice``)
       - 0.939020
       - 1.042855
       - 1.128846
       - 1.20

  Sign-off therefore simulates res_xhigh_po with no temperature
  coefficient, so the simulated slope spread and the drift of S1 are
  smaller than on silicon. The trim range of 0.5 to 2.0 was set for an
  estimate of the silicon spread (R1), and it leaves only 0.9 % to spare at
  ss even without the coefficient (F2). The fourth review made this risk a
  failing case (U6), whose fix sizes the trim range and the
  temperature-step cases with the older library's coefficient.
