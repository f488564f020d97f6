#!/usr/bin/env python3
"""Bench runner for ngspice decks in benches/."""

import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "isletclk.limits.toml"
CACHE = ROOT / "build" / "cache"
CACHE_FORMAT = "1"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
TOKEN = re.compile(r"[A-Za-z0-9_#$.]+")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"(^|\s)(error|fatal)\b|measure .* failed|simulation interrupted|"
                    r"timestep too small|singular matrix|could not find|cannot open shared|failed to load",
                    re.IGNORECASE)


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
    for line in log_text.splitlines():
        if FAILED.search(line) and "warning" not in line.lower():
            raise BenchError(f"ngspice: {line.strip()}")


# ---------------------------------------------------------------- cache of block runs

def subcircuits(netlist_text):
    """Each subcircuit's lines by lower-case name, and the lines outside every subcircuit."""
    found, outside, name = {}, [], None
    for line in netlist_text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = SUBCKT.match(line)
        if match:
            name = match.group(1).lower()
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if ENDS.match(line):
                name = None
        else:
            outside.append(line)
    return found, outside


def used_netlist(netlist_text, deck_text):
    """The netlist's lines that a deck can reach: its global lines and the subcircuits named
    in the deck, with every subcircuit that those name in turn."""
    found, outside = subcircuits(netlist_text)
    wanted = [name for name in {t.lower() for t in TOKEN.findall(deck_text)} if name in found]
    reached = set()
    while wanted:
        name = wanted.pop()
        if name in reached:
            continue
        reached.add(name)
        body = "\n".join(found[name][1:])
        wanted += [t.lower() for t in TOKEN.findall(body) if t.lower() in found]
    lines = outside + [line for name in sorted(reached) for line in found[name]]
    return "\n".join(lines)


def cache_key(run_deck, header, netlist, out):
    """Digest of all that a run reads, or None where a file that it includes is missing.

    The project's root and the run's folder are taken out of every text, so that a copy of the
    project, or another bench at the same corner, finds the same run.
    """
    out = Path(out)
    text = run_deck.read_text()
    digest = hashlib.sha256(f"isletclk run cache {CACHE_FORMAT}\n".encode())

    def add(label, content):
        content = content.replace(str(out), "$OUT").replace(str(ROOT), "$ROOT")
        digest.update(f"{label} {len(content)}\n{content}\n".encode())

    deck_lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            if target == Path(header):
                add("header", Path(header).read_text())
                line = ".include $HEADER"
            elif target == Path(netlist):
                line = ".include $NETLIST"
            else:
                target = target if target.is_absolute() else out / target
                if not target.is_file():
                    return None
                add(f"file {match.group(1)}", target.read_text(errors="replace"))
        deck_lines.append(line)
    deck_text = "\n".join(deck_lines)
    add("deck", deck_text)
    add("netlist", used_netlist(Path(netlist).read_text(), deck_text))
    init = Path(os.environ.get("HOME", "/nonexistent")) / ".spiceinit"
    add("spiceinit", init.read_text() if init.is_file() else "")
    return digest.hexdigest()


def cached(key, out, action, label):
    """Run action() once for a key and keep the files that it left in out; a later run with
    the same key, in this process or another, takes a copy of them instead."""
    out = Path(out)
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / key
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "complete").is_file():
            for path in entry.iterdir():
                if path.is_file() and path.name not in ("complete", "run.sp"):
                    shutil.copy2(path, out / path.name)
            print(f"spice_run: {label} read from {entry}, a run with the same deck, header "
                  "and subcircuits", file=sys.stderr, flush=True)
            return
        action()
        shutil.rmtree(entry, ignore_errors=True)
        staging = CACHE / f"{key}.part"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for path in out.iterdir():
            if path.is_file():
                shutil.copy2(path, staging / path.name)
        (staging / "complete").write_text(f"{label}\n")
        staging.rename(entry)


def run(deck, corner=None, out=None, timeout=3600, params=None, cache=True):
    """Run one deck on signoff's header and netlist and return its figures and log.

    A run whose deck, header, included files and used subcircuits match an earlier one is read
    from build/cache, unless cache is False or BENCH_CACHE is off.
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

    def simulate():
        with open(log, "w") as handle:
            try:
                proc = subprocess.run(["ngspice", "-b", run_deck.name], cwd=out, stdout=handle,
                                      stderr=subprocess.STDOUT, timeout=timeout)
            except subprocess.TimeoutExpired as exc:
                raise BenchError(f"{deck.name}: ngspice timed out after {timeout} s") from exc
        if proc.returncode != 0:
            raise BenchError(f"{deck.name}: ngspice exited {proc.returncode}, see {log}")
        check_log(log.read_text(errors="replace"))

    key = None
    if cache and os.environ.get("BENCH_CACHE", "on") != "off":
        key = cache_key(run_deck, header, netlist, out)
    if key is None:
        simulate()
    else:
        cached(key, out, simulate, f"{deck.name} at {corner}")
    text = log.read_text(errors="replace")
    check_log(text)
    return figures(text), text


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
