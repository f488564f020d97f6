"""Tests of the model's fit to the block figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import loop as zloop  # noqa: E402
from model.blocks import FigureError, from_figures, lock_offset_s  # noqa: E402
from model.plant import Controls, Plant  # noqa: E402
from spice_run import figures as read_figures  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_figures_tt.txt"


def case_figures():
    return read_figures(CASE.read_text())


def test_fit_reads_the_benches():
    blocks = from_figures(case_figures(), "tt_27C_1v80")
    print(f"icp7_ua = {blocks.icp_a[7] * 1e6:.4g}")
    print(f"tunit_ps = {blocks.tunit_s() * 1e12:.4g}")
    assert blocks.icp_a[7] == pytest.approx(102.66e-6, rel=1e-3)
    assert blocks.icp_a[15] - blocks.icp_a[7] == pytest.approx(8 * 12.34e-6, rel=1e-3)
    assert blocks.r_ohm == pytest.approx(9.99e3, rel=1e-3)
    assert blocks.c1_f == pytest.approx(23.0e-12, rel=1e-2)
    assert blocks.dtc_intrinsic_s == pytest.approx(705.84e-12, rel=1e-6)
    assert blocks.dtc_delay_s[32] == pytest.approx((2557.58 - 705.84) * 1e-12, rel=1e-6)
    assert blocks.f_lo_hz[0] < blocks.f_lo_hz[7]

    # the band's gain is its mean slope over the 1 V control window
    assert blocks.kvco_hz_per_v(5, 0.9) == pytest.approx(blocks.f_hi_hz[5] - blocks.f_lo_hz[5])


def test_fit_feeds_the_loop():
    blocks = from_figures(case_figures(), "tt_27C_1v80")
    found = zloop.figures(blocks)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        print(f"case_{name} = {found[name]:.4g}")
    assert 1 < found["bw_min_mhz"] <= found["bw_max_mhz"] < 20


def test_gain_at_band_ends_is_taken_when_printed():
    figures = case_figures()
    figures["kvco_lo_b5_mhz_per_v"] = 150.0
    figures["kvco_hi_b5_mhz_per_v"] = 260.0
    blocks = from_figures(figures, "tt_27C_1v80")
    assert blocks.kvco_hz_per_v(5, 0.4) == pytest.approx(150e6)
    assert blocks.kvco_hz_per_v(5, 1.4) == pytest.approx(260e6)
    assert blocks.kvco_hz_per_v(4, 0.4) == pytest.approx(blocks.f_hi_hz[4] - blocks.f_lo_hz[4])


def test_charge_gain_scales_every_code():
    figures = case_figures()
    plain = from_figures(figures, "tt_27C_1v80")
    figures["cp_charge_gain_ua"] = 51.33
    scaled = from_figures(figures, "tt_27C_1v80")
    assert scaled.icp_a[7] == pytest.approx(51.33e-6)
    assert scaled.icp_a[15] / scaled.icp_a[3] == pytest.approx(plain.icp_a[15] / plain.icp_a[3])


@pytest.mark.parametrize("name", ["f_hi_b3_mhz", "cp_step_ua", "lf_c1_pf", "dtc_delay_64_ps",
                                  "vco_tau_ps", "bbpd_flip_ps", "pfd_lock_ps"])
def test_missing_figure_fails(name):
    figures = case_figures()
    del figures[name]
    with pytest.raises(FigureError, match=name):
        from_figures(figures, "tt_27C_1v80")


@pytest.mark.parametrize("code", [0, 17, 63])
def test_missing_converter_code_fails(code):
    figures = case_figures()
    del figures[f"dtc_delay_{code}_ps"]
    with pytest.raises(FigureError, match=f"dtc_delay_{code}_ps"):
        from_figures(figures, "tt_27C_1v80")


def test_converter_takes_every_code_as_printed():
    print("a 7 ps bump at code 17 must reach the model unchanged")
    figures = case_figures()
    figures["dtc_delay_17_ps"] += 7.0
    blocks = from_figures(figures, "tt_27C_1v80")
    for code in (16, 17, 18):
        printed = figures[f"dtc_delay_{code}_ps"] - figures["dtc_delay_0_ps"]
        assert blocks.dtc_delay_s[code] == pytest.approx(printed * 1e-12, rel=1e-9)


def test_converter_that_falls_fails():
    figures = case_figures()
    figures["dtc_delay_64_ps"] = figures["dtc_delay_0_ps"] - 1.0
    with pytest.raises(FigureError, match="does not rise"):
        from_figures(figures, "tt_27C_1v80")


@pytest.mark.parametrize("value", [float("nan"), "12.3", -5.0, float("inf")])
def test_garbled_figure_fails(value):
    figures = case_figures()
    figures["lf_r_kohm"] = value
    with pytest.raises(FigureError, match="lf_r_kohm"):
        from_figures(figures, "tt_27C_1v80")


def test_band_that_tunes_down_fails():
    figures = case_figures()
    figures["f_lo_b2_mhz"], figures["f_hi_b2_mhz"] = figures["f_hi_b2_mhz"], figures["f_lo_b2_mhz"]
    with pytest.raises(FigureError, match="band 2"):
        from_figures(figures, "tt_27C_1v80")


def test_gain_that_disagrees_with_its_band_fails():
    figures = case_figures()
    figures["kvco_b4_mhz_per_v"] *= 2
    with pytest.raises(FigureError, match="kvco_b4"):
        from_figures(figures, "tt_27C_1v80")


# BBPD threshold against the PFD lock point

@pytest.mark.parametrize("flip, lock, offset", [(111.67, -9.75, 121.42), (-9.75, 111.67, -121.42)])
def test_lock_offset_is_flip_less_lock(flip, lock, offset):
    print(f"flip {flip} ps, lock {lock} ps: offset {offset} ps")
    figures = case_figures()
    figures.update(bbpd_flip_ps=flip, pfd_lock_ps=lock)
    assert lock_offset_s(figures) == pytest.approx(offset * 1e-12)
    assert from_figures(figures, "tt_27C_1v80").bbpd_offset_s == pytest.approx(offset * 1e-12)


@pytest.mark.parametrize("skew_ps, sgn", [(-100, 0), (100, 0), (120, 1), (150, 1)])
def test_model_flips_where_the_bench_does(skew_ps, sgn):
    print(f"fbd {skew_ps} ps after refclk at the pins gives sgn {sgn} at code 32")
    blocks = from_figures(case_figures(), "tt_27C_1v80")
    figures = case_figures()
    error = (skew_ps - figures["pfd_lock_ps"]) * 1e-12
    plant = Plant(blocks, vctl_v=0.9)
    delay = blocks.dtc_intrinsic_s + blocks.dtc_delay_s[32]
    plant.start(10, 32, Controls(pfd_en=False, force=False), t_fb_s=plant.ref_start_s - delay + error)
    assert plant.error_s() == pytest.approx(error, abs=1e-18)
    assert plant.sgn(32) == sgn


@pytest.mark.parametrize("name", ["bbpd_flip_ps", "pfd_lock_ps"])
@pytest.mark.parametrize("value", ["111.7", float("nan"), 2000.0])
def test_garbled_lock_figures_fail(name, value):
    figures = case_figures()
    figures[name] = value
    with pytest.raises(FigureError, match=name):
        lock_offset_s(figures)
