import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cdac_weight.sp"
UNIT = 20e-15
BITS = {"b9": 16, "b8": 8, "b7": 4, "b6": 2, "b5": 1, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bt": 1}


def array(bridge, parasitic=0.0, msb_load=0.0, dead=()):
    """An ideal sar_cdac: one capacitor a bit, the bridge, C_p on top_lsb and a load on top_msb."""
    lines = [".subckt sar_cdac top_msb top_lsb top_ref b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bt vss"]
    for bit, units in BITS.items():
        top = "top_msb" if bit in ("b9", "b8", "b7", "b6", "b5") else "top_lsb"
        if bit not in dead:
            lines.append(f"C{bit} {top} {bit} {units * UNIT:.6e}")
    lines += [f"Cbridge top_lsb top_msb {bridge:.6e}", f"Cref top_ref vss {32 * UNIT:.6e}"]
    lines += [f"Cp top_lsb vss {parasitic:.6e}"] * (parasitic > 0) + [f"Cload top_msb vss {msb_load:.6e}"] * (msb_load > 0)
    return "\n".join(lines + [".ends sar_cdac", ""])


def figures(tmp_path, subcircuit):
    assert shutil.which("ngspice"), "ngspice is missing"
    text = DECK.read_text()
    deck = tmp_path / "deck.sp"
    deck.write_text(text[: text.rindex(".end")] + subcircuit + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = dict(re.findall(r"^(\w+_weight_error_lsb) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in found.items()}


def expected(bridge, parasitic):
    """The LSB sub-array's step against 31/32 of b5's, in LSB of b5 / 32."""
    return 32 * 31 * UNIT * bridge / (UNIT * (32 * UNIT + parasitic + bridge)) - 31


def test_compensated_bridge_reads_zero(tmp_path):
    parasitic = 10e-15
    code, found = figures(tmp_path, array((32 * UNIT + parasitic) / 31, parasitic))
    assert code == 0
    assert found["lsb_weight_error_lsb"] == pytest.approx(0, abs=0.005)
    assert found["b9_weight_error_lsb"] == pytest.approx(0, abs=0.005)


def test_uncompensated_parasitic_reads_low(tmp_path):
    parasitic, bridge = 10.5e-15, 32 * UNIT / 31
    code, found = figures(tmp_path, array(bridge, parasitic))
    assert code == 0
    assert expected(bridge, parasitic) == pytest.approx(-0.49, abs=0.01)
    assert found["lsb_weight_error_lsb"] == pytest.approx(expected(bridge, parasitic), abs=0.005)


def test_large_bridge_reads_high(tmp_path):
    bridge = 1.02 * 32 * UNIT / 31
    code, found = figures(tmp_path, array(bridge))
    assert code == 0
    assert found["lsb_weight_error_lsb"] == pytest.approx(expected(bridge, 0), abs=0.005)
    assert found["lsb_weight_error_lsb"] > 0.5


def test_load_on_msb_side_changes_nothing(tmp_path):
    bridge = 32 * UNIT / 31
    _, plain = figures(tmp_path, array(bridge, 10.5e-15))
    _, loaded = figures(tmp_path, array(bridge, 10.5e-15, msb_load=100e-15))
    assert loaded["lsb_weight_error_lsb"] == pytest.approx(plain["lsb_weight_error_lsb"], abs=0.002)


def test_dead_scale_bit_fails(tmp_path):
    code, found = figures(tmp_path, array(32 * UNIT / 31, dead=("b5",)))
    assert code != 0
    assert "lsb_weight_error_lsb" not in found


def test_missing_array_fails(tmp_path):
    code, found = figures(tmp_path, "")
    assert code != 0 or not found
    assert "lsb_weight_error_lsb" not in found
