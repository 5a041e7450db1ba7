import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import integrator_study as study  # noqa: E402

FIRST_CUT = """* ramp, a stub of the first cut's netlist
.subckt ramp VDD VSS RESET RAMP IBN
Xm1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4
Xro1 rin IBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1
Xout rin RAMP vcas2 VDD mirror_p_m
Xcap RAMP VSS VSS caparray_l
.ends
"""


@pytest.fixture
def spice(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "SPICE", tmp_path)
    return tmp_path


# Cell

def test_cell_keeps_the_reference_and_replaces_the_output(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT)
    text = study.cell(study.SIZES)
    assert ".subckt ramp_study VDD VSS RESET RAMP IBN" in text
    assert "Xm1 vn vn VSS VSS" in text
    assert "mirror_p_m" not in text and "caparray_l" not in text
    assert "Xcint x RAMP sky130_fd_pr__cap_mim_m3_1 W=65.8 L=65.8 MF=1" in text
    assert text.count("sky130_fd_pr__nfet_01v8 W=1 L=4") == 8 + study.SIZES["CANCEL"] + study.SIZES["DUMMY"]
    assert text.rstrip().endswith(".ends")


def test_sizes_reach_the_cell(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT)
    text = study.cell(dict(study.SIZES, CC=18, CANCEL=3))
    assert "Xcc RAMP a sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1" in text
    assert sum(line.startswith("Xcan") and "IBN" in line for line in text.splitlines()) == 3


def test_gated_and_zeroed_miller_capacitor(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT)
    gated = study.cell(dict(study.SIZES, CC_SWITCH=2))
    assert "Xcc ccb a " in gated and "Xsccn ccb rstb RAMP" in gated and "Xsccg ccb RESET VSS" in gated
    zeroed = study.cell(dict(study.SIZES, CC_ZERO_L=10))
    assert "Xcc RAMP ccz " in zeroed and "Xrz ccz a VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10" in zeroed


def test_integrating_capacitor_in_units(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT)
    text = study.cell(dict(study.SIZES, CINT_UNITS=8))
    assert sum(line.startswith("Xcint") and " x RAMP " in line for line in text.splitlines()) == 8
    assert "W=65.8" not in text


def test_miller_capacitor_in_units(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT)
    text = study.cell(dict(study.SIZES, CC_UNITS=3))
    assert sum(line.startswith(("Xcc ", "Xccu")) and " RAMP a " in line for line in text.splitlines()) == 3


def test_output_cascode_and_load(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT)
    text = study.cell(dict(study.SIZES, OUT_CASCODE=1, LOAD=4))
    assert "Xsout RAMP RESET out VDD sky130_fd_pr__pfet_01v8" in text and "Xsoutn" not in text
    assert sum(line.startswith("Xol") and " out vbn VSS " in line for line in text.splitlines()) == 4
    assert "Xol" not in study.cell(study.SIZES)


def test_netlist_without_a_ramp_output_fails(spice):
    (spice / "ramp.spice").write_text(FIRST_CUT.replace("Xro1", "Xsomething"))
    with pytest.raises(study.StudyError):
        study.cell(study.SIZES)


def test_missing_netlist_fails(spice):
    with pytest.raises(OSError):
        study.cell(study.SIZES)


# Deck

def test_trim_code_in_both_halves(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = study.deck("tt", 27, 1.8, 50, 4)
    levels = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Vtrim")}
    assert [levels[f"Vtrim{6 + k}"] for k in range(7)] == [0, 1.8, 0, 0, 1.8, 1.8, 0]
    assert [levels[f"Vtrim{k}"] for k in range(6)] == [0, 0, 1.8, 0, 0, 0]
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" in text


def test_wrong_arguments_print_usage(capsys):
    assert study.main(["tt", "27"]) == 2
    assert "usage" in capsys.readouterr().err


def test_garbled_number_fails(capsys):
    assert study.main(["tt", "warm", "1.8", "50", "4"]) == 1
    assert "error" in capsys.readouterr().err


def test_garbled_sizes_fail(capsys):
    assert study.main(["tt", "27", "1.8", "50", "4", "{CC: 23"]) == 1
