import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sense_offset  # noqa: E402

STAND_IN = ROOT / "tests" / "cases" / "comparator_stand_in.sp"


def search(tmp_path, threshold):
    """The deck's own search run by ngspice on a comparator whose offset is known."""
    deck = STAND_IN.read_text().replace("threshold=0", f"threshold={threshold}")
    deck += "\n.control\nset num_threads=1\n" + "\n".join(sense_offset.control()) + "\n.endc\n.end\n"
    path = tmp_path / "search.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("threshold_mv", [7.3, -23.0])
def test_search_finds_a_known_offset_with_its_sign(tmp_path, threshold_mv):
    found = sense_offset.offset(search(tmp_path, threshold_mv * 1e-3))
    assert found == pytest.approx(threshold_mv, abs=sense_offset.RESOLUTION * 1e3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_search_outside_the_bracket_fails(tmp_path):
    with pytest.raises(ValueError):
        sense_offset.offset(search(tmp_path, 0.2))


def test_halvings_reach_the_resolution():
    count = sense_offset.steps()
    assert 2 * sense_offset.BRACKET / 2 ** count <= sense_offset.RESOLUTION
    assert 2 * sense_offset.BRACKET / 2 ** (count - 1) > sense_offset.RESOLUTION
    with pytest.raises(ValueError):
        sense_offset.steps(0.1, 0)


def test_offset_of_a_log():
    assert sense_offset.offset("low_q = 0\nhigh_q = 1\noffset_mv = -4.25\n") == pytest.approx(-4.25)


@pytest.mark.parametrize("text", ["", "offset_mv = 1000\n", "offset_mv = fast\n", "offset_mv = nan\n",
                                  "offset_mv = 1\noffset_mv = 2\n"])
def test_missing_or_garbled_offset_fails(text):
    with pytest.raises(ValueError):
        sense_offset.offset(text)


def runs(tmp_path, values):
    for index, value in enumerate(values, start=1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        if value is not None:
            (folder / "run.log").write_text(f"offset_mv = {value}\n")
    return tmp_path


def test_offsets_of_every_sample_in_order(tmp_path):
    folder = runs(tmp_path, [1.0] * 9 + [-3.5, 2.0])
    assert sense_offset.corner_offsets(folder, "tt", 11) == [1.0] * 9 + [-3.5, 2.0]


@pytest.mark.parametrize("values, samples", [([1.0, 2.0], 3), ([1.0, None, 2.0], 3), ([1.0, "x", 2.0], 3)])
def test_missing_or_garbled_sample_fails(tmp_path, values, samples):
    with pytest.raises(ValueError):
        sense_offset.corner_offsets(runs(tmp_path, values), "tt", samples)


def test_mean_and_sigma():
    mean, sigma = sense_offset.summary([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.138, abs=1e-3)
    with pytest.raises(ValueError):
        sense_offset.summary([3.0])


@pytest.mark.parametrize("values", [[-9.0, 4.0, 1.0], [4.0, 1.0, -9.0]])
def test_table_gives_the_largest_offset_in_either_order(values):
    text = sense_offset.table({"tt": values}, samples=3)
    assert "     - -9.00" in text
    assert "     - -1.33" in text
