"""Bench runner"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice_run  # noqa: E402


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """Stand in for the header and netlist that signoff writes, with nothing but a supply value."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_run_refuses_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice_run.BenchError, match="signoff sim"):
        spice_run.run(deck, out=tmp_path / "out")


def test_run_refuses_missing_header(tmp_path, monkeypatch, signoff_env):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice_run.BenchError, match="missing"):
        spice_run.run(deck, out=tmp_path / "out")


def test_compose_puts_signoff_files_first(tmp_path, signoff_env):
    header, netlist = signoff_env
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    out = tmp_path / "out"
    out.mkdir()
    lines = spice_run.compose(deck, header, netlist, out).read_text().splitlines()
    assert lines[:4] == ["* title", f".include {header}", f".include {netlist}", "r1 a 0 1k"]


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


# planned pauses

PAUSE = "1 : condition met: stop  when time > 1e-07\ndoAnalyses: pause requested\n"
COUNTED = "2 : condition met: stop  after 6000\ndoAnalyses: pause requested\n"


def test_check_log_accepts_planned_pauses():
    spice_run.check_log("Circuit: x\n" + PAUSE + "tran simulation interrupted\n"
                        + " Reference value :  1.2e-07" + COUNTED + "simulation interrupted\nf = 1\n")


@pytest.mark.parametrize("log", [
    "tran simulation interrupted\n",
    PAUSE + "tran simulation interrupted\nsimulation interrupted\n",
    "simulation interrupted\n" + PAUSE,
    "1 : condition met: stop  when v(out) > 5e-01\ntran simulation interrupted\n",
    COUNTED + "tran simulation interrupted\nsimulation interrupted\n",
])
def test_check_log_fails_other_interruptions(log):
    with pytest.raises(spice_run.BenchError, match="interrupted"):
        spice_run.check_log("Circuit: x\n" + log)


STRETCHES = """* stretches
v1 in 0 pulse(0 1 0 1n 1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
stop when time > 100n
tran 0.1n 1u 0 0.1n
delete all
stop after 2000
resume
delete all
stop when time > 300n
resume
let t_last = time[length(time) - 1]
echo "t_last = $&t_last"
quit 0
.endc
.end
"""


def test_run_passes_a_deck_that_pauses(tmp_path, signoff_env):
    deck = tmp_path / "stretches.sp"
    deck.write_text(STRETCHES)
    found, text = spice_run.run(deck, out=tmp_path / "out")
    assert text.lower().count("simulation interrupted") == 3
    assert 300e-9 < found["t_last"] < 301e-9


def test_missing_deck_fails(tmp_path, signoff_env):
    with pytest.raises((spice_run.BenchError, FileNotFoundError)):
        spice_run.run(tmp_path / "absent.sp", out=tmp_path / "out")


def test_failed_simulation_fails(tmp_path, signoff_env):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nvdd vdd 0 {vdd}\nr1 vdd nowhere_model 1k\nxq a b unknown_cell\n"
                    ".control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(spice_run.BenchError):
        spice_run.run(deck, out=tmp_path / "out")


def test_signoff_runs_work_in_their_own_folder(tmp_path, monkeypatch, signoff_env):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sample_7"))
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\nvdd vdd 0 {vdd}\nr1 vdd 0 1k\n.control\nop\necho \"ok = 1\"\n.endc\n.end\n")
    found, _ = spice_run.run(deck)
    assert found["ok"] == 1
    assert (tmp_path / "sample_7" / "probe" / "run.sp").is_file()


# every run simulates

COUNTER = """* counter
.control
op
echo "runs = 1"
.endc
.end
"""


def test_same_deck_twice_simulates_twice(tmp_path, signoff_env):
    deck = tmp_path / "counter.sp"
    deck.write_text(COUNTER)
    spice_run.run(deck, out=tmp_path / "first")
    (tmp_path / "first" / "run.log").write_text("runs = 99\n")
    found, text = spice_run.run(deck, out=tmp_path / "second")
    assert found["runs"] == 1
    assert "runs = 99" not in text


def test_cpu_minutes_counts_children(tmp_path, signoff_env):
    before = spice_run.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert spice_run.cpu_minutes() > before


def test_simulate_counts_its_own_process(tmp_path):
    # A busy child reads its own CPU seconds; a sleeping one reads almost none, and the exit
    # code comes back either way.
    busy = [sys.executable, "-c", "sum(range(20_000_000))"]
    idle = [sys.executable, "-c", "import time, sys; time.sleep(0.5); sys.exit(3)"]
    with open(tmp_path / "busy.log", "w") as handle:
        code, seconds = spice_run.simulate(busy, tmp_path, handle)
    assert code == 0 and seconds > 0.1
    with open(tmp_path / "idle.log", "w") as handle:
        code, idle_seconds = spice_run.simulate(idle, tmp_path, handle)
    assert code == 3 and idle_seconds < seconds / 2


def test_run_reports_its_cpu_seconds(tmp_path, signoff_env, capsys):
    deck = tmp_path / "counter.sp"
    deck.write_text(COUNTER)
    spice_run.run(deck, out=tmp_path / "out")
    assert "counter.sp in " in capsys.readouterr().err


def test_workers_follow_the_cores_given(monkeypatch):
    print("bench runner: a bench runs no more simulations side by side than its cores")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("LOOP_WORKERS", raising=False)
    assert spice_run.worker_count("LOOP_WORKERS", 3) == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice_run.worker_count("LOOP_WORKERS", 3) == 3


def test_workers_asked_for_hold_below_the_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("MODEL_WORKERS", "2")
    assert spice_run.worker_count("MODEL_WORKERS", 3) == 2
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {5})
    assert spice_run.worker_count("MODEL_WORKERS", 3) == 1


@pytest.mark.parametrize("asked", ["0", "-2", "two"])
def test_workers_refuse_a_bad_count(monkeypatch, asked):
    monkeypatch.setenv("LOOP_WORKERS", asked)
    with pytest.raises((spice_run.BenchError, ValueError)):
        spice_run.worker_count("LOOP_WORKERS", 3)
