import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import misuse_record  # noqa: E402

GOOD = {"quiet_ua": 0.31, "toggling_ua": 0.52, "vddp_quiet_v": 0.001, "vddp_toggling_v": 0.02,
        "vddp_toggling_max_v": 0.05, "lost_quiet": 0, "lost_toggling": 0}


def test_the_deck_stops_the_clock_holds_pd_and_toggles_every_input():
    text = misuse_record.deck()
    assert re.search(r"(?m)^vclk_src clk_src 0 0$", text)
    assert re.search(r"(?m)^vpd_src pd_src 0 \{vdd\}$", text)
    for pin in misuse_record.INPUTS:
        assert len(re.findall(rf"(?m)^v{pin}_src {pin}_src 0 pulse\(0 \{{vdd\*toggle\}} ", text)) == 1
    # half of them half a period later
    assert text.count("pulse(0 {vdd*toggle} {stimulus_delay+2.1e-07} ") == len(misuse_record.INPUTS) // 2
    assert ".param toggle=0" in text and "alterparam toggle = $run" in text
    assert "wakeup_checks.ctl" not in text


def test_a_run_reads_its_figures():
    assert misuse_record.result(GOOD)["toggling_ua"] == 0.52


@pytest.mark.parametrize("name", ["quiet_ua", "toggling_ua"])
def test_a_run_that_did_not_power_down_fails(name):
    with pytest.raises(ValueError):
        misuse_record.result({**GOOD, name: 1000})


def test_a_missing_figure_fails():
    figures = dict(GOOD)
    del figures["lost_toggling"]
    with pytest.raises(ValueError):
        misuse_record.result(figures)


def test_the_table_gives_both_runs():
    text = misuse_record.table([("ff, 1.98 V, 85 C", GOOD)], 9.0)
    assert "0.31" in text and "0.52" in text and "0 / 0" in text and "9 CPU minutes" in " ".join(text.split())
