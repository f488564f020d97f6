#!/usr/bin/env python3
"""Bench runner for ngspice decks in benches/."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "isletclk.limits.toml"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
             / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")

TOP = "isletclk.sp"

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


def corner_parameters(process, res, cap):
    """Return the kit's parameter files that set a corner's transistors and passives.

    The models are the continuous ones, whose process corner, poly resistance and MIM
    capacitance are set only by these files. Included after a header that holds typical values,
    they win, because ngspice keeps the last definition of a parameter.
    """
    level = {"typ": "nom", "typical": "nom", "nom": "nom", "high": "high", "low": "low"}
    try:
        res, cap = level[res], level[cap]
    except KeyError as exc:
        raise BenchError(f"unknown passive corner {exc}") from None
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise BenchError(f"unknown process corner {process!r}")
    continuous = COMBINED / "continuous"
    return [f".include {continuous}/parameters_fet_{process}.spice",
            f".include {continuous}/parameters_res_{res}.spice",
            f".include {continuous}/parameters_cap_{cap}.spice"]


def write_header(name, path):
    """Write the model header of one corner, as signoff writes it, with the corner's parameters."""
    corner = corners()[name]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    continuous = COMBINED / "continuous"
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous}/{part}.spice")
    process = corner["process"]
    lines.append(f".include {COMBINED}/corners/{process}.spice")
    lines.append(f".include {COMBINED}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines += corner_parameters(process, res, cap)
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ""]
    Path(path).write_text("\n".join(lines))


def wrap_header(signoff_header, path):
    """Include signoff's header, then the parameters of its corner."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    lines = [f".include {signoff_header}"]
    lines += corner_parameters(process, os.environ.get("SIGNOFF_RES", "typ"),
                               os.environ.get("SIGNOFF_CAP", "typ"))
    Path(path).write_text("\n".join(lines) + "\n")


def kit_subckts(names):
    """Return the kit standard cells named, as SPICE text."""
    text = KIT_CELLS.read_text()
    out = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"kit cell {name} not found")
        out.append(match.group(0))
    return "\n\n".join(out) + "\n"


def write_netlist(path, deck_text, standins=()):
    """Write every leaf block of spice/ and the kit cells that the deck or the blocks name.

    Blocks named in standins come from benches/standin/ instead.
    """
    blocks = [path for path in sorted((ROOT / "spice").glob("*.sp")) if path.name != TOP]
    for name in standins:
        if not (ROOT / "benches" / "standin" / f"{name}.sp").is_file():
            raise BenchError(f"no stand-in for {name}")
    blocks = [path for path in blocks if path.stem not in standins]
    blocks += [ROOT / "benches" / "standin" / f"{name}.sp" for name in standins]
    text = "\n".join(block.read_text() for block in blocks).replace("$ROOT", str(ROOT))
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", deck_text + text))
    Path(path).write_text("* cells\n" + text + "\n" + (kit_subckts(used) if used else ""))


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


def run(deck, corner="tt_27C_1v80", out=None, timeout=3600, params=None, standins=()):
    """Run one deck at one corner and return its figures and log."""
    deck = Path(deck)
    if out is None and os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]) / deck.stem
    out = Path(out or ROOT / "build" / "bench" / deck.stem / corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if os.environ.get("SIGNOFF_HEADER"):
        wrap_header(os.environ["SIGNOFF_HEADER"], header)
    else:
        write_header(corner, header)
    if standins and os.environ.get("SIGNOFF_NETLIST"):
        raise BenchError("stand-ins are for design work, never under signoff")
    if not netlist:
        netlist = out / "cells.spice"
        write_netlist(netlist, deck.read_text(), standins)
    run_deck = compose(deck, header, netlist, out)
    if params:
        # Put the overrides last, because ngspice keeps the last definition of a parameter
        lines = run_deck.read_text().rstrip().splitlines()
        end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
        extra = [f".param {key}={value}" for key, value in params.items()]
        run_deck.write_text("\n".join(lines[:end] + extra + lines[end:]) + "\n")
    log = out / "run.log"
    with open(log, "w") as handle:
        try:
            proc = subprocess.run(["ngspice", "-b", run_deck.name], cwd=out, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise BenchError(f"{deck.name}: ngspice timed out after {timeout} s") from exc
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {proc.returncode}, see {log}")
    check_log(text)
    return figures(text), text


def main():
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80"))
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--standin", action="append", default=[],
                        help="take this block from benches/standin/ (design work only)")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    print(f"running {args.deck} at {args.corner}", file=sys.stderr)
    try:
        found, _ = run(args.deck, args.corner, args.out, params=params, standins=args.standin)
    except BenchError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
