import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), **kit_rules.METALS}


def build(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in (CASES / f"{name}.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, *corners = line.split()
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(*map(float, corners)))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def rows(name, folder):
    _, measured = kit_rules.measure(str(build(name, folder)))
    return {row["rule"]: row for row in measured}


# wide-line spacing

def test_wide_metal1_met(tmp_path):
    row = rows("m1_wide_met", tmp_path)["M1.e"]
    assert row["count"] == 1
    assert row["figure"] == pytest.approx(0.25, abs=1e-3)
    assert not row["broken"]


def test_wide_metal1_broken(tmp_path):
    row = rows("m1_wide_broken", tmp_path)["M1.e"]
    assert row["figure"] == pytest.approx(0.20, abs=1e-3)
    assert row["broken"]


def test_narrow_lines_are_not_wide(tmp_path):
    row = rows("m1_narrow", tmp_path)["M1.e"]
    assert row["count"] == 0
    assert row["figure"] is None
    assert not row["broken"]


def test_short_run_is_not_counted(tmp_path):
    row = rows("m1_short_run", tmp_path)["M1.e"]
    assert row["count"] == 1
    assert row["figure"] is None
    assert not row["broken"]


@pytest.mark.parametrize("name", ["m3_nearer_above", "m3_nearer_below"])
def test_nearest_neighbour_either_side(tmp_path, name):
    row = rows(name, tmp_path)["M3.e"]
    assert row["figure"] == pytest.approx(0.26, abs=1e-3)
    assert not row["broken"]


def test_very_wide_plate(tmp_path):
    measured = rows("m2_very_wide", tmp_path)
    assert measured["M2.e"]["figure"] == pytest.approx(0.5, abs=1e-3)
    assert not measured["M2.e"]["broken"]
    assert measured["M2.f"]["figure"] == pytest.approx(0.5, abs=1e-3)
    assert measured["M2.f"]["broken"]


def test_top_metal2(tmp_path):
    broken = rows("tm2_broken", tmp_path)["TM2.bR"]
    assert broken["figure"] == pytest.approx(4.0, abs=1e-3)
    assert broken["broken"]
    met = rows("tm2_met", tmp_path)["TM2.bR"]
    assert met["figure"] == pytest.approx(5.5, abs=1e-3)
    assert not met["broken"]


# latch-up tie distance

def test_tie_distance(tmp_path):
    row = rows("lub_met", tmp_path)["LU.b"]
    assert row["count"] == 1
    assert row["figure"] == pytest.approx(12.0, abs=0.01)
    assert not row["broken"]


def test_tie_distance_diagonal(tmp_path):
    row = rows("lub_diagonal", tmp_path)["LU.b"]
    assert row["figure"] == pytest.approx((12**2 + 10**2) ** 0.5, abs=0.01)


def test_tie_too_far(tmp_path):
    row = rows("lub_broken", tmp_path)["LU.b"]
    assert row["figure"] == pytest.approx(25.0, abs=0.01)
    assert row["broken"]


def test_n_plus_in_well_is_exempt(tmp_path):
    row = rows("lub_in_well", tmp_path)["LU.b"]
    assert row["count"] == 0
    assert row["figure"] is None
    assert not row["broken"]


def test_no_tie(tmp_path):
    row = rows("lub_no_tie", tmp_path)["LU.b"]
    assert row["broken"]


# command line and bad input

def run(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "layout" / "kit_rules.py"), *arguments],
        capture_output=True, text=True,
    )


def test_exit_status_follows_result(tmp_path):
    met = run(str(build("lub_met", tmp_path)))
    assert met.returncode == 0
    assert "| LU.b |" in met.stdout and "12.000" in met.stdout
    broken = run(str(build("m1_wide_broken", tmp_path)))
    assert broken.returncode == 1
    assert "broken" in broken.stdout


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert "no layout file" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    result = run(str(garbled))
    assert result.returncode == 2


def test_unknown_cell_fails(tmp_path):
    result = run(str(build("lub_met", tmp_path)), "--cell", "sar_cdac")
    assert result.returncode == 2
    assert "no cell sar_cdac" in result.stderr
