import math

from dinramp.sizing.base import FIRST_PLAN
from dinramp.sizing.chain import pair_noise_v, subthreshold_noise_v
from dinramp.sizing.timing import pair_residue_v


# CI TIME

def size_ci(design):
    plan, timing, chain = design.plan, design.timing, design.chain
    mid_counts = (plan["input_low_v"] + plan["input_high_v"]) / 2 / chain["lsb_v"]
    short = (timing["az_s"] + plan["phase_clocks"] / timing["clock_hz"] + mid_counts / timing["clock_hz"]
             + design.stages["tt"].decision_s) / plan["frame_s"]
    benches = [("linearity, tt ss ff", 3, 1.0), ("conversion, tt ss ff", 3, 1.0),
               ("two-frame step at ss", 1, 2.0), ("offset, 40 short frames", 40, short),
               ("noise transient, tt ss ff", 3, 1.0), ("power, tt ss ff", 3, 1.0),
               ("cascode-L fault, linearity", 3, 1.0), ("tail fault, conversion", 3, 1.0)]
    frames = sum(count * length for _, count, length in benches)
    allowance = plan["ci_column_budget_s"] * plan["ci_cores"] / frames
    design.ci = {"benches": benches, "short_frame": short, "frames": frames, "allowance_s": allowance,
                 "first_plan_allowance_s": plan["ci_column_budget_s"] * plan["ci_cores"] / plan["first_plan_frames"]}


# FIRST PLAN

def size_first_plan(design):
    plan, kit, trim, chain = design.plan, design.kit, design.trim, design.chain
    first = {}

    # R1: five 2 % bits against the spread
    span = 1 + (2 ** FIRST_PLAN["trim_bits"] - 1) * FIRST_PLAN["trim_step"]
    first["trim_span"] = span
    first["needed_span_simulated"] = trim["high"] / trim["low"]
    first["needed_span_silicon"] = plan["silicon_spread"][1] / plan["silicon_spread"][0]
    centre_high = math.sqrt(span)
    first["slow_full_scale_s"] = chain["full_scale_counts"] / (trim["low"] * centre_high * FIRST_PLAN["clock_hz"])

    # R2: the tail current read as I_D
    ff = design.stages[plan["noise_corner"]]
    first["tail_reading_v"] = subthreshold_noise_v(ff.temperature_k, ff.kappa, ff.bandwidth_hz,
                                                   2 * ff.device_current_a)
    first["pair_v"] = pair_noise_v(ff.temperature_k, ff.kappa, ff.bandwidth_hz, 2 * ff.device_current_a)

    # R7: counter started at the pedestal
    lsb = chain["lsb_v"]
    clip = (1023 - FIRST_PLAN["decision_delay_s"] * FIRST_PLAN["clock_hz"]) * lsb + plan["input_low_v"]
    first["clip_v"] = clip
    first["lowest_code"] = math.floor(FIRST_PLAN["decision_delay_s"] * FIRST_PLAN["clock_hz"])

    # R8: untrimmed bias, and auto-zero at ss with the untrimmed current
    slow = design.stages["ss"]
    untrimmed_gm = slow.gm_s * trim["spread"]["ss"]
    tau = slow.gate_cap_f * (1 / untrimmed_gm + slow.switch_ohm)
    step = slow.attenuation * (plan["input_high_v"] - plan["input_low_v"])
    residue = pair_residue_v(tau, slow.kappa, slow.thermal_v, step, FIRST_PLAN["plan_az_s"])
    first["untrimmed_az_residue_lsb"] = residue / slow.attenuation / lsb
    trimmed_tau = slow.gate_cap_f * (1 / slow.gm_s + slow.switch_ohm)
    first["plan_az_residue_lsb"] = pair_residue_v(trimmed_tau, slow.kappa, slow.thermal_v, step,
                                                  FIRST_PLAN["plan_az_s"]) / slow.attenuation / lsb
    design.first_plan = first
