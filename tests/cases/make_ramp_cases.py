import math
from pathlib import Path

# SYNTHETIC RAMP
# 10 mV steps at the counter's clock. Samples 7 to 106 lie between 0.05 V and 1.05 V and are
# the end points of the fit, so a bow or bump that vanishes there leaves the mean step alone.
PERIOD = 1 / 49.6e6
STEP = 0.01
FIRST, LAST, COUNT = 7, 106, 121
FOLDER = Path(__file__).resolve().parent / "ramp"


def straight(index):
    return 0.0551 + (index - FIRST) * STEP


def bow(peak_lsb):
    """A parabola through both end points, peak_lsb steps off the line at the middle."""
    span = LAST - FIRST
    return lambda index: peak_lsb * STEP * 4 * (index - FIRST) * (LAST - index) / span**2 if FIRST <= index <= LAST else 0.0


def bump(centre, peak_lsb, width=30):
    """A sin^2 bump of width samples, whose steps stay small."""
    def shape(index):
        phase = (index - centre) / width + 0.5
        return peak_lsb * STEP * math.sin(math.pi * phase) ** 2 if 0 <= phase <= 1 else 0.0
    return shape


def moved(index_moved, by_lsb):
    """One sample off the line, which makes two steps of 1 + by and 1 - by."""
    return lambda index: by_lsb * STEP if index == index_moved else 0.0


def write(name, *errors, count=COUNT):
    lines = [" time v(ramp)"]
    for index in range(count):
        volts = straight(index) + sum(error(index) for error in errors)
        lines.append(f" {index * PERIOD:.10e} {volts:.10e}")
    (FOLDER / f"{name}.txt").write_text("\n".join(lines) + "\n")


def main():
    FOLDER.mkdir(exist_ok=True)

    # BOW, BOTH SIGNS
    write("bow_up", bow(0.3))
    write("bow_down", bow(-0.3))
    write("bow_past_limit", bow(0.51))
    write("bow_inside_limit", bow(-0.49))

    # STEPS
    write("step_past_limit", moved(40, 0.105))
    write("step_inside_limit", moved(40, -0.095))

    # WORST OF TWO, BOTH ORDERS
    write("bumps_larger_first", bump(30, 0.4), bump(80, -0.25))
    write("bumps_larger_last", bump(30, 0.25), bump(80, -0.4))
    write("steps_larger_first", moved(30, 0.08), moved(80, -0.06))
    write("steps_larger_last", moved(30, 0.06), moved(80, -0.08))

    # BROKEN INPUT
    write("short", count=95)
    text = (FOLDER / "bow_up.txt").read_text().split("\n")
    text[50] = text[50].split()[0] + " 0.4O3"
    (FOLDER / "garbled.txt").write_text("\n".join(text))


if __name__ == "__main__":
    main()
