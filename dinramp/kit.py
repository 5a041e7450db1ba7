import math

GRID_UM = 0.005
NAME = "sky130"

# Smallest drawn sizes of the 1.8 V devices in sky130_fd_pr
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "min_w": 0.42, "min_l": 0.15, "polarity": "n"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "min_w": 0.42, "min_l": 0.15, "polarity": "p"},
}


class KitError(ValueError):
    pass


def device(name):
    if name not in DEVICES:
        raise KitError(f"unknown device '{name}': {NAME} offers {', '.join(sorted(DEVICES))}")
    return DEVICES[name]


def on_grid(value):
    steps = value / GRID_UM
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def check_size(name, width, length):
    rules = device(name)
    for label, value, least in (("W", width, rules["min_w"]), ("L", length, rules["min_l"])):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise KitError(f"{name}: {label} = {value!r} is not a number")
        if value < least - 1e-9:
            raise KitError(f"{name}: {label} = {value} um is below the kit minimum of {least} um")
        if not on_grid(value):
            raise KitError(f"{name}: {label} = {value} um is off the {GRID_UM * 1000:.0f} nm grid")


def check_count(label, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise KitError(f"{label} = {value!r} must be a whole number of at least 1")
