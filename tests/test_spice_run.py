"""Bench runner"""

import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spice_run  # noqa: E402

@pytest.fixture(autouse=True)
def own_cache(tmp_path, monkeypatch):
    """Keep every test's cache of runs in its own folder."""
    monkeypatch.setattr(spice_run, "CACHE", tmp_path / "cache")
    monkeypatch.delenv("BENCH_CACHE", raising=False)
    return tmp_path / "cache"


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


def test_missing_deck_fails(tmp_path, signoff_env):
    with pytest.raises((spice_run.BenchError, FileNotFoundError)):
        spice_run.run(tmp_path / "absent.sp", out=tmp_path / "out")


def test_failed_simulation_fails(tmp_path, signoff_env):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nvdd vdd 0 {vdd}\nr1 vdd nowhere_model 1k\nxq a b unknown_cell\n"
                    ".control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(spice_run.BenchError):
        spice_run.run(deck, out=tmp_path / "out", timeout=120)


def test_signoff_runs_work_in_their_own_folder(tmp_path, monkeypatch, signoff_env):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sample_7"))
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\nvdd vdd 0 {vdd}\nr1 vdd 0 1k\n.control\nop\necho \"ok = 1\"\n.endc\n.end\n")
    found, _ = spice_run.run(deck)
    assert found["ok"] == 1
    assert (tmp_path / "sample_7" / "probe" / "run.sp").is_file()


# cache of block runs

NETLIST = """* The cells of bench model
* top
.subckt top a y vdd vss
xinner a y vdd vss inner
.ends top
.param lf_r_w=0.69
* inner
.subckt inner a y vdd vss
r1 a y 1k
.ends inner
* spare
.subckt spare a y
r1 a y 2k
.ends spare
"""


def test_used_netlist_follows_instances():
    text = spice_run.used_netlist(NETLIST, "xdut in out vdd 0 top\n")
    assert ".subckt top" in text and ".subckt inner" in text
    assert ".param lf_r_w=0.69" in text
    assert "spare" not in text and "The cells" not in text


def test_used_netlist_of_a_deck_without_cells():
    assert spice_run.used_netlist(NETLIST, "r1 a 0 1k\n") == ".param lf_r_w=0.69"


def composed(tmp_path, name, header_text, netlist_text, body):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(header_text)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    out = folder / "out"
    out.mkdir()
    deck = folder / "deck.sp"
    deck.write_text("* title\n" + body)
    return spice_run.compose(deck, header, netlist, out), header, netlist, out


def key_of(tmp_path, name, header_text=".temp 27\n", netlist_text=NETLIST,
           body="xdut a y vdd 0 top\n.end\n"):
    return spice_run.cache_key(*composed(tmp_path, name, header_text, netlist_text, body))


def test_key_ignores_folders_comments_and_unused_cells(tmp_path):
    first = key_of(tmp_path, "model")
    other = NETLIST.replace("bench model", "bench loop") + ".subckt extra a\n.ends extra\n"
    assert key_of(tmp_path, "loop", netlist_text=other) == first
    assert key_of(tmp_path, "spare", netlist_text=NETLIST.replace("2k", "3k")) == first


@pytest.mark.parametrize("change", ["header", "used cell", "deck"])
def test_key_follows_what_the_run_reads(tmp_path, change):
    first = key_of(tmp_path, "first")
    if change == "header":
        second = key_of(tmp_path, "second", header_text=".temp 125\n")
    elif change == "used cell":
        second = key_of(tmp_path, "second", netlist_text=NETLIST.replace("1k", "1.1k"))
    else:
        second = key_of(tmp_path, "second", body="xdut a y vdd 0 top\n.param x=2\n.end\n")
    assert second != first


def test_key_reads_included_files(tmp_path):
    body = ".include stimulus.sp\nxdut a y vdd 0 top\n.end\n"
    run_deck, header, netlist, out = composed(tmp_path, "a", ".temp 27\n", NETLIST, body)
    assert spice_run.cache_key(run_deck, header, netlist, out) is None
    (out / "stimulus.sp").write_text("v1 a 0 pwl(0 0 1n 1)\n")
    first = spice_run.cache_key(run_deck, header, netlist, out)
    (out / "stimulus.sp").write_text("v1 a 0 pwl(0 0 1n 1.8)\n")
    assert first is not None
    assert spice_run.cache_key(run_deck, header, netlist, out) != first


def test_cached_runs_once_and_copies(tmp_path):
    calls = []

    def action(out):
        def write():
            calls.append(out)
            (out / "run.log").write_text("f = 1\n")
            (out / "edges.txt").write_text("1 2\n")
        return write

    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    spice_run.cached("k1", first, action(first), "deck")
    spice_run.cached("k1", second, action(second), "deck")
    assert calls == [first]
    assert (second / "run.log").read_text() == "f = 1\n"
    assert (second / "edges.txt").is_file()


def test_failed_run_is_not_kept(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    calls = []

    def failing():
        calls.append(1)
        raise spice_run.BenchError("ngspice exited 1")

    for _ in range(2):
        with pytest.raises(spice_run.BenchError):
            spice_run.cached("k2", out, failing, "deck")
    assert len(calls) == 2


def test_entry_without_its_mark_reruns(tmp_path, own_cache):
    (own_cache / "k3").mkdir(parents=True)
    (own_cache / "k3" / "run.log").write_text("f = 5\n")
    out = tmp_path / "out"
    out.mkdir()
    calls = []
    spice_run.cached("k3", out, lambda: calls.append(1) or (out / "run.log").write_text("f = 1\n"),
                     "deck")
    assert calls == [1]
    assert (out / "run.log").read_text() == "f = 1\n"


def test_two_threads_share_one_run(tmp_path):
    release = threading.Event()
    calls = []

    def slow(out):
        def write():
            calls.append(out)
            release.wait()
            (out / "run.log").write_text("f = 1\n")
        return write

    folders = [tmp_path / f"run{k}" for k in range(2)]
    threads = []
    for folder in folders:
        folder.mkdir()
        threads.append(threading.Thread(target=spice_run.cached,
                                        args=("k4", folder, slow(folder), "deck")))
    for thread in threads:
        thread.start()
    release.set()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert all((folder / "run.log").read_text() == "f = 1\n" for folder in folders)


def test_run_reads_a_second_run_from_the_cache(tmp_path, monkeypatch, signoff_env, capfd):
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\nvdd vdd 0 {vdd}\nr1 vdd 0 1k\n.control\nop\n"
                    "echo \"ok = 1\"\n.endc\n.end\n")
    spice_run.run(deck, out=tmp_path / "first")
    found, _ = spice_run.run(deck, out=tmp_path / "second")
    assert found["ok"] == 1
    assert "read from" in capfd.readouterr().err

    monkeypatch.setenv("BENCH_CACHE", "off")
    monkeypatch.setattr(spice_run, "cached", lambda *args: pytest.fail("cache used"))
    found, _ = spice_run.run(deck, out=tmp_path / "third")
    assert found["ok"] == 1
