import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SETTLE = ROOT / "benches" / "lib" / "settle.inc"
LINE = 0.52766


def run(tmp_path, vptat, ready="0 1.2 200u 1.2", line=LINE, sources=("vptat", "line", "ready", "vdd", "ramp_end")):
    assert shutil.which("ngspice"), "ngspice is missing"
    lines = ["* settle test"]
    if "vptat" in sources:
        lines.append(f"vvptat vptat 0 pwl({vptat})")
    if "line" in sources:
        lines.append(f"vline line 0 {line}")
    if "ready" in sources:
        lines.append(f"vready ready 0 pwl({ready})")
    if "vdd" in sources:
        lines.append("vvdd vdd 0 1.2")
    if "ramp_end" in sources:
        lines.append("vend ramp_end 0 10u")
    lines += [".tran 0.1u 200u 0 0.1u", ".control", "run", ".endc", f".include {SETTLE}", ".end"]
    deck = tmp_path / "settle.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    output = done.stdout + done.stderr
    found = re.search(r"^settle_us = ([-0-9.eE+]+)\s*$", output, re.M)
    return (float(found.group(1)) if found else None), output


def test_known_answer(tmp_path):
    # leaves the band at 20 us and is back within 0.44 mV at 29.94 us
    settle, output = run(tmp_path, "0 0 20u 0.60 30u 0.5275 200u 0.5275")
    assert settle == pytest.approx(19.94, abs=0.15), output


def test_approach_from_below(tmp_path):
    settle, output = run(tmp_path, "0 0 20u 0.455 30u 0.5275 200u 0.5275")
    assert settle == pytest.approx(19.94, abs=0.15), output


def test_later_excursion_counts_in_both_orders(tmp_path):
    early_large, output = run(tmp_path, "0 0.5275 14u 0.5275 15u 0.7 16u 0.5275 39u 0.5275 40u 0.53 41u 0.5275 200u 0.5275")
    assert early_large == pytest.approx(30.82, abs=0.15), output
    late_large, output = run(tmp_path, "0 0.5275 14u 0.5275 15u 0.53 16u 0.5275 39u 0.5275 40u 0.7 41u 0.5275 200u 0.5275")
    assert late_large == pytest.approx(31.0, abs=0.15), output


def test_disturbance_before_the_end_of_the_ramp_is_ignored(tmp_path):
    settle, output = run(tmp_path, "0 0 5u 0.9 9u 0.5275 200u 0.5275")
    assert settle == 0, output


def test_off_the_line_counts_the_whole_run(tmp_path):
    settle, output = run(tmp_path, "0 0 20u 0.40 200u 0.40")
    assert settle == pytest.approx(190, abs=0.01), output


def test_ready_low_counts_the_whole_run(tmp_path):
    settle, output = run(tmp_path, "0 0 20u 0.5275 200u 0.5275", ready="0 0 200u 0")
    assert settle == pytest.approx(190, abs=0.01), output


@pytest.mark.parametrize("missing", ["ready", "ramp_end", "vptat"])
def test_missing_input_fails(tmp_path, missing):
    sources = tuple(name for name in ("vptat", "line", "ready", "vdd", "ramp_end") if name != missing)
    settle, output = run(tmp_path, "0 0 20u 0.5275 200u 0.5275", sources=sources)
    assert re.search(r"error|not available|no such vector", output, re.I), output
