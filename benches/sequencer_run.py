import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversion import (COLUMNS, FRAME_CLOCKS, MID_SCALE, ROOT, TRIM_NETS, VREFH, VREFL, BenchError,  # noqa: E402
                        bits_bridge, converter_deck, simulate, transient)
import slots  # noqa: E402

DIGITAL = ROOT / "build" / "rtl" / "sequencer_digital.vvp"
SETTLE_FRAMES = 12   # the sequencer's bias wait
FRAMES = SETTLE_FRAMES + 8


def deck(vdd):
    inputs = ["* Column 1 converts mid-scale, and the others sit around it as in the linearity frame.",
              "Vin1 vin1 0 0.55"]
    for column, level in zip(range(2, COLUMNS + 1), MID_SCALE):
        inputs.append(f"Vin{column} vin{column} 0 {level:.7g}")
    reference = ["* A bench stand-in for the reference column's input switch, led by the sequencer's refsel.",
                 f"Breference vref 0 V = {VREFL} + {VREFH - VREFL}*v(refsel)/{vdd}"]

    driven = ["dreset", "daz", "dsample", "drefsel", *("d" + net for net in TRIM_NETS)]
    sequencer = [*bits_bridge(vdd, ["outref", "out1"], ["dref", "d1"]),
                 f"Adigital [dref d1] [{' '.join(driven)}] digital",
                 f'.model digital d_cosim simulation="ivlng" sim_args=["{DIGITAL}"]',
                 f"Alevels [{' '.join(driven)}] [reset az sample refsel {' '.join(TRIM_NETS)}] levels",
                 f".model levels dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9"]

    return converter_deck("sequencer run: the calibration sequencer in Verilog on the converter", vdd,
                          [("INPUTS", inputs), ("REFERENCE INPUT", reference)], [("SEQUENCER", sequencer)],
                          [transient(FRAMES * FRAME_CLOCKS + 3)], spaced=True)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not DIGITAL.is_file():
            raise BenchError(f"{DIGITAL} is not built (make rtl)")
        with slots.converter_slot():
            output = simulate(folder, "sequencer", deck(vdd))
    except (BenchError, KeyError, ValueError, slots.SlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    frames = re.findall(r"^frame (\d+) refsel (\d) reference (\d+) column (\d+) trim (\d+) (\d+) offset (\d+) "
                        r"calibrated (\d)\s*$", output, re.M)
    if len(frames) < FRAMES - 1:
        print(f"error: the sequencer printed {len(frames)} frames", file=sys.stderr)
        return 1
    for frame in frames:
        print("frame {} refsel {} reference {} column {} trim {} {} offset {} calibrated {}".format(*frame))
    pairs = [(int(low[2]), int(high[2])) for low, high in zip(frames[0::2], frames[1::2])]
    print(f"sequencer_last_span_counts = {pairs[-1][1] - pairs[-1][0]}")
    print(f"sequencer_calibrated = {frames[-1][7]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
