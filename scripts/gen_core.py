#!/usr/bin/env python3
"""Core cell schematic generator."""

import sys
from pathlib import Path

from schematic import Sheet, symbol

CELLS = {
    "kg_pnp_array": "e1 e8 vss",
    "kg_core_res": "vbg e1 e8 inp inn vtap trim4 trim3 trim2 trim1 trim0 vdd vss",
    "kg_error_amp": "inp inn vbg kick nbias en vdd vss",
}

# core resistors, one width except the ladder
UNIT = "res_high_po_1p41"
LADDER_UNIT = "res_high_po_5p73"
R1_UNIT_L = 8.35
R1_UNITS_ABOVE = 8
R1_UNITS_BELOW = 2
SEGMENT_L = 1.66
R2_L = 10.57
LADDER_L = 0.5
LADDER_UNITS = 32
DIVIDER_L = 29.06
DIVIDER_UNITS = 35
DIVIDER_TAP = 23

# trim switch tree
BITS = 5
TG_N_WIDTH = 8
TG_P_WIDTH = 40
TG_P_FINGERS = 4

# error amplifier
PAIR = dict(width=200, length=4, fingers=40)
LOAD = dict(width=24, length=4, fingers=8)
OUTPUT = dict(width=54, length=4, fingers=18)
REPLICA = dict(width=6, fingers=2)
TAIL_UNITS = 8
CC_SIDE = 38
RZ_L = 80
CB_SIDE = 73

GENERATOR = "scripts/gen_core.py"


def pnp_array(folder):
    sheet = Sheet(CELLS["kg_pnp_array"], GENERATOR)
    sheet.pnp("Q1", 0, 0, "e1", note="Q1, one unit")
    for k in range(8):
        sheet.pnp(f"Q{k + 2}", 150 * (k + 1), 0, "e8",
                  note="Q2, eight units for the 1:8 ratio" if k == 0 else None)
    sheet.write(folder / "kg_pnp_array.sch")


def chain(sheet, prefix, model, length, nets, x, y, note=None):
    for index in range(len(nets) - 1):
        sheet.resistor(f"{prefix}{index + 1}", model, length, x + 100 * index, y,
                       nets[index], nets[index + 1], note if index == 0 else None)


def branch_q1(sheet, y):
    above = ["vbg"] + [f"q1_a{k}" for k in range(1, R1_UNITS_ABOVE)] + ["q1_s0"]
    chain(sheet, "RA", UNIT, R1_UNIT_L, above, 0, y, "R1 upper, Q1 branch")

    # split the segment copy at inp, four parallel units a half
    x = 100 * R1_UNITS_ABOVE
    for k in range(4):
        sheet.resistor(f"RAS{k + 1}", UNIT, SEGMENT_L, x + 100 * k, y, "q1_s0", "inp",
                       "segment copy, matches the trimmed branch" if k == 0 else None)
        sheet.resistor(f"RAS{k + 5}", UNIT, SEGMENT_L, x + 100 * k, y + 150, "inp", "q1_s1")

    below = ["q1_s1"] + [f"q1_b{k}" for k in range(1, R1_UNITS_BELOW)] + ["e1"]
    chain(sheet, "RAB", UNIT, R1_UNIT_L, below, x + 500, y, "R1 lower")


def branch_q2(sheet, y):
    above = ["vbg"] + [f"q2_a{k}" for k in range(1, R1_UNITS_ABOVE)] + ["ladder0"]
    chain(sheet, "RB", UNIT, R1_UNIT_L, above, 0, y, "R1 upper, Q2 branch")

    # trimmed segment, shunted by the ladder
    x = 100 * R1_UNITS_ABOVE
    for k in range(2):
        sheet.resistor(f"RBS{k + 1}", UNIT, SEGMENT_L, x + 100 * k, y,
                       "ladder0", f"ladder{LADDER_UNITS}",
                       "segment, 300 Ohm with the ladder across it" if k == 0 else None)

    below = [f"ladder{LADDER_UNITS}"] + [f"q2_b{k}" for k in range(1, R1_UNITS_BELOW)]
    below += ["q2_r2"]
    chain(sheet, "RBB", UNIT, R1_UNIT_L, below, x + 300, y, "R1 lower")
    sheet.resistor("R2", UNIT, R2_L, x + 300 + 100 * R1_UNITS_BELOW, y, "q2_r2", "e8",
                   "R2, sets the zero TC at code 16")


def ladder(sheet, y):
    nets = [f"ladder{k}" for k in range(LADDER_UNITS + 1)]
    chain(sheet, "RL", LADDER_UNIT, LADDER_L, nets, 0, y,
          "trim ladder, widest units for a low tap resistance")
    sheet.wire_load("CW1", "10f", 3400, y, "ladder0")
    sheet.wire_load("CW2", "10f", 3500, y, f"ladder{LADDER_UNITS}")


def divider(sheet, y):
    top_units = DIVIDER_UNITS - DIVIDER_TAP
    nets = ["vbg"] + [f"div{k}" for k in range(1, top_units)] + ["vtap"]
    nets += [f"div{k}" for k in range(top_units + 1, DIVIDER_UNITS)] + ["vss"]
    chain(sheet, "RD", UNIT, DIVIDER_L, nets, 0, y,
          f"vtap divider, tap {DIVIDER_TAP} of {DIVIDER_UNITS} units from vss")


def trim_inverters(sheet, y):
    # buffer every bit twice so that both switch gates swing rail to rail
    for bit in range(BITS):
        x = 300 * bit
        pin, low, high = f"trim{bit}", f"t{bit}_n", f"t{bit}_p"
        sheet.mos(f"MIP{2 * bit + 1}", "pfet_01v8", 2, 0.15, x, y, low, pin, "vdd", "vdd",
                  note="local trim inverters on vdd" if bit == 0 else None)
        sheet.mos(f"MIN{2 * bit + 1}", "nfet_01v8", 1, 0.15, x, y + 100, low, pin, "vss", "vss")
        sheet.mos(f"MIP{2 * bit + 2}", "pfet_01v8", 2, 0.15, x + 120, y, high, low, "vdd", "vdd")
        sheet.mos(f"MIN{2 * bit + 2}", "nfet_01v8", 1, 0.15, x + 120, y + 100, high, low,
                  "vss", "vss")


def transmission_gate(sheet, name, x, y, a, b, gate_n, gate_p, note=None):
    sheet.mos(f"MN{name}", "nfet_01v8_lvt", TG_N_WIDTH, 0.15, x, y, a, gate_n, b, "vss",
              note=note)
    sheet.mos(f"MP{name}", "pfet_01v8_lvt", TG_P_WIDTH, 0.35, x, y + 100, a, gate_p, b, "vdd",
              fingers=TG_P_FINGERS)


def switch_tree(sheet, y):
    inputs = [f"ladder{k}" for k in range(LADDER_UNITS)]
    column = 0
    for bit in range(BITS):
        high, low = f"t{bit}_p", f"t{bit}_n"
        if bit == BITS - 1:
            outputs = ["inn"]
        else:
            outputs = [f"sel{bit}_{k}" for k in range(len(inputs) // 2)]
        row = y + 250 * bit
        for k, out in enumerate(outputs):
            x = 120 * column
            column += 1
            note = None
            if k == 0:
                note = f"level {bit}, wide LVT PMOS for the cold corner" if bit == 0 else f"level {bit}"
            # the even input passes while the bit is low
            transmission_gate(sheet, f"{bit}_{2 * k}", x, row, inputs[2 * k], out, low, high, note)
            transmission_gate(sheet, f"{bit}_{2 * k + 1}", x + 60, row, inputs[2 * k + 1], out,
                              high, low)
        inputs = outputs
    sheet.wire_load("CW3", "5f", 120 * column + 100, y + 250 * (BITS - 1), "sel3_1")


def core_res(folder):
    sheet = Sheet(CELLS["kg_core_res"], GENERATOR)
    print("placing R1 branches")
    branch_q1(sheet, 0)
    branch_q2(sheet, 400)
    print("placing ladder and divider")
    ladder(sheet, 800)
    divider(sheet, 1100)
    print("placing trim inverters and switch tree")
    trim_inverters(sheet, 1400)
    switch_tree(sheet, 1800)
    sheet.write(folder / "kg_core_res.sch")


def error_amp(folder):
    sheet = Sheet(CELLS["kg_error_amp"], GENERATOR)

    # enable inverters
    sheet.mos("MEP1", "pfet_01v8", 2, 0.15, 0, 0, "en_n", "en", "vdd", "vdd",
              note="local enable inverters")
    sheet.mos("MEN1", "nfet_01v8", 1, 0.15, 0, 100, "en_n", "en", "vss", "vss")
    sheet.mos("MEP2", "pfet_01v8", 2, 0.15, 150, 0, "en_p", "en_n", "vdd", "vdd")
    sheet.mos("MEN2", "nfet_01v8", 1, 0.15, 150, 100, "en_p", "en_n", "vss", "vss")

    # first stage, kick sits on the inp side so that vbg rises with inp - inn
    sheet.mos("M1", "nfet_01v8_lvt", PAIR["width"], PAIR["length"], 0, 400,
              "kick", "inp", "tail", "vss", fingers=PAIR["fingers"],
              note="pair, 800 um2 each for flicker noise, weak inversion")
    sheet.mos("M2", "nfet_01v8_lvt", PAIR["width"], PAIR["length"], 200, 400,
              "mirror", "inn", "tail", "vss", fingers=PAIR["fingers"])
    sheet.mos("M3", "pfet_01v8_lvt", LOAD["width"], LOAD["length"], 200, 250,
              "mirror", "mirror", "vdd", "vdd", fingers=LOAD["fingers"],
              note="LVT load keeps the pair out of triode when cold")
    sheet.mos("M4", "pfet_01v8_lvt", LOAD["width"], LOAD["length"], 0, 250,
              "kick", "mirror", "vdd", "vdd", fingers=LOAD["fingers"])
    for k in range(TAIL_UNITS):
        sheet.mos(f"M5{chr(97 + k)}", "nfet_01v8", 2, 2, 120 * k, 600,
                  "tail", "nbias", "vss", "vss", note="tail, 5 uA a unit" if k == 0 else None)

    # output device and bias replica
    sheet.mos("M7", "pfet_01v8_lvt", OUTPUT["width"], OUTPUT["length"], 700, 250,
              "vbg", "kick", "vdd", "vdd", fingers=OUTPUT["fingers"],
              note="output, 18 fingers at the load density")
    sheet.mos("M8", "pfet_01v8_lvt", REPLICA["width"], LOAD["length"], 900, 250,
              "nbias", "kick", "vdd", "vdd", fingers=REPLICA["fingers"], note="replica, 3 um fingers as in load and output")
    sheet.mos("M9", "nfet_01v8", 2, 2, 900, 400, "nbias", "nbias", "vss", "vss",
              note="nbias diode, 5 uA")

    # compensation and input balance
    sheet.mim("CC", CC_SIDE, 1100, 250, "vbg", "zero", note=f"Miller cap, {CC_SIDE} um square")
    sheet.resistor("RZ", "res_high_po_1p41", RZ_L, 1100, 400, "zero", "kick",
                   note="nulling resistor, about 19 kOhm")
    sheet.mim("CB", CB_SIDE, 1300, 400, "inp", "vss",
              note="balances the inn tap, ladder and tree lag at code 16")

    # shutdown
    sheet.mos("M10", "pfet_01v8", 1, 0.15, 1500, 250, "kick", "en_p", "vdd", "vdd",
              note="off: kick to vdd")
    sheet.mos("M11", "nfet_01v8", 1, 0.15, 1500, 400, "nbias", "en_n", "vss", "vss",
              note="off: nbias to vss")

    sheet.wire_load("CW1", "5f", 1700, 300, "mirror")
    sheet.wire_load("CW2", "5f", 1850, 300, "tail")
    sheet.wire_load("CW3", "5f", 2000, 300, "zero")
    sheet.write(folder / "kg_error_amp.sch")


def main(folder):
    folder = Path(folder)
    print("typing out kg_pnp_array")
    pnp_array(folder)
    print("typing out kg_core_res")
    core_res(folder)
    print("typing out kg_error_amp")
    error_amp(folder)
    for cell in CELLS:
        symbol(cell, CELLS[cell], GENERATOR, folder / f"{cell}.sym")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem")
