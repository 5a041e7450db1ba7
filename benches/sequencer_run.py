import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conversion import (COLUMNS, FRAME_CLOCKS, MID_SCALE, PERIOD, ROOT, VREFH, VREFL, BenchError,  # noqa: E402
                        simulate)

DIGITAL = ROOT / "build" / "rtl" / "sequencer_digital.vvp"
SETTLE_FRAMES = 12   # the sequencer's bias wait
FRAMES = SETTLE_FRAMES + 8


def deck(vdd):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    trims = [f"trim{k}" for k in range(12, -1, -1)]
    vins = " ".join(f"vin{k}" for k in range(1, COLUMNS + 1))
    outs = " ".join(f"out{k}" for k in range(1, COLUMNS + 1))
    lines = ["sequencer run: the calibration sequencer in Verilog on the converter",
             f".include {header}", f".include {netlist}", "", ".option klu", f".param vdd={vdd}", "",
             "* SUPPLY", "Vsupply vdd 0 {vdd}", "",
             "* INPUTS",
             "* Column 1 converts mid-scale, and the others sit around it as in the linearity frame.",
             "Vin1 vin1 0 0.55"]
    for column, level in zip(range(2, COLUMNS + 1), MID_SCALE):
        lines.append(f"Vin{column} vin{column} 0 {level:.7g}")

    lines += ["", "* REFERENCE INPUT",
              "* A bench stand-in for the reference column's input switch, led by the sequencer's refsel.",
              f"Breference vref 0 V = {VREFL} + {VREFH - VREFL}*v(refsel)/{vdd}", "",
              "* CONVERTER",
              f"Xconverter vdd 0 reset az sample {' '.join(trims)} vref {vins} ramp ibn outref {outs} converter", "",
              "* SEQUENCER",
              "Abits [outref out1] [dref d1] bits",
              f".model bits adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
              f"Adigital [dref d1] [dreset daz dsample drefsel {' '.join('d' + name for name in trims)}] digital",
              f'.model digital d_cosim simulation="ivlng" sim_args=["{DIGITAL}"]',
              f"Alevels [dreset daz dsample drefsel {' '.join('d' + name for name in trims)}] "
              f"[reset az sample refsel {' '.join(trims)}] levels",
              f".model levels dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9", "",
              ".control",
              f"tran {PERIOD:.6e} {(FRAMES * FRAME_CLOCKS + 3) * PERIOD:.6e} 0 20n",
              ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not DIGITAL.is_file():
            raise BenchError(f"{DIGITAL} is not built (make rtl)")
        output = simulate(folder, "sequencer", deck(vdd))
    except (BenchError, KeyError, ValueError) as error:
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
