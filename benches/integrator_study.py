import hashlib
import json
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ramp_linearity  # noqa: E402
from conversion import BenchError, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "build" / "spice"
PERIOD = 1 / 49.6e6
RELEASE = 2.94e-6

# SIZES
# Counts are of unit devices, so that ratios do not lean on the kit's narrow-width effect;
# capacitor entries are the side of one square MiM device in um.
SIZES = dict(TAIL=4, SINK=4, OUT=4, OUT_L=1, CC=23, CC2=40, CINT=65.8, CASCODE_BIAS_L=300, VX_L=181,
             DUMMY=7, CANCEL=1, DELAY_W=2, DELAY_L=4, OUT_SWITCH=4, CC_SWITCH=0, CC_ZERO_L=0, CINT_UNITS=0, CC_UNITS=1, OUT_CASCODE=0, LOAD=0)


class StudyError(Exception):
    pass


def nfet(name, d, g, s, w, length, b="VSS"):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 W={w} L={length}"


def pfet(name, d, g, s, w, length, b="VDD"):
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 W={w} L={length}"


def mim(name, top, bottom, side):
    return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1"


def gate(name, a, b, on, off, units):
    return [nfet(name + "n", a, on, b, units, 0.15), pfet(name + "p", a, off, b, 2 * units, 0.15)]


def integrator(s):
    lines = []
    # Sink from X
    lines += [nfet(f"ro{k + 1}", "x", "IBN", "VSS", 1, 4) for k in range(8)]
    # Bias lines
    lines += [nfet("nbt", "vbp", "vn", "VSS", 8, 2), pfet("pbt", "vbp", "vbp", "VDD", 2, 1),
              pfet("pbn", "vbn", "vbp", "VDD", 2, 1), nfet("nbn", "vbn", "vbn", "VSS", 2, 0.5),
              pfet("pbc", "vbc", "vbp", "VDD", 0.42, 2), nfet("nbc", "vbc", "vbc", "rbc", 1, 2),
              f"Xrbc rbc VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={s['CASCODE_BIAS_L']}"]
    # VX, a copy of the reference current in res_xhigh_po
    lines += [pfet("pvx", "vxt", "vbp", "VDD", 2, 1), nfet("nr", "vxt", "vxt", "vx", 2, 0.5),
              f"Xrx1 vx rx1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L={s['VX_L']}",
              f"Xrx2 rx1 VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L={s['VX_L']}",
              pfet("cvx", "VSS", "vx", "VSS", 16, 16, b="VSS")]
    # Stage 1, folded cascode
    lines += [pfet(f"tail{k + 1}", "cs", "vbp", "VDD", 2, 1) for k in range(s["TAIL"])]
    lines += [pfet("m1", "fa1", "xin", "cs", 20, 0.5, b="cs"), pfet("m2", "fa2", "vx", "cs", 20, 0.5, b="cs")]
    for k in range(s["SINK"]):
        lines += [nfet(f"s1_{k + 1}", "fa1", "vbn", "VSS", 2, 0.5), nfet(f"s2_{k + 1}", "fa2", "vbn", "VSS", 2, 0.5)]
    lines += [nfet("c1", "d1", "vbc", "fa1", 8, 0.5), nfet("c2", "a", "vbc", "fa2", 8, 0.5),
              pfet("l1", "d1", "d1", "VDD", 2, 2), pfet("l2", "a", "d1", "VDD", 2, 2)]
    # Miller current cancel, a trimmed-current copy that sinks Cc times the slope from A
    lines += [nfet(f"can{k + 1}", "a", "IBN", "cans", 1, 4) for k in range(s["CANCEL"])]
    lines.append(nfet("cansw", "cans", "rstb", "VSS", 1, 0.15))
    # Stage 2 and its switches
    lines += [pfet(f"o{k + 1}", "out", "a", "VDD", 2, s["OUT_L"]) for k in range(s["OUT"])]
    if s["OUT_CASCODE"]:
        # A pfet in common gate, off during RESET: OUT stays a threshold above RAMP, so a sink on OUT saturates
        lines.append(pfet("sout", "RAMP", "RESET", "out", 2 * s["OUT_SWITCH"], 0.15))
    else:
        lines += gate("sout", "out", "RAMP", "rstb", "RESET", s["OUT_SWITCH"])
    lines += [nfet(f"ol{k + 1}", "out", "vbn", "VSS", 2, 0.5) for k in range(s["LOAD"])]
    if s["CC_SWITCH"]:
        lines += [mim("cc", "ccb", "a", s["CC"])] + gate("scc", "ccb", "RAMP", "rstb", "RESET", s["CC_SWITCH"])
        lines.append(nfet("sccg", "ccb", "RESET", "VSS", 1, 0.15))
    elif s["CC_ZERO_L"]:
        lines += [mim("cc", "RAMP", "ccz", s["CC"]),
                  f"Xrz ccz a VSS sky130_fd_pr__res_xhigh_po W=0.35 L={s['CC_ZERO_L']}"]
    else:
        lines += [mim(f"ccu{k}" if k else "cc", "RAMP", "a", s["CC"]) for k in range(s["CC_UNITS"])]
    lines += [mim("cc2", "cc2b", "a", s["CC2"]), nfet("scc2", "cc2b", "RESET", "out", 1, 0.15)]
    # Dummy line load in unity gain
    lines += [nfet(f"dum{k + 1}", "dums", "IBN", "VSS", 1, 4) for k in range(s["DUMMY"])]
    lines.append(nfet("dumsw", "out", "RESET", "dums", 1, 0.15))
    if s["CINT_UNITS"]:
        lines += [mim(f"cint{k + 1}", "x", "RAMP", s["CC"]) for k in range(s["CINT_UNITS"])]
    else:
        lines.append(mim("cint", "x", "RAMP", s["CINT"]))
    # Reset steps: D is RESET delayed by a reference copy into a gate capacitor
    lines += [pfet("rstbp", "rstb", "RESET", "VDD", 0.42, 0.15), nfet("rstbn", "rstb", "RESET", "VSS", 0.42, 0.15),
              pfet("pdl", "dlc", "vbp", "VDD", 2, 1), pfet("dlsw", "dl", "rstb", "dlc", 0.42, 0.15),
              nfet("dlrs", "dl", "rstb", "VSS", 0.42, 0.15), nfet("dlcap", "VSS", "dl", "VSS", s["DELAY_W"], s["DELAY_L"]),
              pfet("i1p", "db", "dl", "VDD", 0.42, 0.15), nfet("i1n", "db", "dl", "VSS", 0.42, 0.15),
              pfet("i2p", "d", "db", "VDD", 0.42, 0.15), nfet("i2n", "d", "db", "VSS", 0.42, 0.15)]
    # Step 1 shorts the capacitor; the input follows OUT in steps 1 and 2 and X outside step 1
    lines += [nfet("scap1", "RAMP", "RESET", "sc", 2, 0.15), nfet("scap2", "sc", "db", "x", 2, 0.15),
              nfet("sxa", "xin", "rstb", "x", 1, 0.15), nfet("sxb", "xin", "d", "x", 1, 0.15),
              nfet("sxo", "xin", "RESET", "out", 1, 0.15)]
    lines.append("Xreset RAMP RESET VSS VSS VDD VSS ring_dnw_reset")
    return lines


def cell(sizes):
    source = (SPICE / "ramp.spice").read_text()
    if "Xro1 " not in source:
        raise StudyError("build/spice/ramp.spice has no ramp output to replace (make schematics)")
    head = source[:source.index("Xro1 ")].replace(".subckt ramp ", ".subckt ramp_study ", 1)
    return head + "\n".join(integrator(sizes)) + "\n.ends\n"


def deck(corner, temp, vdd, coarse, fine):
    trims = [f"Vtrim{6 + k} trim{6 + k} 0 {vdd * ((coarse >> k) & 1)}" for k in range(7)]
    trims += [f"Vtrim{k} trim{k} 0 {vdd * ((fine >> k) & 1)}" for k in range(6)]
    ports = " ".join(f"trim{k}" for k in range(12, -1, -1))
    includes = [f".include {SPICE / name}.spice" for name in ("mirror_ramp_p", "mirror_fine_p", "ring_dnw_reset")]
    return "\n".join(["integrator study", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}", *includes, ".include cell.spice",
                      f".temp {temp}", f"Vsupply vdd 0 {vdd}", f"Vcolumns vdd_columns 0 {vdd}",
                      *trims,
                      f"Vreset reset 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 1e-9} 0)",
                      "* The 17 columns' share of the line as a linear stand-in, and their bias nfets on IBN",
                      "Ccolumns ramp 0 7.2p",
                      "Xcolumn_bias vdd_columns ibn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=17",
                      f"Xramp vdd 0 reset {ports} ramp ibn ramp_study",
                      ".control", "tran 5n 25u 0 20n", "set wr_singlescale", "wrdata ramp.txt v(ramp)", ".endc", ".end"])


def run(folder, corner, temp, vdd, coarse, fine, sizes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell(sizes))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    simulate(folder, "study", deck(corner, temp, vdd, coarse, fine) + "\n")
    data = numpy.loadtxt(folder / "ramp.txt")
    times, volts = data[:, 0], data[:, 1]
    edges = numpy.arange(RELEASE, 24.9e-6, PERIOD)
    return ramp_linearity.linearity(list(edges), list(numpy.interp(edges, times, volts)))


def main(arguments):
    if len(arguments) not in (5, 6):
        print("usage: integrator_study.py CORNER TEMP VDD COARSE FINE [JSON]", file=sys.stderr)
        return 2
    try:
        corner, temp, vdd = arguments[0], float(arguments[1]), float(arguments[2])
        coarse, fine = int(arguments[3]), int(arguments[4])
        sizes = dict(SIZES, **(json.loads(arguments[5]) if len(arguments) == 6 else {}))
        digest = hashlib.sha1(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:8]
        folder = ROOT / "build" / "integrator_study" / f"{corner}_{coarse}_{fine}_{digest}"
        inl, dnl, slope = run(folder, corner, temp, vdd, coarse, fine, sizes)
    except (StudyError, BenchError, ramp_linearity.BadSamples, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {inl:.4g}\ndnl_lsb = {dnl:.4g}\nslope_v_per_us = {slope:.5g}")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
