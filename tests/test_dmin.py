import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import dmin_element  # noqa: E402

# In the stand-in element group B of a cell starts eight columns (8 * 6.8 um) right of its group A.
# Within a group the drains are at 0.55-0.95 (MP1), 1.8-2.2 (MN1 and MA1), 3.6-4.0 (MN2 and MA2)
# and 5.05-5.45 um (MP2).
DMIN = 8 * 6.8 + 1.8 - 5.45
INGROUP = 3.6 - 0.95


def run(tmp_path, **options):
    gds = tmp_path / "element.gds"
    dmin_element.write(gds, **options)
    return measure(gds)


def measure(gds):
    return subprocess.run([sys.executable, ROOT / "scripts" / "dmin.py", gds], capture_output=True, text=True,
                          timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    pairs = dict(re.findall(r"(?m)^(\w+) pair: (.*)$", done.stdout))
    return float(values["dmin_um"]), float(values["ingroup_um"]), pairs


def test_known_answer(tmp_path):
    dmin, ingroup, pairs = figures(run(tmp_path))
    assert dmin == pytest.approx(DMIN, abs=0.01)
    assert ingroup == pytest.approx(INGROUP, abs=0.01)
    assert "state 1" in pairs["dmin"] and "A0.MP2 on xc0_x1" in pairs["dmin"]
    assert "state 0" in pairs["ingroup"] and "A0.MP1 on xc0_x0" in pairs["ingroup"]


@pytest.mark.parametrize("near, far", [(1, 6), (6, 1)])
def test_worst_cell_in_either_order(tmp_path, near, far):
    moves = {(near, "B", "group"): (-0.3, 0.0), (far, "B", "group"): (-0.1, 0.0)}
    dmin, ingroup, pairs = figures(run(tmp_path, moves=moves))
    assert dmin == pytest.approx(DMIN - 0.3, abs=0.01)
    assert pairs["dmin"].startswith(f"cell {near},")
    assert ingroup == pytest.approx(INGROUP, abs=0.01)


@pytest.mark.parametrize("pmos_one, pmos_two, cell, where", [
    (0.2, -0.3, 2, "state 0 (X0 = X2 = 0), A2.MP1 on xc2_x0"),
    (0.1, -0.4, 5, "state 1 (X0 = X2 = 1), B5.MP2 on xc5_x3"),
])
def test_worst_group_in_either_order(tmp_path, pmos_one, pmos_two, cell, where):
    moves = {(2, "A", "MP1"): (pmos_one, 0.0), (5, "B", "MP2"): (pmos_two, 0.0)}
    dmin, ingroup, pairs = figures(run(tmp_path, moves=moves))
    assert ingroup == pytest.approx(INGROUP - 0.2, abs=0.01)
    assert pairs["ingroup"].startswith(f"cell {cell}, {where}")
    assert dmin == pytest.approx(DMIN, abs=0.01)


def test_spacing_is_euclidean(tmp_path):
    # MP2 of A4 drops below the row, so its drain is 2.25 um across and 0.5 um below the MN1 drain
    moves = {(4, "A", "MP2"): (-0.6, -1.0)}
    _, ingroup, pairs = figures(run(tmp_path, moves=moves))
    assert ingroup == pytest.approx(math.hypot(2.25, 0.5), abs=0.01)
    assert "A4.MP2" in pairs["ingroup"]


def fails(done, message):
    assert done.returncode != 0
    assert "dmin_um" not in done.stdout
    assert message in done.stderr


def test_missing_gds(tmp_path):
    fails(measure(tmp_path / "absent.gds"), "no GDS at")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is a text file, not a GDS stream\n")
    fails(measure(gds), "can't read")


def test_truncated_gds(tmp_path):
    whole = tmp_path / "element.gds"
    dmin_element.write(whole)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    fails(measure(cut), "can't read")


def test_missing_label(tmp_path):
    fails(run(tmp_path, omit_label="xc5_x2"), "no label for xc5_x2")


def test_missing_device(tmp_path):
    fails(run(tmp_path, omit_part=(3, "B", "MP1")), "cell 3 has 11 devices, not 12")


def test_device_without_implant(tmp_path):
    fails(run(tmp_path, bare_part=(7, "A", "N2")), "neither an n nor a p implant")
