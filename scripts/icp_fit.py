#!/usr/bin/env python3
"""Pump code table from saved model figures"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop as zloop  # noqa: E402
from model.blocks import BANDS, FigureError, from_figures  # noqa: E402

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S.*)$")
SHOWN = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw_min_band", "bw_max_band", "pm_min_band")


class FitError(RuntimeError):
    pass


def read_figures(text, source):
    """Figures of a model bench log; a bad value, a clash or a failed bench refuses the log."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("FAILED"):
            raise FitError(f"{source}:{number}: the bench failed: {line}")
        match = LINE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise FitError(f"{source}:{number}: {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{source}:{number}: {name} is not finite")
        if name in found and found[name] != value:
            raise FitError(f"{source}:{number}: {name} given twice, {found[name]:g} and {value:g}")
        found[name] = value
    if not found:
        raise FitError(f"{source}: no figures")
    return found


def corner_and_path(argument):
    """CORNER=PATH, or PATH inside a folder named after its corner."""
    corner, sep, path = argument.partition("=")
    if not sep:
        path = argument
        corner = Path(argument).resolve().parent.name
    return corner, Path(path)


def reset_hex(table):
    """The RTL's 32-bit ICP_RESET, ICP7 in the top nibble."""
    if len(table) != BANDS or any(not 0 <= code <= 15 for code in table):
        raise FitError(f"not eight 4-bit codes: {table}")
    return "".join(f"{code:x}" for code in reversed(table))


def fit(logs):
    """The shared table for the given (corner, path) logs and each corner's figures with it."""
    fits = []
    for corner, path in logs:
        print(f"icp_fit: reading {corner} from {path}", file=sys.stderr, flush=True)
        if not path.is_file():
            raise FitError(f"{path}: no such file")
        try:
            fits.append(from_figures(read_figures(path.read_text(), path), corner, loop_only=True))
        except FigureError as exc:
            raise FitError(f"{path}: {exc}") from None
    if not fits:
        raise FitError("no logs given")

    # Fit one table to every corner and sweep each corner with it
    print(f"icp_fit: fitting {len(fits)} corners", file=sys.stderr, flush=True)
    table = zloop.icp_table(*fits)
    return table, {blocks.corner: zloop.figures(blocks, table) for blocks in fits}


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the pump code table to saved model figures")
    parser.add_argument("logs", nargs="+", metavar="LOG",
                        help="CORNER=PATH, or a model bench command.log in a folder named after its corner")
    args = parser.parse_args(argv)
    try:
        table, swept = fit([corner_and_path(argument) for argument in args.logs])
        packed = reset_hex(table)
    except (FitError, zloop.LoopError) as exc:
        print(f"icp_fit: ERROR: {exc}")
        return 1

    print(f"icp_table = {' '.join(str(code) for code in table)}")
    print(f"icp_reset_hex = {packed}")
    print(f"icp_reset_matches = {int(tuple(table) == tuple(zloop.ICP_RESET))}")
    for corner, found in swept.items():
        for name in SHOWN:
            print(f"{name}_{corner} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
