#!/usr/bin/env python3
"""Record the periphery rail's options in power-down: VDDP held at ground, VDDP floating, longer main
segments, and both, each with its standby current, VDDP level, periphery nets, wake-up time and peak."""

import pathlib
import re
import sys

import records

COMMAND = "make periphery-rail"
ROOT = records.ROOT
HEADER = ROOT / "build/netlists/sleep_header.spice"
MACRO = ROOT / "spice/macro.spice"
WAKEUP_DECK = ROOT / "benches/wakeup.sp"
# the main periphery segments of the first design, and the longer channel at the width that keeps their
# on-resistance at ss (sleep header record)
SHORT_SEGMENT = "L=0.18 W=200 nf=40"
LONG_SEGMENT = "L=0.25 W=270 nf=54"
OPTIONS = {
    "grounded": {"floating": False, "segment": SHORT_SEGMENT},
    "floating": {"floating": True, "segment": SHORT_SEGMENT},
    "long": {"floating": False, "segment": LONG_SEGMENT},
    "floating_long": {"floating": True, "segment": LONG_SEGMENT},
}
DESCRIPTIONS = {
    "grounded": "VDDP held at ground by its discharge device, main segments 200 um at L = 0.18 um",
    "floating": "VDDP left floating (no discharge device), main segments 200 um at L = 0.18 um",
    "long": "VDDP held at ground, main segments 270 um at L = 0.25 um",
    "floating_long": "VDDP floating and main segments 270 um at L = 0.25 um",
}
# periphery nets read at the balance, inside the macro and at its pins
NETS = ("xdut.vddp", "xdut.pre_b", "xdut.we_i", "xdut.sae", "xdut.lat", "xdut.lat_b", "xdut.wlen", "xdut.wl0",
        "xdut.wl8", "xdut.d16", "xdut.q_l0", "xdut.xarr.xcol0.bl", "xdut.xarr.xcol0.blb", "q0", "perr")
# the blocks on VDD, each fed through its own zero-volt source in the record's macro
CONSUMERS = {"sequencer": "xseq", "sleep_header": "xhdr", "read_tree": "xrtree", "array": "xarr"}
MID_LOW, MID_HIGH = 0.2, 0.8
RETENTION_FIGURES = ("standby_ua", "periphery_ua", "current_ua", "vddp_v")
WAKEUP_FIGURES = ("wakeup_ns", "peak_supply_ma", "data_errors")
NOT_READ = 1000
# the periphery rail of the design
CHOSEN = "long"


def header_variant(text, option):
    """The sleep header's netlist as sleep_header_OPTION, without its discharge device where VDDP floats and with
    the option's main segments."""
    settings = OPTIONS[option]
    if text.count(".subckt sleep_header ") != 1:
        raise ValueError("no single .subckt sleep_header in the header netlist")
    text = text.replace(".subckt sleep_header ", f".subckt sleep_header_{option} ")
    if settings["floating"]:
        lines = text.splitlines()
        kept, dropping, dropped = [], False, 0
        for line in lines:
            if line.startswith("XMD "):
                dropping, dropped = True, dropped + 1
                continue
            if dropping and line.startswith("+"):
                continue
            dropping = False
            kept.append(line)
        if dropped != 1:
            raise ValueError(f"{dropped} discharge devices XMD in the header netlist, where one is expected")
        text = "\n".join(kept) + "\n"
    segment = re.compile(r"(?m)^(XMP[123] .*?)L=\S+ W=\S+ nf=\S+")
    if len(segment.findall(text)) != 3:
        raise ValueError(f"{len(segment.findall(text))} main segments in the header netlist, where three are expected")
    return segment.sub(lambda match: match[1] + settings["segment"], text)


def macro_variant(text, option):
    """The macro with its sleep header replaced by the option's, each block on VDD fed through a zero-volt source
    of its own, and its includes made absolute."""
    if text.count(" sleep_header\n") != 1:
        raise ValueError("no single sleep_header instance in the macro")
    text = text.replace(" sleep_header\n", f" sleep_header_{option}\n")
    cards = re.split(r"\n(?!\+)", text)
    sources = []
    for consumer, instance in CONSUMERS.items():
        found = [index for index, card in enumerate(cards) if card.startswith(instance + " ")]
        if len(found) != 1:
            raise ValueError(f"{len(found)} instances {instance} in the macro, where one is expected")
        card = cards[found[0]]
        nodes = card.replace("\n+", " ").split()
        if nodes.count("vdd") != 1:
            raise ValueError(f"{instance} meets VDD {nodes.count('vdd')} times, where once is expected")
        cards[found[0]] = re.sub(r"(?<=\s)vdd(?=\s)", f"vdd_{consumer}", card)
        sources.append(f"vdd_{consumer}_meter vdd vdd_{consumer} 0")
    text = "\n".join(cards)
    if text.count("\n.ends") != 1:
        raise ValueError("no single .ends in the macro")
    text = text.replace("\n.ends", "\n* VDD of each block, read by the record\n" + "\n".join(sources) + "\n.ends")
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {(MACRO.parent / match[1]).as_posix()}", text)


def retention_variant(deck, macro):
    """The retention deck with the given macro, its balance alone, and the periphery nets read at the balance."""
    saves = " ".join([f"v({net})" for net in NETS] + [f"i(v.xdut.vdd_{consumer}_meter)" for consumer in CONSUMERS])
    reads = ["* periphery nets and the VDD current of each block at the balance", "if balance_v > 0",
             "  let at = balance_late[balance_at]"]
    for net in NETS:
        name = net_figure(net)
        reads += [f"  meas tran {name} find v({net}) at=$&at", f"  echo \"{name} = $&{name}\""]
    for consumer in CONSUMERS:
        reads += [f"  meas tran vdd_{consumer} find i(v.xdut.vdd_{consumer}_meter) at=$&at",
                  f"  let vdd_{consumer}_ua = vdd_{consumer} * 1e6", f"  echo \"vdd_{consumer}_ua = $&vdd_{consumer}_ua\""]
    reads += ["end", 'echo "standby_ua = $&standby_ua"']
    deck = records.variant(deck, {"sweep": 0}, [
        (".include ../spice/macro.spice", f".include {macro}"),
        ("i(vsup) i(vsupa) i(vbalance)\n", f"i(vsup) i(vsupa) i(vbalance)\n.save {saves}\n"),
        ('echo "standby_ua = $&standby_ua"', "\n".join(reads))])
    return deck


def net_figure(net):
    return "net_" + net.removeprefix("xdut.").replace(".", "_") + "_v"


def wakeup_variant(deck, macro):
    return records.variant(deck, replace=[(".include ../spice/macro.spice", f".include {macro}")])


def write_inputs(folder):
    folder = pathlib.Path(folder)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    header = HEADER.read_text()
    retention = records.RETENTION_DECK.read_text()
    wakeup = WAKEUP_DECK.read_text()
    decks = {}
    for option in OPTIONS:
        macro = ROOT / folder / f"macro_{option}.spice"
        macro.write_text(header_variant(header, option) + "\n" + macro_variant(MACRO.read_text(), option))
        decks[f"periphery_{option}_retention"] = retention_variant(retention, macro.as_posix())
        decks[f"periphery_{option}_wakeup"] = wakeup_variant(wakeup, macro.as_posix())
    return records.write_benches(folder, "periphery_rail", decks, minutes=30)


def retention_result(figures, where="retention run"):
    found = records.required(figures, RETENTION_FIGURES, where)
    if found["current_ua"] >= NOT_READ or found["periphery_ua"] >= NOT_READ:
        raise ValueError(f"{where}: the balance failed")
    nets = {}
    for net in NETS:
        name = net_figure(net)
        if name not in figures:
            raise ValueError(f"{where}: no {name}")
        nets[net] = figures[name]
    blocks = records.required(figures, [f"vdd_{consumer}_ua" for consumer in CONSUMERS], where)
    return {**found, "nets": nets, "blocks": {consumer: blocks[f"vdd_{consumer}_ua"] for consumer in CONSUMERS}}


def mid_rail(nets, supply):
    """Nets between 20% and 80% of the supply, in the order listed."""
    return [net for net, level in nets.items() if MID_LOW * supply < level < MID_HIGH * supply]


def wakeup_result(figures, where="wakeup run"):
    found = records.required(figures, WAKEUP_FIGURES, where)
    if found["wakeup_ns"] >= NOT_READ:
        raise ValueError(f"{where}: the wake-up was not run or its first read was wrong")
    return found


def closing(results, wakes):
    """The choice, argued from the runs."""
    chosen, first, floating = results[CHOSEN], results["grounded"], results["floating"]
    moved_ns = abs(wakes[CHOSEN]["ss"]["wakeup_ns"] - wakes["grounded"]["ss"]["wakeup_ns"])
    moved_ma = abs(wakes[CHOSEN]["ff"]["peak_supply_ma"] - wakes["grounded"]["ff"]["peak_supply_ma"])
    return [f"The design takes the row {DESCRIPTIONS[CHOSEN]}. Against the first row it cut the sleep "
            f"header's VDD current from {first['blocks']['sleep_header'] * 1e3:.3g} to "
            f"{chosen['blocks']['sleep_header'] * 1e3:.3g} nA and the standby current from {first['standby_ua']:.3g} "
            f"to {chosen['standby_ua']:.3g} uA, moved the wake-up by {moved_ns:.2g} ns and its peak current by "
            f"{moved_ma:.2g} mA, and keeps VDDP at one defined level. A floating VDDP rose only to "
            f"{floating['vddp_v']:.2g} V, where the periphery's own leakage meets the switch's, and saved "
            f"{(first['blocks']['sleep_header'] - floating['blocks']['sleep_header']) * 1e3:.2g} nA, because the "
            "switch's drain voltage hardly fell."]


def main(argv=None):
    parser = records.parser(__doc__, "periphery_rail", ("ff",))
    parser.add_argument("--reuse", type=float, metavar="MINUTES",
                        help="read the runs already in the work folder, which took MINUTES CPU minutes")
    options = parser.parse_args(argv)
    config = write_inputs(options.work)
    # each signoff sim empties its own folder first
    retention_out = pathlib.Path(options.work) / "retention"
    wakeup_out = pathlib.Path(options.work) / "wakeup"
    retention_benches = [f"periphery_{option}_retention" for option in OPTIONS]
    wakeup_benches = [f"periphery_{option}_wakeup" for option in OPTIONS]
    if options.reuse is None:
        cpu = records.simulate(config, retention_benches, ["ff"], retention_out, options.jobs)
        cpu += records.simulate(config, wakeup_benches, ["ss", "ff"], wakeup_out, options.jobs)
    else:
        cpu = options.reuse * 60
    rows, found, wakes = [], {}, {}
    for option in OPTIONS:
        folder = records.run_folders(retention_out, f"periphery_{option}_retention", "ff")[0]
        retention = retention_result(records.printed_figures(folder / "run.log"), str(folder))
        supply = float(records.run_conditions(folder).split(", ")[1].split()[0])
        wake = {}
        for corner in ("ss", "ff"):
            where = records.run_folders(wakeup_out, f"periphery_{option}_wakeup", corner)[0]
            wake[corner] = wakeup_result(records.printed_figures(where / "run.log"), str(where))
        middle = mid_rail(retention["nets"], supply)
        found[option], wakes[option] = retention, wake
        rows.append([DESCRIPTIONS[option], f"{retention['standby_ua']:.4g}", f"{retention['periphery_ua']:.4g}",
                     " / ".join(f"{retention['blocks'][consumer]:.3g}" for consumer in CONSUMERS),
                     f"{retention['vddp_v']:.3g}", ", ".join(middle) if middle else "none",
                     f"{wake['ss']['wakeup_ns']:.4g}", f"{wake['ff']['peak_supply_ma']:.4g}",
                     f"{wake['ss']['data_errors'] + wake['ff']['data_errors']:g}"])
    text = records.document(
        "Periphery rail in power-down",
        [f"Written by ``{COMMAND}`` (``scripts/periphery_rail.py``) from schematic runs of the macro with the "
         "extracted element: the retention deck's balance at ff, 1.98 V and 85 C with RET = 11, and the wakeup deck at "
         "ss and ff, with the sleep header's periphery part changed as each row says. Standby is the VDD and VDDAR "
         "current at the balance, and the VDD current is split among the blocks on VDD by a zero-volt source in "
         "each one's supply. A periphery net is listed as mid-rail when it sits "
         f"between {MID_LOW:.0%} and {MID_HIGH:.0%} of the supply at the balance; the nets read are "
         f"{records.listed(NETS)}. Every wake-up starts with VDDP at ground, its worst case. The runs took "
         f"{cpu / 60:.0f} CPU minutes."],
        ["Periphery rail", "Standby, ff (uA)", "VDD current, ff (uA)",
         f"VDD current of the {' / '.join(CONSUMERS).replace('_', ' ')}, ff (uA)", "VDDP, ff (V)", "Mid-rail nets, ff",
         "Wake-up, ss (ns)", "Peak supply, ff (mA)", "Data errors"], rows, closing(found, wakes))
    (ROOT / options.doc).write_text(text)
    print(f"wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
