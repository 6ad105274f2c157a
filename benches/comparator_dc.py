# Comparator operating point

import argparse
import os
import re
import subprocess
import sys

from measure import MeasureError, report

# u0 Cox of the model bins that held M1 and M2 as single 2.7 and 3.6 um devices (0.0277 m^2/Vs, toxe 4.148 nm)
MU_COX = 230e-6

# comparator copies of the deck, by the role of their bias
COPIES = {"weak": "xweak", "slow": "xslow", "fast": "xfast"}

# device parameters read on each finger, by copy and side
PROBES = [
    ("weak", "inp", ("id", "gm")),
    ("slow", "inp", ("id", "vds", "vdsat", "w", "l", "m")),
    ("slow", "inn", ("id", "vds", "vdsat", "w", "l", "m")),
    ("fast", "inp", ("id", "vds", "vdsat")),
    ("fast", "inn", ("id", "vds", "vdsat")),
    ("slow", "tail_slow", ("vds", "vdsat", "m")),
    ("fast", "tail_fast", ("vds", "vdsat", "m")),
]

TOKEN = re.compile(r"""'[^']*'|"[^"]*"|\{[^{}]*\}|=|[^\s='"{}]+""")
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at\s*=\s*\S+)?\s*$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__", re.IGNORECASE)
KIT_TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet", re.IGNORECASE)


class NetlistError(Exception):
    pass


class Element:
    def __init__(self, name, nodes, model, where):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.where = where


class Subcircuit:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.elements = []
        self.where = where


class Transistor:
    def __init__(self, probe, drain, gate, source, where):
        self.probe = probe
        self.drain = drain
        self.gate = gate
        self.source = source
        self.where = where

    def terminals(self):
        return {self.drain, self.source}


class Finger:
    """A transistor of one role, with the sign that turns its listed V_DS into the role's V_DS."""

    def __init__(self, transistor, sign):
        self.transistor = transistor
        self.sign = sign


class Roles:
    def __init__(self, tail, sides):
        self.tail = tail
        self.sides = sides

    def count(self, side):
        return len(self.sides[side])


# read a netlist

def logical_lines(text, where):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation with no line before it")
            start, joined = lines[-1]
            lines[-1] = (start, joined + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def split_tokens(line, where):
    tokens = []
    position = 0
    while position < len(line):
        if line[position].isspace():
            position += 1
            continue
        match = TOKEN.match(line, position)
        if not match:
            raise NetlistError(f"{where}: cannot read '{line[position:position + 20]}'")
        tokens.append(match.group(0))
        position = match.end()
    return tokens


def positional_tokens(tokens, where):
    positional = []
    index = 0
    while index < len(tokens):
        if index + 1 < len(tokens) and tokens[index + 1] == "=":
            if index + 2 >= len(tokens):
                raise NetlistError(f"{where}: parameter {tokens[index]} has no value")
            index += 3
            continue
        if tokens[index] == "=":
            raise NetlistError(f"{where}: '=' with no parameter name")
        if index > len(positional):
            raise NetlistError(f"{where}: '{tokens[index]}' follows the parameters")
        positional.append(tokens[index].lower())
        index += 1
    return positional


def element_from(positional, where):
    name = positional[0]
    kind = name[0]
    if kind == "x":
        if len(positional) < 3:
            raise NetlistError(f"{where}: instance {name} needs nodes and a subcircuit")
        return Element(name, positional[1:-1], positional[-1], where)
    if kind == "m":
        if len(positional) != 6:
            raise NetlistError(f"{where}: transistor {name} needs four nodes and a model")
        return Element(name, positional[1:5], positional[5], where)
    return Element(name, positional[1:], None, where)


def read_netlist(path):
    if not os.path.exists(path):
        raise NetlistError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()

    subcircuits = {}
    current = None
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        positional = positional_tokens(split_tokens(line, where), where)
        if not positional:
            raise NetlistError(f"{where}: cannot read '{line[:40]}'")
        head = positional[0]

        # collect the body of each subcircuit
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(positional) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = Subcircuit(positional[1], positional[2:], where)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif head.startswith(".") or current is None:
            continue
        else:
            current.elements.append(element_from(positional, where))

    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


# find the transistors of a cell, through its own subcircuits

def transistors(subcircuits, cell, path=(), nets=None, depth=0):
    name = cell.lower()
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if depth > 20:
        raise NetlistError(f"subcircuit {cell} instantiates itself")
    subcircuit = subcircuits[name]
    if nets is None:
        nets = {port: port for port in subcircuit.ports}

    def net(node):
        return nets.get(node, ".".join(path + (node,)))

    found = []
    for element in subcircuit.elements:
        kind = element.name[0]
        if kind == "m":
            probe = ".".join(path + (element.name,))
            drain, gate, source, _ = (net(node) for node in element.nodes)
            found.append(Transistor(probe, drain, gate, source, element.where))
        elif kind == "x" and element.model in subcircuits:
            inner = subcircuits[element.model]
            if len(element.nodes) != len(inner.ports):
                raise NetlistError(f"{element.where}: {element.name} has {len(element.nodes)} nodes, "
                                   f"{element.model} has {len(inner.ports)} ports")
            mapping = {port: net(node) for port, node in zip(inner.ports, element.nodes)}
            found += transistors(subcircuits, element.model, path + (element.name,), mapping, depth + 1)
        elif kind == "x" and KIT_TRANSISTOR.match(element.model):
            if len(element.nodes) != 4:
                raise NetlistError(f"{element.where}: transistor {element.name} has {len(element.nodes)} nodes, not 4")
            probe = ".".join(path + (element.name, "m" + element.model))
            drain, gate, source, _ = (net(node) for node in element.nodes)
            found.append(Transistor(probe, drain, gate, source, element.where))
        elif kind == "x" and not KIT_DEVICE.match(element.model):
            raise NetlistError(f"{element.where}: {element.name} calls {element.model}, which is neither "
                               f"a subcircuit of the netlist nor a device of the kit")
    return found


# sort the pair and the tails by their connections

def find_roles(devices, inp="inp", inn="inn", bias="nb"):
    live = [device for device in devices if device.drain != device.source]
    pair = {
        "inp": [device for device in live if device.gate == inp],
        "inn": [device for device in live if device.gate == inn],
    }
    for side, members in pair.items():
        if not members:
            raise NetlistError(f"no transistor has its gate on {side.upper()}")

    # find the net that every pair device shares
    shared = set.intersection(*(device.terminals() for device in pair["inp"] + pair["inn"]))
    if len(shared) != 1:
        found = ", ".join(sorted(shared)) or "none"
        raise NetlistError(f"the pair devices share no single source net (shared: {found})")
    tail = shared.pop()

    # split the tail devices by their gate
    tail_devices = [device for device in live
                    if tail in device.terminals() and device.gate not in (inp, inn)
                    and device.gate not in device.terminals()]
    slow = [device for device in tail_devices if device.gate == bias]
    fast = [device for device in tail_devices if device.gate != bias]
    if not slow:
        raise NetlistError(f"no transistor on the tail net {tail} has its gate on {bias.upper()}")
    if not fast:
        raise NetlistError(f"no transistor on the tail net {tail} is gated by the fast bias")
    gates = sorted({device.gate for device in fast})
    if len(gates) > 1:
        raise NetlistError(f"the fast tail devices sit on more than one gate net: {', '.join(gates)}")

    # orient each finger, source on the tail for the pair, drain on the tail for the tails
    sides = {side: [Finger(device, 1 if device.source == tail else -1) for device in members]
             for side, members in pair.items()}
    sides["tail_slow"] = [Finger(device, 1 if device.drain == tail else -1) for device in slow]
    sides["tail_fast"] = [Finger(device, 1 if device.drain == tail else -1) for device in fast]
    return Roles(tail, sides)


# write the probes into the deck

def measure_name(copy, side, index, parameter):
    return f"{copy}_{side}{index}_{parameter}"


def probe_lines(roles, at):
    lines = ["* read each finger of the pair and the tails"]
    for copy, side, parameters in PROBES:
        for index, finger in enumerate(roles.sides[side]):
            for parameter in parameters:
                vector = f"@m.{COPIES[copy]}.{finger.transistor.probe}[{parameter}]"
                lines.append(f".save {vector}")
                lines.append(f".meas tran {measure_name(copy, side, index, parameter)} find {vector} at = {at}")
    return lines


def stop_time(template):
    for line in template.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".tran":
            if len(fields) < 3:
                raise MeasureError(f"cannot read the stop time of '{line.strip()}'")
            return fields[2]
    raise MeasureError("the deck has no .tran line")


def compose_deck(template, header, netlist, roles):
    lines = template.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError("the deck does not end with .end")
    body = lines[1:-1]
    probes = probe_lines(roles, stop_time(template)) if roles is not None else []
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + probes + [".end"]) + "\n"


# read the simulator's results

def read_measures(text):
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def value(values, name):
    if name not in values:
        raise MeasureError(f"no value for {name}, its measure failed")
    return values[name]


def side_total(values, roles, copy, side, parameter):
    return sum(value(values, measure_name(copy, side, index, parameter)) for index in range(roles.count(side)))


def worst_margin_mv(values, roles, copy, side):
    margins = []
    for index, finger in enumerate(roles.sides[side]):
        vds = finger.sign * value(values, measure_name(copy, side, index, "vds"))
        margins.append(vds - value(values, measure_name(copy, side, index, "vdsat")))
    return 1000 * min(margins)


def side_geometry(values, roles, side):
    width = 0.0
    copies = 0.0
    lengths = set()
    for index in range(roles.count(side)):
        finger_copies = value(values, measure_name("slow", side, index, "m"))
        width += value(values, measure_name("slow", side, index, "w")) * finger_copies
        copies += finger_copies
        lengths.add(value(values, measure_name("slow", side, index, "l")))
    if max(lengths) > 1.001 * min(lengths):
        raise MeasureError(f"the {side.upper()} fingers differ in length, so the side has no single W/L")
    return width, min(lengths), copies


def pair_figures(values, roles):
    utv = value(values, "utv")

    # take the slope factor from the weakly biased copy
    idw = side_total(values, roles, "weak", "inp", "id")
    gmw = side_total(values, roles, "weak", "inp", "gm")
    if gmw <= 0 or idw <= 0:
        raise MeasureError(f"the weakly biased INP side carries no current (id {idw:.3g} A, gm {gmw:.3g} S)")
    slope_factor = idw / (gmw * utv)
    ispec_na = 2 * slope_factor * MU_COX * utv * utv * 1e9

    # compute IC = ID / (Ispec W / L) on each side
    w1, l1, copies1 = side_geometry(values, roles, "inp")
    w2, l2, copies2 = side_geometry(values, roles, "inn")
    id1s = side_total(values, roles, "slow", "inp", "id")
    id2s = side_total(values, roles, "slow", "inn", "id")
    id1f = side_total(values, roles, "fast", "inp", "id")
    id2f = side_total(values, roles, "fast", "inn", "id")
    ispec = ispec_na * 1e-9

    figures = {
        "utv": utv,
        "idw": idw,
        "gmw": gmw,
        "slope_factor": slope_factor,
        "ispec_na": ispec_na,
        "fingers_inp": copies1,
        "fingers_inn": copies2,
        "fingers_tail_slow": side_total(values, roles, "slow", "tail_slow", "m"),
        "fingers_tail_fast": side_total(values, roles, "fast", "tail_fast", "m"),
        "w1": w1,
        "l1": l1,
        "w2": w2,
        "l2": l2,
        "id1s": id1s,
        "id2s": id2s,
        "id1f": id1f,
        "id2f": id2f,
        "ic_inp_slow": id1s / (ispec * w1 / l1),
        "ic_inn_slow": id2s / (ispec * w2 / l2),
        "ic_inp_fast": id1f / (ispec * w1 / l1),
        "ic_inn_fast": id2f / (ispec * w2 / l2),
        "tail_slow_ua": (id1s + id2s) * 1e6,
        "tail_fast_ua": (id1f + id2f) * 1e6,
    }

    # take the worst finger of each side for the saturation margins
    figures["margin_inp_slow_mv"] = worst_margin_mv(values, roles, "slow", "inp")
    figures["margin_inn_slow_mv"] = worst_margin_mv(values, roles, "slow", "inn")
    figures["margin_tail_slow_mv"] = worst_margin_mv(values, roles, "slow", "tail_slow")
    figures["margin_inp_fast_mv"] = worst_margin_mv(values, roles, "fast", "inp")
    figures["margin_inn_fast_mv"] = worst_margin_mv(values, roles, "fast", "inn")
    figures["margin_tail_fast_mv"] = worst_margin_mv(values, roles, "fast", "tail_fast")
    return figures


def nobias_figures(values):
    return {name: value(values, name) for name in ("out_nobias_slow_v", "out_nobias_fast_v")}


# run the bench

def run_ngspice(deck_text, folder):
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)

    # signoff points SPICE_USERINIT_DIR at its init (one thread); a run outside signoff gets its own
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
        environment["SPICE_USERINIT_DIR"] = folder

    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="comparator operating point on the netlist that signoff hands over")
    parser.add_argument("--deck", default="benches/comparator_dc.sp")
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.netlist or not args.header:
        print("comparator_dc: SIGNOFF_NETLIST and SIGNOFF_HEADER are not set", file=sys.stderr)
        return 1

    # find the pair and the tails, and keep going without them so that the no-bias figures still print
    roles = None
    failures = []
    try:
        roles = find_roles(transistors(read_netlist(args.netlist), args.cell))
        counts = ", ".join(f"{roles.count(side)} {side}" for side in roles.sides)
        print(f"comparator_dc: tail net {roles.tail}, transistors found: {counts}")
    except NetlistError as error:
        failures.append(str(error))

    # simulate
    try:
        with open(args.deck) as handle:
            template = handle.read()
        print(f"comparator_dc: running ngspice in {args.dir}")
        values = read_measures(run_ngspice(compose_deck(template, args.header, args.netlist, roles), args.dir))
    except (OSError, MeasureError) as error:
        for failure in failures + [str(error)]:
            print(f"comparator_dc: {failure}", file=sys.stderr)
        return 1

    # print the no-bias figures apart from the pair's
    try:
        for name, number in nobias_figures(values).items():
            report(name, number)
    except MeasureError as error:
        failures.append(str(error))
    if roles is not None:
        try:
            for name, number in pair_figures(values, roles).items():
                report(name, number)
        except MeasureError as error:
            failures.append(str(error))

    for failure in failures:
        print(f"comparator_dc: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
