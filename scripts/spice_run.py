#!/usr/bin/env python3
"""Bench runner for ngspice decks in benches/."""

import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "isletclk.limits.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"(^|\s)(error|fatal)\b|measure .* failed|simulation interrupted|"
                    r"timestep too small|singular matrix|could not find|cannot open shared|failed to load",
                    re.IGNORECASE)
PAUSED = re.compile(r"\d+\s*:\s*condition met:\s*stop\s+(after\s+\d+|when\s+time\s*>)")
INTERRUPTED = re.compile(r"^\s*(tran\s+)?simulation interrupted\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def signoff_files():
    """Return the header and netlist that signoff wrote for this run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("no SIGNOFF_HEADER or SIGNOFF_NETLIST: run benches through "
                         "'signoff sim signoff/isletclk.toml BENCH --corner C'")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"signoff file {path} is missing")
    return Path(header), Path(netlist)


def compose(deck, header, netlist, out):
    """Put the header and cells in front of a deck and write it as run.sp."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT))
    text = (f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    run = Path(out) / "run.sp"
    run.write_text(text)
    return run


def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def check_log(log_text):
    # Accept one interruption for each stop on a point count or on simulated time that the deck
    # met, so that a deck can pause between stretches, and fail any other
    planned = 0
    for line in log_text.splitlines():
        if PAUSED.search(line):
            planned += 1
            continue
        if INTERRUPTED.search(line) and planned > 0:
            planned -= 1
            continue
        if FAILED.search(line) and "warning" not in line.lower():
            raise BenchError(f"ngspice: {line.strip()}")


def simulate(command, cwd, handle):
    """Run one simulator process; return its exit code and its own CPU seconds.

    The seconds are that process's alone, read from its wait status, so runs side by side in
    other threads do not count.
    """
    proc = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def run(deck, corner=None, out=None, params=None):
    """Run one deck on signoff's header and netlist and return its figures and log.

    Every call simulates: no run reads what another run wrote.
    """
    deck = Path(deck)
    corner = corner or os.environ.get("SIGNOFF_CORNER", "corner")
    if out is None and os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / deck.stem
    out = Path(out or ROOT / "build" / "bench" / deck.stem / corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = signoff_files()
    run_deck = compose(deck, header, netlist, out)
    if params:
        # Put the overrides last, because ngspice keeps the last definition of a parameter
        lines = run_deck.read_text().rstrip().splitlines()
        end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
        extra = [f".param {key}={value}" for key, value in params.items()]
        run_deck.write_text("\n".join(lines[:end] + extra + lines[end:]) + "\n")
    log = out / "run.log"
    with open(log, "w") as handle:
        returncode, seconds = simulate(["ngspice", "-b", run_deck.name], out, handle)
    print(f"ngspice {deck.name} in {out}: {seconds:.1f} CPU seconds", file=sys.stderr, flush=True)
    if returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {returncode}, see {log}")
    text = log.read_text(errors="replace")
    check_log(text)
    return figures(text), text


def worker_count(variable, default):
    """Simulations a bench runs side by side: the count asked for, at most the cores it may use."""
    asked = int(os.environ.get(variable, default))
    if asked < 1:
        raise BenchError(f"{variable} must be at least 1, not {asked}")
    return min(asked, len(os.sched_getaffinity(0)))


def cpu_minutes():
    """CPU minutes of every simulator and helper process that this one waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description="run one bench deck under signoff")
    parser.add_argument("deck")
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    print(f"running {args.deck} at {corner}", file=sys.stderr)
    try:
        found, _ = run(args.deck, corner, args.out, params=params)
    except BenchError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {cpu_minutes():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
