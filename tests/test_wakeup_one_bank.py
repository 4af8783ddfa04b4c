import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wakeup_one_bank  # noqa: E402

GOOD = {"wakeup_ns": 102.4, "peak_supply_ma": 11.2, "droop_mv": 45.0, "data_errors": 0, "cells_between": 0,
        "vdda_release_v": 1.27}


def test_the_deck_turns_bank_1_off_after_its_default():
    text = wakeup_one_bank.deck()
    include = text.index(".include power_down.spice")
    assert text.index(".param ret_bank1=0") > include
    assert text.count(".param ret_bank1=0") == 1


def test_a_run_within_every_row_is_met():
    found, met = wakeup_one_bank.result(GOOD)
    assert met and found["wakeup_ns"] == 102.4


@pytest.mark.parametrize("name, value", [("wakeup_ns", 1000), ("wakeup_ns", -30.5), ("peak_supply_ma", 21),
                                         ("data_errors", 1), ("cells_between", 2)])
def test_a_figure_out_of_its_row_is_not_met(name, value):
    assert not wakeup_one_bank.result({**GOOD, name: value})[1]


def test_a_missing_figure_fails():
    figures = dict(GOOD)
    del figures["cells_between"]
    with pytest.raises(ValueError):
        wakeup_one_bank.result(figures)


def test_the_table_names_each_corner_and_verdict():
    text = wakeup_one_bank.table([("ss, 1.62 V, -40 C", (GOOD, True)),
                                  ("ff, 1.98 V, 85 C", ({**GOOD, "peak_supply_ma": 25.0}, False))], 12.0)
    assert "ss, 1.62 V, -40 C" in text and "not met" in text and "12 CPU minutes" in text


def test_a_bank_that_is_off_is_parked_through_the_balance_and_let_go_for_the_wake_up():
    text = wakeup_one_bank.deck()
    assert "rpark1 xdut.vdda1 0 {ret_bank1 > 0.5 ? 1e18 : 10}" in text
    control = text[text.index(".control"):]
    release = control.index("alter rpark1 = 1e+18")
    assert control.index(".include balance.ctl") < control.index("reset") < release < control.index("tran 20p")
