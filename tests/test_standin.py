"""Divided oscillator stand-in of the settling run."""

import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

VDD = 1.8
MODULI = [10, 12, 10, 11, 9, 12, 10, 11, 13, 10, 11, 10]
STOP = 1.0e-6
FREQ = 1.06667e9
DELAY = 250e-12


def modulus_sources(seed):
    """PWL sources that step n through MODULI at irregular times."""
    rng = random.Random(seed)
    points = {bit: [f"0 {VDD * ((MODULI[0] >> bit) & 1)}"] for bit in range(4)}
    time, old, k = 3.7e-9, MODULI[0], 1
    while time < STOP:
        new = MODULI[k % len(MODULI)]
        for bit in range(4):
            points[bit].append(f"{time:.7e} {VDD * ((old >> bit) & 1)} "
                               f"{time + 40e-12:.7e} {VDD * ((new >> bit) & 1)}")
        old, k = new, k + 1
        time += 10.37e-9 + rng.uniform(-3e-9, 3e-9)
    return "\n".join(f"vn{bit} n{bit} 0 pwl({' '.join(points[bit])})" for bit in range(4))


def run_deck(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = folder / "vco_div_standin.sp"
    deck.write_text(f"""divided oscillator stand-in counting
.include {ROOT / 'benches' / 'standin' / 'vco_div.sp'}
vdd vdd 0 {VDD}
vb2 band2 0 {VDD}
vb1 band1 0 0
vb0 band0 0 {VDD}
vc vctl 0 1.0
{modulus_sources(seed=1)}
xvco vctl band2 band1 band0 ibias ck ckd n3 n2 n1 n0 fb phase vdd 0 vco_div_standin
+ vco_f_lock={FREQ:.6e} vco_v_lock=1.0 vco_kvco=2e8 vco_band_lock=5 vco_band_ratio=1.12
+ vco_current=1m div_delay={DELAY:.4e} div_current=0.5m
rload fb fbload 1k
cload fbload 0 10f
.options method=trap reltol=1e-3 abstol=1e-11 vntol=1e-5 chgtol=1e-15
.control
set num_threads=1
tran 20p {STOP} 0 50p
set wr_singlescale
set wr_vecnames
wrdata {folder / 'waves.txt'} v(phase) v(fb) v(fbload) v(n0) v(n1) v(n2) v(n3)
.endc
.end
""")
    proc = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return folder / "waves.txt"


def period_checks(path):
    """Cycles counted between fb edges, the modulus read before each, and each edge's phase."""
    t, wave = measure.load_wrdata(path, ["v(phase)", "v(fb)", "v(n0)", "v(n1)", "v(n2)",
                                         "v(n3)"])
    fb = measure.crossings(t, wave["v(fb)"], VDD / 2, "rise", 0.1 * VDD)
    cycles = np.interp(fb, t, wave["v(phase)"])
    changes = np.sort(np.concatenate([
        measure.crossings(t, wave[f"v(n{bit})"], VDD / 2, edge, 0.1 * VDD)
        for bit in range(4) for edge in ("rise", "fall")]))
    counted = np.round(np.diff(cycles)).astype(int)

    # Read n a cycle before each boundary, and skip reads near a change
    checks = []
    for k in range(1, len(counted)):
        read = fb[k] - 0.95e-9
        if np.min(np.abs(changes - read)) < 1e-9:
            continue
        modulus = sum(int(np.interp(read, t, wave[f"v(n{bit})"]) > VDD / 2) << bit
                      for bit in range(4))
        checks.append((int(counted[k]), modulus, float(cycles[k])))
    return checks


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    return period_checks(run_deck(tmp_path_factory.mktemp("vco_div_standin")))


def test_every_period_counts_its_modulus(checks):
    print("stand-in: each period holds the modulus read before its boundary")
    assert len(checks) >= 60
    wrong = [(counted, modulus) for counted, modulus, _ in checks if counted != modulus]
    assert wrong == []


def test_moduli_differ_across_periods(checks):
    assert {modulus for _, modulus, _ in checks} >= {10, 11, 12}


def test_edges_follow_the_phase_by_the_delay(checks):
    print("stand-in: each fb edge comes the divider delay after a whole cycle")
    lag = np.array([cycles - np.floor(cycles) for _, _, cycles in checks])
    assert lag == pytest.approx(FREQ * DELAY, abs=1e-3)


def test_missing_waves_fail(tmp_path):
    with pytest.raises((OSError, ValueError)):
        period_checks(tmp_path / "none.txt")
