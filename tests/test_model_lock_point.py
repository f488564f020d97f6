"""Tests of the one-band model through a measured lock point."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import loop as zloop  # noqa: E402
from model import timedomain  # noqa: E402
from model.blocks import FigureError, at_lock_point  # noqa: E402
from model.plant import expected_band  # noqa: E402
from spice_run import figures as read_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_figures_tt.txt"

# lock point of band 3 at 866.67 MHz, from a walk of the ring bench at tt
LOCK = {"lock_band": 3.0, "lock_mhz": 866.666667, "vctl_lock_v": 1.0612,
        "kvco_mhz_per_v": 171.3, "vco_band_ratio": 1.108, "icp_code": 7.0,
        "cp_charge_gain_ua": 96.5}


def lock_figures(**changes):
    figures = read_figures(CASE.read_text())
    figures.update(LOCK)
    figures.update(changes)
    return figures


def test_band_line_passes_through_the_lock_point():
    print("one-band model: line through 866.67 MHz at 1.0612 V with 171.3 MHz/V")
    blocks = at_lock_point(lock_figures(), "tt_27C_1v80")
    assert blocks.frequency_hz(3, 1.0612) == pytest.approx(866.666667e6, rel=1e-9)
    assert blocks.frequency_hz(3, 1.1612) - blocks.frequency_hz(3, 1.0612) == \
        pytest.approx(17.13e6, rel=1e-9)
    assert blocks.kvco_hz_per_v(3, 0.7) == pytest.approx(171.3e6)
    assert blocks.vctl_for(3, 866.666667e6) == pytest.approx(1.0612, abs=1e-9)
    assert blocks.f_lo_hz[4] / blocks.f_lo_hz[3] == pytest.approx(1.108)
    assert blocks.vmid_v == pytest.approx(1.0612)
    assert expected_band(blocks, 866.666667e6) == 3


def test_pump_takes_the_charge_at_its_code():
    blocks = at_lock_point(lock_figures(), "tt_27C_1v80")
    assert blocks.icp_a[7] == pytest.approx(96.5e-6)
    assert blocks.icp_a[15] == pytest.approx(96.5e-6 * 2)
    other = at_lock_point(lock_figures(icp_code=5.0), "tt_27C_1v80")
    assert other.icp_a[5] == pytest.approx(96.5e-6)
    assert other.icp_a[7] == pytest.approx(96.5e-6 * 8 / 6)


def test_loop_gain_follows_the_measured_slope():
    print("one-band model: twice the slope gives twice the loop gain")
    low = zloop.loop_for(at_lock_point(lock_figures(), "tt"), 3, 7, 8 + 2 / 3)
    high = zloop.loop_for(at_lock_point(lock_figures(kvco_mhz_per_v=342.6), "tt"), 3, 7,
                          8 + 2 / 3)
    assert high.gain() == pytest.approx(2 * low.gain())
    assert low.kvco_hz_per_v == pytest.approx(171.3e6)


@pytest.mark.parametrize("name", ["lock_band", "vctl_lock_v", "kvco_mhz_per_v", "vco_band_ratio",
                                  "icp_code", "cp_charge_gain_ua", "vco_tau_ps", "lf_c1_pf",
                                  "dtc_delay_32_ps", "bbpd_tpa_ps"])
def test_missing_figure_fails(name):
    figures = lock_figures()
    del figures[name]
    with pytest.raises(FigureError):
        at_lock_point(figures, "tt")


@pytest.mark.parametrize("name, value", [("lock_band", 3.5), ("lock_band", 8.0),
                                         ("icp_code", 16.0), ("kvco_mhz_per_v", -171.3),
                                         ("vctl_lock_v", float("nan")), ("lock_mhz", "866"),
                                         ("vco_band_ratio", 0.9)])
def test_garbled_figure_fails(name, value):
    with pytest.raises(FigureError):
        at_lock_point(lock_figures(**{name: value}), "tt")


def test_channel_run_starts_at_the_given_vctl(monkeypatch):
    print("model channel run: vmid stands in for the start voltage, the fit stays as it was")
    asked = []
    monkeypatch.setattr(timedomain, "simulate", lambda runs, folder: asked.append(runs) or
                        {"channel": {"vctl": np.zeros(3)}})
    blocks = at_lock_point(lock_figures(), "tt")
    data = timedomain.channel_run(blocks, 866.666667e6, 3, 0.8877, 147, "unused", lms=False,
                                  vctl_start_v=1.0812)
    run = asked[0][0]
    assert run["blocks"]["vmid_v"] == pytest.approx(1.0812)
    assert blocks.vmid_v == pytest.approx(1.0612)
    assert (run["band"], run["cycles"], run["lms"], run["preset"]) == (3, 147, False, True)
    assert run["x_start"] == pytest.approx(0.8877)
    assert len(data["vctl"]) == 3
