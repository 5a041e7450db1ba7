import math

import numpy as np

from dinramp.sizing.base import BOLTZMANN, CHARGE, SizingError, positive, thermal_voltage_v


# CHAIN

def dynamic_range_db(signal_v, noise_v):
    return 20 * math.log10(positive("signal", signal_v) / positive("noise", noise_v))


def bits_for(range_db):
    return math.ceil((range_db - 1.76) / 6.02)


def data_rate_bps(channels, sample_rate_hz, bits):
    return channels * sample_rate_hz * bits


def lsb_v(full_scale_v, bits):
    return full_scale_v / 2 ** bits


def size_chain(design):
    plan, rows = design.plan, design.limits["rows"]
    range_db = dynamic_range_db(plan["lfp_v"], plan["input_noise_v"])
    bits = bits_for(range_db)
    lsb = lsb_v(plan["full_scale_v"], bits)
    design.chain = {
        "range_db": range_db, "bits": bits,
        "data_rate_bps": data_rate_bps(plan["channels"], plan["sample_rate_hz"], bits),
        "lsb_v": lsb,
        "noise_limit_v": rows["comparator_noise"]["max"] * lsb,
        "offset_limit_v": rows["column_offset"]["max"] * lsb,
        "current_limit_a": rows["comparator_current"]["max"] * 1e-6,
        "frame_limit_s": rows["conversion_time"]["max"] * 1e-6,
        "full_scale_counts": plan["input_high_v"] / lsb,
        "frame_rate_s": 1 / plan["sample_rate_hz"],
    }
    if abs(design.chain["frame_rate_s"] - plan["frame_s"]) > 1e-12:
        raise SizingError("the frame does not equal one sample period")


# NOISE

def subthreshold_noise_v(temperature_k, kappa, bandwidth_hz, device_current_a):
    """The expression of the reference paper, with I_D the current of one input device."""
    positive("input device current", device_current_a)
    thermal = thermal_voltage_v(temperature_k)
    return math.sqrt(4 * BOLTZMANN * temperature_k * math.pi * thermal * bandwidth_hz
                     / (2 * kappa ** 2 * device_current_a))


def pair_noise_v(temperature_k, kappa, bandwidth_hz, tail_current_a):
    """Two devices of tail/2 each, shot noise 2qI, through one pole (noise bandwidth pi/2 BW)."""
    positive("tail current", tail_current_a)
    device = tail_current_a / 2
    gm = kappa * device / thermal_voltage_v(temperature_k)
    density = 2 * (2 * CHARGE * device) / gm ** 2
    return math.sqrt(density * math.pi / 2 * bandwidth_hz)


def checked_preamp_noise_v(temperature_k, kappa, bandwidth_hz, device_current_a, tail_current_a):
    expression = subthreshold_noise_v(temperature_k, kappa, bandwidth_hz, device_current_a)
    derived = pair_noise_v(temperature_k, kappa, bandwidth_hz, tail_current_a)
    if abs(expression / derived - 1) > 1e-6:
        raise SizingError(f"the noise expression gives {expression * 1e6:.1f} uV with I_D = "
                          f"{device_current_a * 1e9:.0f} nA, the pair's derivation {derived * 1e6:.1f} uV with a "
                          f"{tail_current_a * 1e9:.0f} nA tail; I_D must be one device's current, half the tail")
    return expression


def resistor_load_factor(thermal_v, device_current_a, resistance_ohm):
    """4kT/R of a load resistor over 2qI_D of the input device it loads."""
    positive("thermal voltage", thermal_v)
    positive("input device current", device_current_a)
    positive("load resistance", resistance_ohm)
    return 2 * thermal_v / (device_current_a * resistance_ohm)


def sampled_noise_v(temperature_k, gate_cap_f, attenuation):
    """kT/C on both gates, referred to the input."""
    positive("gate capacitance", gate_cap_f)
    return math.sqrt(2 * BOLTZMANN * temperature_k / gate_cap_f) / attenuation


def loop_noise_factor(kappa, load_factor, switch_ohm, gm_s):
    """Auto-zero loop noise over kT/C: switch and diode weighted by their resistance."""
    excess = (1 + load_factor) / (2 * kappa)
    return (switch_ohm + excess / gm_s) / (switch_ohm + 1 / gm_s)


def flicker_fit(rows, fingers):
    """Side flicker density A/f^beta and white density, from the kit's one-finger spectrum."""
    white = sorted(row["input_psd_v2_per_hz"] for row in rows if 1e5 <= row["frequency_hz"] <= 1e6)
    if not white:
        raise SizingError("kit_noise.csv has no white-noise points between 100 kHz and 1 MHz")
    white_density = white[len(white) // 2]
    low = [row for row in rows if row["frequency_hz"] <= 31.7]
    if len(low) < 2:
        raise SizingError("kit_noise.csv has fewer than two points below 32 Hz")
    first, last = low[0], low[-1]
    beta = -math.log((last["input_psd_v2_per_hz"] - white_density) / (first["input_psd_v2_per_hz"] - white_density)) \
        / math.log(last["frequency_hz"] / first["frequency_hz"])
    amplitude = (first["input_psd_v2_per_hz"] - white_density) * first["frequency_hz"] ** beta
    return amplitude / fingers, beta, white_density / fingers


def flicker_residue_v(amplitude, beta, hold_s, bandwidth_hz, attenuation):
    """Pair flicker left after auto-zero: two sides through 4 sin^2(pi f T) and one pole."""
    positive("hold time", hold_s)
    positive("bandwidth", bandwidth_hz)
    frequency = np.logspace(math.log10(1e-4 / hold_s), math.log10(1e4 * max(bandwidth_hz, 1 / hold_s)), 400_001)
    density = 2 * amplitude / frequency ** beta / (1 + (frequency / bandwidth_hz) ** 2) \
        * 4 * np.sin(np.pi * frequency * hold_s) ** 2
    return math.sqrt(np.trapezoid(density * frequency, np.log(frequency))) / attenuation
