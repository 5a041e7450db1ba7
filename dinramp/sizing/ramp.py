# TRIM

def trim_steps(low, high, coarse_bits, fine_bits, fine_span):
    coarse = (high - low) / (2 ** coarse_bits - 1)
    fine = fine_span * coarse / (2 ** fine_bits - 1) if fine_bits else None
    return coarse, fine


def worst_half_step(low, step):
    return step / 2 / low


def trim_covers(low, high, spread_low, spread_high):
    return low <= 1 / spread_high and 1 / spread_low <= high


def untrimmed_slope(temperature_k, resistor_ratio, mim_ratio, typical_k):
    """A weak-inversion beta multiplier gives U_T ln K / R, so the slope follows T/(R C)."""
    return temperature_k / typical_k / resistor_ratio / mim_ratio
