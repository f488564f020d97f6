"""Case list of the cocotb logic bench"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "cocotb"
sys.path.insert(0, str(BENCH))
import test_logic_cases  # noqa: E402


def cocotb_tests(text):
    """Names of the cocotb tests defined in a bench module's source."""
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(", text)


def unlisted(text, cases):
    """Tests that the bench would run without tallying, and listed cases with no test."""
    found = cocotb_tests(text)
    if not found:
        raise ValueError("no cocotb test found in the bench source")
    return sorted(set(found) - set(cases)), sorted(set(cases) - set(found))


def test_every_case_is_listed_and_defined():
    text = (BENCH / "test_logic.py").read_text()
    print(f"logic bench: {len(cocotb_tests(text))} cocotb tests, {len(test_logic_cases.CASES)} listed")
    assert unlisted(text, test_logic_cases.CASES) == ([], [])
    assert len(set(test_logic_cases.LABELS.values())) == len(test_logic_cases.LABELS)


def test_repair_cases_are_in_the_bench():
    for case in ("calibration_window", "shadowed_channel", "preset_strobe",
                 "calibration_fail_clears", "state_durations", "cold_start_near_1000"):
        assert case in test_logic_cases.CASES


def test_a_missing_or_extra_case_is_found():
    text = (BENCH / "test_logic.py").read_text()
    dropped = text.replace("@cocotb.test()\nasync def preset_strobe(", "async def preset_strobe(")
    assert unlisted(dropped, test_logic_cases.CASES) == ([], ["preset_strobe"])
    assert unlisted(text, [case for case in test_logic_cases.CASES if case != "steady_lock"]) == (
        ["steady_lock"], [])


def test_garbled_source_fails():
    with pytest.raises(ValueError):
        unlisted("def nothing():\n    pass\n", test_logic_cases.CASES)
