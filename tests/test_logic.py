import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
BUILD = ROOT / "build/logic"


@pytest.fixture(scope="module")
def bench_output():
    # a missing simulator or kit model fails the bench, never skips it
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    models = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    for model in models:
        assert model.is_file(), f"kit model {model} is missing"

    BUILD.mkdir(parents=True, exist_ok=True)
    program = BUILD / "sar_logic_tb.vvp"
    compile_command = [
        "iverilog", "-g2012", "-s", "sar_logic_tb", "-o", str(program),
        str(ROOT / "tests/logic/sar_logic_tb.sv"), str(ROOT / "rtl/sar_logic.sv"),
    ]
    for model in models:
        compile_command += ["-l", str(model)]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def figure(output, name):
    match = re.search(rf"\b{name} = (\d+)", output)
    assert match, f"the bench printed no {name}"
    return int(match.group(1))


def test_sequences_pass(bench_output):
    assert "sar_logic_tb PASS" in bench_output, bench_output
    assert figure(bench_output, "errors") == 0, bench_output
    assert figure(bench_output, "results") == 12, bench_output


def test_no_unknown_output_after_first_start(bench_output):
    assert figure(bench_output, "unknown_outputs") == 0, bench_output
