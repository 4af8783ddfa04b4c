import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import standby_record  # noqa: E402

GOOD = {"standby_ua": 0.15, "standby_kept_ua": 0.25, "standby_ratio": 0.6, "current_ua": 0.1, "periphery_ua": 0.05,
        "vdda_v": 1.27, "vdda1_v": 0.05, "hold_errors": 0}


def test_the_deck_turns_bank_1_off_after_its_default():
    text = standby_record.deck()
    assert text.index(".param ret_bank1=0") > text.index(".include power_down.spice")
    assert text.count(".param ret_bank1=0") == 1


def test_a_run_reads_both_figures():
    found = standby_record.result(GOOD)
    assert (found["standby_ua"], found["standby_kept_ua"]) == (0.15, 0.25)


def test_a_failed_one_bank_balance_is_left_unread():
    found = standby_record.result({"standby_ua": 1000, "standby_kept_ua": 5.4e-5, "hold_errors": 0})
    assert found["standby_ua"] is None and found["standby_kept_ua"] == 5.4e-5
    text = standby_record.table([("sf, 1.62 V, -40 C", found)], 4.0)
    assert "not read" in text and "5.4e-05" in text


@pytest.mark.parametrize("change", [{"standby_kept_ua": 1000}, {"hold_errors": 3}])
def test_a_failed_balance_or_a_lost_node_fails(change):
    with pytest.raises(ValueError):
        standby_record.result({**GOOD, **change})


def test_a_missing_figure_fails():
    figures = dict(GOOD)
    del figures["vdda1_v"]
    with pytest.raises(ValueError):
        standby_record.result(figures)


def test_the_table_puts_ret_11_before_ret_01():
    text = standby_record.table([("ff, 1.98 V, 85 C", GOOD)], 4.0)
    row = text[text.index("ff, 1.98 V, 85 C"):]
    assert row.index("0.25") < row.index("0.15")
