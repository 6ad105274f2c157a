# Parallel-device merge of an extracted netlist
#
# Magic writes every finger of a drawn device as its own transistor. Fingers with the same model, width,
# length and nets are one device electrically, so this script writes them as one instance with m and mult
# set to their count: m multiplies the device in ngspice, and mult scales the kit's mismatch by the square
# root of the count, as for one device of that total area. Source and drain are swapped into one order
# first, with their junction areas and perimeters, and each merged instance takes the mean of its fingers'
# areas and perimeters, so that m times the mean gives each junction's total. Capacitors and every other
# line pass through unchanged. The output is generated: do not edit it.

import argparse
import re
import sys

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)
SIZE_KEYS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{where}: '{text}' is not a number") from None


def parse_transistor(fields, where):
    # fields: name d g s b model key=value ...
    if len(fields) < 6:
        raise MergeError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"{where}: '{item}' is not key=value")
        key, value = item.split("=", 1)
        params[key.lower()] = parse_number(value, where)
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: transistor {name} has no {key}")
    known = set(SIZE_KEYS) | {"w", "l", "m", "mult", "nf"}
    unknown = sorted(set(params) - known)
    if unknown:
        raise MergeError(f"{where}: transistor {name} has parameters this merge does not handle: {', '.join(unknown)}")
    return name, drain, gate, source, bulk, model, params


def merge_subcircuit(lines, where):
    # group the transistors by model, size and nets, in the order of their first finger
    groups = {}
    order = []
    out = []
    for number, line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) >= 6 and TRANSISTOR.match(fields[5]):
            name, drain, gate, source, bulk, model, params = parse_transistor(fields, f"{where}:{number}")
            count = params.get("m", 1.0)
            if params.get("mult", count) != count:
                raise MergeError(f"{where}:{number}: transistor {name} has m and mult that differ")
            ad, as_, pd, ps = (params.get(key, 0.0) for key in SIZE_KEYS)
            # put source and drain in one order, with their junctions
            if drain > source:
                drain, source = source, drain
                ad, as_, pd, ps = as_, ad, ps, pd
            key = (model.lower(), params["w"], params["l"], params.get("nf", 1.0), drain, gate, source, bulk)
            if key not in groups:
                groups[key] = {"name": name, "model": model, "count": 0.0, "sums": [0.0, 0.0, 0.0, 0.0]}
                order.append(key)
                out.append(("device", key))
            group = groups[key]
            group["count"] += count
            for index, value in enumerate((ad, as_, pd, ps)):
                group["sums"][index] += count * value
        else:
            out.append(("line", line))

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        group = groups[item]
        model, w, l, nf, drain, gate, source, bulk = item
        count = group["count"]
        ad, as_, pd, ps = (value / count for value in group["sums"])
        size = f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={w:g} l={l:g}"
        if nf != 1.0:
            size += f" nf={nf:g}"
        if count != 1.0:
            size += f" m={count:g} mult={count:g}"
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} {size}")
    return text, sum(1 for kind, _ in out if kind == "device")


def merge(text, source_name="netlist"):
    # join continuation lines first
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))

    result = []
    body = None
    before = after = 0
    for number, line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if body is not None:
                raise MergeError(f"{source_name}:{number}: .subckt inside a subcircuit")
            result.append(line)
            body = []
        elif head == ".ends":
            if body is None:
                raise MergeError(f"{source_name}:{number}: .ends with no .subckt")
            merged, devices = merge_subcircuit(body, source_name)
            before += sum(1 for _, item in body if item.split() and item.split()[0][0] in "xX")
            after += devices
            result.extend(merged)
            result.append(line)
            body = None
        elif body is not None:
            body.append((number, line))
        else:
            result.append(line)
    if body is not None:
        raise MergeError(f"{source_name}: the last .subckt has no .ends")
    if before == 0:
        raise MergeError(f"{source_name}: no transistor found")
    return "\n".join(result) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, before, after = merge(text, args.netlist)
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by layout/merge_parallel.py from {args.netlist}: {before} transistors written as "
              f"{after} instances; do not edit\n")
    with open(args.output, "w") as handle:
        handle.write(header + merged)
    print(f"merge_parallel: {args.netlist}: {before} transistors as {after} instances in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
