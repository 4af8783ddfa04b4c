import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import header_sizing  # noqa: E402

SUPPLY = 1.8


def write_columns(path, scale, columns):
    names = list(columns)
    assert names[0] == scale
    rows = [" ".join(names)]
    rows += [" ".join(f"{column[index]:.10e}" for column in columns.values()) for index in range(len(columns[names[0]]))]
    path.write_text("\n".join(rows) + "\n")
    return names[1:]


def test_columns_are_read_by_name(tmp_path):
    names = write_columns(tmp_path / "data.txt", "time", {"time": [0, 1e-9, 2e-9], "v(a)": [0, 0.5, 1.0]})
    columns = header_sizing.read_columns(tmp_path / "data.txt", names, "time")
    assert columns["v(a)"].tolist() == [0, 0.5, 1.0]


@pytest.mark.parametrize("text", ["time v(a)\n0 0\n1e-9 oops\n", "time v(b)\n0 0\n1e-9 1\n", "time v(a)\n0 0\n1e-9\n",
                                  "time v(a)\n0 0\n", "", "time v(a)\n0 0\n1e-9 nan\n"])
def test_a_garbled_or_short_file_fails(tmp_path, text):
    (tmp_path / "data.txt").write_text(text)
    with pytest.raises(ValueError):
        header_sizing.read_columns(tmp_path / "data.txt", ["v(a)"], "time")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        header_sizing.read_columns(tmp_path / "none.txt", ["v(a)"], "time")


@pytest.mark.parametrize("order", [1, -1])
def test_balance_is_where_the_forced_current_changes_sign_in_either_sweep_order(order):
    level = np.linspace(SUPPLY, 0, 181)[::order]
    # the load draws more than the clamp supplies above 1.234 V
    delivered = 1e-9 * (level - 1.234)
    rail, _, _ = header_sizing.balance(level, delivered)
    assert rail == pytest.approx(1.234, abs=1e-6)


@pytest.mark.parametrize("delivered", [lambda level: level + 0.1, lambda level: (level - 0.5) * (level - 1.2)])
def test_no_crossing_or_two_crossings_fail(delivered):
    level = np.linspace(SUPPLY, 0, 181)
    with pytest.raises(ValueError):
        header_sizing.balance(level, delivered(level))


def bank_sweep(tmp_path, retained_at=1.25, off_at=0.15):
    level = np.linspace(SUPPLY, 0, 181)
    columns = {"v-sweep": np.linspace(0, 1, 181), "v(force)": level,
               "i(vrail0)": 1e-9 * (level - retained_at), "i(vrail1)": 1e-9 * (level - off_at),
               "v(xhdr.cut0)": SUPPLY - 0.002 * level, "v(xhdr.cut1)": 0.5 + 0 * level}
    # every element of bank 0 draws 4 nA from its rail and bank 1's 1 nA
    for bank, element_current in ((0, 4e-9), (1, 1e-9)):
        for kind in range(len(header_sizing.element_kinds(bank))):
            columns[f"i(vload{bank}_{kind})"] = element_current + 0 * level
            columns[f"i(vbitline{bank}_{kind})"] = -1e-10 + 0 * level
    names = ["v(force)", "i(vrail0)", "i(vrail1)", "v(xhdr.cut0)", "v(xhdr.cut1)",
             *(vector for bank in range(2) for vector in header_sizing.load_vectors(bank)
               + header_sizing.bitline_vectors(bank))]
    write_columns(tmp_path / "bank_sweep.txt", "v-sweep", {name: columns[name] for name in ["v-sweep", *names]})
    return tmp_path / "bank_sweep.txt"


def test_bank_figures_of_a_known_sweep(tmp_path):
    result = header_sizing.banks_result(bank_sweep(tmp_path))
    elements = 17
    assert result["retained"]["rail"] == pytest.approx(1.25, abs=1e-6)
    assert result["off"]["rail"] == pytest.approx(0.15, abs=1e-6)
    assert result["retained"]["current_na"] == pytest.approx(4 * elements)
    assert result["off"]["current_na"] == pytest.approx(1 * elements)
    assert result["share"] == pytest.approx(0.25)
    assert result["retained"]["series_drop_mv"] == pytest.approx(2.5, abs=1e-3)


def test_the_element_kinds_make_up_a_bank():
    for bank in range(2):
        assert sum(count for _, count in header_sizing.element_kinds(bank)) == 17


def wake_waves(tau=4e-9, trickle_at=1e-9, array_at=21e-9, first_peak=3e-3, second_peak=5e-3):
    time = np.linspace(0, 41e-9, 4101)
    trickle_gate = np.where(time < trickle_at, SUPPLY, 0.0)
    array_gate = np.where(time < array_at, SUPPLY, 0.0)
    rail = np.where(time < trickle_at, 0.0, SUPPLY * (1 - np.exp(-(time - trickle_at) / tau)))
    drawn = np.where((time > trickle_at) & (time < array_at), first_peak * np.exp(-(time - trickle_at) / tau), 0.0)
    drawn += np.where(time > array_at, second_peak * np.exp(-(time - array_at) / 1e-9), 0.0)
    return time, SUPPLY, -drawn, rail, trickle_gate, array_gate


def test_wake_figures_of_a_known_rise():
    figures = header_sizing.wake_figures(*wake_waves())
    # 95% of an exponential approach after three time constants
    assert figures["charge_ns"] == pytest.approx(4 * np.log(20), abs=0.02)
    assert figures["trickle_peak_ma"] == pytest.approx(3, rel=0.01)
    assert figures["array_peak_ma"] == pytest.approx(5, rel=0.01)
    assert figures["rail_at_array_v"] == pytest.approx(SUPPLY * (1 - np.exp(-5)), abs=1e-3)


def test_wake_peaks_keep_their_phase_in_both_orders():
    figures = header_sizing.wake_figures(*wake_waves(first_peak=6e-3, second_peak=2e-3))
    assert figures["trickle_peak_ma"] == pytest.approx(6, rel=0.01)
    assert figures["array_peak_ma"] == pytest.approx(2, rel=0.01)


def test_a_rail_that_never_settles_has_no_charge_time():
    assert header_sizing.wake_figures(*wake_waves(tau=40e-9))["charge_ns"] is None


def test_a_rail_that_droops_again_is_charged_only_when_it_stays():
    time, supply, feed, rail, trickle_gate, array_gate = wake_waves()
    # first within 5% at 13 ns, then a dip under it from 14 to 16 ns
    rail = np.where((time > 14e-9) & (time < 16e-9), 0.9 * supply, rail)
    figures = header_sizing.wake_figures(time, supply, feed, rail, trickle_gate, array_gate)
    assert figures["charge_ns"] == pytest.approx(15, abs=0.02)


def test_a_main_switch_current_on_its_gate_edge_is_not_the_trickle_peak():
    time, supply, feed, rail, trickle_gate, array_gate = wake_waves(first_peak=2e-3, second_peak=0)
    # the gate falls over 0.2 ns from 21 ns and the switch conducts from the edge's start
    array_gate = np.clip(supply * (1 - (time - 21e-9) / 0.2e-9), 0, supply)
    feed = np.where(time >= 21.02e-9, -6e-3, feed)
    figures = header_sizing.wake_figures(time, supply, feed, rail, trickle_gate, array_gate)
    assert figures["trickle_peak_ma"] == pytest.approx(2, rel=0.02)
    assert figures["array_peak_ma"] == pytest.approx(6, rel=0.01)


def test_a_main_switch_closing_before_the_trickle_fails():
    with pytest.raises(ValueError):
        header_sizing.wake_figures(*wake_waves(trickle_at=21e-9, array_at=1e-9))


def device_log(path, replace=None):
    lines = []
    for group, options in header_sizing.DEVICE_GROUPS.items():
        for key in options:
            lines += [f"{group}_{key}_leak_na = 1.5", f"{group}_{key}_ron = 40"]
    text = "\n".join(lines) + "\n"
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    path.write_text(text)
    return path


def test_device_figures_of_a_log(tmp_path):
    found = header_sizing.device_results(device_log(tmp_path / "run.log"))
    assert found["main_l025_leak_na"] == 1.5 and found["first_main_ron"] == 40


@pytest.mark.parametrize("replace", [{"main_l025_ron = 40\n": ""}, {"series_l050_leak_na = 1.5": "series_l050_leak_na = -1.5"},
                                     {"trickle_w6_l025_ron = 40": "trickle_w6_l025_ron = x"}])
def test_a_missing_negative_or_garbled_device_figure_fails(tmp_path, replace):
    with pytest.raises(ValueError):
        header_sizing.device_results(device_log(tmp_path / "run.log", replace))


def test_a_missing_device_log_fails(tmp_path):
    with pytest.raises(ValueError):
        header_sizing.device_results(tmp_path / "run.log")


def test_the_write_drop_of_half_the_first_switch_is_the_first_design_drop():
    devices = {"ff": {"first_main_ron": 20.0, "main_l018_ron": 40.0, "main_l025_ron": 30.0}}
    assert header_sizing.write_drop(devices, "l018") == pytest.approx(45)
    assert header_sizing.write_drop(devices, "l025") == pytest.approx(33.75)


NETLIST = """.subckt sleep_header vdd vddar vdda0 vdda1 vddp trickle_b arr_b clamp_b0 clamp_b1 per_b0 per_b1 per_b2 per_b3 vss
XMA0 vdda0 arr_b vddar vddar sky130_fd_pr__pfet_01v8 L=0.25 W=140 nf=28 ad='x'
+ pd='y'
XMT0 vdda0 trickle_b vddar vddar sky130_fd_pr__pfet_01v8 L=0.25 W=16 nf=4 ad='x'
XMS0 cut0 clamp_b0 vddar vddar sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad='x'
XMA1 vdda1 arr_b vddar vddar sky130_fd_pr__pfet_01v8 L=0.25 W=140 nf=28 ad='x'
XMT1 vdda1 trickle_b vddar vddar sky130_fd_pr__pfet_01v8 L=0.25 W=16 nf=4 ad='x'
XMS1 cut1 clamp_b1 vddar vddar sky130_fd_pr__pfet_01v8 L={length} W=1 nf=1 ad='x'
.ends
"""


def test_the_schematic_must_hold_the_chosen_sizes(tmp_path):
    path = tmp_path / "sleep_header.spice"
    path.write_text(NETLIST.format(length=0.25))
    sizes = header_sizing.schematic_sizes(path)
    assert sizes["ma1"] == header_sizing.Switch(140, 0.25, 28)
    header_sizing.check_schematic(sizes)
    path.write_text(NETLIST.format(length=0.15))
    with pytest.raises(ValueError):
        header_sizing.check_schematic(header_sizing.schematic_sizes(path))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        header_sizing.schematic_sizes(tmp_path / "sleep_header.spice")


def test_a_stack_is_two_devices_in_series():
    lines = header_sizing.pfet("main", "d", "g", "s", "b", header_sizing.Switch(200, 0.18, 40, stack=2))
    assert [line.split()[:5] for line in lines] == [["xmain_0", "main_1", "g", "s", "b"],
                                                     ["xmain_1", "d", "g", "main_1", "b"]]


def test_a_balance_on_a_sweep_level_is_that_level():
    rail, _, _ = header_sizing.balance(np.array([1.0, 0.9, 0.8]), np.array([1e-9, 0.0, -1e-9]))
    assert rail == pytest.approx(0.9)
