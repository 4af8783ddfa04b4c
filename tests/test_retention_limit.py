import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402
import retention_limit  # noqa: E402

LOSS_LOG = CASES / "retention_limit_loss_run.log"
NO_LOSS_LOG = CASES / "retention_limit_no_loss_run.log"


def figures(path, replace=None):
    found = records.printed_figures(path)
    found.update(replace or {})
    return found


def result(rail, limit):
    return {"rail": rail, "limit": limit, "first_loss": limit - 0.025, "lost": 2, "margin": rail - limit,
            "bottom": None}


def unbounded(rail, bottom):
    return {"rail": rail, "limit": None, "first_loss": None, "lost": 0, "margin": rail - bottom, "bottom": bottom}


def test_a_run_with_a_loss():
    found = retention_limit.sweep_result(figures(LOSS_LOG))
    assert found == pytest.approx({"rail": 0.806, "limit": 0.381, "first_loss": 0.356, "lost": 6, "margin": 0.425,
                                   "bottom": None})


def test_a_run_without_a_loss_gives_no_limit_but_a_bound():
    found = retention_limit.sweep_result(figures(NO_LOSS_LOG))
    assert found["limit"] is None and found["first_loss"] is None
    assert found["bottom"] == 0.804
    assert found["margin"] == pytest.approx(0.5)
    cells = retention_limit.cells(found)
    assert cells[1] == "not found" and cells[2] == "no loss down to 0.804" and cells[4] == "at least 0.500"


def test_a_loss_at_the_first_level_holds_no_level():
    found = retention_limit.sweep_result(figures(LOSS_LOG, {"limit_v": -1, "first_loss_v": 0.781, "margin_v": -1}))
    assert found["limit"] is None and found["first_loss"] == 0.781
    assert retention_limit.cells(found)[1] == "none held"


@pytest.mark.parametrize("replace", [
    {"current_ua": 1000, "vdda_v": -1, "margin_v": -1, "limit_v": -1, "first_loss_v": 0, "lost_at_first_loss": 0},
    {"hold_errors": 2},
    # a level not read
    {"margin_v": -1},
    # a first loss that lost nothing, and a loss without a level
    {"lost_at_first_loss": 0},
    # limit and first loss two steps apart
    {"limit_v": 0.406},
    {"limit_v": -1},
])
def test_a_garbled_or_failed_run_with_a_loss_fails(replace):
    with pytest.raises(ValueError):
        retention_limit.sweep_result(figures(LOSS_LOG, replace))


@pytest.mark.parametrize("replace", [{"lost_at_first_loss": 4}, {"margin_v": -1}, {"limit_v": -1}])
def test_a_garbled_run_without_a_loss_fails(replace):
    with pytest.raises(ValueError):
        retention_limit.sweep_result(figures(NO_LOSS_LOG, replace))


@pytest.mark.parametrize("name", retention_limit.FIGURES)
def test_a_missing_figure_fails(name):
    found = figures(LOSS_LOG)
    del found[name]
    with pytest.raises(ValueError, match=f"no {name}"):
        retention_limit.sweep_result(found)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        records.printed_figures(tmp_path / "run.log")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_highest_limit_in_either_order(order):
    runs = [result(0.80, 0.381), result(0.79, 0.406)][::order]
    assert retention_limit.worst(runs)["limit"] == 0.406


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_without_a_loss_is_worst_only_where_its_bound_does_not_clear_the_highest_limit(order):
    assert retention_limit.worst([result(0.80, 0.381), unbounded(0.85, 0.35)][::order])["limit"] == 0.381
    assert retention_limit.worst([result(0.80, 0.381), unbounded(0.90, 0.40)][::order])["bottom"] == 0.40
    assert retention_limit.worst([unbounded(0.80, 0.30), unbounded(0.82, 0.32)][::order])["bottom"] == 0.32


def test_a_run_that_held_no_level_is_worst():
    none_held = {**result(0.80, 0.381), "limit": None, "margin": None, "first_loss": 0.775}
    assert retention_limit.worst([result(0.80, 0.381), none_held, unbounded(0.9, 0.5)]) is none_held


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        retention_limit.worst([])


def test_table_names_its_command_source_and_what_was_not_run():
    rows = {("fs", "checkerboard"): {**retention_limit.sweep_result(figures(LOSS_LOG)), "depth": 0.5},
            ("fs", "complement"): {**retention_limit.sweep_result(figures(NO_LOSS_LOG)), "depth": 0.5}}
    text = retention_limit.table(rows, {"fs": 300}, missing=["tt", "ss"])
    assert "   * - fs\n     - checkerboard\n     - 0.8060\n     - 0.381\n     - 0.356\n     - 6\n     - 0.425" in text
    assert "     - not found\n     - no loss down to 0.804" in text
    prose = " ".join(text.split())
    assert "No run was made at tt, ss." in prose
    assert "``make retention-limit``" in prose and "extracted element" in prose
    assert "5.0 CPU minutes in all: 5.0 at fs." in prose
    assert "``make retention-limit SAMPLES=3``" in " ".join(retention_limit.table(rows, {"fs": 300}, samples=3).split())


def test_decks_sweep_each_corner_to_its_depth(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    config = retention_limit.write_inputs(pathlib.Path("build/limit"), "fs", ["checkerboard", "complement"], 0.1)
    text = (tmp_path / config).read_text()
    assert text.count("[[bench]]") == 2 and 'name = "retention_limit_fs_complement"' in text
    deck = (tmp_path / "build/limit/retention_limit_fs_complement.sp").read_text()
    assert "\nset sweep_depth = 0.1\n" in deck and "\nset sweep_from = 0.025\n" in deck
    assert "\nset complement = 1\n" in deck and ".include ../../build/states/complement_retained.spice" in deck
    other = (tmp_path / "build/limit/retention_limit_fs_checkerboard.sp").read_text()
    assert "\nset complement = 0\n" in other and ".include ../../build/states/checkerboard_retained.spice" in other
    assert "complement_retained" not in other
    for text in (deck, other):
        assert "\n.option method=gear gmin=1e-15 rshunt=1e+15\n" in text and "klu" not in text.lower()


def test_a_continuation_starts_its_steps_under_the_first_part(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    config = retention_limit.write_inputs(pathlib.Path("build/limit"), "ss", ["complement"], 0.725, 0.6)
    assert 'name = "retention_limit_ss_complement_from_600mv"' in (tmp_path / config).read_text()
    deck = (tmp_path / "build/limit/retention_limit_ss_complement_from_600mv.sp").read_text()
    # the lead level one step under the rail, then 0.6 to 0.725 V under it
    assert "\nset sweep_from = 0.6\n" in deck and "\nset sweep_depth = 0.725\n" in deck
    assert "\nset sweep_step = 0.025\n" in deck


@pytest.mark.parametrize("settings, replace", [({"sweep_dept": 0.3}, ()), ({}, [("rshunt=1e15", "rshunt=1e17")])])
def test_a_variant_of_what_the_deck_does_not_hold_fails(settings, replace):
    with pytest.raises(ValueError, match="where one is expected"):
        records.variant(retention_limit.DECK, settings, replace)


def test_a_continuation_that_loses_at_its_first_level_takes_the_first_part_bottom_as_the_limit():
    earlier = unbounded(0.9386, 0.3636)
    later = retention_limit.sweep_result(figures(LOSS_LOG, {"vdda_v": 0.9386, "limit_v": 0.9136,
                                                            "first_loss_v": 0.3386, "margin_v": 0.025}), sweep_from=0.6)
    found = retention_limit.continued(earlier, later)
    assert found["limit"] == 0.3636 and found["first_loss"] == 0.3386
    assert found["margin"] == pytest.approx(0.575)


def test_a_continuation_with_a_loss_gives_its_own_limit_and_one_without_a_deeper_bound():
    later = result(0.9386, 0.2886)
    assert retention_limit.continued(unbounded(0.9386, 0.3636), later) is later
    deeper = unbounded(0.9386, 0.2136)
    assert retention_limit.continued(unbounded(0.9386, 0.3636), deeper)["bottom"] == 0.2136


def test_a_continuation_that_loses_at_its_lead_level_fails():
    later = retention_limit.sweep_result(figures(LOSS_LOG, {"vdda_v": 0.9386, "limit_v": -1, "first_loss_v": 0.9136,
                                                            "margin_v": -1}), sweep_from=0.6)
    with pytest.raises(ValueError):
        retention_limit.continued(unbounded(0.9386, 0.3636), later)


@pytest.mark.parametrize("earlier, later", [
    (unbounded(0.9386, 0.3636), result(0.9300, 0.2886)),
    (result(0.9386, 0.4136), result(0.9386, 0.2886)),
    (unbounded(0.9386, 0.3636), {**result(0.9386, 0.2886), "limit": None, "margin": None}),
])
def test_a_continuation_that_does_not_follow_its_first_part_fails(earlier, later):
    with pytest.raises(ValueError):
        retention_limit.continued(earlier, later)


def test_run_folders_of_the_nominal_run_and_of_each_sample():
    nominal = records.run_folders("build/runs", "retention_limit_tt_complement", "tt")
    assert nominal == [records.ROOT / "build/runs/spec/retention_limit_tt_complement/tt"]
    samples = records.run_folders("build/runs", "retention_limit_tt_complement", "tt", 3)
    assert [folder.name for folder in samples] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]


def log_text(rail, limit, first_loss, lost):
    margin = rail - limit if limit > 0 else -1
    return (f"hold_errors = 0\nvdda_v = {rail}\ncurrent_ua = 4e-06\nlimit_v = {limit}\nfirst_loss_v = {first_loss}\n"
            f"lost_at_first_loss = {lost}\nmargin_v = {margin}\n")


def test_a_corner_is_continued_only_where_a_pattern_lost_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    made = []

    def simulate(config, names, corners, out, jobs, samples):
        made.append(sorted(names))
        for name in names:
            folder = records.run_folders(out, name, corners[0], samples)[0]
            folder.mkdir(parents=True)
            if name == "retention_limit_ss_checkerboard":
                text = log_text(0.9, 0.4, 0.375, 8)
            elif name == "retention_limit_ss_complement":
                text = log_text(0.9, 0.35, 0, 0)
            else:
                text = log_text(0.9, 0.3, 0.275, 4)
            (folder / "run.log").write_text(text)
        return 10.0

    monkeypatch.setattr(records, "simulate", simulate)
    results, cpu = retention_limit.sweep_corner(pathlib.Path("build/limit"), "ss", 2, 0, 0.55)
    assert made == [["retention_limit_ss_checkerboard", "retention_limit_ss_complement"],
                    ["retention_limit_ss_complement_from_575mv"]]
    assert cpu == 20.0
    assert results["checkerboard"][0]["limit"] == 0.4
    assert results["complement"][0]["limit"] == 0.3 and results["complement"][0]["depth"] == 0.7
