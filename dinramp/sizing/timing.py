import math

from dinramp.sizing.base import END_INPUTS_V, SizingError, positive
from dinramp.sizing.ramp import trim_steps, worst_half_step


# SETTLING AND TIMING

def pair_settling_s(time_constant_s, kappa, thermal_v, step_v, residue_v):
    """A pair with gates tied to drains: d/dt sinh(kappa V/2U_T) = -sinh/tau, slewing at 2I/C."""
    positive("settling step", step_v)
    positive("settling residue", residue_v)
    start = math.sinh(kappa * step_v / (2 * thermal_v))
    end = math.sinh(kappa * residue_v / (2 * thermal_v))
    return time_constant_s * math.log(start / end)


def pair_residue_v(time_constant_s, kappa, thermal_v, step_v, time_s):
    start = math.sinh(kappa * step_v / (2 * thermal_v))
    return 2 * thermal_v / kappa * math.asinh(start * math.exp(-time_s / time_constant_s))


def frame_s(az_s, clock_hz, decision_s, full_scale_counts, slow_fraction, phase_clocks):
    positive("clock", clock_hz)
    return az_s + phase_clocks / clock_hz + full_scale_counts * (1 + slow_fraction) / clock_hz + decision_s


def lowest_clock_hz(az_s, delays_s, full_scale_counts, slow_fraction, phase_clocks, frame_limit_s, grid_hz):
    """The lowest clock on the grid that converts full scale within the frame at every corner."""
    worst = max(delays_s.values())
    room = frame_limit_s - az_s - worst
    if room <= 0:
        raise SizingError(f"auto-zero {az_s * 1e6:.2f} us and delay {worst * 1e6:.2f} us leave no ramp time")
    needed = (phase_clocks + full_scale_counts * (1 + slow_fraction)) / room
    return math.ceil(needed / grid_hz - 1e-9) * grid_hz


def check_frame_sum(phases_s, stated_s, tolerance_s=1e-9):
    total = sum(phases_s)
    if abs(total - stated_s) > tolerance_s:
        raise SizingError(f"the phases sum to {total * 1e6:.2f} us, not the stated {stated_s * 1e6:.2f} us")
    return total


def fault_caught(slack_s, added_s):
    return added_s > slack_s


def latched_code(input_v, lsb, decision_s, clock_hz, offset_counts, top=1023):
    count = math.floor(input_v / lsb + decision_s * clock_hz - offset_counts)
    return min(max(count, 0), top)


def worst_corner(values):
    """The corner of the largest value; ties go to the first named."""
    if not values:
        raise SizingError("no corners to pick from")
    return max(values, key=values.get)


# AUTO-ZERO, CLOCK AND SLACK

def auto_zero_settling_s(stage, plan, lsb):
    tau = stage.gate_cap_f * (1 / stage.gm_s + stage.switch_ohm)
    step = stage.attenuation * (plan["input_high_v"] - plan["input_low_v"])
    return pair_settling_s(tau, stage.kappa, stage.thermal_v, step, stage.attenuation * plan["settle_lsb"] * lsb)


def size_timing(design):
    plan, chain, kit = design.plan, design.chain, design.kit
    lsb = chain["lsb_v"]
    everywhere = kit.signed_off + kit.crossings

    # Auto-zero: a full-scale step from the previous frame, to 0.1 LSB
    for corner in everywhere:
        design.stages[corner].settle_s = auto_zero_settling_s(design.stages[corner], plan, lsb)
    settle_corner = worst_corner({corner: design.stages[corner].settle_s for corner in kit.signed_off})
    az = math.ceil(design.stages[settle_corner].settle_s / plan["az_grid_s"] - 1e-9) * plan["az_grid_s"]

    # Clock, slack and the quartered-tail fault
    coarse, fine = trim_steps(plan["trim_low"], plan["trim_high"], plan["coarse_bits"], plan["fine_bits"],
                              plan["fine_span_coarse_steps"])
    slow_fraction = worst_half_step(plan["trim_low"], fine) + plan["tracking_band_counts"] / plan["span_counts"]
    delays = {corner: design.stages[corner].decision_s for corner in everywhere}
    clock = lowest_clock_hz(az, {corner: delays[corner] for corner in kit.signed_off}, chain["full_scale_counts"],
                            slow_fraction, plan["phase_clocks"], chain["frame_limit_s"] - plan["frame_margin_s"],
                            plan["clock_grid_hz"])
    rows = {}
    for corner in everywhere:
        frame = frame_s(az, clock, delays[corner], chain["full_scale_counts"], slow_fraction, plan["phase_clocks"])
        slack = chain["frame_limit_s"] - frame
        added = delays[corner] * (1 / plan["tail_fault_ratio"] - 1)
        rows[corner] = {"decision_s": delays[corner], "frame_s": frame, "slack_s": slack, "fault_added_s": added,
                        "caught": fault_caught(slack, added), "settle_s": design.stages[corner].settle_s}
    slowest = worst_corner({corner: rows[corner]["frame_s"] for corner in kit.signed_off})

    # Counter offset and counts of the reference column
    ramp_window = chain["frame_limit_s"] - az - plan["phase_clocks"] / clock
    offsets = {corner: plan["input_low_v"] / lsb + delays[corner] * clock for corner in kit.signed_off}
    end_codes = {corner: tuple(latched_code(level, lsb, delays[corner], clock, round(offsets[corner]))
                               for level in END_INPUTS_V) for corner in kit.signed_off}
    design.timing.update({
        "settle_corner": settle_corner, "az_s": az, "clock_hz": clock, "slope_v_per_s": lsb * clock,
        "phase_s": 1 / clock, "slow_fraction": slow_fraction, "rows": rows, "slowest": slowest,
        "ramp_window_s": ramp_window, "offsets": offsets, "end_codes": end_codes,
        "high_counts": {corner: plan["input_high_v"] / lsb + delays[corner] * clock for corner in kit.signed_off},
        "frame_end_counts": (chain["frame_limit_s"] - az - plan["phase_clocks"] / clock) * clock,
        "reference_counter_top": 2 ** plan["reference_counter_bits"] - 1,
        "ramp_end_v": lsb * clock * ramp_window,
    })
