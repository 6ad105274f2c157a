# Driver schematic writer
import os
import sys

MARKER = 'T {written by cells/driver_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}'

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "driver.sch")

# (name, kind, W, nf, drain, gate, source, body, note)
# kind: n = nfet_01v8, p = pfet_01v8
GROUPS = [
    ("input stage, fixed by the comparator load", [
        ("MP1", "p", 1, 1, "inb", "IN", "VDD", "VDD", "load the comparator sees"),
        ("MN1", "n", 0.5, 1, "inb", "IN", "VSS", "VSS", "load the comparator sees"),
    ]),
    ("wake buffer", [
        ("MP2", "pl", 2, 1, "sleep", "WAKE", "VDD", "VDD", "low Vt, holds the pass gates at start-up"),
        ("MN2", "n", 0.5, 1, "sleep", "WAKE", "VSS", "VSS", "static, small input"),
        ("MP3", "p", 2, 1, "awake", "sleep", "VDD", "VDD", "static, gating and pass pfets"),
        ("MN3", "n", 1, 1, "awake", "sleep", "VSS", "VSS", "static, gating and pass pfets"),
    ]),
    ("range decode, fast_n low in the fast range", [
        ("MP4", "p", 0.5, 1, "fast_n", "RANGE", "VDD", "VDD", "static"),
        ("MP5", "p", 0.5, 1, "fast_n", "awake", "VDD", "VDD", "static"),
        ("MN4", "n", 1, 1, "fast_n", "RANGE", "fast_mid", "VSS", "static"),
        ("MN5", "n", 1, 1, "fast_mid", "awake", "VSS", "VSS", "static"),
        ("MP16", "p", 1, 1, "fast", "fast_n", "VDD", "VDD", "static"),
        ("MN16", "n", 0.5, 1, "fast", "fast_n", "VSS", "VSS", "static"),
    ]),
    ("F path: open_f high to turn the F segment off", [
        ("MP6", "p", 2, 1, "in_buf", "inb", "VDD", "VDD", "turn-on edge"),
        ("MN6", "n", 2, 1, "in_buf", "inb", "VSS", "VSS", "turn-off edge, keeps inb load low"),
        ("MP7", "p", 12, 1, "open_f", "in_buf", "VDD", "VDD", "turn-off edge, drives 35 um of gates"),
        ("MP8", "p", 0.5, 1, "open_f", "fast", "VDD", "VDD", "static"),
        ("MN7", "n", 5, 1, "open_f", "in_buf", "open_f_mid", "VSS", "series pair, turn-on edge"),
        ("MN8", "n", 6, 1, "open_f_mid", "fast", "VSS", "VSS", "series pair, turn-on edge"),
    ]),
    ("F pre-drivers, split gates for tri-state and skew", [
        ("MP9", "p", 14, 1, "gate_pf", "open_f", "VDD", "VDD", "fast release of MPF on turn-on"),
        ("MP10", "p", 0.5, 1, "gate_pf", "awake", "VDD", "VDD", "holds MPF off asleep"),
        ("MN9", "n", 14, 1, "gate_pf", "open_f", "gate_pf_mid", "VSS", "turn-off edge, MPF is 7 times wider"),
        ("MN10", "n", 20, 1, "gate_pf_mid", "awake", "VSS", "VSS", "static, wide to hide the stack"),
        ("MP11", "p", 2.5, 1, "gate_nf", "open_f", "VDD", "VDD", "weak, MNF turns on after MPF is off"),
        ("MN11", "n", 5, 1, "gate_nf", "open_f", "VSS", "VSS", "strong, MNF off before MPF turns on"),
    ]),
    ("F output stage into about 1 pF", [
        ("MPF", "p", 100, 10, "GF", "gate_pf", "VDD", "VDD", "GF rise about 0.1 ns at tt, FO about 5"),
        ("MNF", "n", 20, 4, "GF", "gate_nf", "VSS", "VSS", "turn-on edge may be slower"),
    ]),
    ("S pre-drivers", [
        ("MP17", "p", 2, 1, "open_s", "in_buf", "VDD", "VDD", "S branch taken off inb to unload it"),
        ("MN17", "n", 1, 1, "open_s", "in_buf", "VSS", "VSS", "S branch taken off inb to unload it"),
        ("MP12", "p", 1.5, 1, "gate_ps", "open_s", "VDD", "VDD", "fast release of MPS"),
        ("MP13", "p", 0.5, 1, "gate_ps", "awake", "VDD", "VDD", "holds MPS off asleep"),
        ("MN12", "n", 1.5, 1, "gate_ps", "open_s", "gate_ps_mid", "VSS", "series pair, turn-off edge"),
        ("MN13", "n", 2, 1, "gate_ps_mid", "awake", "VSS", "VSS", "static, wider to hide the stack"),
        ("MP14", "p", 1.5, 1, "gate_ns_mid", "sleep", "VDD", "VDD", "series pair, weak on purpose"),
        ("MP15", "p", 1.5, 1, "gate_ns", "open_s", "gate_ns_mid", "VDD", "series pair, weak on purpose"),
        ("MN14", "n", 1, 1, "gate_ns", "open_s", "VSS", "VSS", "MNS off before MPS turns on"),
        ("MN15", "n", 0.5, 1, "gate_ns", "sleep", "VSS", "VSS", "holds MNS off asleep"),
    ]),
    ("S output stage into about 40 fF", [
        ("MPS", "p", 6, 2, "GS", "gate_ps", "VDD", "VDD", "FO about 4 into the S gate"),
        ("MNS", "n", 2, 1, "GS", "gate_ns", "VSS", "VSS", "turn-on edge may be slower"),
    ]),
    ("pass switches to OPP while asleep", [
        ("MNPF", "nl", 16, 4, "GF", "sleep", "OPP", "VSS", "low Vt, L 0.35 passes more and leaks less"),
        ("MPPF", "pl", 64, 8, "GF", "awake", "OPP", "VDD", "passes a high OPP, L 0.7 for low leakage"),
        ("MNPS", "nl", 1, 1, "GS", "sleep", "OPP", "VSS", "low Vt, the S gate is 25 times smaller"),
        ("MPPS", "pl", 3, 1, "GS", "awake", "OPP", "VDD", "low Vt, the S gate is 25 times smaller"),
    ]),
    ("start-up pull-down to OPP, driven from the own coil terminal", [
        ("MPB", "p", 1, 1, "boost", "WAKE", "TERM", "VDD", "lifts boost to TERM while WAKE is low"),
        ("MNB", "n", 1, 1, "boost", "WAKE", "VSS", "VSS", "holds boost low once awake"),
        ("MNBF", "n", 4, 1, "GF", "boost", "OPP", "VSS", "closes F on a rail too low for the pass gates"),
        ("MNBS", "n", 1, 1, "GS", "boost", "OPP", "VSS", "the same for S"),
    ]),
]

MODELS = {"n": ("nfet_01v8", "0.15"), "p": ("pfet_01v8", "0.15"),
          "nl": ("nfet_01v8_lvt", "0.35"), "pl": ("pfet_01v8_lvt", "0.7")}

# net, femtofarads of estimated route
WIRES = [
    ("inb", 2), ("open_s", 1), ("sleep", 3), ("awake", 3), ("in_buf", 1), ("open_f", 2), ("fast", 1),
    ("gate_pf", 4), ("gate_nf", 2), ("gate_ps", 1), ("gate_ns", 1), ("boost", 2),
    ("GF", 20), ("GS", 10),
]

PORTS = [
    ("ipin", "IN"), ("ipin", "WAKE"), ("ipin", "RANGE"), ("ipin", "OPP"), ("ipin", "TERM"),
    ("opin", "GF"), ("opin", "GS"), ("iopin", "VDD"), ("iopin", "VSS"),
]


def fmt(value):
    return ("%g" % value)


def main():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = [0]

    def lab(x, y, net, right):
        label[0] += 1
        flip = 1 if right else 0
        lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, label[0], net))

    lines.append("T {high-side gate driver} 0 -120 0 0 0.5 0.5 {}")
    for index, (kind, net) in enumerate(PORTS):
        lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, index * 40, index + 1, net))

    y0 = 0
    for title, devices in GROUPS:
        lines.append("T {%s} 0 %d 0 0 0.3 0.3 {}" % (title, y0 - 20))
        for column, (name, kind, width, fingers, drain, gate, source, body, note) in enumerate(devices):
            x = column * 500
            y = y0 + 80
            model, length = MODELS[kind]
            lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 model=%s spiceprefix=X}"
                         % (model, x, y, name, fmt(width), length, fingers, model))
            lab(x - 20, y, gate, False)
            if kind.startswith("n"):
                lab(x + 20, y - 30, drain, True)
                lab(x + 20, y + 30, source, True)
            else:
                lab(x + 20, y - 30, source, True)
                lab(x + 20, y + 30, drain, True)
            lab(x + 20, y, body, True)
            lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 150, y - 10))
        y0 += 240

    lines.append("T {estimated route loads, 0.1 fF per um} 0 %d 0 0 0.3 0.3 {}" % (y0 - 20))
    for column, (net, femto) in enumerate(WIRES):
        x = column * 200
        y = y0 + 80
        lines.append("C {capa.sym} %d %d 0 0 {name=C%d m=1 value=%df lvs_ignore=open}" % (x, y, column + 1, femto))
        lab(x, y - 30, net, False)
        lab(x, y + 30, "VSS", False)

    with open(OUT, "w") as handle:
        handle.write("\n".join(lines[:6] + [MARKER] + lines[6:]) + "\n")


main()
