import math
from dataclasses import dataclass, field

from dinramp.sizing.base import CHARGE, FIRST_PLAN, Point, SizingError, positive, thermal_voltage_v
from dinramp.sizing.chain import (checked_preamp_noise_v, flicker_fit, flicker_residue_v, loop_noise_factor,
                                  resistor_load_factor, sampled_noise_v)
from dinramp.sizing.timing import worst_corner


# STAGE ONE

@dataclass
class StageOne:
    corner: str
    mim: float
    resistor: float
    temperature_k: float
    thermal_v: float
    supply_v: float
    device_current_a: float
    tail_drop_v: float
    pair: Point
    kappa: float
    gm_s: float
    gate_level_v: float
    sampling_cap_f: float
    attenuation_cap_f: float
    gate_cap_f: float
    attenuation: float
    switch_ohm: float
    series_cap_f: float = 0.0
    sink: Point = None
    load_ohm: float = 0.0
    load_drop_v: float = 0.0
    gain: float = 0.0
    load_factor: float = 0.0
    bandwidth_hz: float = 0.0
    decision_s: float = 0.0
    hand_decision_s: float = 0.0
    noise: dict = field(default_factory=dict)
    settle_s: float = 0.0


def stage_one(kit, corner, plan, attenuation_cap_tt_f=None):
    mim = kit.mim_ratio(corner)
    temperature = kit.temperature_k(corner)
    thermal = thermal_voltage_v(temperature)
    supply = kit.vdd_v(corner)
    tail = positive("tail current", plan["tail_current_a"]) * mim
    sink = positive("sink current", plan["sink_current_a"]) * mim

    # The tail must beat the sink, which pushes it just out of saturation in auto-zero. The pair
    # then carries the sink's current, but the tail's half is kept as I_D because the clock and
    # auto-zero of benches/frame.sp were sized with it, and it gives the larger resistor drop.
    if tail <= sink:
        raise SizingError(f"the {tail * 1e6:.3f} uA tail does not beat the {sink * 1e6:.3f} uA sink at {corner}, so "
                          "the pair's gates fall towards VSS in auto-zero")
    device = tail / 2
    tail_unit = kit.point(corner, "mirror_p_unit", tail / plan["tail_fingers"])
    tail_drop = 2 * tail_unit.saturation_need_v
    finger = kit.point(corner, "pair_p_input", device / plan["pair_fingers"], tail_drop)
    gm = finger.gm_s * plan["pair_fingers"]
    level = supply - tail_drop - finger.gate_source_v
    pair_cap = finger.gate_cap_f * plan["pair_fingers"]
    sampling = plan["sampling_cap_f"] * mim
    if attenuation_cap_tt_f is None:
        attenuation_cap_tt_f = plan["sampling_cap_f"] * (1 - plan["attenuation"]) / plan["attenuation"] - pair_cap
    attenuation_cap = attenuation_cap_tt_f * mim
    gate = sampling + attenuation_cap + pair_cap
    switch = kit.switch_resistance_ohm(corner, level, plan["az_switch_width_um"])
    result = StageOne(corner=corner, mim=mim, resistor=kit.resistor_ratio(corner), temperature_k=temperature,
                      thermal_v=thermal, supply_v=supply, device_current_a=device, tail_drop_v=tail_drop,
                      pair=finger, kappa=finger.kappa, gm_s=gm, gate_level_v=level, sampling_cap_f=sampling,
                      attenuation_cap_f=attenuation_cap, gate_cap_f=gate, attenuation=sampling / gate,
                      switch_ohm=switch)
    result.series_cap_f = sampling * (gate - sampling) / gate

    # Resistor loads and the common-mode sink
    result.sink = kit.point(corner, "unit_n_long", sink / plan["sink_units"])
    result.load_ohm = kit.load_resistor_ohm(corner, plan["load_width_um"], plan["load_length_um"])
    result.load_drop_v = device * result.load_ohm
    result.gain = gm * result.load_ohm
    result.load_factor = resistor_load_factor(thermal, device, result.load_ohm)
    return result


def load_resistor_bound_ohm(gate_level_v, sink_need_v, margin_v, device_current_a, resistor_ratio):
    """The largest load, referred to tt, that leaves the sink saturated with the margin."""
    positive("input device current", device_current_a)
    positive("resistor ratio", resistor_ratio)
    room = gate_level_v - sink_need_v - margin_v
    if room <= 0:
        raise SizingError(f"the gates sit at {gate_level_v:.3f} V in auto-zero, which leaves no room for a load "
                          f"above the sink's {sink_need_v:.3f} V and the {margin_v * 1e3:.0f} mV margin")
    return room / (device_current_a * resistor_ratio)


def binding_corner(bounds):
    """The corner of the smallest bound; ties go to the first named."""
    if not bounds:
        raise SizingError("no corners to pick from")
    return min(bounds, key=bounds.get)


def check_load_resistor(drawn_ohm, bound_ohm, corner):
    if drawn_ohm > bound_ohm:
        raise SizingError(f"the drawn stage-1 load of {drawn_ohm / 1e6:.3f} MOhm at tt is above the "
                          f"{bound_ohm / 1e6:.3f} MOhm that keeps the common-mode sink saturated at {corner}")


def size_stage_one(design):
    kit, plan = design.kit, design.plan
    typical = stage_one(kit, "tt", plan)
    attenuation_tt = typical.attenuation_cap_f
    for corner in kit.signed_off + kit.crossings:
        design.stages[corner] = stage_one(kit, corner, plan, attenuation_tt)

    # Load resistor bound
    bounds = {corner: load_resistor_bound_ohm(stage.gate_level_v, stage.sink.saturation_need_v,
                                              plan["sink_saturation_margin_v"], stage.device_current_a,
                                              stage.resistor)
              for corner, stage in design.stages.items()}
    binding = binding_corner(bounds)
    drawn = typical.load_ohm
    design.chain.update({
        "load_bound_ohm": bounds[binding], "load_bound_corner": binding, "load_drawn_ohm": drawn,
        "load_ohm_per_square": drawn * plan["load_width_um"] / plan["load_length_um"],
        "load_bound_length_um": plan["load_length_um"] * bounds[binding] / drawn,
        "load_fits": drawn <= bounds[binding],
    })

    # Bandwidth follows the stage-1 gm, set at the noise corner
    reference = design.stages[plan["noise_corner"]]
    for stage in design.stages.values():
        stage.bandwidth_hz = plan["preamp_bandwidth_hz"] * stage.gm_s / reference.gm_s
        stage.hand_decision_s = 1 / (2 * math.pi * stage.bandwidth_hz)

        # The comparator bench measures the delay at the signed-off corners; where it is longer
        # than the stage-1 estimate it stands, because the later stages and the ramp lag add to it.
        measured = design.kit.delays.get(stage.corner)
        stage.decision_s = max(stage.hand_decision_s, measured) if measured is not None else stage.hand_decision_s


# NOISE

def size_noise(design):
    plan, chain, timing = design.plan, design.chain, design.timing
    for stage in design.stages.values():
        preamp = checked_preamp_noise_v(stage.temperature_k, stage.kappa, stage.bandwidth_hz,
                                        stage.device_current_a, 2 * stage.device_current_a)
        preamp_total = preamp * math.sqrt(1 + stage.load_factor) / stage.attenuation
        sampled = sampled_noise_v(stage.temperature_k, stage.gate_cap_f, stage.attenuation)
        loop = sampled * math.sqrt(loop_noise_factor(stage.kappa, stage.load_factor, stage.switch_ohm, stage.gm_s))
        spectrum = design.kit.spectrum(stage.corner)
        amplitude, beta, white = flicker_fit(spectrum, plan["pair_fingers"])
        hold = (plan["phase_clocks"] + chain["full_scale_counts"]) / timing["clock_hz"] + stage.decision_s
        flicker = flicker_residue_v(amplitude, beta, hold, stage.bandwidth_hz, stage.attenuation)
        shot_density = 2 * CHARGE * spectrum[0]["current_a"] / spectrum[0]["gm_s"] ** 2 / plan["pair_fingers"]
        stage.noise = {"expression_v": preamp, "preamp_v": preamp_total, "sampled_v": sampled, "loop_v": loop,
                       "flicker_v": flicker, "flicker_beta": beta,
                       "kit_white_ratio": white / shot_density,
                       "total_v": math.sqrt(preamp_total ** 2 + max(sampled, loop) ** 2 + flicker ** 2)}
    worst = max(design.kit.signed_off, key=lambda corner: design.stages[corner].noise["total_v"])
    design.chain["noise_worst_corner"] = worst


# CURRENT

def size_current(design):
    plan, kit = design.plan, design.kit
    typical = design.stages["tt"]
    parts = {"stage 1 tail": plan["tail_current_a"], "stage 2": plan["stage_two_current_a"],
             "output stage": plan["output_current_a"], "bias branch": plan["bias_share_a"]}
    for name, value in parts.items():
        positive(name, value)
    columns = plan["signal_columns"] + 1
    ramp_cap_tt = plan["ramp_array_cap_f"] + columns * typical.series_cap_f
    rows = {}
    for corner, stage in design.stages.items():
        ramp_cap = plan["ramp_array_cap_f"] * stage.mim + columns * stage.series_cap_f
        scale = ramp_cap / ramp_cap_tt
        rows[corner] = {"scale": scale, "ramp_cap_f": ramp_cap,
                        "parts": {name: value * scale for name, value in parts.items()},
                        "total_a": sum(parts.values()) * scale}
    worst = worst_corner({corner: rows[corner]["total_a"] for corner in kit.signed_off})
    untrimmed = {corner: sum(parts.values()) * design.trim["spread"][corner] * kit.mim_ratio(corner)
                 for corner in kit.signed_off}
    design.current = {"rows": rows, "worst": worst, "untrimmed": untrimmed, "parts": parts,
                      "ramp_current_a": design.timing["slope_v_per_s"] * ramp_cap_tt, "ramp_cap_tt_f": ramp_cap_tt}


# STACKS

@dataclass
class Stack:
    name: str
    corner: str
    parts: list
    supply_v: float

    @property
    def used_v(self):
        return sum(volts for _, volts in self.parts)

    @property
    def margin(self):
        return 1 - self.used_v / self.supply_v

    @property
    def fits(self):
        return self.used_v <= self.supply_v


@dataclass
class NodeRange:
    name: str
    corner: str
    level_v: float
    low_v: float
    high_v: float
    supply_v: float
    bound_v: float = 0.2

    @property
    def fits(self):
        return self.low_v >= -self.bound_v and self.high_v <= self.supply_v + self.bound_v

    @property
    def margin(self):
        """Share of the room between the auto-zero level and each bound that is left unused."""
        below = (self.low_v + self.bound_v) / (self.level_v + self.bound_v)
        above = (self.supply_v + self.bound_v - self.high_v) / (self.supply_v + self.bound_v - self.level_v)
        return min(below, above)


STAGE_ONE_STACK = "stage 1: tail, pfet pair, resistor loads, common-mode sink"
STAGE_TWO_STACK = "stage 2: pfet diode, nfet pair, nfet tail"


def size_stacks(design):
    plan, kit = design.plan, design.kit
    supply = kit.vdd_v("ss")
    slow = design.stages["ss"]
    stacks = [Stack(STAGE_ONE_STACK, "ss",
                    [("tail (two saturated devices)", slow.tail_drop_v),
                     ("pair source-gate in auto-zero", slow.pair.gate_source_v),
                     ("load resistor drop", slow.load_drop_v),
                     ("sink saturation", slow.sink.saturation_need_v)], supply)]

    # First plan: nfet pair under pfet 4/1 diode loads
    loads = kit.point("ss", "load_p_first_plan", FIRST_PLAN["pair_current_a"])
    tail_n = kit.point("ss", "mirror_n_unit", 2 * FIRST_PLAN["pair_current_a"] / plan["tail_fingers"])
    pair_n = kit.point("ss", "pair_n_first_plan", FIRST_PLAN["pair_current_a"] / plan["pair_fingers"],
                       2 * tail_n.saturation_need_v)
    stacks.append(Stack("first plan stage 1: nfet pair, pfet 4/1 diode loads", "ss",
                        [("pfet 4/1 diode load at 0.2 uA", loads.gate_source_v),
                         ("nfet pair gate-source in auto-zero", pair_n.gate_source_v),
                         ("tail (two saturated devices)", 2 * tail_n.saturation_need_v)], supply))

    # Mirrors and the ramp output
    unit = kit.point("ss", "mirror_p_unit", 100e-9)
    cascode = kit.point("ss", "mirror_p_unit", 100e-9, unit.gate_source_v)
    sink = kit.point("ss", "mirror_n_unit", 100e-9)
    stacks.append(Stack("first plan: self-biased pfet cascode mirror", "ss",
                        [("mirror source-gate", unit.gate_source_v), ("cascode source-gate", cascode.gate_source_v),
                         ("current sink saturation", sink.saturation_need_v)], supply))
    stacks.append(Stack("pfet cascode mirror with a low-voltage cascode bias", "ss",
                        [("mirror source-gate", unit.gate_source_v), ("cascode saturation", unit.saturation_need_v),
                         ("cascoded current sink", 2 * sink.saturation_need_v)], supply))
    ramp = kit.point("ss", "mirror_p_unit", plan["ramp_finger_current_a"])
    stacks.append(Stack("ramp output at its top", "ss",
                        [("mirror and cascode saturation", 2 * ramp.saturation_need_v),
                         ("ramp top", plan["ramp_top_v"])], supply))
    diode, pair_two, tail_two = stage_two_points(kit, "ss", slow.mim, plan)
    stacks.append(Stack(STAGE_TWO_STACK, "ss",
                        [("pfet diode source-gate", diode.gate_source_v),
                         ("nfet pair gate-source in auto-zero", pair_two.gate_source_v),
                         ("tail saturation", tail_two.saturation_need_v)], supply))
    design.stacks = stacks

    # Gate ranges over the frame
    # At the top trim code the ramp leaves the mirror's saturation early and creeps on towards VDD
    # until reset, so VDD is taken as its ceiling.
    ranges = []
    for corner, stage in design.stages.items():
        ceiling = stage.supply_v
        low = stage.gate_level_v - stage.attenuation * plan["input_high_v"]
        high = stage.gate_level_v + stage.attenuation * (ceiling - plan["input_low_v"])
        ranges.append(NodeRange("pfet pair gate", corner, stage.gate_level_v, low, high, stage.supply_v))

        # Stage 2 auto-zeroes under its pfet diode and then follows a stage-1 drain
        diode = stage_two_points(kit, corner, stage.mim, plan)[0]
        level = stage.supply_v - diode.gate_source_v
        ranges.append(NodeRange("stage 2 gate", corner, level, level - stage.load_drop_v, level + stage.load_drop_v,
                                stage.supply_v))

        # First plan: nfet pair auto-zeroed at VDD less one pfet 4/1 source-gate voltage
        loads = kit.point(corner, "load_p_first_plan", FIRST_PLAN["pair_current_a"])
        level = stage.supply_v - loads.gate_source_v
        ranges.append(NodeRange("first plan nfet pair gate", corner, level,
                                level - stage.attenuation * plan["input_high_v"],
                                level + stage.attenuation * (ceiling - plan["input_low_v"]), stage.supply_v))
    design.ranges = ranges

    # Quartered tail: the sink wins, drops out of saturation and the gates fall towards VSS
    design.hazard = {}
    for corner in kit.signed_off:
        stage = design.stages[corner]
        tail = plan["tail_current_a"] * plan["tail_fault_ratio"] * stage.mim
        sink = plan["sink_current_a"] * stage.mim
        level = stage.sink.saturation_need_v + tail / 2 * stage.load_ohm
        design.hazard[corner] = {"tail_a": tail, "sink_a": sink, "sink_wins": tail < sink, "level_v": level,
                                 "low_v": level - stage.attenuation * plan["input_high_v"]}


def stage_two_points(kit, corner, mim, plan):
    """Stage 2's pfet diode, nfet input and one tail unit, each at its own current."""
    side = plan["stage_two_current_a"] * mim / 2
    tail = kit.point(corner, "unit_n_long", 2 * side / plan["stage_two_tail_units"])
    diode = kit.point(corner, "stage_two_p_load", side)
    pair = kit.point(corner, "stage_two_n_input", side, tail.saturation_need_v)
    return diode, pair, tail


# KICKBACK AND RESET SWITCH

def size_kickback(design):
    plan, chain, kit = design.plan, design.chain, design.kit
    rows = {}
    for corner in kit.signed_off:
        stage = design.stages[corner]
        coupling = next(row["drain_gate_cap_f"] for row in kit.spectrum(corner)) * plan["pair_fingers"]
        ramp_cap = design.current["rows"][corner]["ramp_cap_f"]
        # A drain swings from none of the sink's current to all of it
        swing = 2 * stage.load_drop_v
        cascode_gain = stage.pair.gm_s / stage.pair.gds_s
        bare = swing * coupling * stage.attenuation / ramp_cap / chain["lsb_v"]
        rows[corner] = {"coupling_f": coupling, "swing_v": swing, "cascode_gain": cascode_gain,
                        "bare_lsb": bare, "cascoded_lsb": bare / cascode_gain,
                        "together_lsb": plan["deciding_columns"] * bare,
                        "clamp_v": plan["kickback_lsb"] * chain["lsb_v"] * ramp_cap / (coupling * stage.attenuation)}
    worst = worst_corner({corner: rows[corner]["cascoded_lsb"] for corner in rows})
    design.kickback = {"rows": rows, "worst": worst}

    # Reset switch: the hand-over charge of every column on the ramp, settled within one clock
    slow = design.stages["ss"]
    columns = plan["signal_columns"] + 1
    ramp_cap = design.current["rows"]["ss"]["ramp_cap_f"]
    step_all = columns * slow.series_cap_f * plan["input_high_v"] / ramp_cap
    step_reference = slow.series_cap_f * (plan["input_high_v"] - plan["input_low_v"]) / ramp_cap
    residue = plan["settle_lsb"] * chain["lsb_v"]
    phase = design.timing["phase_s"]
    tau_all = phase / math.log(step_all / residue)
    tau_reference = phase / math.log(step_reference / residue)
    width = kit.switch_resistance_ohm("ss", 0.0, 1.0) * ramp_cap / tau_all
    design.reset = {"charge_c": slow.series_cap_f * plan["input_high_v"], "step_all_v": step_all,
                    "step_reference_v": step_reference, "tau_all_s": tau_all, "tau_reference_s": tau_reference,
                    "width_um": width, "ramp_cap_f": ramp_cap}
