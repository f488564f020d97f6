"""Oscillator supply noise: measured spectra, passives and the bias feed loop"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"
GRID = [1e4 * 10 ** (k / 4) for k in range(17)]


def filtered(corner_hz, level=1e-20):
    """A white current density through one real pole, in A^2/Hz."""
    return noise.Spectrum(GRID, [level / (1 + (f / corner_hz) ** 2) for f in GRID])


def test_passives_are_parsed_with_their_nodes():
    found = {e[0]: e for e in noise.subckt_passives(CASES / "vco_noise_netlist.sp", "bias")}
    print(f"bias passives: {sorted(found)}")
    assert found["xrc"][1] == ("cx", "vss", "vss")
    assert found["xrc"][2] == "sky130_fd_pr__res_high_po_0p35 l=48"
    assert found["ccy"][1] == ("cy", "vss") and found["ccy"][2] == "50f"
    assert "xmcb" not in found
    vco = {e[0]: e for e in noise.subckt_passives(CASES / "vco_noise_netlist.sp", "vco")}
    assert vco["xcring"][1] == ("vring", "vss")
    assert "xcgate" not in vco


def test_deck_holds_passives_and_counts_points():
    device = ("xm1", "d", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1 l=0.15")
    resistor = ("xr1", ("g", "vss", "vss"), "sky130_fd_pr__res_high_po_0p35 l=10")
    capacitor = ("cw1", ("g", "vss"), "5f")
    copies = {"dc_xm1": (device, {"d": 0.9, "g": "shared", "vss": 0.0})}
    passives = {"dc_xr1": (resistor, {"g": "shared", "vss": 0.0}),
                "dc_cw1": (capacitor, {"g": "shared", "vss": 0.0})}
    deck = noise.noise_deck(copies, ["dc_xm1"], (1e4, 1e8), "probe", passives=passives, per_decade=4)
    print("deck passives:", [line for line in deck.splitlines() if "_dc_xr1" in line or "_dc_cw1" in line])
    assert "x_dc_xr1 shared n1_dc_xr1 n2_dc_xr1 sky130_fd_pr__res_high_po_0p35 l=10" in deck
    assert "vn1_dc_xr1 n1_dc_xr1 0 dc 0.000000" in deck
    assert "c_dc_cw1 shared n1_dc_cw1 5f" in deck
    assert "dec 4 10000 1e+08" in deck
    assert deck.count('echo "nz_dc_xm1_') == 17
    assert "if length(onoise_spectrum) ne 17" in deck


def test_read_spectra_on_a_quarter_decade_grid():
    found = {f"nz_m_{k}": 1e-11 * (k + 1) for k in range(17)}
    spectrum = noise.read_spectra(found, ["m"], (1e4, 1e8), per_decade=4)["m"]
    assert spectrum.frequency_hz[1] == pytest.approx(1e4 * 10 ** 0.25)
    assert spectrum.frequency_hz[-1] == pytest.approx(1e8)
    assert spectrum.density_a2[16] == pytest.approx((17e-11) ** 2)
    del found["nz_m_16"]
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(found, ["m"], (1e4, 1e8), per_decade=4)


def test_filtered_supply_keeps_its_shape():
    rate = 2.5e3
    spectrum = filtered(3e5)
    result = noise.ring_noise(np.linspace(0, 1, 30, endpoint=False), np.zeros(30), {}, 6, rate, [spectrum])
    density = result.rate_density(np.array([1e4, 3e5, 3e6]))
    print(f"supply rate density at 10 kHz, 300 kHz, 3 MHz: {density}")
    assert density[0] == pytest.approx(rate ** 2 * 1e-20, rel=1e-3)
    assert density[1] == pytest.approx(rate ** 2 * 0.5e-20, rel=0.02)
    assert density[2] == pytest.approx(rate ** 2 * 1e-20 / 101, rel=0.05)

    # check that the two-point split would read the shelf below the pole far too low
    white, flicker = spectrum.white_and_flicker()
    assert white + flicker / 3e5 < spectrum(3e5) / 3
    assert result.parts["supply_rate_1mhz"] == pytest.approx(rate ** 2 * 1e-20 / (1 + (1 / 0.3) ** 2), rel=0.05)


def test_supply_rate_enters_squared_and_sources_add_in_either_order():
    low, high = filtered(1e5, 1e-21), filtered(1e6, 4e-21)
    phases, sensitivity = np.linspace(0, 1, 30, endpoint=False), np.zeros(30)
    one = noise.ring_noise(phases, sensitivity, {}, 6, 1e3, [low, high]).rate_density(1e6)
    swapped = noise.ring_noise(phases, sensitivity, {}, 6, 1e3, [high, low]).rate_density(1e6)
    double = noise.ring_noise(phases, sensitivity, {}, 6, 2e3, [low, high]).rate_density(1e6)
    alone = noise.ring_noise(phases, sensitivity, {}, 6, 1e3, [high]).rate_density(1e6)
    assert one == pytest.approx(swapped)
    assert double == pytest.approx(4 * one)
    assert one > alone > 0


def test_noise_devices_take_the_feed_loop(monkeypatch, tmp_path):
    import bench_model
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "vco_noise_netlist.sp"))
    ring, mirror, steering, feed, passives = bench_model.noise_devices()
    names = sorted(d[0] for d in feed)
    print(f"feed loop: {names}")
    assert names == ["xmca", "xmcb", "xmci", "xmshare"]
    assert sorted(d[0] for d in mirror) == ["xcgate", "xmfix", "xmref"]
    assert [d[0] for d in steering] == ["xmpairb"]
    assert [e[0] for e in passives["xvco"]] == ["cw_ibias"]
    assert sorted(e[0] for e in passives["xbias"]) == ["ccy", "xrc"]


def test_noise_devices_fail_without_signoff_netlist(monkeypatch):
    import bench_model
    from spice_run import BenchError
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError):
        bench_model.noise_devices()


def test_noise_devices_fail_without_a_bias_output(monkeypatch, tmp_path):
    import bench_model
    text = (CASES / "vco_noise_netlist.sp").read_text().replace("xmcb ib_vco", "xmcb ib_other")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(netlist))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(noise.NoiseError):
        bench_model.noise_devices()
