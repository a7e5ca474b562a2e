#!/usr/bin/env python3
# Finger merge of an extracted netlist

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KEPT_MODELS = {"cap_cmim": 2, "cap_rfcmim": 2, "rhigh": 3, "rppd": 3, "rsil": 3}
DIFFUSIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


class MergeError(Exception):
    pass


def log(text):
    print(f"merge: {text}", file=sys.stderr, flush=True)


def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def si(value, unit):
    """A length in um or an area in um^2, with the suffixes that Magic writes (u, p)."""
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


# Netlist reading

def read_lines(path):
    """Logical lines of a SPICE file with continuations joined, each with its line number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def instance(tokens, where):
    """Name, nodes, model and parameters of an X line."""
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise MergeError(f"{where}: '{' '.join(tokens)}' has no nodes or no model")
    params = {}
    for token in tokens[split:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise MergeError(f"{where}: parameter '{token}' is not name=value")
        params[key.lower()] = value
    return tokens[0], tokens[1:split - 1], tokens[split - 1], params


def read_netlist(path, cell):
    """The ports, devices and other elements of one flat subcircuit."""
    header, devices, elements = None, [], []
    ended = False
    for number, line in read_lines(path):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        word = tokens[0].lower()
        if ended:
            raise MergeError(f"{where}: '{line}' after .ends")
        if word == ".subckt":
            if header is not None:
                raise MergeError(f"{where}: a second .subckt in a flat netlist")
            if len(tokens) < 2 or tokens[1] != cell:
                raise MergeError(f"{where}: subcircuit '{' '.join(tokens[1:2])}', not {cell}")
            header = tokens
        elif header is None:
            raise MergeError(f"{where}: '{line}' before .subckt {cell}")
        elif word == ".ends":
            ended = True
        elif word.startswith("x"):
            name, nodes, model, params = instance(tokens, where)
            count = 4 if model in MOS_MODELS else KEPT_MODELS.get(model)
            if count is None:
                raise MergeError(f"{where}: device model '{model}' is not one the merge knows")
            if len(nodes) != count:
                raise MergeError(f"{where}: {model} with {len(nodes)} nodes, {count} expected")
            for key in ("w", "l", "m", *DIFFUSIONS):
                if key in params:
                    spice_number(params[key], where)
            devices.append({"name": name, "nodes": nodes, "model": model, "params": params,
                            "where": where})
        elif word[0] in "cr" and len(tokens) == 4:
            spice_number(tokens[3], where)
            elements.append(line)
        else:
            raise MergeError(f"{where}: cannot read '{line}'")
    if header is None:
        raise MergeError(f"{path}: no .subckt {cell}")
    if not ended:
        raise MergeError(f"{path}: .subckt {cell} has no .ends")
    return header, devices, elements


# Merge

def oriented(device):
    """Nodes and diffusions of a finger with drain and source in name order, since Magic
    swaps them from one finger to the next."""
    drain, gate, source, bulk = device["nodes"]
    values = {key: spice_number(device["params"].get(key, "0"), device["where"])
              for key in DIFFUSIONS}
    if drain > source:
        drain, source = source, drain
        values = {SWAPPED[key]: value for key, value in values.items()}
    return (drain, gate, source, bulk), values


def same_value(text, where):
    try:
        return spice_number(text, where)
    except MergeError:
        return text.lower()


def group_key(device):
    nodes, _ = oriented(device)
    others = tuple(sorted((key, same_value(value, device["where"]))
                          for key, value in device["params"].items()
                          if key not in DIFFUSIONS and key != "m"))
    return device["model"], nodes, others


def merge(devices):
    """Kit transistors of one model, nodes and size (and every other parameter but the
    diffusions) as one instance with m fingers and averaged diffusions. Other devices
    are kept as they are."""
    groups, order = {}, []
    for device in devices:
        if device["model"] not in MOS_MODELS:
            order.append(device)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    merged = []
    for entry in order:
        if isinstance(entry, dict):
            merged.append(entry)
            continue
        fingers = groups[entry]
        model, nodes, _ = entry
        weights = [spice_number(finger["params"].get("m", "1"), finger["where"])
                   for finger in fingers]
        total = sum(weights)
        sums = dict.fromkeys(DIFFUSIONS, 0.0)
        for finger, weight in zip(fingers, weights):
            for key, value in oriented(finger)[1].items():
                sums[key] += weight * value
        params = {key: value for key, value in fingers[0]["params"].items()
                  if key not in DIFFUSIONS and key != "m"}
        params["m"] = f"{total:g}"
        for key in DIFFUSIONS:
            params[key] = si(sums[key] / total, "p" if key in ("ad", "as") else "u")
        merged.append({"name": fingers[0]["name"], "nodes": list(nodes), "model": model,
                       "params": params, "fingers": len(fingers)})
    return merged


def device_line(device):
    params = device["params"]
    first = [key for key in ("w", "l", "m", *DIFFUSIONS) if key in params]
    rest = [key for key in params if key not in first]
    text = " ".join(f"{key}={params[key]}" for key in first + rest)
    return f"{device['name']} {' '.join(device['nodes'])} {device['model']} {text}"


# Check against the schematic

def subcircuit_lines(path, cell):
    """Numbered lines inside one subcircuit, with their tokens, comments left out."""
    inside = False
    for number, line in read_lines(path):
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif word == ".ends":
            inside = False
        elif inside:
            yield number, line, tokens


def schematic_counts(path, cell):
    """Kit instances of each model in the schematic's subcircuit."""
    counts = {}
    for number, line, tokens in subcircuit_lines(path, cell):
        if tokens[0].lower().startswith("x"):
            _, _, model, _ = instance(tokens, f"{path}:{number}")
            counts[model] = counts.get(model, 0) + 1
    if not counts:
        raise MergeError(f"{path}: no device of subcircuit {cell}")
    return counts


def check_counts(merged, schematic):
    counts = {}
    for device in merged:
        counts[device["model"]] = counts.get(device["model"], 0) + 1
    wrong = [f"{model}: {counts.get(model, 0)} merged, {schematic.get(model, 0)} in the "
             "schematic" for model in sorted(set(counts) | set(schematic))
             if counts.get(model, 0) != schematic.get(model, 0)]
    if wrong:
        raise MergeError("the merged netlist does not hold the schematic's devices ("
                         + "; ".join(wrong) + "): fingers of one device differ in nodes or "
                         "size, or the layout has devices that the schematic lacks")


# Output

def write(path, header, merged, elements, source):
    lines = [f"* {header[1]}, extracted by Magic, parallel fingers merged",
             f"* Generated by layout/merge_fingers.py from {source}",
             " ".join(header), *map(device_line, merged), *elements, f".ends {header[1]}", ""]
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(lines))
    partial.replace(target)


def main(argv):
    if len(argv) != 5:
        raise MergeError("usage: merge_fingers.py CELL EXTRACTED SCHEMATIC MERGED")
    cell, extracted, schematic, output = argv[1:]

    # Read the extraction and the schematic
    header, devices, elements = read_netlist(extracted, cell)
    expected = schematic_counts(schematic, cell)
    log(f"{extracted}: {len(devices)} devices, {len(elements)} parasitic elements")

    # Merge fingers and check the count
    merged = merge(devices)
    check_counts(merged, expected)
    fingers = sum(device.get("fingers", 1) for device in merged)
    log(f"{len(merged)} instances from {fingers} devices, as the schematic has them")

    # Write the merged netlist
    write(output, header, merged, elements, extracted)
    log(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as error:
        print(f"merge: error: {error}", file=sys.stderr)
        sys.exit(1)
