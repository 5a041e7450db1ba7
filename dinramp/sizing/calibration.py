from dinramp.sizing.ramp import trim_covers, trim_steps, untrimmed_slope, worst_half_step


# SLOPE TRIM

def size_trim(design):
    plan, kit, timing, chain = design.plan, design.kit, design.timing, design.chain
    typical_k = kit.temperature_k("tt")
    spread = {corner: untrimmed_slope(kit.temperature_k(corner), kit.resistor_ratio(corner), kit.mim_ratio(corner),
                                      typical_k) for corner in kit.signed_off + kit.crossings}
    low, high = min(spread.values()), max(spread.values())
    coarse, fine = trim_steps(plan["trim_low"], plan["trim_high"], plan["coarse_bits"], plan["fine_bits"],
                              plan["fine_span_coarse_steps"])
    silicon_low, silicon_high = plan["silicon_spread"]
    frame_time = timing["ramp_window_s"]
    top_crossing = {name: chain["full_scale_counts"] / (plan["trim_high"] * die * timing["clock_hz"])
                    for name, die in (("simulated", low), ("silicon", silicon_low))}
    drift_per_k = 1 / typical_k
    tracking_step = fine / (1 / low)
    pair_time = 2 * plan["tracking_frame_pairs"] * plan["frame_s"]
    design.trim = {
        "spread": spread, "low": low, "high": high, "coarse": coarse, "fine": fine,
        "needed": (1 / high, 1 / low), "covers_simulated": trim_covers(plan["trim_low"], plan["trim_high"], low, high),
        "covers_silicon": trim_covers(plan["trim_low"], plan["trim_high"], silicon_low, silicon_high),
        "coarse_half": worst_half_step(plan["trim_low"], coarse),
        "fine_half": worst_half_step(plan["trim_low"], fine),
        "top_crossing_s": top_crossing, "top_room_s": frame_time,
        "drift_per_k": drift_per_k,
        "tracking_k_per_s": tracking_step / pair_time / drift_per_k,
        "tracking_step_range": (fine / (1 / low), fine / (1 / high)),
    }


# PASSIVE DRIFT

def resistor_drift(kit):
    return abs(kit.passive("ss_passives_low", "res_xhigh_po") / kit.passive("ff", "res_xhigh_po") - 1)
