"""Bench runner: corner headers, figures and failures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice_run  # noqa: E402

INVERTER = """* corner probe
{header}
vdd vdd 0 1.8
vin a 0 pulse(0 1.8 100p 50p 50p 1n 2n)
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
c1 y 0 10f
xr r1 0 0 sky130_fd_pr__res_high_po_0p35 l=10
vr r1 0 1
.temp 27
.control
tran 2p 3n
meas tran tpf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "tpf_ps = $&tpf"
op
let ohms = -1/i(vr)
echo "r_ohm = $&ohms"
.endc
.end
"""


def probe(tmp_path, corner):
    """Run an inverter and a poly resistor at a corner's models, at 27 C and 1.8 V."""
    header = tmp_path / f"{corner}.spice"
    spice_run.write_header(corner, header)
    text = "\n".join(line for line in header.read_text().splitlines()
                     if not line.startswith((".temp", ".param vdd")))
    header.write_text(text + "\n")
    deck = tmp_path / f"{corner}.sp"
    deck.write_text(INVERTER.format(header=f".include {header}"))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = spice_run.figures(out.stdout)
    print(f"{corner}: {found}")
    return found["tpf_ps"], found["r_ohm"]


def test_corners_move_transistors_and_passives(tmp_path):
    typical = probe(tmp_path, "tt_27C_1v80")
    slow = probe(tmp_path, "ss_125C_1v71")
    fast = probe(tmp_path, "ff_m40C_1v89")
    assert slow[0] > 1.1 * typical[0] > 1.1 * 1.1 * fast[0]
    assert slow[1] > 1.05 * typical[1] > 1.05 * 1.05 * fast[1]


def test_corner_parameters_pick_the_corner():
    lines = spice_run.corner_parameters("ss", "high", "high")
    assert lines[0].endswith("parameters_fet_ss.spice")
    assert lines[1].endswith("parameters_res_high.spice")
    assert lines[2].endswith("parameters_cap_high.spice")
    lines = spice_run.corner_parameters("ff", "low", "typ")
    assert lines[0].endswith("parameters_fet_ff.spice")
    assert lines[1].endswith("parameters_res_low.spice")
    assert lines[2].endswith("parameters_cap_nom.spice")


def test_corner_parameters_refuse_unknown():
    with pytest.raises(spice_run.BenchError):
        spice_run.corner_parameters("nokit", "high", "high")
    with pytest.raises(spice_run.BenchError):
        spice_run.corner_parameters("tt", "huge", "high")


def test_wrap_header_reads_signoff_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_RES", "high")
    monkeypatch.setenv("SIGNOFF_CAP", "low")
    path = tmp_path / "header.spice"
    spice_run.wrap_header("/some/header.spice", path)
    lines = path.read_text().splitlines()
    assert lines[0] == ".include /some/header.spice"
    assert lines[1].endswith("parameters_fet_ss.spice")
    assert lines[3].endswith("parameters_cap_low.spice")


def test_figures_parse_and_skip():
    text = "f_hi_mhz = 1234.5\nnoise = 3e-3\ntpf = 1e-11 targ= 2e-10\nbad = abc\n"
    assert spice_run.figures(text) == {"f_hi_mhz": 1234.5, "noise": 3e-3}


@pytest.mark.parametrize("line", [
    "Error: measure  tpf  :  failed",
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Cannot open shared library build/x.so",
    "Instance: alogic   Message: d_cosim failed to load simulation binary x.so",
])
def test_check_log_fails(line):
    with pytest.raises(spice_run.BenchError):
        spice_run.check_log("Circuit: x\n" + line + "\n")


def test_check_log_passes_clean():
    spice_run.check_log("Circuit: x\nWarning: something minor\nf = 1\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises((spice_run.BenchError, FileNotFoundError)):
        spice_run.run(tmp_path / "absent.sp", out=tmp_path / "out")


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nvdd vdd 0 {vdd}\nr1 vdd nowhere_model 1k\nxq a b unknown_cell\n"
                    ".control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(spice_run.BenchError):
        spice_run.run(deck, out=tmp_path / "out", timeout=120)


def test_stand_ins_refused_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice_run.BenchError):
        spice_run.run(deck, out=tmp_path / "out", standins=["vco"])


def test_signoff_runs_work_in_their_own_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sample_7"))
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\nvdd vdd 0 {vdd}\nr1 vdd 0 1k\n.control\nop\necho \"ok = 1\"\n.endc\n.end\n")
    found, _ = spice_run.run(deck)
    assert found["ok"] == 1
    assert (tmp_path / "sample_7" / "probe" / "run.sp").is_file()
