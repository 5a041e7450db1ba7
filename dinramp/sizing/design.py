from dataclasses import dataclass, field

from dinramp.sizing.base import PLAN, Kit, load_limits
from dinramp.sizing.calibration import size_trim
from dinramp.sizing.chain import size_chain
from dinramp.sizing.comparator import size_current, size_kickback, size_noise, size_stacks, size_stage_one
from dinramp.sizing.review import size_ci, size_first_plan
from dinramp.sizing.timing import size_timing


# DESIGN

@dataclass
class Design:
    plan: dict
    limits: dict
    kit: Kit
    chain: dict = field(default_factory=dict)
    stages: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)
    trim: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)
    stacks: list = field(default_factory=list)
    ranges: list = field(default_factory=list)
    kickback: dict = field(default_factory=dict)
    reset: dict = field(default_factory=dict)
    ci: dict = field(default_factory=dict)
    first_plan: dict = field(default_factory=dict)
    hazard: dict = field(default_factory=dict)


def size(kit=None, plan=PLAN, limits=None):
    limits = limits or load_limits()
    kit = kit or Kit(limits=limits)
    design = Design(plan=dict(plan), limits=limits, kit=kit)
    size_chain(design)
    size_stage_one(design)
    size_timing(design)
    size_noise(design)
    size_trim(design)
    size_current(design)
    size_stacks(design)
    size_kickback(design)
    size_ci(design)
    size_first_plan(design)
    return design


# MARGINS

def budgets(design):
    chain, timing, stages = design.chain, design.timing, design.stages
    noise_corner = chain["noise_worst_corner"]
    current = design.current
    rows = [
        ("comparator noise", f"{stages[noise_corner].noise['total_v'] * 1e6:.1f} uV at {noise_corner}",
         f"{chain['noise_limit_v'] * 1e6:.1f} uV", 1 - stages[noise_corner].noise["total_v"] / chain["noise_limit_v"]),
        ("comparator current", f"{current['rows'][current['worst']]['total_a'] * 1e6:.3f} uA at {current['worst']}",
         f"{chain['current_limit_a'] * 1e6:.1f} uA",
         1 - current["rows"][current["worst"]]["total_a"] / chain["current_limit_a"]),
    ]
    slowest = timing["rows"][timing["slowest"]]
    rows.append(("conversion time", f"{slowest['frame_s'] * 1e6:.3f} us at {timing['slowest']}",
                 f"{chain['frame_limit_s'] * 1e6:.1f} us", slowest["slack_s"] / chain["frame_limit_s"]))
    settle = timing["rows"][timing["settle_corner"]]["settle_s"]
    rows.append(("auto-zero settling", f"{settle * 1e6:.2f} us at {timing['settle_corner']}",
                 f"{timing['az_s'] * 1e6:.1f} us", 1 - settle / timing["az_s"]))
    rows.append(("trim half step", f"{design.trim['fine_half'] * 100:.4f} % of the slope", "0.05 %",
                 1 - design.trim["fine_half"] / design.plan["trim_half_step_limit"]))
    low, high = design.plan["trim_low"], design.plan["trim_high"]
    silicon = design.plan["silicon_spread"]
    rows.append(("trim range, silicon spread", f"{1 / silicon[1]:.3f} to {1 / silicon[0]:.3f}",
                 f"{low} to {high}", min(1 - low / (1 / silicon[1]), 1 - (1 / silicon[0]) / high)))
    rows.append(("stage-1 load resistor", f"{chain['load_drawn_ohm'] / 1e6:.3f} MOhm drawn at tt",
                 f"{chain['load_bound_ohm'] / 1e6:.3f} MOhm", 1 - chain["load_drawn_ohm"] / chain["load_bound_ohm"]))
    kick = design.kickback["rows"][design.kickback["worst"]]
    rows.append(("kickback per column", f"{kick['cascoded_lsb']:.5f} LSB at {design.kickback['worst']}",
                 f"{design.plan['kickback_lsb']} LSB", 1 - kick["cascoded_lsb"] / design.plan["kickback_lsb"]))
    for stack in design.stacks:
        if not stack.name.startswith("first plan"):
            rows.append((f"headroom, {stack.name}", f"{stack.used_v:.3f} V at ss", f"{stack.supply_v:.2f} V",
                         stack.margin))
    for name in ("pfet pair gate", "stage 2 gate"):
        picked = [node for node in design.ranges if node.name == name and node.corner in design.kit.signed_off]
        worst = min(picked, key=lambda node: node.margin)
        rows.append((f"node range, {name}", f"{worst.low_v:.3f} V to {worst.high_v:.3f} V at {worst.corner}",
                     f"-0.2 V to VDD + 0.2 V", worst.margin))
    return rows


def violations(design):
    return [name for name, _, _, margin in budgets(design) if margin < 0]
