import math

NAME = "sky130"
GRID_UM = 0.005           # manufacturing grid

# Magic's sky130 generator rounds W and L up to 10 nm, so 0.585 um is drawn as 0.59 um.
DRAWN_GRID_UM = 0.01

# Below this L Magic's generator puts the gate contacts of a multi-finger device on
# alternate sides, where they land on our source and drain drops.
INTERLEAVED_BELOW_L_UM = 0.26

# Smallest drawn sizes of the 1.8 V devices in sky130_fd_pr, and the largest the library draws
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "min_w": 0.42, "min_l": 0.15, "polarity": "n"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "min_w": 0.42, "min_l": 0.15, "polarity": "p"},
}
MAX_W_UM = 10.0
MAX_L_UM = 10.0
MAX_FINGERS = 8
MAX_UNITS = 64            # units of one matched set, multiplier included


# cap_mim_m3_1 unit sides accepted by Magic's generator, in um
MIM_MIN_UM = 2.0
MIM_MAX_UM = 30.0


class KitError(ValueError):
    pass


def device(name, cell=None):
    if name not in DEVICES:
        where = f"{cell}: " if cell else ""
        raise KitError(f"{where}unknown device '{name}': {NAME} offers {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


def on_grid(value, grid=GRID_UM):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def _nearest(value, grid):
    below = math.floor(value / grid + 1e-6) * grid
    return f"{below:.3f}".rstrip("0").rstrip("."), f"{below + grid:.3f}".rstrip("0").rstrip(".")


def check_size(cell, name, width, length):
    rules = device(name, cell)
    for label, value, least, most in (("W", width, rules["min_w"], MAX_W_UM),
                                      ("L", length, rules["min_l"], MAX_L_UM)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise KitError(f"{cell}: {name} {label} = {value!r} is not a number")
        if value < least - 1e-9:
            raise KitError(f"{cell}: {name} {label} = {value} um is below the kit minimum of {least} um")
        if value > most + 1e-9:
            raise KitError(f"{cell}: {name} {label} = {value} um is above the library's largest, {most} um")
        if not on_grid(value):
            low, high = _nearest(value, GRID_UM)
            raise KitError(f"{cell}: {name} {label} = {value} um is off the {GRID_UM * 1000:.0f} nm grid "
                           f"(nearest {low} or {high} um)")
        if not on_grid(value, DRAWN_GRID_UM):
            low, high = _nearest(value, DRAWN_GRID_UM)
            raise KitError(f"{cell}: {name} {label} = {value} um cannot be drawn exactly, because Magic's "
                           f"generator draws on {DRAWN_GRID_UM * 1000:.0f} nm (nearest {low} or {high} um)")


def check_count(label, value, most=None):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise KitError(f"{label} = {value!r} must be a whole number of at least 1")
    if most is not None and value > most:
        raise KitError(f"{label} = {value} is above the library's largest, {most}")


def check_mim(cell, width, length):
    for label, value in (("W", width), ("L", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise KitError(f"{cell}: cap_mim_m3_1 {label} = {value!r} is not a number")
        if not MIM_MIN_UM - 1e-9 <= value <= MIM_MAX_UM + 1e-9:
            raise KitError(f"{cell}: cap_mim_m3_1 {label} = {value} um is outside {MIM_MIN_UM} to {MIM_MAX_UM} um")
        if not on_grid(value, DRAWN_GRID_UM):
            low, high = _nearest(value, DRAWN_GRID_UM)
            raise KitError(f"{cell}: cap_mim_m3_1 {label} = {value} um cannot be drawn exactly "
                           f"(nearest {low} or {high} um)")
