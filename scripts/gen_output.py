#!/usr/bin/env python3
"""Start-up and buffer schematic generator."""

import sys
from pathlib import Path

from schematic import Sheet, symbol

GENERATOR = "scripts/gen_output.py"

CELLS = {
    "kg_startup": "vbg kick en vdd vss",
    "kg_buffer": "vin vout fb range nbias en vdd vss",
}

# start-up
CHARGER_UNITS = 4
CHARGER_L = 20
SENSE = dict(width=0.42, length=12)
KICK = dict(width=0.42, length=4)

# buffer
PAIR = dict(width=100, length=2)
LOAD = dict(width=20, length=4)
OUTPUT = dict(width=45, length=1)
TAIL_UNITS = 2
SINK_UNITS = 7
CC_SIDE = 55
RZ_L = 16
VIN_CAP_SIDE = 32
STRING_UNIT = "res_high_po_2p85"
STRING_L = 111
STRING_UNITS = 9


def inverter(sheet, prefix, x, y, out, inp, note=None):
    sheet.mos(f"{prefix}P", "pfet_01v8", 1, 0.5, x, y, out, inp, "vdd", "vdd", note=note)
    sheet.mos(f"{prefix}N", "nfet_01v8", 1, 0.5, x, y + 100, out, inp, "vss", "vss")


def startup(folder):
    sheet = Sheet(CELLS["kg_startup"], GENERATOR)
    inverter(sheet, "ME1", -400, -300, "enb", "en", "en inverter, L=0.5 for low leakage")

    # weak charger
    nodes = ["vdd"] + [f"c{k}" for k in range(1, CHARGER_UNITS)] + ["detect"]
    for unit in range(CHARGER_UNITS):
        sheet.mos(f"MC{unit + 1}", "pfet_01v8_lvt", 0.42, CHARGER_L, -200 + 200 * unit, -300,
                  nodes[unit + 1], "enb", nodes[unit], "vdd",
                  note="weak lvt charger, 0.3 uA standing current" if unit == 0 else None)

    # vbg sense
    sheet.mos("MS", "nfet_01v8", SENSE["width"], SENSE["length"], -200, 0, "detect", "vbg", "vss",
              "vss", note="long sense device, trips at 0.81 to 0.84 V")
    sheet.mos("MD", "nfet_01v8", 1, 0.5, 0, 0, "detect", "enb", "vss", "vss",
              note="held low when disabled")

    # rail-to-rail kick gate
    inverter(sheet, "MI1", 200, -150, "detect_n", "detect", "squares up the detector")
    inverter(sheet, "MI2", 400, -150, "kick_on", "detect_n", "holds the kick gate at vss in operation")

    # kick
    sheet.mos("MK", "nfet_01v8", KICK["width"], KICK["length"], 600, 0, "kick", "kick_on", "vss",
              "vss", note="small and long, 15 pA leakage at 125 C")

    sheet.wire_load("CW1", "2f", 800, 0, "detect")
    sheet.write(folder / "kg_startup.sch")


def buffer(folder):
    sheet = Sheet(CELLS["kg_buffer"], GENERATOR)

    # local logic
    inverter(sheet, "ME1", -400, -600, "enb", "en", "local inverters, L=0.5 for low leakage")
    inverter(sheet, "ME2", -200, -600, "eni", "enb")
    inverter(sheet, "MR1", 0, -600, "rangeb", "range", "range inverters, same size")
    inverter(sheet, "MR2", 200, -600, "rangei", "rangeb")

    # bias gate
    sheet.mos("MBN", "nfet_01v8_lvt", 1, 0.5, -400, -300, "nbias", "eni", "nbi", "vss",
              note="lvt gate passes nbias at ss_cold")
    sheet.mos("MBP", "pfet_01v8_lvt", 1, 0.5, -200, -300, "nbi", "enb", "nbias", "vdd")
    sheet.mos("MBD", "nfet_01v8", 1, 0.5, 0, -300, "nbi", "enb", "vss", "vss",
              note="holds the mirrors off when disabled")

    # first stage
    sheet.mos("M1", "nfet_01v8_lvt", PAIR["width"], PAIR["length"], -400, 0, "x", "vin", "tail",
              "vss", note="lvt pair, 200 um2, headroom at 0.8 V")
    sheet.mos("M2", "nfet_01v8_lvt", PAIR["width"], PAIR["length"], -200, 0, "dm", "inn", "tail",
              "vss")
    sheet.mos("M3", "pfet_01v8_lvt", LOAD["width"], LOAD["length"], -200, -150, "dm", "dm", "vdd",
              "vdd", note="lvt mirror load, 80 um2 for offset and low gm")
    sheet.mos("M4", "pfet_01v8_lvt", LOAD["width"], LOAD["length"], -400, -150, "x", "dm", "vdd",
              "vdd")
    for unit in range(TAIL_UNITS):
        sheet.mos(f"MT{unit + 1}", "nfet_01v8", 2, 2, -400 + 150 * unit, 150, "tail", "nbi", "vss",
                  "vss", note="tail, two 5 uA nbias units" if unit == 0 else None)

    # output stage
    sheet.mos("M5", "pfet_01v8_lvt", OUTPUT["width"], OUTPUT["length"], 200, -150, "vout", "x",
              "vdd", "vdd", note="lvt output, 9x load W/L for 45 uA")
    for unit in range(SINK_UNITS):
        sheet.mos(f"MS{unit + 1}", "nfet_01v8", 2, 2, 200 + 150 * unit, 150, "vout", "nbi", "vss",
                  "vss", note="sink, seven 5 uA nbias units" if unit == 0 else None)

    # compensation
    sheet.resistor("RZ", "res_high_po_0p69", RZ_L, 400, -300, "x", "cz",
                   note="nulling resistor, 8.1k")
    sheet.mim("CC", CC_SIDE, 600, -300, "cz", "vout", note="Miller cap, 6.1 pF, bottom plate on vout")
    sheet.mim("CV", VIN_CAP_SIDE, 800, -450, "vin", "vss",
              note="2.1 pF, holds vin against the pair gate coupling")

    # disable
    sheet.mos("MXU", "pfet_01v8", 1, 0.5, 800, -300, "x", "eni", "vdd", "vdd",
              note="output device off when disabled")
    sheet.mos("MOD", "nfet_01v8", 1, 0.5, 1000, -300, "vout", "enb", "vss", "vss",
              note="vout to vss when disabled")

    # feedback string, tap k is k units above vss
    taps = ["fb"] + [f"f{k}" for k in range(STRING_UNITS - 1, 0, -1)] + ["vss"]
    for unit in range(STRING_UNITS):
        sheet.resistor(f"RF{unit + 1}", STRING_UNIT, STRING_L, 400 + 100 * unit, 400, taps[unit],
                       taps[unit + 1],
                       note="string, nine 12.8k units, 10 uA at 1.2 V" if unit == 0 else None)

    # range switches
    sheet.mos("MHN", "nfet_01v8_lvt", 2, 0.5, 400, 600, "f6", "rangei", "inn", "vss",
              note="tap 6/9 for gain 1.5, lvt passes 0.8 V")
    sheet.mos("MHP", "pfet_01v8_lvt", 2, 0.5, 600, 600, "inn", "rangeb", "f6", "vdd")
    sheet.mos("MLN", "nfet_01v8_lvt", 2, 0.5, 800, 600, "f8", "rangeb", "inn", "vss",
              note="tap 8/9 for gain 1.125")
    sheet.mos("MLP", "pfet_01v8_lvt", 2, 0.5, 1000, 600, "inn", "rangei", "f8", "vdd")

    sheet.wire_load("CW1", "5f", -600, 300, "x")
    sheet.wire_load("CW2", "5f", -600, 450, "inn")
    sheet.write(folder / "kg_buffer.sch")


def main(folder):
    folder = Path(folder)
    print("typing out kg_startup")
    startup(folder)
    print("typing out kg_buffer")
    buffer(folder)
    for cell in CELLS:
        symbol(cell, CELLS[cell], GENERATOR, folder / f"{cell}.sym")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem")
