#!/usr/bin/env python3
"""Trim ladder schematic writer."""

from pathlib import Path

# Ladder unit and switch sizes
STRIPS_PER_UNIT = 3
STRIP_WIDTH = "0.5e-6"
STRIP_LENGTH = "3.4e-6"
SWITCH_WIDTH = "400u"
SWITCH_LENGTH = "0.4u"
SWITCH_FINGERS = 40
GATE_RESISTOR_LENGTH = "194e-6"
BITS = 5

PORTS = ["vref", "r4"] + [f"t{bit}" for bit in range(BITS)] + ["vdd", "vss"]

COLUMN_PITCH = 400
UNIT_PITCH = 100
STRIP_PITCH = 40


class Schematic:
    def __init__(self):
        self.lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
            "T {Written by xschem/trim_ladder.py, edit the script and not this file} -400 -120 0 0 0.3 0.3 {}",
        ]
        self.labels = 0

    def text(self, body, x, y):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, name, x, y):
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{len(self.lines)} lab={name}}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def strip(self, name, x, y, top, bottom, length):
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={STRIP_WIDTH} l={length} "
            f"model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.label(top, x, y - 30)
        self.label(bottom, x, y + 30)

    def pmos(self, name, x, y, drain, gate, source, bulk):
        self.lines.append(
            f"C {{sg13g2_pr/sg13_hv_pmos.sym}} {x} {y} 0 0 {{name={name} l={SWITCH_LENGTH} "
            f"w={SWITCH_WIDTH} ng={SWITCH_FINGERS} m=1 model=sg13_hv_pmos spiceprefix=X}}")
        self.label(drain, x + 20, y + 30)
        self.label(gate, x - 20, y)
        self.label(source, x + 20, y - 30)
        self.label(bulk, x + 20, y)


def tap(index):
    if index == 0:
        return "vref"
    if index == BITS:
        return "r4"
    return f"tap{index}"


def build():
    sheet = Schematic()

    # place ports first so that they set the subcircuit pin order
    for index, name in enumerate(PORTS):
        sheet.port(name, -400, -700 + 40 * index)

    sheet.text("Written by trim_ladder.py, edit the sizes there", -400, -800)
    strip_count = 0
    for bit in range(BITS):
        x = COLUMN_PITCH * bit
        top, bottom = tap(bit), tap(bit + 1)

        # series units of segment bit
        units = 2 ** bit
        for unit in range(units):
            upper = top if unit == 0 else f"seg{bit}_{unit}"
            lower = bottom if unit == units - 1 else f"seg{bit}_{unit + 1}"
            for strip in range(STRIPS_PER_UNIT):
                strip_count += 1
                sheet.strip(f"R{strip_count}", x + STRIP_PITCH * strip, UNIT_PITCH * unit,
                            upper, lower, STRIP_LENGTH)
        sheet.text(f"bit {bit}: {units} unit(s) of {STRIPS_PER_UNIT} strips in parallel, "
                   f"unit about 615 ohm = 3.9 mV at 6.3 uA", x, -90)
        if bit == 0:
            sheet.text("l=3.4u strips rather than one short strip keep the contact share small, "
                       "so the unit tempco stays near the long core units", x, -70)

        # shorting switch, well on vref
        sheet.pmos(f"M{bit}", x + 200, -250, bottom, f"g{bit}", top, "vref")
        sheet.text("W=400u: Ron under 10% of 567 ohm at ss with VSG 1.13 V", x + 230, -290)

        # gate feed resistor
        sheet.strip(f"RG{bit}", x + 120, -450, f"t{bit}", f"g{bit}", GATE_RESISTOR_LENGTH)
        sheet.text("100 kohm: keeps supply edges off vref", x + 140, -470)

    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("trim_ladder.sch")
    target.write_text(build())
    print(f"wrote {target}")
