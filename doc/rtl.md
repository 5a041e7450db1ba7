# Counter, latches and calibration sequencer

The column's digital side is behavioural Verilog-2005 in `rtl/`. One calibration sequencer makes the frame phases
and sets the ramp trim and the counter start offset from the reference column's counts. One conversion counter is
shared by the signal columns, and each signal column keeps its code in a latch. The reference column has its own
11-bit count. Everything runs on the 49.6 MHz clock, where one count is one LSB (1/1024 V) at the nominal slope of
48.4 mV/us.

## Frame

A frame is 1240 clocks (25 us). The sequencer counts the clock position in the frame and registers the phases from
it, so every phase edge sits on a rising clock edge. Auto-zero lasts 144 clocks, the sized 2.9 us rounded up to
whole clocks, and the sample and hand-over phases one clock each, as in the comparator's benches.

| clocks | RESET | AZ | SAMPLE | HANDOVER |
|---|---|---|---|---|
| 0 to 143 | 1 | 1 | 1 | 0 |
| 144 | 1 | 0 | 1 | 0 |
| 145 | 1 | 0 | 0 | 1 |
| 146 to 1239 | 0 | 0 | 0 | 0 |

AZ falls first, SAMPLE one clock later and RESET one clock after that, so the ramp runs for 1094 clocks. REFSEL is
low in even frames (reference input on VREFL) and high in odd frames (VREFH). It changes at the start of the frame.

## Modules

`conversion_counter`

| port | direction | function |
|---|---|---|
| clk | in | 49.6 MHz clock |
| reset | in | RESET |
| offset[10:0] | in | start offset in clocks |
| code[9:0] | out | count since RESET fell less the offset, 0 before that, held at 1023 once reached |

`column_latch`

| port | direction | function |
|---|---|---|
| reset | in | RESET |
| comp | in | column comparator output |
| count[9:0] | in | shared conversion counter |
| code[9:0] | out | code of the last finished frame, 1023 when the comparator did not rise |
| decided | out | the comparator has risen in this frame |

The latch takes the counter at the first rising edge of comp after RESET falls and ignores later edges. The code is
copied out when RESET rises, so it is read during the next frame.

`reference_count`

| port | direction | function |
|---|---|---|
| clk | in | 49.6 MHz clock |
| reset | in | RESET |
| comp | in | reference comparator output |
| count[10:0] | out | clocks from RESET falling to the first comparator edge, or the running count while undecided |

The sequencer reads count at the clock edge that raises RESET. A column that has not decided then gives the
frame-end count, which is 1093 in a 1240-clock frame. The count holds at 2047 rather than wrap, which a frame never
reaches.

`calibration_sequencer`

| port | direction | function |
|---|---|---|
| clk, rst_n | in | clock and asynchronous power-up reset |
| track | in | background tracking enable |
| ref_count[10:0] | in | from reference_count |
| reset, az, sample, handover | out | frame phases |
| refsel | out | reference input select |
| coarse[6:0], fine[5:0] | out | ramp trim, TRIM12 to TRIM6 and TRIM5 to TRIM0 |
| offset[10:0] | out | conversion counter start offset |
| calibrated | out | power-up finished |

| parameter | default | meaning |
|---|---|---|
| FRAME_CLOCKS | 1240 | clocks per frame |
| ZERO_CLOCKS | 144 | clocks of auto-zero before the sample clock |
| SETTLE_FRAMES | 12 | frames of the bias wait after reset, before the first power-up pair |

## Sequencer rules

A frame pair is a VREFL frame followed by a VREFH frame, and the span is count(VREFH) minus count(VREFL).

After rst_n rises the sequencer runs SETTLE_FRAMES whole frames at the top code (127, 63) before the first power-up
pair. The phases run as usual and REFSEL alternates, so the columns and the ramp generator see normal frames, but
their counts are not used. The first pair always starts with a VREFL frame.

The default of 12 frames is 300 us. The ramp generator's start-up rows allow 100 us for the reference to reach its
nominal current, which is 4 frames, and the forced start-up measured 33.0 us to 62.1 us (doc/ramp.md). That limit
covers the reference loop only. The cascode bias and the columns' bias from IBN settle over a few hundred
microseconds, and no row bounds them. In the d_cosim run of `benches/sequencer_run.py` at ss with the rule for an
undecided VREFH pair (T5), the first pair at the top code read VREFL 37 and VREFH 806 (span 769). The pair at the
same code that started 12 frames after reset read 44 and 1059 (span 1015). That run had no pair at the top code in
between, so 300 us is the earliest start known to read a settled span. The wait is three times the start-up limit
and costs 0.3 ms once at power-up.

- Power-up starts at the top code (127, 63). After each of the first two pairs the trim is rescaled to
  units × span / 1024, with units = 42 + coarse + fine / 42. The arithmetic is done in fine steps (1/42 unit) and
  rounded to the nearest step. A result above (127, 63) is held there, and one below (0, 0) or a span under 1 count
  gives (0, 0). The offset is set to that pair's VREFL count.
- Tracking sums 16 pairs. When the summed span is more than 8 counts away from 16 × 1024, the fine trim moves one
  step toward the target. Stepping up from fine 63 goes to (coarse + 1, 21) and stepping down from fine 0 goes to
  (coarse − 1, 42). Both are the same nominal slope, so the carry itself only moves the slope by the coarse leg's
  mismatch, and the next step continues from the middle of the fine range. The top and bottom codes hold.
- The offset moves by one count when the 16 summed VREFL counts are more than 12 counts (0.75 count on average) away
  from 16 × offset.
- With track low, the trim and the offset both stay at their power-up values.

A VREFH frame is undecided when its count is at least FRAME_CLOCKS − ZERO_CLOCKS − 3, the frame-end count. That
count lies only about 1020 counts above the VREFL count of a ramp that is 17 % slow at ss, so read as a span it
makes a slow ramp look fast. Undecided frames are handled on their own:

- In power-up a pair with VREFH undecided is not used as a span. The code is raised by 1/16 instead (the ratio step
  with a span of 1088), and the pair does not count as one of the two, so power-up ends only after two pairs in
  which VREFH decided. A raise of 1/16 shortens the span by about 60 counts, so a ramp that missed VREFH by less
  than that decides on the repeat, and the repeat's own ratio step takes back any overshoot. From (0, 0) the top
  code is reached in 24 raises.
- At the top code an undecided power-up pair counts and the code stays there, so a die too slow for the trim range
  still finishes power-up.
- A tracking window in which any VREFH frame ended undecided steps the trim up, whatever its sum. The sum alone would
  step such a ramp down to the bottom code.

## Ramp model

The testbench model `tests/rtl/ramp_model.v` turns every frame into comparator decision times. The slope is
die_scale × k(process, T) × (42 + coarse + fine / 42), with k fitted through the origin by least squares to each
process and temperature of `tests/cases/ramp/trim_table.csv` and interpolated linearly in temperature. The decision
delay t_d of each process is the one that the comparator's frame bench measured
(`tests/cases/sizing/comparator_delay.csv`, from the sign-off run named there). The fit's
worst residual against the table is 1.46 % (ff, 85 C), because the measured slope per unit falls from the lowest
to the top code. `tests/rtl/make_ramp_fit.py` writes the factors and the delays to `tests/rtl/ramp_fit.dat`, and the model
reads that file through `+trimdata=` and stops with a FAIL line when the file is missing, garbled or for another
generator, or when the temperature leaves -40 C to 85 C. The file must be made again whenever the trim table or the
delay fixture is.

| model setting | default |
|---|---|
| pedestal | 2 mV |
| decision delay t_d | 181 ns at tt, 236 ns at ss, 187 ns at ff (9 to 12 clocks) |
| input noise | 254 uV rms (0.26 LSB), Gaussian, fixed seed per column |
| ramp ceiling | 1.15 V |
| VREFL, VREFH | 0.05 V, 1.05 V |

The calibration testbench takes the die in one of two ways. By default die_scale multiplies the table itself. The
table's slope at the nominal code (84.7 units) is 0.957 of 48.4 mV/us at ss and 27 C and 0.738 at ss and -40 C,
so a die scale of 0.61 is 0.58 and 0.45 of nominal there. With `+of_nominal` the die is the slope at the nominal
code against 48.4 mV/us at the run's process and temperature, which is how the architecture states the die
spread (0.61 of nominal at ss, 0.51 on silicon).

## Tests

`tests/test_rtl.py` compiles each testbench with `iverilog -g2005 -Wall` in a temporary folder and runs it with
`vvp -n`. A missing tool, any compiler output, a crash, a time-out, a run without a RESULT line or any line that is
neither a RESULT line nor the simulator's `$finish` note fails the test. Every testbench states its pass condition
and prints `RESULT name PASS|FAIL figure=value ...`.

The results below are from `taskset -c 3 python3 -m pytest -q -p no:cacheprovider tests/test_rtl.py` on branch
t-rtl with Icarus Verilog 13.0, which gave 59 passed and 3 expected failures in 89 s on one core. The same file
under Icarus Verilog 12.0 (Debian's package, which CI installs where no iverilog is on PATH) gave 59 passed and 3
expected failures in 100 s. The figures are from the RESULT lines of the same testbenches run alone with vvp 13.0,
after the changes under Run time. Testbenches that count frames start counting at the end of the bias wait.

| case | pass condition | result |
|---|---|---|
| counter_offset | offset 5 reads 0, 1 and 695 after 5, 6 and 700 clocks | pass |
| counter_saturation | 1022 and 1023 at offset + 1022 and + 1023, 1023 one clock past and after 2100 clocks | pass |
| latch_first_edge | two latches keep their first edge (100 and 200), and the reverse order in the next frame | pass |
| latch_no_decision | a column that decided before reads 1023 in a frame without a decision | pass |
| reference_frame_end | 1091 when deciding at clock 1237, frame-end count 1093 when undecided | pass |
| reference_saturation | 2046, then 2047 one clock later and after 200 more | pass |
| powerup_ratio | starts at (127, 63), span 600 gives (57, 38), then span 1000 gives (55, 24), offset 60 | pass |
| powerup_clip | span 1200 at the top code holds (127, 63), span 1 and span −10 give (0, 0) | pass |
| powerup_undecided | counts of the d_cosim run at ss: (37, 806) gives (86, 2), then (97, 1093) does not lower the code or set calibrated, a decided pair sets it, and two undecided pairs at the top code hold (127, 63) and set it | pass, (94, 2) after the undecided pair |
| track_span_limit | summed error +8 and −8 hold the trim, +9 and −9 step it | pass |
| track_offset_limit | summed error +12 and −12 hold the offset, +13 and −13 move it | pass |
| track_carry | (55, 63) up gives (56, 21), (55, 0) down gives (54, 42), top and bottom codes hold | pass |
| track_off | a window 16 counts off moves neither trim nor offset | pass |
| track_undecided | VREFL 75 with VREFH 1092 steps down, with VREFH 1093 steps up, and one undecided pair in 16 steps up | pass |
| phase_order | AZ, SAMPLE, RESET fall one clock apart, AZ high for the fewest clocks that cover 2.9 us, RESET two clocks longer, HANDOVER high one clock, 1240-clock frame | pass, 144 and 146 clocks |
| powerup_settle | with the run's counts (37, 806) in frames that start before 300 us and (44, 1059) after, the first pair starts at least 300 us after rst_n rises, every frame before it has a ramp, and the pair sets (127, 0) | pass, first pair at 300.0 us after 12 frames |
| slow_die_061 (ss, 27 C, table × 0.61) | measured 16-pair span and model span within 1 count of 1024 after 324 frames, reference count under 2047, no fold | pass, 1023.81 and 1024.05, largest count 1086 |
| slow_die_051 (ss, 27 C, table × 0.51) | as above | listed miss, model span 1041.8, measured 1031.8 |
| slow_die_061_cold (ss, −40 C, table × 0.61) | as above | listed miss, model span 1129.4, measured 1027.4 |
| slow_die_061_of_nominal (ss, −40 C, 0.61 of nominal) | as above | pass, 1024.13 and 1024.14, largest count 1086 |
| slow_die_051_of_nominal (ss, −40 C, 0.51 of nominal) | as above | pass, 1024.25 and 1024.19, code (124, 2) |
| cold_step_tracking (ss, 85 C to 27 C) | in 40 windows after the step no trim step down and at least 36 up, with VREFH undecided in most frames | pass, 38 up, 0 down, 640 of 640 undecided |
| temperature_step (tt, die 1.0) | span back within 1 count within the bound, top column at 1023 while the span is over 1030, no fold | pass, 20161 frames against 20384 to 27 C, 20160 against 20384 back to 85 C |
| frozen_85_read_27 | every code within 2 of the model's count less the frozen offset, top code 1023 every frame, codes rise with input | pass, span 1230.3, 63 of 63 frames clipped |
| frozen_27_read_85 | as above, and no frame clipped | pass, span 852.7, top code 842 |
| offset_half_count | at most 4 offset moves in 200 windows with the VREFL count on a half count | listed miss, 5 moves, mean count 57.472 |
| model slope against the table | model within 1.5 % of the table at three codes, at 56 C against the table interpolated, and at die 0.61; delays equal to the fixture | pass |
| model outside the table | 85 C and −40 C run, 85.5 C and −40.5 C stop | pass |
| bad trim data | a missing, renamed, garbled, truncated file, the process nokit, a wrong temperature, a delay out of range, under another process or missing, and no plusarg each stop the model | pass |
| fit file current, bad table or delays | the generator reproduces the committed file and refuses a bad table or delay fixture | pass |
| missing simulator | iverilog absent from PATH fails the test | pass |

The temperature-step bound is the number of fine steps between the trim at the step and the trim the model needs
at the new temperature, plus one per 42 steps for the carries and three windows for the averaging, times 32 frames.
A step between 85 C and 27 C on a typical die takes about 620 fine steps, which is 0.5 s of frames.

Cases were added with each of the sequencer's fixes, and each failed before its fix.

- phase_order and reference_frame_end failed against the first sequencer, whose auto-zero lasted 99 clocks
  (2.0 us, the plan's figure) rather than the sized 2.9 us that every comparator bench runs.
- track_undecided failed against the sequencer without the undecided rule (it stepped down), and
  cold_step_tracking read 38 steps down and none up with the 2.9 us auto-zero and without that rule.
- powerup_undecided failed against the sequencer that read an undecided power-up pair as a span. It lowered
  (86, 2) to (82, 23) and set calibrated, as in the d_cosim run.
- powerup_settle failed against the sequencer without the bias wait. Its first pair started at 0 us, read the
  early counts and set (86, 2), as in the d_cosim run.

## Run time

Almost all of the run time goes into vvp's work on every clock. The ramp model already schedules each column's
decision once a frame from the slope, and no testbench prints per frame, so neither costs anything noticeable. Each
clock wakes the sequencer, the conversion counter and the reference count, and every read of a signal in a vvp
process costs a type lookup of several hundred instructions. Callgrind counted 17.6k instructions per clock for the
harness before the changes below and 14.8k after them, and a clock driving three bare 11-bit counters takes 8.1k. A
timescale precision of 1 ps instead of 1 fs made no measurable difference on a bare clock.

- The harness clock sets each level rather than inverting clk, which saves one read per edge.
- The sequencer compares the clock index with the phase edges only while RESET is high, where all three edges fall,
  so the 1094 ramp clocks of a frame skip those compares. Its outputs are the same on every clock. With this and the
  clock change, every RESULT line of every testbench, figures included, read the same as before.
- The slow-die cases run 324 frames (power-up and 10 tracking windows) instead of 1284. The passing cases have the
  model span within 1 count from the second window on, and the two misses hold the top code from the first pair, so
  only the noise of the last 16 pairs moves their figures. The slow-die figures above are from the 324-frame run.

The temperature step runs about 42,000 frames, because the trim moves about 620 fine steps each way at one step per
32 frames, and it takes 70 s of the 89 s. At the cost of the bare counters it would still take about 40 s, so vvp
cannot bring it much lower without fewer frames. Verilator 5.046 with `--timing` ran the unchanged testbench in
58 s and printed a failing result with a settled span of 0, so it was not pursued.

## Listed misses

- A die at 0.51 times the table's slope at ss and 27 C is 0.488 of the nominal slope, below the trim's 0.5. Its
  top code gives 0.978 of the nominal slope, the model span stays at 1041.8 counts and the measured span reads
  1031.8, because VREFH is cut at the frame end in some frames.
- A die at 0.61 times the table's slope at ss and −40 C is 0.45 of the nominal slope. At the top code VREFH does
  not decide inside the frame, the model span is 1129.4 counts and the measured span reads 1027.4.

Both dies lie outside the spread that the trim is sized for, because the die scale is applied on top of the
table's own process and temperature spread. The same spread stated against the nominal slope passes
(slow_die_061_of_nominal and slow_die_051_of_nominal).

- offset_half_count moves the start offset 5 times in 200 windows against 4. The rule is unchanged, but the bias
  wait puts the model's noise draws 12 frames later. With the same seed, ten wait lengths from 0 to 20 frames gave
  2 to 5 moves, and three of them gave 5. The case's limit of 4 therefore lies inside the spread of the noise, and
  one seed does not show whether the rule meets it.

## Sequencer on the converter

`signoff sim signoff/sequencer.toml sequencer --corner ss --schematic` runs `benches/sequencer_run.py`, outside CI.
It loads the sequencer, the counter, the reference count and one column latch into ngspice through d_cosim, on the
converter's schematic with all 16 columns and the reference column on RAMP. The sequencer drives RESET, AZ, SAMPLE
and the trim, and its refsel drives a bench stand-in for the reference input switch. Column 1 converts 0.55 V and
the other columns sit a quarter LSB apart around it.

The run below has the T5 rule (an undecided VREFH pair in power-up raises the code by 1/16) and 14 frames. It was
made before the bias wait of T6. A second run with the wait follows the table.

| frame | reference input | reference count | column 1 | trim after the frame | offset after the frame | calibrated |
|---|---|---|---|---|---|---|
| 1 | VREFL | 37 | 30 | 127, 63 | 0 | 0 |
| 2 | VREFH | 806 | 576 | 86, 2 | 37 | 0 |
| 3 | VREFL | 97 | 795 | 86, 2 | 37 | 0 |
| 4 | VREFH | 1093 (undecided) | 769 | 94, 2 | 97 | 0 |
| 5 | VREFL | 83 | 640 | 94, 2 | 97 | 0 |
| 6 | VREFH | 1093 (undecided) | 619 | 102, 23 | 83 | 0 |
| 7 | VREFL | 68 | 528 | 102, 23 | 83 | 0 |
| 8 | VREFH | 1093 (undecided) | 560 | 111, 24 | 68 | 0 |
| 9 | VREFL | 66 | 527 | 111, 24 | 68 | 0 |
| 10 | VREFH | 1093 (undecided) | 552 | 121, 7 | 66 | 0 |
| 11 | VREFL | 62 | 507 | 121, 7 | 66 | 0 |
| 12 | VREFH | 1093 (undecided) | 530 | 127, 63 | 62 | 0 |
| 13 | VREFL | 44 | 452 | 127, 63 | 62 | 0 |
| 14 | VREFH | 1059 | 497 | 127, 0 | 44 | 1 |

- The first pair at the top code reads a span of 769 and scales the code to (86, 2). The same code reads a span of
  1015 in frames 13 and 14, so the first pair ran before the ramp's bias had settled after the trim stepped to the
  top code (finding T6).
- Without the T5 rule the second pair scaled the code down to (82, 23) on its clipped span of 996, in an earlier
  run of six frames. With it, five undecided pairs raise the code back to the top, and power-up ends at (127, 0)
  with an offset of 44.
- At ss a span of 1024 needs about (123, 40), where VREFL reads about 66 and VREFH about 1090, only 3 counts inside
  the frame-end count of 1093. The 1/16 raises step over that code, so tracking must bring the code down by fine
  steps after power-up. That was not run.
- Column 1 reads 452 to 576 while the trim and offset move, and no frame of the run is converged.
- A second run of 20 frames with the 12-frame wait of T6 reads the span at (127, 63) falling from 769 in the first
  pair to 1014, 1008, 1004, 1000 and 998 in the following ones, as the bias settles. The first counted pair (62,
  1059) sets (124, 0). There VREFL reads 66 and VREFH does not decide, so the T5 rule raises the code to the top.
  In the next pair VREFL reads 42 at (127, 63), against 62 at the same code before, so the bias moves for more
  than a frame after each trim step (finding T7). That pair sets (122, 7) and ends power-up, and VREFH does not
  decide at (122, 7) in frame 20. The shim reported 52 time reversals in that run.
- The Icarus shim reported 21 time reversals when ngspice rejected a time step after the digital side had advanced,
  so `benches/sequencer_run.py` marks the run failed, and the frames above are read from its log. The effect of the
  reversals on the counts is not known.

The frames above come from a run made before the power-up rule of T5 and the bias wait. The bench now runs the 12
frames of the wait and 8 more, so its tran is 2.5 times as long. It has not been run again with the wait.

## Not run

The conversion bench (doc/conversion.md) loads the counter, the column latches and the reference count into
ngspice through d_cosim with the converter's schematic. The sequencer itself runs there only in
`benches/sequencer_run.py`, outside CI (see that note). The offset case does not run a one-count dead zone for comparison, so the claim
that such a zone toggles is not measured here.

A column latch takes its code on a rising comparator edge after RESET falls. A comparator whose output is already
high when RESET falls and stays high reads 1023 rather than 0. The ramp model always gives an edge after RESET
falls, so no case here covers it.
