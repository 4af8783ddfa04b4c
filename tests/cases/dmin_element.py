#!/usr/bin/env python3
"""Write a stand-in for the drawn element: sixteen dice_group columns (A0..A7, B0..B7) on one row.

Every device sits on one diffusion row 0.5 um high, so most drain spacings are plain x gaps.
Each net has its own metal-2 track above the row, reached by a metal-1 stub from every terminal.
The layout follows no design rule: it only has to extract into the intended devices and nets.
"""
import argparse
import pathlib

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
}

WIDTH = 0.5
DIFFUSION = 0.4
GATE = 0.15
COLUMN_PITCH = 6.8
TRACK_BOTTOM = 3.0
TRACK_PITCH = 0.5

# each part is one diffusion strip: (name, type, x in the column, terminals from left to right), where
# a terminal is a group port and a gate is (port, device)
PARTS = [
    ("MP1", "p", 0.0, ["vdda", ("in1", "MP1"), "out1"]),
    ("N1", "n", 1.25, ["vss", ("out2", "MN1"), "out1", ("wl", "MA1"), "bl"]),
    ("N2", "n", 3.05, ["blb", ("wl", "MA2"), "out2", ("in2", "MN2"), "vss"]),
    ("MP2", "p", 5.05, ["out2", ("out1", "MP2"), "vdda"]),
]

# ports (out1, out2, in1, in2) of each group, as node numbers
ROTATION = {"A": (0, 1, 3, 2), "B": (2, 3, 1, 0)}


def net_names():
    names = ["vdda", "vss", "bl", "blb"] + [f"wl{cell}" for cell in range(8)]
    return names + [f"xc{cell}_x{node}" for cell in range(8) for node in range(4)]


def group_nets(cell, group):
    nets = {"vdda": "vdda", "vss": "vss", "bl": "bl", "blb": "blb", "wl": f"wl{cell}"}
    for port, node in zip(("out1", "out2", "in1", "in2"), ROTATION[group]):
        nets[port] = f"xc{cell}_x{node}"
    return nets


def column(cell, group):
    return cell if group == "A" else 8 + cell


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("element")
        self.layers = {name: self.layout.layer(*numbers) for name, numbers in LAYERS.items()}
        self.tracks = {name: TRACK_BOTTOM + TRACK_PITCH * index for index, name in enumerate(net_names())}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y, net):
        self.square("licon", x, y, 0.17)
        self.square("li", x, y, 0.25)
        self.square("mcon", x, y, 0.17)
        track = self.tracks[net]
        self.box("met1", x - 0.08, y - 0.1, x + 0.08, track + 0.1)
        self.square("via", x, track, 0.15)

    def strip(self, kind, left, bottom, terminals, nets, implant=True):
        right = left + sum(GATE if isinstance(terminal, tuple) else DIFFUSION for terminal in terminals)
        self.box("diff", left, bottom, right, bottom + WIDTH)
        if implant:
            self.box("nsdm" if kind == "n" else "psdm", left, bottom, right, bottom + WIDTH)
        if implant and kind == "p":
            self.box("nwell", left, bottom, right, bottom + WIDTH)
        x = left
        for terminal in terminals:
            if isinstance(terminal, tuple):
                middle = x + GATE / 2
                self.box("poly", x, bottom - 0.13, x + GATE, bottom + WIDTH + 0.5)
                self.box("poly", middle - 0.135, bottom + WIDTH + 0.23, middle + 0.135, bottom + WIDTH + 0.5)
                self.contact(middle, bottom + WIDTH + 0.365, nets[terminal[0]])
                x += GATE
            else:
                self.contact(x + DIFFUSION / 2, bottom + WIDTH / 2, nets[terminal])
                x += DIFFUSION

    def label(self, name, index, right):
        track = self.tracks[name]
        self.box("met2", -1.0, track - 0.1, right, track + 0.1)
        # both purposes occur in Magic's output, so the labels alternate between them
        purpose = 5 if index % 2 == 0 else 20
        layer = self.layout.layer(LAYERS["met2"][0], purpose)
        self.top.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(-0.9, track))))


def write(path, moves=None, omit_label=None, omit_part=None, bare_part=None):
    """Write the element; moves maps (cell, group, part or "group") to an (x, y) offset in um.

    The part omit_part is left out, and bare_part is drawn without its implant and well.
    """
    moves = moves or {}
    drawing = Drawing()
    for cell in range(8):
        for group in ("A", "B"):
            nets = group_nets(cell, group)
            origin = column(cell, group) * COLUMN_PITCH
            shift_x, shift_y = moves.get((cell, group, "group"), (0.0, 0.0))
            for name, kind, x, terminals in PARTS:
                if omit_part == (cell, group, name):
                    continue
                move_x, move_y = moves.get((cell, group, name), (0.0, 0.0))
                drawing.strip(kind, origin + x + shift_x + move_x, shift_y + move_y, terminals, nets,
                              implant=bare_part != (cell, group, name))
    right = 16 * COLUMN_PITCH + 1.0
    for index, name in enumerate(net_names()):
        if name != omit_label:
            drawing.label(name, index, right)
    drawing.layout.write(str(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", type=pathlib.Path)
    write(parser.parse_args().gds)


if __name__ == "__main__":
    main()
