#!/usr/bin/env python3
"""Array schematics for jabtrim.

Writes xschem/bipolar_array.sch and xschem/resistor_array.sch, whose unit
devices are regular. Both files are generated: edit this script, not them.
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# unit rppd: 1u x 21.3u, about 5.48 kohm at 27 C
RES_W = "1e-6"
RES_L = "21.3e-6"

# resistor strings as (name, top net, bottom net, whole units, half units)
# A half unit is two units in parallel at the bottom of the string.
STRINGS = [
    ("R1", "b3", "b2", 4, 0),
    ("R2", "e5", "y", 4, 0),
    ("R3", "x", "y", 8, 0),
    ("R4", "r4", "x", 14, 1),
    ("R5", "x", "vss", 92, 0),
]
RES_DUMMIES = 4

# Self-heating is off (selft=0, passed through Nx because the kit symbol has no
# field for it): a unit dissipates about 1 uW, which heats it by about 10 mK,
# and the thermal node made the DC solution fail at isolated temperatures.

# bipolar units as (name, collector of each unit, base, emitter)
BIPOLARS = [
    ("Q1", ["a2"] * 4, "a2", "a1"),
    ("Q2", ["a1"] * 6, "a1", "vss"),
    ("Q3", ["b2"] * 32, "b2", "b1"),
    ("Q4", ["b1"] * 48, "b1", "vss"),
    ("Q5", ["a2"] * 4, "b2", "e5"),
]
BJT_DUMMIES = 0


class Schematic:
    def __init__(self, ports):
        self.lines = list(HEADER)
        self.lines.append("T {Written by xschem/gen_arrays.py, edit the script and not this file} -400 -120 0 0 0.3 0.3 {}")
        self.count = 0
        for index, port in enumerate(ports):
            self.label("iopin", -400, index * 20, port)
        self.x = 0
        self.y = 0

    def label(self, symbol, x, y, net):
        self.count += 1
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def place(self, symbol, attributes, pins):
        self.lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {self.x} {self.y} 0 0 {{{attributes}}}")
        for (dx, dy), net in pins:
            self.label("lab_pin", self.x + dx, self.y + dy, net)
        self.x += 120
        if self.x > 2400:
            self.x = 0
            self.y += 160

    def text(self, words):
        self.lines.append(f"T {{{words}}} 0 {self.y - 90} 0 0 0.3 0.3 {{}}")

    def newline(self):
        self.x = 0
        self.y += 220

    def write(self, name):
        (HERE / name).write_text("\n".join(self.lines) + "\n")
        print(f"wrote {name}")


def bipolar_array():
    sch = Schematic(["a2", "a1", "b2", "b1", "e5", "vss"])
    for name, collectors, base, emitter in BIPOLARS:
        sch.text(f"{name}: {len(collectors)} unit(s) of npn13G2, emitter 0.07u x 0.9u, collectors on {' '.join(sorted(set(collectors)))}")
        for unit, collector in enumerate(collectors):
            pins = [((20, -30), collector), ((-20, 0), base), ((20, 30), emitter), ((20, 0), "vss")]
            sch.place("npn13G2", f"name={name}_{unit} model=npn13G2 spiceprefix=X Nx=\"1 selft=0\"", pins)
        sch.newline()
    sch.text("dummies: edge of the common-centroid array")
    for unit in range(BJT_DUMMIES):
        pins = [((20, -30), "vss"), ((-20, 0), "vss"), ((20, 30), "vss"), ((20, 0), "vss")]
        sch.place("npn13G2", f"name=QD_{unit} model=npn13G2 spiceprefix=X Nx=1", pins)
    sch.write("bipolar_array.sch")


def resistor_array():
    sch = Schematic(["b3", "b2", "e5", "y", "x", "r4", "vss"])
    for name, top, bottom, units, halves in STRINGS:
        if halves:
            sch.text(f"{name}: {units} units in series and {halves} half unit(s) of two in parallel, one unit size so every ratio tracks")
        else:
            sch.text(f"{name}: {units} units in series, one unit size so every ratio tracks")
        steps = units + halves
        nodes = [top] + [f"{name.lower()}_{k}" for k in range(1, steps)] + [bottom]
        for unit in range(units):
            attributes = f"name={name}_{unit} w={RES_W} l={RES_L} model=rppd body=vss spiceprefix=X b=0 m=1"
            sch.place("rppd", attributes, [((0, -30), nodes[unit]), ((0, 30), nodes[unit + 1])])
        for half in range(halves):
            for side in range(2):
                index = units + 2 * half + side
                attributes = f"name={name}_{index} w={RES_W} l={RES_L} model=rppd body=vss spiceprefix=X b=0 m=1"
                sch.place("rppd", attributes, [((0, -30), nodes[units + half]), ((0, 30), nodes[units + half + 1])])
        sch.newline()
    sch.text("dummies: one at each end of every row")
    for unit in range(RES_DUMMIES):
        attributes = f"name=RD_{unit} w={RES_W} l={RES_L} model=rppd body=vss spiceprefix=X b=0 m=1"
        sch.place("rppd", attributes, [((0, -30), "vss"), ((0, 30), "vss")])
    sch.write("resistor_array.sch")


if __name__ == "__main__":
    bipolar_array()
    resistor_array()
