#!/usr/bin/env python3
"""Logic bench under cocotb and Icarus"""

import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOP = "isletclk_digital"


def sources(rtl):
    # The d_cosim wrapper is for Verilator and stays out
    found = sorted(Path(rtl).glob("isletclk_*.sv"))
    if not any(path.stem == TOP for path in found):
        raise RuntimeError(f"{TOP}.sv not found in {rtl}")
    return found


def build(rtl, folder):
    from cocotb_tools.runner import get_runner

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) not found")
    runner = get_runner("icarus")
    print(f"run_bench: compiling {TOP} from {rtl}", flush=True)
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "compile.log")
    except Exception as exc:
        log = folder / "compile.log"
        if log.exists():
            print(log.read_text()[-3000:])
        raise RuntimeError(f"{TOP} did not compile ({exc})")
    return runner


def simulate(runner, rtl, folder, module, extra_env, testcase=None):
    # Under pytest the runner would exit on the first failed case; the verdicts are read here
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    env = {"ISLETCLK_RTL": str(rtl), "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)])}
    env.update(extra_env)
    print(f"run_bench: running {module}" + (f" ({testcase})" if testcase else ""), flush=True)
    try:
        runner.test(hdl_toplevel=TOP, test_module=module, test_dir=HERE,
                    build_dir=folder / "sim_build", extra_env=env, testcase=testcase,
                    results_xml=str(folder / f"{module}.xml"), log_file=folder / f"{module}.log")
    except SystemExit as exc:
        raise RuntimeError(f"{module} exited with {exc.code}") from exc


def main():
    parser = argparse.ArgumentParser(description="cocotb logic bench")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--out", default=str(ROOT / "build" / "logic" / "cocotb"))
    parser.add_argument("--case", help="run one case only")
    parser.add_argument("--jitter-ps", type=float, default=0.0,
                        help="fb-edge jitter in ps per sqrt(N) cycles, seeded, 0 for none")
    args = parser.parse_args()
    if not 0 <= args.jitter_ps < 100:
        parser.error(f"--jitter-ps {args.jitter_ps} is outside 0 to 100")
    rtl = Path(args.rtl).resolve()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)

    start = time.time()
    try:
        runner = build(rtl, folder)
    except RuntimeError as exc:
        print(f"run_bench: ERROR: {exc}")
        sys.exit(2)
    try:
        print(f"run_bench: fb-edge jitter {args.jitter_ps:g} ps x sqrt(N)", flush=True)
        simulate(runner, rtl, folder, "test_logic",
                 {"LOGIC_RESULTS": str(results), "ISLETCLK_JITTER_PS": str(args.jitter_ps)},
                 args.case)
    except Exception as exc:
        print(f"run_bench: simulation ended with {exc}")

    # One verdict per case; a case that left none failed without finishing
    import test_logic_cases
    expected = [args.case] if args.case else test_logic_cases.CASES
    verdicts = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            verdicts[entry["case"]] = entry
    passed = failed = 0
    calfail_flagged = 0
    figures = {}
    durations = {}
    missing = []
    for case in expected:
        label = test_logic_cases.LABELS[case]
        entry = verdicts.get(label)
        if entry is None:
            missing.append(case)
            failed += 1
            print(f"case {label}: FAIL, no verdict (crashed or timed out)")
            continue
        passed += entry["passed"]
        failed += entry["failed"]
        state = "pass" if entry["failed"] == 0 else "FAIL"
        print(f"case {label}: {state}, {entry['passed']} checks passed, {entry['failed']} failed")
        for miss in entry["misses"]:
            print(f"  miss: {miss}")
        calfail_flagged = max(calfail_flagged, entry.get("calfail_flagged", 0))
        for name in ("cancel_db", "residue_off_ps", "residue_on_ps"):
            if name in entry:
                figures[name] = entry[name]
        if "slip_lol_cycles" in entry:
            print(f"run_bench: slipping loop, lol after {entry['slip_lol_cycles']} cycles, "
                  f"{entry['slip_windows_within']} windows each within one count")
        if "cal_cycles" in entry:
            print(f"run_bench: {label}, lock and cal_done after {entry['cal_cycles']} cycles")
        if "state_cycles" in entry:
            durations = entry["state_cycles"]
            print("run_bench: reference cycles in each state of a cold start, "
                  + ", ".join(f"{name} {cycles}" for name, cycles in durations.items()))

    print(f"run_bench: {time.time() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    for name, cycles in durations.items():
        print(f"state_{name.lower()}_cycles = {cycles}")
    print(f"failures = {failed}")
    if not args.case or args.case == "calibration_fails":
        print(f"calfail_flagged = {calfail_flagged}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(2 if len(missing) == len(expected) else 0)


if __name__ == "__main__":
    sys.path.insert(0, str(HERE))
    main()
