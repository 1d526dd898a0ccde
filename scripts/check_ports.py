"""Port-order check of a netlisted leaf cell."""

import sys

PORTS = {
    "kg_pnp_array": "e1 e8 vss",
    "kg_core_res": "vbg e1 e8 inp inn vtap trim4 trim3 trim2 trim1 trim0 vtree vss",
    "kg_error_amp": "inp inn vbg kick nbias ntail pflat en vdd vss",
    "kg_bias": "vtap nbias nflat pflat en vdd vss",
    "kg_startup": "vbg kick en vdd vss",
    "kg_buffer": "vin vout fb range nbias en vdd vss",
}


def main(path, cell):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        sys.exit(f"{path}: {error}")

    # find the subcircuit line
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        sys.exit(f"{path}: expected one .subckt line, found {len(heads)}")
    name, ports = heads[0][1], " ".join(heads[0][2:])
    if name != cell or ports != PORTS[cell]:
        sys.exit(f"{path}: .subckt {name} {ports}, expected .subckt {cell} {PORTS[cell]}")
    print(f"{cell}: ports in order")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: check_ports.py NETLIST CELL")
    main(sys.argv[1], sys.argv[2])
