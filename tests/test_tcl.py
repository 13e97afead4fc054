import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_tcl_suite():
    assert shutil.which("tclsh"), "tclsh is missing"
    done = subprocess.run(["tclsh", str(ROOT / "tests" / "tcl" / "all.tcl")], capture_output=True, text=True, cwd=ROOT, timeout=300)
    summary = re.search(r"Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", done.stdout + done.stderr)
    assert summary, done.stdout + done.stderr
    total, passed, skipped, failed = map(int, summary.groups())
    assert total > 0 and failed == 0 and skipped == 0, done.stdout + done.stderr
