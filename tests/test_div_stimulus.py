"""Divider edge count tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import div_stimulus as div  # noqa: E402

PERIOD = 1e-9
STEP = PERIOD / 40
LEVEL = 0.9
MODULI = [9, 9, 7, 12, 8, 15, 10, 13, 11, 14, 9, 7]


def synthetic(moduli, high_cycles=(2,), shift=0.3):
    """Return (t, ck, fb) with each fb period lasting its modulus of ck cycles."""
    total = sum(moduli) + 2
    t = np.arange(0, total * PERIOD, STEP)
    ck = np.where((t % PERIOD) < PERIOD / 2, 1.8, 0.0)
    starts = np.cumsum([0] + list(moduli)) * PERIOD + shift * PERIOD
    fb = np.zeros_like(t)
    for index, start in enumerate(starts[:-1]):
        high = high_cycles[index % len(high_cycles)] * PERIOD
        fb[(t >= start) & (t < start + high)] = 1.8
    return t, ck, fb


def write_edges(path, t, ck, fb):
    rows = "\n".join(f"{a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t, ck, fb))
    path.write_text("time v(ck) v(fb)\n" + rows + "\n")


# count
def test_counts_match_known_moduli():
    print("checking a synthetic run of moduli 7 to 15")
    t, ck, fb = synthetic(MODULI)
    counts, _ = div.count_periods(t, ck, fb, LEVEL)
    assert counts == MODULI[2:-1]


def test_off_by_one_is_caught():
    t, ck, fb = synthetic([m + 1 if i == 5 else m for i, m in enumerate(MODULI)])
    counts, _ = div.count_periods(t, ck, fb, LEVEL)
    assert div.compare(counts, MODULI[2:-1]) == 1


def test_falling_edge_of_fb_is_not_used():
    # a high time that varies by period moves falling edges only
    t, ck, fb = synthetic(MODULI, high_cycles=(2, 3, 3, 2, 2))
    counts, _ = div.count_periods(t, ck, fb, LEVEL)
    assert counts == MODULI[2:-1]
    counts, _ = div.count_periods(t, ck, 1.8 - fb, LEVEL)
    assert counts != MODULI[2:-1]


def test_factor_of_two_is_caught():
    t, ck, fb = synthetic([2 * m for m in MODULI])
    counts, _ = div.count_periods(t, ck, fb, LEVEL)
    assert div.compare(counts, MODULI[2:-1]) == len(MODULI) - 3


def test_compare_counts_length_difference():
    assert div.compare([7, 8, 9], [7, 8, 9]) == 0
    assert div.compare([7, 8, 9], [7, 8, 9, 10]) == 1
    assert div.compare([7, 8, 9, 10], [7, 8, 9]) == 1
    assert div.compare([8, 8, 9], [7, 8, 9]) == 1
    assert div.compare([7, 8, 9], [8, 8, 9]) == 1


def test_too_few_fb_edges_raise():
    t, ck, fb = synthetic([9])
    with pytest.raises(ValueError):
        div.count_periods(t, ck, fb, LEVEL)


# files
def test_measure_reads_file(tmp_path):
    print("checking the file reader")
    t, ck, fb = synthetic(MODULI)
    path = tmp_path / "edges.txt"
    write_edges(path, t, ck, fb)
    assert div.measure(path, MODULI[2:-1], 1.8) == (0, len(MODULI) - 3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        div.measure(tmp_path / "none.txt", MODULI, 1.8)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time v(ck) v(fb)\n0 0 0\n1e-9 x 0\n2e-9 0 0\n")
    with pytest.raises(ValueError):
        div.measure(path, MODULI, 1.8)


def test_file_without_fb_raises(tmp_path):
    t, ck, _ = synthetic(MODULI)
    path = tmp_path / "edges.txt"
    path.write_text("time v(ck)\n" + "\n".join(f"{a:.6e} {b:.4f}" for a, b in zip(t, ck)) + "\n")
    with pytest.raises(ValueError):
        div.measure(path, MODULI, 1.8)


# stimulus
def test_tour_takes_every_step_once():
    print("checking the modulus sequence")
    tour = div.transition_tour(7, 15, seed=1, start=7)
    steps = list(zip(tour, tour[1:]))
    assert len(tour) == 73
    assert len(set(steps)) == 72
    assert all(a != b for a, b in steps)


def test_random_sequence_changes_every_period():
    sequence = div.random_sequence(4, 15, 40, seed=3)
    assert set(sequence) == set(range(4, 16))
    assert all(a != b for a, b in zip(sequence, sequence[1:]))


def test_bits_switch_before_latching_edge():
    words = [12, 7]
    edges = div.latch_edges(0.0, words, 1e-9)
    assert edges == pytest.approx([9e-9, 21e-9])
    points = div.bit_pwl(3, words, edges, 9)
    # bit 3 stays 1 for 12, then drops for 7: the source drives the complement
    assert [v for _, v in points] == [0.0, 0.0, 1.0]
    middle = (points[1][0] + points[2][0]) / 2
    assert middle == pytest.approx(21e-9 - div.SETUP_BEFORE_EDGE)


def transient_card(path):
    cards = [line.split() for line in path.read_text().splitlines() if line.startswith(".tran")]
    assert len(cards) == 1
    return [float(field) for field in cards[0][1:]]


def test_step_cap_above_the_loop_frequency(tmp_path):
    print("checking the transient steps")
    div.write_stimulus(tmp_path / "fast.sp", 2e9, [], [], 1e-8, (0.0, 1e-8))
    step, stop, start, largest = transient_card(tmp_path / "fast.sp")
    assert step == pytest.approx(10e-12, rel=1e-3)
    assert largest == pytest.approx(18.75e-12, rel=1e-3)
    assert (stop, start) == (pytest.approx(1e-8), 0.0)


def test_period_sets_the_step_below_the_cap(tmp_path):
    div.write_stimulus(tmp_path / "slow.sp", 0.8e9, [], [], 1e-8, (0.0, 1e-8))
    step, _, _, largest = transient_card(tmp_path / "slow.sp")
    assert step == pytest.approx(25e-12, rel=1e-3)
    assert largest == pytest.approx(25e-12, rel=1e-3)


# verdict
def test_short_run_fails():
    assert div.verdict(0, div.MINIMUM_PERIODS) == 0
    assert div.verdict(0, div.MINIMUM_PERIODS - 1) == 1
    assert div.verdict(1, 80) == 1


def test_held_sequence_holds_every_modulus():
    print("checking the held sequence of the low-end run")
    sequence = div.held_sequence(7, 15, 3, seed=1)
    assert len(sequence) == 27
    assert sorted(set(sequence)) == list(range(7, 16))
    runs = [sequence[i:i + 3] for i in range(0, 27, 3)]
    assert all(len(set(run)) == 1 for run in runs)
    assert [run[0] for run in runs] != list(range(7, 16))
    assert div.held_sequence(7, 15, 3, seed=1) == sequence


def test_held_sequence_refuses_no_hold():
    with pytest.raises(ValueError):
        div.held_sequence(7, 15, 0, seed=1)


# both runs
def test_combine_counts_both_runs():
    print("checking that both runs count")
    assert div.combine([(0, 80, 0.3), (0, 31, 0.1)]) == (0, 111, 0)
    assert div.combine([(2, 80, 0.3), (0, 31, 0.1)]) == (2, 111, 1)
    assert div.combine([(0, 80, 0.3), (3, 31, 0.1)]) == (3, 111, 1)


def test_combine_fails_a_short_run_either_way_round():
    short = (0, div.MINIMUM_PERIODS - 1, 0.1)
    long = (0, 80, 0.3)
    assert div.combine([long, short])[2] == 1
    assert div.combine([short, long])[2] == 1


def test_combine_without_runs_raises():
    with pytest.raises(ValueError):
        div.combine([])


def fake_runs(monkeypatch, results):
    calls = []

    def fake(deck, corner, fin, out, words):
        calls.append((fin, Path(out).name, list(words)))
        result = results[len(calls) - 1]
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(div, "run_sequence", fake)
    return calls


def run_main(monkeypatch, tmp_path, extra=()):
    arguments = ["div_stimulus.py", "--run", "benches/div.sp", "--fin", "2e9", "--out", str(tmp_path)]
    monkeypatch.setattr(sys, "argv", arguments + list(extra))
    return div.main()


def test_main_runs_top_and_low_end(monkeypatch, tmp_path, capsys):
    calls = fake_runs(monkeypatch, [(0, 80, 0.31), (1, 31, 0.12)])
    assert run_main(monkeypatch, tmp_path) == 1
    assert [(fin, name) for fin, name, _ in calls] == [(2e9, "top"), (800e6, "low")]
    assert len(calls[0][2]) == 73
    assert calls[1][2] == div.held_sequence(7, 15, div.LOW_HOLD, 1)
    printed = capsys.readouterr().out
    assert "div_errors = 1\n" in printed
    assert "div_periods = 111\n" in printed
    assert "div_power_mw = 0.31\n" in printed
    assert "div_errors_low = 1\n" in printed
    assert "div_power_low_mw = 0.12\n" in printed


def test_main_passes_clean_runs(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, [(0, 80, 0.31), (0, 31, 0.12)])
    assert run_main(monkeypatch, tmp_path) == 0
    assert "div_errors = 0\n" in capsys.readouterr().out


def test_main_fails_when_the_low_run_breaks(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, [(0, 80, 0.31), div.BenchError("divider did not settle to 9")])
    assert run_main(monkeypatch, tmp_path) == 1
    assert "div_errors" not in capsys.readouterr().out


def test_main_takes_the_low_frequency(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [(0, 80, 0.31), (0, 31, 0.12)])
    run_main(monkeypatch, tmp_path, ["--low", "9e8"])
    assert calls[1][0] == 9e8


def test_borrowed_cycles_count_twice():
    # a period two cycles short and a later one two long keep the mean at 9
    print("checking the miscount seen at ff and 866.67 MHz")
    t, ck, fb = synthetic([9, 9, 9, 7, 9, 11, 9, 9])
    counts, _ = div.count_periods(t, ck, fb, LEVEL)
    assert counts == [9, 7, 9, 11, 9]
    assert div.compare(counts, [9] * 5) == 2
