"""Tests of the pump code table and its reset copies."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import icp_fit  # noqa: E402
from model import loop as zloop  # noqa: E402
from model.blocks import Blocks  # noqa: E402

CORNERS = ("tt_27C_1v80", "tt_m40C_1v71", "tt_m40C_1v89", "tt_125C_1v71", "tt_125C_1v89",
           "ss_125C_1v71", "ss_125C_1v89", "ss_m40C_1v71_rc_high", "ss_m40C_1v89_rc_high",
           "ff_m40C_1v89", "ff_m40C_1v71", "ff_125C_1v71_rc_low", "ff_125C_1v89_rc_low")
CASES = {corner: ROOT / "tests" / "cases" / f"icp_fit_{corner}.txt" for corner in CORNERS}


def report(name, value):
    print(f"{name} = {value}")


def scaled(gain=1.0, frequency=1.0):
    """Plan blocks with every band's oscillator gain and frequency scaled."""
    blocks = Blocks()
    blocks.kvco_lo_hz_per_v = [k * gain for k in blocks.kvco_lo_hz_per_v]
    blocks.kvco_hi_hz_per_v = [k * gain for k in blocks.kvco_hi_hz_per_v]
    blocks.f_lo_hz = [f * frequency for f in blocks.f_lo_hz]
    blocks.f_hi_hz = [f * frequency for f in blocks.f_hi_hz]
    return blocks


def loop_rows(blocks, band, code, frequency_hz):
    loop = zloop.loop_for(blocks, band, code, frequency_hz / blocks.fref_hz)
    return zloop.bandwidth_hz(loop), zloop.phase_margin_deg(loop)[0]


# Margin of one loop

def test_margin_reads_the_nearest_limit():
    blocks = Blocks()
    frequency = 1000e6
    for code, limit in ((1, 3e6), (15, 8e6)):
        bandwidth, margin = loop_rows(blocks, 4, code, frequency)
        found = zloop.window_margin(blocks, 4, code, frequency)
        report(f"plan_b4_code{code}_bw_mhz", bandwidth / 1e6)
        report(f"plan_b4_code{code}_margin", found)

        # Code 1 falls below the window and code 15 rises above it
        assert (bandwidth < limit) if code == 1 else (bandwidth > limit)
        expected = min(-abs(math.log(bandwidth / limit)), math.log(margin / 50))
        assert found == pytest.approx(expected, rel=1e-9)


def test_margin_of_a_centred_loop_is_positive():
    bandwidth, margin = loop_rows(Blocks(), 4, 7, 1000e6)
    found = zloop.window_margin(Blocks(), 4, 7, 1000e6)
    report("plan_b4_code7_margin", found)
    assert 3e6 < bandwidth < 8e6 and margin > 50
    assert 0 < found < 0.5


# Table fit

def test_neighbours_stay_inside_at_both_corners():
    low, high = scaled(), scaled(gain=1.25)
    table = zloop.icp_table(low, high)
    report("shared_table", table)
    for blocks in (low, high):
        for band, code in enumerate(table):
            ends = zloop.band_ends(blocks, band)
            if ends is None:
                continue
            for near in (code - 1, code, code + 1):
                for frequency in ends:
                    bandwidth, margin = loop_rows(blocks, band, near, frequency)
                    assert 3e6 < bandwidth < 8e6 and margin > 50, (band, near, frequency)


def test_shared_code_lies_between_own_codes_in_either_order():
    low, high = scaled(), scaled(gain=1.6)
    own_low, own_high = zloop.icp_table(low)[4], zloop.icp_table(high)[4]
    report("own_codes_b4", (own_low, own_high))
    assert own_high < own_low
    assert zloop.icp_table(low, high) == zloop.icp_table(high, low)
    assert own_high <= zloop.icp_table(low, high)[4] <= own_low


def test_corner_that_does_not_use_a_band_leaves_its_code_alone():
    # At 0.7 times the frequency band 4 lies below the range, and its doubled gain would pull
    # the code down if its centre counted
    base, off = scaled(), scaled(gain=2.0, frequency=0.7)
    assert zloop.band_ends(base, 4) is not None and zloop.band_ends(off, 4) is None
    assert zloop.icp_table(off)[4] < zloop.icp_table(base)[4]
    assert zloop.icp_table(base, off)[4] == zloop.icp_table(base)[4]
    assert zloop.icp_table(off, base)[4] == zloop.icp_table(base)[4]


def test_unmeasurable_loop_fails():
    blocks = Blocks()
    blocks.dtc_intrinsic_s = 12e-9
    with pytest.raises(zloop.LoopError, match="band 0"):
        zloop.icp_table(blocks)


# Saved corner figures and the reset copies

def test_saved_corners_give_the_reset_table(capsys):
    assert icp_fit.main([f"{corner}={path}" for corner, path in CASES.items()]) == 0
    out = capsys.readouterr().out
    print(out)
    found = dict(line.split(" = ") for line in out.splitlines())
    assert found["icp_table"] == "8 7 7 7 7 7 7 7"
    assert found["icp_reset_matches"] == "1"
    assert float(found["bw_min_mhz_ff_m40C_1v89"]) == pytest.approx(3.492, abs=0.002)
    assert float(found["bw_min_mhz_tt_27C_1v80"]) == pytest.approx(3.327, abs=0.002)
    assert float(found["bw_min_mhz_ss_125C_1v71"]) == pytest.approx(3.284, abs=0.002)
    assert float(found["bw_max_mhz_tt_125C_1v89"]) == pytest.approx(6.364, abs=0.002)
    assert float(found["pm_min_deg_ss_125C_1v89"]) == pytest.approx(54.81, abs=0.02)
    assert tuple(zloop.ICP_RESET) == (8, 7, 7, 7, 7, 7, 7, 7)


def test_saved_corners_in_reverse_order_give_the_same_table():
    logs = [(corner, path) for corner, path in CASES.items()]
    forward, _ = icp_fit.fit(logs)
    backward, _ = icp_fit.fit(logs[::-1])
    assert forward == backward == list(zloop.ICP_RESET)


def test_tt_alone_gives_another_table():
    table, _ = icp_fit.fit([("tt_27C_1v80", CASES["tt_27C_1v80"])])
    report("tt_table", table)
    assert table != list(zloop.ICP_RESET)


def test_reset_hex_puts_icp7_on_top():
    assert icp_fit.reset_hex([0, 1, 2, 3, 4, 5, 6, 7]) == "76543210"
    assert icp_fit.reset_hex([15, 0, 0, 0, 0, 0, 0, 9]) == "9000000f"
    with pytest.raises(icp_fit.FitError):
        icp_fit.reset_hex([1] * 7)
    with pytest.raises(icp_fit.FitError):
        icp_fit.reset_hex([16] + [1] * 7)


def test_rtl_and_cosim_reset_match_the_model():
    packed = icp_fit.reset_hex(zloop.ICP_RESET)
    for name in ("isletclk_regs.sv", "isletclk_digital.sv"):
        text = (ROOT / "rtl" / name).read_text()
        found = re.findall(r"ICP_RESET\s*=\s*32'h([0-9a-fA-F]{8})", text)
        assert found == [packed], name
    script = (ROOT / "scripts" / "build_cosim.sh").read_text()
    default = re.search(r'ICP_TABLE=\$\{ICP_TABLE:-"([0-9 ]+)"\}', script)
    assert default and [int(code) for code in default.group(1).split()] == list(zloop.ICP_RESET)


# Bad logs

def write(tmp_path, text, name="tt_27C_1v80.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_garbled_value_fails(tmp_path):
    text = CASES["ff_m40C_1v89"].read_text().replace("lf_r_kohm = 8.42525", "lf_r_kohm = 8.4x")
    path = write(tmp_path, text)
    assert icp_fit.main([f"ff_m40C_1v89={path}"]) == 1
    with pytest.raises(icp_fit.FitError, match="lf_r_kohm"):
        icp_fit.fit([("ff_m40C_1v89", path)])


def test_missing_figure_fails(tmp_path):
    text = "\n".join(line for line in CASES["ss_125C_1v71"].read_text().splitlines()
                     if not line.startswith("f_hi_b6_mhz"))
    with pytest.raises(icp_fit.FitError, match="f_hi_b6_mhz"):
        icp_fit.fit([("ss_125C_1v71", write(tmp_path, text))])


def test_clashing_figure_fails(tmp_path):
    text = CASES["tt_27C_1v80"].read_text() + "cp_step_ua = 24.5\n"
    with pytest.raises(icp_fit.FitError, match="cp_step_ua given twice"):
        icp_fit.fit([("tt_27C_1v80", write(tmp_path, text))])


def test_failed_bench_fails(tmp_path):
    text = CASES["tt_27C_1v80"].read_text() + "FAILED cp: ngspice: timestep too small\n"
    with pytest.raises(icp_fit.FitError, match="bench failed"):
        icp_fit.fit([("tt_27C_1v80", write(tmp_path, text))])


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(icp_fit.FitError, match="no such file"):
        icp_fit.fit([("tt_27C_1v80", tmp_path / "absent.log")])
    with pytest.raises(icp_fit.FitError, match="no figures"):
        icp_fit.fit([("tt_27C_1v80", write(tmp_path, "model: vco at tt_27C_1v80\n"))])
    assert icp_fit.main([str(tmp_path / "absent.log")]) == 1


def test_corner_taken_from_the_folder(tmp_path):
    folder = tmp_path / "ss_125C_1v71"
    folder.mkdir()
    assert icp_fit.corner_and_path(str(folder / "command.log")) == ("ss_125C_1v71", folder / "command.log")
    assert icp_fit.corner_and_path("ff_m40C_1v89=x/y.log") == ("ff_m40C_1v89", Path("x/y.log"))
