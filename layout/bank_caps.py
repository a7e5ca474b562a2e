#!/usr/bin/env python3
# Wiring capacitance of the drawn bank against its schematic estimates

import re
import sys

from merge_fingers import MergeError, read_netlist, spice_number, subcircuit_lines

CELL = "vco_bank"
GROUND = "vss"
ESTIMATE = re.compile(r"^cw_(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", re.I)


def log(text):
    print(f"caps: {text}", file=sys.stderr, flush=True)


def estimates(path, cell=CELL):
    """Wire loads of the schematic as {net: farads}, in the schematic's order."""
    found = {}
    for number, line, tokens in subcircuit_lines(path, cell):
        if tokens[0].lower().startswith("cw_"):
            match = ESTIMATE.match(line)
            if not match or match.group(1) != match.group(2):
                raise MergeError(f"{path}:{number}: '{line}' is not a wire load cw_NET NET VSS C")
            found[match.group(2)] = spice_number(match.group(4), f"{path}:{number}")
    if not found:
        raise MergeError(f"{path}: no wire load in subcircuit {cell}")
    return found


def wiring(path, cell=CELL):
    """Parasitic capacitance from each net to every other net and to ground alone, and every
    net that a device or element touches."""
    header, devices, elements = read_netlist(path, cell)
    nets = set(header[2:])
    for device in devices:
        nets.update(device["nodes"])
    total, grounded = {}, {}
    for line in elements:
        name, first, second, value = line.split()
        nets.update((first, second))
        if not name.lower().startswith("c") or first == second:
            continue
        farads = spice_number(value, f"{path}: {name}")
        for net, other in ((first, second), (second, first)):
            total[net] = total.get(net, 0.0) + farads
            if other == GROUND:
                grounded[net] = grounded.get(net, 0.0) + farads
    return total, grounded, nets


def table(extracted, schematic, cell=CELL):
    loads = estimates(schematic, cell)
    total, grounded, nets = wiring(extracted, cell)
    missing = [net for net in loads if net not in nets]
    if missing:
        raise MergeError(f"{extracted}: no net {', '.join(missing)}, which the schematic loads")
    rows = [f"| Net | Extracted (fF) | To {GROUND} (fF) | Estimate (fF) | Ratio |",
            "|---|---:|---:|---:|---:|"]
    for net, estimate in loads.items():
        value = total.get(net, 0.0)
        rows.append(f"| {net} | {value * 1e15:.2f} | {grounded.get(net, 0.0) * 1e15:.2f} | "
                    f"{estimate * 1e15:.0f} | {value / estimate:.2f} |")
    return rows


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: bank_caps.py EXTRACTED SCHEMATIC")
    log(f"wiring capacitance of {argv[1]} against the wire loads of {argv[2]}")
    print("\n".join(table(argv[1], argv[2])))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as error:
        print(f"caps: error: {error}", file=sys.stderr)
        sys.exit(1)
