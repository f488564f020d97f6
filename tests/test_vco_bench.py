"""Oscillator bench drift and read window"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from spice_run import BenchError, run  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOCK = {"sweep_band": 8, "lock_band": 5, "lock_flo": 900, "lock_fhi": 1100}

# stand-in kick: a supply step through 20 fF onto 2.02 pF, settling in 50 kOhm x 2.02 pF
COUPLING = 20e-15 / 2.02e-12
TAU_S = 50e3 * 2.02e-12
SHARE_PER_V = 2.0
EARLY_MIDDLE_S = 65e-9


def bench(tmp_path, monkeypatch, cells_text):
    """Run benches/vco.sp in lock mode on the stand-in cells and return its figures."""
    cells = tmp_path / "cells.sp"
    cells.write_text(cells_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "vco_bench_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    found, _ = run(ROOT / "benches" / "vco.sp", "standin", tmp_path / "run", params=LOCK)
    return found


@pytest.mark.parametrize("step", [-0.05, 0.05, -0.002])
def test_drift_of_a_free_start_and_a_settled_read(tmp_path, monkeypatch, step):
    print(f"stand-in ring with a {step * 1e3:+.0f} mV supply step")
    text = (CASES / "vco_bench_cells.sp").read_text().replace("step=-0.05", f"step={step}")
    found = bench(tmp_path, monkeypatch, text)

    # The early window runs fast when vref is kicked down, so the drift has the step's sign.
    # The 2 mV step gives 21 ppm, which a ratio of 6-digit frequencies would miss by 2 to 7 ppm.
    expected = step * COUPLING * SHARE_PER_V * math.exp(-EARLY_MIDDLE_S / TAU_S) * 1e6
    assert found["vco_drift_ppm"] == pytest.approx(expected, rel=0.02, abs=1.5)
    assert abs(found["vco_read_offset_ppm"]) < 1.5
    assert found["f_read_mhz"] == pytest.approx(found["f_drift_late_mhz"], rel=2e-5)
    assert (found["vco_hold_ns"], found["vco_read_from_ns"], found["vco_read_periods"]) == (20, 60, 8)


def test_missing_reference_node_fails(tmp_path, monkeypatch):
    print("stand-in ring without a vref node")
    text = (CASES / "vco_bench_cells.sp").read_text().replace("vref", "vsteer")
    with pytest.raises(BenchError):
        bench(tmp_path, monkeypatch, text)


def test_lock_run_without_drift_finds_the_same_lock_point(tmp_path, monkeypatch):
    print("stand-in lock run with and without the drift runs")
    text = (CASES / "vco_bench_cells.sp").read_text()
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "vco_bench_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    (tmp_path / "cells.sp").write_text(text)
    whole, _ = run(ROOT / "benches" / "vco.sp", "standin", tmp_path / "whole", params=LOCK)
    short, _ = run(ROOT / "benches" / "vco.sp", "standin", tmp_path / "short",
                   params=dict(LOCK, lock_drift=0))
    for name in ("lock_band", "vctl_lock_v", "f_lock_run_mhz", "kvco_mhz_per_v", "vco_power_mw"):
        assert short[name] == whole[name], name
    assert "vco_drift_ppm" in whole
    assert not [name for name in short if "drift" in name or "read" in name]


def test_band_sweep_without_the_middle_point(tmp_path, monkeypatch):
    print("stand-in band 3 swept with and without its 0.9 V point")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "vco_bench_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    (tmp_path / "cells.sp").write_text((CASES / "vco_bench_cells.sp").read_text())
    whole, _ = run(ROOT / "benches" / "vco.sp", "standin", tmp_path / "whole",
                   params={"sweep_band": 3})
    short, _ = run(ROOT / "benches" / "vco.sp", "standin", tmp_path / "short",
                   params={"sweep_band": 3, "sweep_middle": 0})
    bands = sorted(name for name in short if name.startswith("f_b"))
    assert bands == [f"f_b3_{label}_mhz" for label in ("0v4", "0v5", "1v3", "1v4")]
    assert whole["f_b3_1v4_mhz"] > whole["f_b3_0v9_mhz"] > whole["f_b3_0v4_mhz"] > 0
    for name in bands:
        assert short[name] == whole[name], name
