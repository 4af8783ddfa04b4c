import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import periphery_rail  # noqa: E402

HEADER = """.subckt sleep_header vdd vddar vdda0 vdda1 vddp trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 per_b3 vss
XMP0 vddp per_b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=20 nf=4 ad=1
+ pd=2
XMP1 vddp per_b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=40 ad=1
+ pd=2
XMP2 vddp per_b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=40 ad=1
XMP3 vddp per_b3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=40 ad=1
XMD vddp per_b0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=1
+ pd=2
+ ps=3
XMA0 vdda0 arr_b vddar vddar sky130_fd_pr__pfet_01v8 L=0.18 W=100 nf=20
.ends
"""


MACRO = """.include array.spice
.subckt macro clk pd vdd vddar vss
xseq clk pd
+ vdd vss sequencer
xhdr vdd vddar vss sleep_header
xrtree q_l0 ready vdd vss read_tree
xarr wl0 pre_b
+ ready vdd vss array
.ends
"""


def test_grounded_header_is_renamed_only():
    text = periphery_rail.header_variant(HEADER, "grounded")
    assert text == HEADER.replace(".subckt sleep_header ", ".subckt sleep_header_grounded ")
    # the same from a header already drawn with the long segments
    drawn = HEADER.replace("L=0.18 W=200 nf=40", "L=0.25 W=270 nf=54")
    assert periphery_rail.header_variant(drawn, "grounded") == text


def test_floating_header_drops_the_discharge_device_and_its_continuations():
    text = periphery_rail.header_variant(HEADER, "floating")
    assert "XMD" not in text and "ps=3" not in text
    # the devices around it keep their continuation lines
    assert text.count("+ pd=2") == 2
    assert "XMA0 vdda0" in text


def test_long_header_changes_the_three_main_segments_only():
    text = periphery_rail.header_variant(HEADER, "floating_long")
    assert text.count("L=0.25 W=270 nf=54") == 3
    assert "XMP0 vddp per_b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=20 nf=4" in text
    assert "XMD" not in text


@pytest.mark.parametrize("broken", [HEADER.replace("XMD ", "XMX "), HEADER.replace("XMP3 ", "XMQ "),
                                    HEADER.replace(".subckt sleep_header ", ".subckt header ")])
def test_an_unexpected_header_fails(broken):
    with pytest.raises(ValueError):
        periphery_rail.header_variant(broken, "floating_long")


def test_macro_takes_the_option_header_with_absolute_includes():
    text = periphery_rail.macro_variant(MACRO, "long")
    assert "xhdr vdd_sleep_header vddar vss sleep_header_long\n" in text
    assert "xseq clk pd\n+ vdd_sequencer vss sequencer" in text
    assert "vdd_array_meter vdd vdd_array 0" in text and "+ ready vdd_array vss array" in text
    assert f".include {(ROOT / 'spice/array.spice').as_posix()}" in text


@pytest.mark.parametrize("broken", [MACRO.replace("xrtree q_l0 ready vdd", "xrtree q_l0 ready vddp"),
                                    MACRO.replace("xseq clk pd", "xseq vdd clk pd"), MACRO.replace(".ends", "")])
def test_a_macro_without_one_vdd_a_block_fails(broken):
    with pytest.raises(ValueError):
        periphery_rail.macro_variant(broken, "long")


def test_mid_rail_nets_are_those_between_a_fifth_and_four_fifths():
    nets = {"xdut.vddp": 0.5, "xdut.pre_b": 0.3, "xdut.sae": 1.7, "xdut.wl0": 0.0}
    assert periphery_rail.mid_rail(nets, 1.98) == ["xdut.vddp"]
    assert periphery_rail.mid_rail(nets, 1.0) == ["xdut.vddp", "xdut.pre_b"]


def test_a_failed_balance_or_a_missing_net_fails():
    figures = {"standby_ua": 0.3, "periphery_ua": 0.1, "current_ua": 0.2, "vddp_v": 0.6}
    figures.update({periphery_rail.net_figure(net): 0.1 for net in periphery_rail.NETS})
    figures.update({f"vdd_{consumer}_ua": 0.2 for consumer in periphery_rail.CONSUMERS})
    found = periphery_rail.retention_result(figures)
    assert found["nets"]["xdut.vddp"] == 0.1 and found["blocks"]["sequencer"] == 0.2
    with pytest.raises(ValueError):
        periphery_rail.retention_result({**figures, "current_ua": 1000})
    missing = dict(figures)
    del missing["net_xarr_xcol0_bl_v"]
    with pytest.raises(ValueError):
        periphery_rail.retention_result(missing)


def test_a_wake_up_that_did_not_run_fails():
    with pytest.raises(ValueError):
        periphery_rail.wakeup_result({"wakeup_ns": 1000, "peak_supply_ma": 1000, "data_errors": 1000})
    with pytest.raises(ValueError):
        periphery_rail.wakeup_result({"wakeup_ns": 101.0, "data_errors": 0})


def test_the_bench_decks_take_the_variants():
    macro = "/some/macro_floating.spice"
    retention = periphery_rail.retention_variant((ROOT / "benches/retention.sp").read_text(), macro)
    assert f".include {macro}" in retention and "../spice/macro.spice" not in retention
    assert "set sweep = 0" in retention
    assert "meas tran net_xarr_xcol0_bl_v find v(xdut.xarr.xcol0.bl) at=$&at" in retention
    assert "meas tran net_q0_v find v(q0) at=$&at" in retention
    assert "i(v.xdut.vdd_sequencer_meter)" in retention
    assert "v(xdut.pre_b)" in retention.split(".control")[0]
    wakeup = periphery_rail.wakeup_variant((ROOT / "benches/wakeup.sp").read_text(), macro)
    assert f".include {macro}" in wakeup and "../spice/macro.spice" not in wakeup


def test_the_choice_is_argued_from_the_runs():
    def run(header_ua, standby, vddp):
        return {"blocks": {"sleep_header": header_ua}, "standby_ua": standby, "vddp_v": vddp}
    def wake(ns, ma):
        return {"ss": {"wakeup_ns": ns}, "ff": {"peak_supply_ma": ma}}
    text = " ".join(periphery_rail.closing(
        {"grounded": run(0.050, 0.27, 0.0003), "floating": run(0.045, 0.262, 0.11), "long": run(0.002, 0.222, 0.00003),
         "floating_long": run(0.0019, 0.221, 0.0066)},
        {"grounded": wake(102.5, 5.56), "floating": wake(102.5, 5.62), "long": wake(102.2, 5.36),
         "floating_long": wake(102.4, 5.6)}))
    assert "main segments 270 um at L = 0.25 um" in text
    assert "moved the wake-up by 0.3 ns and its peak current by 0.2 mA" in text
    assert "from 50 to 2 nA" in text and "from 0.27 to 0.222 uA" in text
    assert "rose only to 0.11 V" in text and "saved 5 nA" in text
