import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import balance_record  # noqa: E402
import records  # noqa: E402

BALANCE_LOG = CASES / "balance_record_balance_run.log"
FREE_LOG = CASES / "balance_record_free_run.log"
UNSETTLED_LOG = CASES / "balance_record_free_unsettled_run.log"


def figures(path, replace=None):
    found = records.printed_figures(path)
    found.update(replace or {})
    return found


def test_balance_point_of_a_run():
    assert balance_record.balance_point(figures(BALANCE_LOG)) == {"rail": 1.2468, "current": 0.177}


def test_free_point_of_a_settled_run():
    point = balance_record.free_point(figures(FREE_LOG))
    assert point == {"rail": 1.2472, "current": 0.1766, "settle_mv": 0.05}


def test_free_point_of_a_rail_that_did_not_settle_has_no_current():
    point = balance_record.free_point(figures(UNSETTLED_LOG))
    assert point["current"] is None
    assert point["rail"] == 0.8187 and point["settle_mv"] == 6.3


@pytest.mark.parametrize("balance_mv, expected", [(1252.1, "agree"), (1252.3, "disagree"), (1242.3, "agree"),
                                                  (1242.1, "disagree")])
def test_agreement_within_5_mv_on_both_sides(balance_mv, expected):
    free = balance_record.free_point(figures(FREE_LOG))
    difference, verdict = balance_record.verdict({"rail": balance_mv / 1e3, "current": 0.177}, free)
    # balance less free
    assert difference == pytest.approx(balance_mv - 1247.2, abs=1e-6)
    assert verdict == expected


def test_an_unsettled_free_rail_is_marked_whatever_the_difference():
    free = balance_record.free_point(figures(UNSETTLED_LOG))
    assert balance_record.verdict({"rail": 0.8187, "current": 3.9e-6}, free)[1] == "free rail not settled"


@pytest.mark.parametrize("replace", [{"current_ua": 1000, "vdda_v": -1}, {"vdda_v": -1}, {"hold_errors": 2}])
def test_a_failed_balance_fails(replace):
    with pytest.raises(ValueError):
        balance_record.balance_point(figures(BALANCE_LOG, replace))


@pytest.mark.parametrize("replace", [{"current_ua": 1000}, {"hold_errors": 4}, {"vdda_settle_mv": 5.2}])
def test_a_free_run_that_is_neither_settled_with_a_current_nor_unsettled_without_fails(replace):
    with pytest.raises(ValueError):
        balance_record.free_point(figures(FREE_LOG, replace))


@pytest.mark.parametrize("log, point, name", [
    (BALANCE_LOG, balance_record.balance_point, "current_ua"),
    (BALANCE_LOG, balance_record.balance_point, "vdda_v"),
    (FREE_LOG, balance_record.free_point, "vdda_final_v"),
    (FREE_LOG, balance_record.free_point, "vdda_settle_mv"),
])
def test_a_missing_figure_fails(log, point, name):
    found = figures(log)
    del found[name]
    with pytest.raises(ValueError, match=f"no {name}"):
        point(found)


def test_a_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        records.printed_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text(BALANCE_LOG.read_text().replace("vdda_v = 1.2468", "vdda_v = 1.24.68"))
    with pytest.raises(ValueError, match="unreadable"):
        records.printed_figures(tmp_path / "run.log")


def test_table_marks_each_corner():
    balance = balance_record.balance_point(figures(BALANCE_LOG))
    results = {"tt": (balance, balance_record.free_point(figures(FREE_LOG))),
               "ss": ({"rail": 0.83, "current": 4e-6}, balance_record.free_point(figures(UNSETTLED_LOG))),
               "ff": ({"rail": 1.2530, "current": 0.18}, balance_record.free_point(figures(FREE_LOG)))}
    text = balance_record.table(results, 12.5)
    rows = text.split("   * - ")[1:]
    assert "     - -0.4\n     - agree" in rows[1]
    assert "     - not settled" in rows[2] and "free rail not settled" in rows[2]
    assert "     - +5.8\n     - disagree" in rows[3]
    prose = " ".join(text.split())
    assert "1 of 2 corners agree within 5 mV" in prose and "At ss the free rail had not settled" in prose
    assert "``make balance-record``" in prose and "extracted element" in prose and "12.5 CPU minutes" in prose


def test_decks_keep_the_bench_apart_from_its_start(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    config = balance_record.write_inputs(pathlib.Path("build/balance"))
    text = (tmp_path / config).read_text()
    assert text.startswith('include = "signoff/pegrise.toml"')
    assert 'deck = "build/balance/retention_free.sp"' in text
    free = (tmp_path / "build/balance/retention_free.sp").read_text()
    balance = (tmp_path / "build/balance/retention_balance.sp").read_text()
    assert ".include ../../spice/macro.spice" in free
    assert ".include ../../benches/balance.ctl" in free and ".include ../../benches/free_rail.ctl" in free
    assert "\nset free_rail = 1\n" in free and "\nset free_rail = 0\n" in balance
    assert "\nset sweep = 0\n" in free and "\nset sweep = 0\n" in balance
    # the record keeps the default solver without bypass, which its published runs used
    for deck in (free, balance):
        assert "\n.option method=gear gmin=1e-15 rshunt=1e+15\n" in deck and "klu" not in deck.lower()
