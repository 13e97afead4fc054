import math
import subprocess
import sys
from pathlib import Path

import pytest

from khutor_trim import TrimError, celsius_of_code, code_of_celsius, ideal_code, trim_word
from khutor_trim.trim import TRIM_STEP, gain_of_word

ROOT = Path(__file__).resolve().parents[1]
LINE_27C = 2 * (27 + 273.15)


# transfer line

def test_line_known_points():
    assert code_of_celsius(27) == 600
    assert code_of_celsius(-40) == 466
    assert code_of_celsius(125) == 796
    assert celsius_of_code(600) == pytest.approx(27.1, abs=1e-9)
    assert celsius_of_code(466) == pytest.approx(-39.9, abs=1e-9)


def test_line_round_trip_within_half_lsb():
    for celsius in (-40, -12.3, 0, 27, 85, 125):
        assert abs(celsius_of_code(code_of_celsius(celsius)) - celsius) <= 0.25 + 1e-9


def test_ideal_code():
    assert ideal_code(0.528) == 600
    assert ideal_code(0.45) == 512
    assert ideal_code(-0.1) == 0
    assert ideal_code(0.95) == 1023
    with pytest.raises(ValueError):
        ideal_code(0.5, v_ref=0)
    with pytest.raises(ValueError):
        ideal_code(float("nan"))


@pytest.mark.parametrize("code", [-1, 1024, 600.0, "600", True, None])
def test_line_refuses_garbled_codes(code):
    with pytest.raises(ValueError):
        celsius_of_code(code)


# trim

def test_trim_known_answer():
    # a part 3% high at 27 C reads 618 and needs 9 steps down
    assert trim_word(618, 27) == 7
    # the same part read at word 7 is already trimmed
    assert trim_word(code_of_reading(LINE_27C * 1.03 * gain_of_word(7)), 27, word=7) == 7


def test_trim_on_the_line_keeps_mid_range():
    assert trim_word(600, 27) == 16


def test_trim_sign():
    low, high = trim_word(590, 27), trim_word(610, 27)
    assert low > 16 > high


def code_of_reading(value):
    return math.floor(value)


@pytest.mark.parametrize("word", [0, 16, 31])
@pytest.mark.parametrize("edge", [0.001, 0.999])
def test_trim_at_range_ends_and_lsb_edges(word, edge):
    # a part that needs exactly this word, read at either edge of its LSB
    gain = 1 / gain_of_word(word)
    code = code_of_reading(LINE_27C * gain)
    reading = code + edge
    chosen = trim_word(code, 27)
    assert abs(chosen - word) <= 1
    residual = reading / LINE_27C * gain_of_word(chosen) / gain_of_word(16) - 1
    true_residual = gain * gain_of_word(chosen) - 1
    assert abs(true_residual) <= TRIM_STEP / 2 + 1 / LINE_27C + 1e-9
    assert abs(residual) < 0.01


def test_trim_out_of_range():
    with pytest.raises(TrimError, match="beyond the trim's range"):
        trim_word(700, 27)
    with pytest.raises(TrimError, match="beyond the trim's range"):
        trim_word(500, 27)


@pytest.mark.parametrize("code, celsius, word", [
    ("abc", 27, 16), (600.5, 27, 16), (1024, 27, 16), (-3, 27, 16),
    (600, 200, 16), (600, float("nan"), 16), (600, "warm", 16), (600, 27, 32), (600, 27, -1), (600, 27, 16.0),
])
def test_trim_refuses_garbled_input(code, celsius, word):
    with pytest.raises(TrimError):
        trim_word(code, celsius, word)


# command line

def run(*words):
    return subprocess.run([sys.executable, "-m", "khutor_trim", *words], capture_output=True, text=True,
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})


def test_command_line_trim():
    done = run("trim", "618", "27")
    assert done.returncode == 0 and done.stdout.strip() == "7"


def test_command_line_celsius_and_code():
    assert run("celsius", "600").stdout.strip() == "27.10"
    assert run("code", "0.528", "--volts").stdout.strip() == "600"
    assert run("code", "125").stdout.strip() == "796"


@pytest.mark.parametrize("words", [("trim", "6x0", "27"), ("trim", "600"), ("trim", "700", "27"), ("celsius", "2000"), ("code", "hot")])
def test_command_line_fails_on_bad_input(words):
    done = run(*words)
    assert done.returncode != 0 and done.stdout == ""
