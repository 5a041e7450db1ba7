import math
import os
import sys
from pathlib import Path

# End-point fit over the conversion range
LOW = 0.05
HIGH = 1.05
FEWEST_STEPS = 10


class BadSamples(Exception):
    pass


def read_samples(path):
    """(times, volts) of a wrdata file of one vector, with or without its header line."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BadSamples(f"cannot read {path}: {error.strerror}") from None
    times, volts = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or number == 1 and not _is_number(words[0]):
            continue
        if len(words) != 2 or not all(map(_is_number, words)):
            raise BadSamples(f"{path}:{number}: not a time and a voltage: {line.strip()!r}")
        time, volt = map(float, words)
        if not (math.isfinite(time) and math.isfinite(volt)):
            raise BadSamples(f"{path}:{number}: {line.strip()!r}")
        times.append(time)
        volts.append(volt)
    return times, volts


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def linearity(times, volts):
    """Largest |INL| and |DNL| in mean steps, and the mean slope in V/us, over the samples
    between LOW and HIGH, against the straight line through the first and last of them."""
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BadSamples("the sample times do not rise")
    inside = [index for index, volt in enumerate(volts) if LOW <= volt <= HIGH]
    if not inside:
        raise BadSamples(f"no sample lies between {LOW} V and {HIGH} V")
    first, last = inside[0], inside[-1]
    if first == 0 or last == len(volts) - 1 or volts[first - 1] >= LOW or volts[last + 1] <= HIGH:
        raise BadSamples(f"the ramp does not run from below {LOW} V to above {HIGH} V")
    if inside != list(range(first, last + 1)):
        raise BadSamples(f"the ramp leaves the range {LOW} V to {HIGH} V and comes back")
    if last - first < FEWEST_STEPS:
        raise BadSamples(f"{last - first} steps between {LOW} V and {HIGH} V")

    mean_step = (volts[last] - volts[first]) / (last - first)
    if mean_step <= 0:
        raise BadSamples("the ramp falls")
    inl = [(volts[index] - volts[first]) / mean_step - (index - first) for index in inside]
    dnl = [(volts[index + 1] - volts[index]) / mean_step - 1 for index in range(first, last)]
    period = (times[last] - times[first]) / (last - first)
    return max(map(abs, inl)), max(map(abs, dnl)), mean_step / period * 1e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        inl, dnl, slope = linearity(*read_samples(Path(folder) / "ramp_samples.txt"))
    except BadSamples as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ramp_inl_lsb = {inl:.6g}")
    print(f"ramp_dnl_lsb = {dnl:.6g}")
    print(f"ramp_slope_v_per_us = {slope:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
