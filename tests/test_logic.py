"""Logic bench and reset test, run through tb/run.sh."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_benches():
    print("running tb/run.sh")
    proc = subprocess.run([str(ROOT / "tb" / "run.sh")], cwd=ROOT, capture_output=True, text=True,
                          timeout=900)
    return proc.returncode, proc.stdout


def figure(text, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
    assert match, f"figure {name} missing"
    return float(match.group(1))


def test_logic_benches_pass():
    code, text = run_benches()
    verdict = text.strip().splitlines()[-1]
    assert re.fullmatch(r"\d+ passed, 0 failed", verdict), verdict
    assert code == 0
    assert figure(text, "failures") == 0
    assert figure(text, "reset_unknowns") == 0
    assert figure(text, "calfail_flagged") == 1
    assert figure(text, "cancel_db") >= 15
