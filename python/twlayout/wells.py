# ----------------------------------------------------------------------------
# wells.py   input-well junctions added to an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

# Zero-bias n-well to substrate junction, doutcaparea_mod of the subcircuit
# ddnwpsub at xd = 0, SG13G2 ngspice diode model library (cj, cjsw)
AREA_FF_PER_UM2     = 0.0701
PERIMETER_FF_PER_UM = 0.471

GROUND = "VSS"


class WellError(Exception):
    """A record or netlist from which no capacitor can be written."""


# ---------------------------------------------------------------- record

def read_record(text):
    """Wells as (unit, net, area in um2, perimeter in um), one a line, with
    '#' comments. A well must have positive sizes that a rectangle can have."""
    wells, units = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WellError(f"record line {number}: expected unit, net, area and perimeter, got {line!r}")
        unit, net = fields[0], fields[1]
        try:
            area, perimeter = float(fields[2]), float(fields[3])
        except ValueError:
            raise WellError(f"record line {number}: area or perimeter is not a number: {line!r}") from None
        if not (math.isfinite(area) and math.isfinite(perimeter)) or area <= 0 or perimeter <= 0:
            raise WellError(f"record line {number}: area and perimeter must be positive: {line!r}")
        if perimeter < 4 * math.sqrt(area) * (1 - 1e-6):
            raise WellError(f"record line {number}: no well has a perimeter of {perimeter} um "
                            f"around {area} um2")
        if unit in units:
            raise WellError(f"record line {number}: unit {unit} is listed twice")
        units.add(unit)
        wells.append((unit, net, area, perimeter))
    if not wells:
        raise WellError("the record lists no well")
    return wells


def capacitance_ff(area, perimeter):
    return area * AREA_FF_PER_UM2 + perimeter * PERIMETER_FF_PER_UM


# ---------------------------------------------------------------- netlist

def add_wells(netlist, wells, ground=GROUND):
    """The netlist with one capacitor from each well's net to ground, placed
    before the .ends of its first subcircuit."""
    lines = netlist.splitlines()
    start = next((number for number, line in enumerate(lines)
                  if line.split()[:1] and line.split()[0].lower() == ".subckt"), None)
    if start is None:
        raise WellError("the netlist has no .subckt line")
    fields = lines[start].split()
    if len(fields) < 2:
        raise WellError(f"the .subckt line names no cell: {lines[start]!r}")
    ports = set(fields[2:])
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].split()[:1] and lines[number].split()[0].lower() == ".ends"), None)
    if end is None:
        raise WellError(f"subcircuit {fields[1]} has no .ends")
    for net in sorted({net for _, net, _, _ in wells} | {ground}):
        if net not in ports:
            raise WellError(f"{net} is not a port of {fields[1]}")

    added = ["* n-well to substrate junction of each input well at zero bias"]
    for unit, net, area, perimeter in wells:
        added.append(f"Cwell_{unit} {net} {ground} {capacitance_ff(area, perimeter) * 1e-15:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="twlayout.wells",
        description="Add the n-well to substrate junction of each input well to an extracted netlist.")
    parser.add_argument("netlist", help="netlist extracted by Magic")
    parser.add_argument("record", help="unit, net, area (um2) and perimeter (um) of each well")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.record) as handle:
                wells = read_record(handle.read())
            with open(args.netlist) as handle:
                netlist = handle.read()
        except OSError as error:
            raise WellError(f"cannot read {error.filename}: {error.strerror}") from None
        text = add_wells(netlist, wells)
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 2

    partial = args.output + ".part"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, args.output)
    for unit, net, area, perimeter in wells:
        print(f"{unit} {net} {capacitance_ff(area, perimeter):.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
