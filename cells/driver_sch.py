# Driver schematic writer
import os
import sys

MARKER = 'T {written by cells/driver_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}'

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "driver.sch")

# (name, kind, W, nf, drain, gate, source, body, note)
# kind: n and p regular Vt at L 0.15, nl and pl low Vt at the shortest length that drives from a 0.95 V rail,
# plm, plk low Vt at longer lengths for low leakage, nd and pd regular Vt at L 1 for weak devices
GROUPS = [
    ("input stage, the comparator's load", [
        ("MP1", "pl", 3, 1, "inb", "IN", "in_vdd", "VDD", "low Vt, inb rises early on the turn-off edge"),
        ("MP1H", "pl", 12, 2, "in_vdd", "range_n", "VDD", "VDD", "header, cuts MP1's leakage in the slow range"),
        ("MP1S", "plm", 0.5, 1, "inb", "IN", "VDD", "VDD", "L 0.5, lifts inb alone in the slow range"),
        ("MN1", "nl", 0.5, 1, "inb", "IN", "VSS", "VSS", "low Vt, inb falls early on the turn-on edge"),
    ]),
    ("wake buffer", [
        ("MP2", "plk", 2, 1, "sleep", "WAKE", "VDD", "VDD", "low Vt, holds the pass gates at start-up"),
        ("MN2", "n", 0.5, 1, "sleep", "WAKE", "VSS", "VSS", "static, small input"),
        ("MP3", "pl", 2, 1, "awake", "sleep", "VDD", "VDD", "low Vt, enables the output stages within 1 ns at 0.96 V"),
        ("MN3", "nl", 2, 1, "awake", "sleep", "VSS", "VSS", "holds awake low at a 0.5 V rail"),
        ("MP32", "plk", 1, 1, "sleep_s1", "awake", "VDD", "VDD", "S enable chain, as deep as IN to open_s and one more"),
        ("MN32", "nl", 0.5, 1, "sleep_s1", "awake", "VSS", "VSS", "small input"),
        ("MP33", "plk", 0.5, 1, "awake_s1", "sleep_s1", "VDD", "VDD", "L 0.7, rises slower than MP6 in the IN path"),
        ("MN33", "nl", 1, 1, "awake_s1", "sleep_s1", "VSS", "VSS", "holds awake_s1 low at a 0.5 V rail"),
        ("MP34", "plk", 1, 1, "sleep_s", "awake_s1", "VDD", "VDD", "static"),
        ("MN34", "nl", 0.5, 1, "sleep_s", "awake_s1", "VSS", "VSS", "small input"),
        ("MP35", "plk", 0.5, 1, "awake_s", "sleep_s", "VDD", "VDD", "L 0.7, open_s has followed IN by the time MPS may lift GS"),
        ("MN35", "nl", 1, 1, "awake_s", "sleep_s", "VSS", "VSS", "holds awake_s low at a 0.5 V rail"),
    ]),
    ("release delay, the start-up devices let go after the output stages are live", [
        ("MP30", "plk", 1, 1, "release_n", "awake", "VDD", "VDD", "holds release_n high at a 0.5 V rail"),
        ("MN30", "nd", 0.42, 1, "release_n", "awake", "VSS", "VSS", "L 1, slow fall into MC30"),
        ("MC30", "nd", 12, 2, "VSS", "release_n", "VSS", "VSS", "gate capacitor, release 13 ns after WAKE at ss_cold and 0.965 V"),
        ("MP31", "pl", 2, 1, "release", "release_n", "VDD", "VDD", "drives the gates of MPH1 and MPH3"),
        ("MN31", "nl", 1, 1, "release", "release_n", "VSS", "VSS", "holds release low at a 0.5 V rail"),
    ]),
    ("range decode, fast high and hold_n low when awake", [
        ("MP4", "p", 0.5, 1, "fast_n", "RANGE", "VDD", "VDD", "static"),
        ("MP5", "p", 0.5, 1, "fast_n", "awake", "VDD", "VDD", "static"),
        ("MN4", "n", 1, 1, "fast_n", "RANGE", "fast_mid", "VSS", "static"),
        ("MN5", "n", 1, 1, "fast_mid", "awake", "VSS", "VSS", "static"),
        ("MP16", "plm", 2, 1, "fast", "fast_n", "VDD", "VDD", "low Vt, the F stage is live soon after WAKE"),
        ("MN16", "nl", 2, 1, "fast", "fast_n", "VSS", "VSS", "holds fast low against coupling at start-up"),
        ("MP18", "p", 0.5, 1, "range_n", "RANGE", "VDD", "VDD", "static"),
        ("MN18", "n", 0.5, 1, "range_n", "RANGE", "VSS", "VSS", "static"),
        ("MP19", "p", 0.5, 1, "hold_n", "range_n", "VDD", "VDD", "static"),
        ("MP20", "p", 0.5, 1, "hold_n", "awake", "VDD", "VDD", "static"),
        ("MN19", "n", 1, 1, "hold_n", "range_n", "hold_mid", "VSS", "static"),
        ("MN20", "n", 1, 1, "hold_mid", "awake", "VSS", "VSS", "static"),
    ]),
    ("shared buffer", [
        ("MP6", "plm", 4, 1, "in_buf", "inb", "VDD", "VDD", "turn-on edge, L 0.5 for slow-range leakage"),
        ("MN6", "nl", 6, 1, "in_buf", "inb", "VSS", "VSS", "turn-off edge, low Vt trips early"),
    ]),
    ("F path, open_f high to turn the F segment off", [
        ("MP7", "pl", 14, 1, "open_f", "in_buf", "VDD", "VDD", "turn-off edge"),
        ("MP8", "p", 0.5, 1, "open_f", "fast", "VDD", "VDD", "static"),
        ("MP8A", "p", 0.5, 1, "open_f", "armed", "VDD", "VDD", "static"),
        ("MN7", "nl", 4, 1, "open_f", "in_buf", "open_f_mid", "VSS", "series stack, turn-on edge"),
        ("MN8", "nl", 8, 1, "open_f_mid", "fast", "open_f_low", "VSS", "series stack, turn-on edge"),
        ("MN8A", "nl", 16, 1, "open_f_low", "armed", "VSS", "VSS", "static, wide to hide the stack"),
    ]),
    ("F arming, the F segment joins only a closing that starts in the fast range", [
        ("MPA1", "plm", 1, 1, "armed_n", "hold_n", "VDD", "VDD", "disarms F in the slow range, wins over MNA5"),
        ("MNA1", "n", 1, 1, "armed_n", "hold_n", "arm_mid", "VSS", "no arming in the slow range"),
        ("MNA2", "nl", 0.42, 1, "arm_mid", "inb", "VSS", "VSS", "arms F while IN is low, small load on inb"),
        ("MNA3", "n", 0.5, 1, "arm_mid", "sleep", "VSS", "VSS", "arms F while asleep, so WAKE hands over as before"),
        ("MPA2", "p", 0.5, 1, "armed", "armed_n", "VDD", "VDD", "regular Vt, off in the slow range"),
        ("MNA4", "nl", 1, 1, "armed", "armed_n", "VSS", "VSS", "static"),
        ("MPA3", "pd", 0.42, 1, "armed_n", "armed", "VDD", "VDD", "L 1, keeper"),
        ("MNA5", "nd", 0.42, 1, "armed_n", "armed", "VSS", "VSS", "L 1, keeper"),
    ]),
    ("F pre-drivers, gate_pf high and gate_nf low outside the fast range", [
        ("MP9", "pl", 18, 1, "gate_pf", "open_f", "VDD", "VDD", "releases MPF on the turn-on edge"),
        ("MP10", "plk", 4, 1, "gate_pf", "fast", "VDD", "VDD", "holds MPF off against GF coupling at start-up"),
        ("MN9", "nl", 20, 1, "gate_pf", "open_f", "gate_pf_mid", "VSS", "turn-off edge"),
        ("MN10", "nl", 32, 1, "gate_pf_mid", "fast", "VSS", "VSS", "static, wide to hide the stack"),
        ("MP11", "plm", 3, 1, "gate_nf_mid", "fast_n", "VDD", "VDD", "series pair, L 0.5, off in the slow range"),
        ("MP21", "pl", 3, 1, "gate_nf", "open_f", "gate_nf_mid", "VDD", "series pair, weak on purpose"),
        ("MN11", "nl", 6, 1, "gate_nf", "open_f", "VSS", "VSS", "MNF off before MPF turns on"),
        ("MN21", "n", 0.5, 1, "gate_nf", "fast_n", "VSS", "VSS", "holds MNF off outside the fast range"),
    ]),
    ("F output stage into about 1.5 pF", [
        ("MPF", "pl", 110, 11, "GF", "gate_pf", "VDD", "VDD", "low Vt, GF rise from a 0.95 V rail"),
        ("MNF", "nl", 24, 4, "GF", "gate_nf", "VSS", "VSS", "turn-on edge, small gate load"),
        ("MPK", "plm", 4, 1, "GF", "hold_n", "VDD", "VDD", "lifts GF within 30 ns once the slow range is set"),
    ]),
    ("S pre-drivers", [
        ("MP17", "plm", 3, 1, "open_s", "in_buf", "VDD", "VDD", "turn-off edge, L 0.5 for slow-range leakage"),
        ("MN17", "nl", 1, 1, "open_s", "in_buf", "VSS", "VSS", "turn-on edge"),
        ("MP12", "plm", 2, 1, "gate_ps", "open_s", "VDD", "VDD", "L 0.5, leaks less in the slow range"),
        ("MP13", "p", 0.5, 1, "gate_ps", "awake_s", "VDD", "VDD", "holds MPS off until awake_s, GS is held at VDD anyway"),
        ("MN12", "nl", 2, 1, "gate_ps", "open_s", "gate_ps_mid", "VSS", "series pair, turn-off edge"),
        ("MN13", "nl", 2, 1, "gate_ps_mid", "awake_s", "VSS", "VSS", "series pair, static once awake"),
        ("MP14", "plm", 1.5, 1, "gate_ns_mid", "sleep", "VDD", "VDD", "series pair, weak, L 0.5 for leakage"),
        ("MP15", "plm", 1.5, 1, "gate_ns", "open_s", "gate_ns_mid", "VDD", "series pair, weak, L 0.5 for leakage"),
        ("MN14", "nl", 1, 1, "gate_ns", "open_s", "VSS", "VSS", "MNS off before MPS turns on"),
        ("MN15", "n", 0.5, 1, "gate_ns", "sleep", "VSS", "VSS", "holds MNS off asleep"),
    ]),
    ("S output stage into about 40 fF", [
        ("MPS", "plm", 5, 1, "GS", "gate_ps", "VDD", "VDD", "low Vt, L 0.5 for slow-range leakage"),
        ("MNS", "nl", 2, 1, "GS", "gate_ns", "VSS", "VSS", "turn-on edge"),
    ]),
    ("start-up hold, each gate at VDD while its own terminal is low", [
        ("MPH1", "plm", 12, 2, "hold_f_mid", "release", "VDD", "VDD", "off once released, L 0.5 for leakage"),
        ("MPH2", "pl", 12, 2, "GF", "TERM", "hold_f_mid", "VDD", "opens F at a 0.7 V rail within 10 ns"),
        ("MPH3", "plm", 1.5, 1, "hold_s_mid", "release", "VDD", "VDD", "off once released"),
        ("MPH4", "pl", 1.5, 1, "GS", "TERM", "hold_s_mid", "VDD", "the S gate is 25 times smaller"),
    ]),
    ("start-up pull-down to OPP, driven from the own coil terminal", [
        ("MPB", "p", 1, 1, "boost", "bgate", "TERM", "VDD", "lifts boost to TERM until released"),
        ("MNB", "n", 1, 1, "boost", "release", "VSS", "VSS", "holds boost low once released"),
        ("MNBF", "n", 8, 2, "GF", "boost", "OPP", "VSS", "closes F while the own terminal is high"),
        ("MNBS", "nd", 0.42, 1, "GS", "boost", "OPP", "VSS", "L 1, the S gate is 40 times smaller and MPS must win"),
    ]),
    ("boost gate, at TERM once released so that MPB stays off on any rail", [
        ("MPG1", "pd", 0.42, 1, "bgate", "bgate_n", "TERM", "TERM", "L 1, follows TERM once released, loses to MNG1"),
        ("MNG1", "nl", 1, 1, "bgate", "release_n", "VSS", "VSS", "low Vt, holds bgate low on a 0.5 V rail"),
        ("MPG2", "p", 0.5, 1, "bgate_n", "release", "TERM", "TERM", "keeps MPG1 off until released"),
        ("MNG2", "n", 2, 1, "bgate_n", "release", "VSS", "VSS", "wins over MPG2 with TERM above the rail"),
    ]),
]

MODELS = {"n": ("nfet_01v8", "0.15"), "p": ("pfet_01v8", "0.15"),
          "nl": ("nfet_01v8_lvt", "0.15"), "pl": ("pfet_01v8_lvt", "0.35"),
          "plk": ("pfet_01v8_lvt", "0.7"), "plm": ("pfet_01v8_lvt", "0.5"),
          "nd": ("nfet_01v8", "1"), "pd": ("pfet_01v8", "1")}

# net, femtofarads of estimated route
WIRES = [
    ("inb", 2), ("in_vdd", 1), ("open_s", 1), ("sleep", 3), ("awake", 3), ("sleep_s1", 1), ("awake_s1", 1), ("sleep_s", 1), ("awake_s", 1), ("in_buf", 1), ("open_f", 2), ("fast", 1),
    ("gate_pf", 4), ("gate_nf", 2), ("hold_n", 1), ("gate_ps", 1), ("gate_ns", 1), ("boost", 2),
    ("release_n", 1), ("release", 3), ("bgate", 1), ("bgate_n", 1), ("hold_f_mid", 2), ("hold_s_mid", 1),
    ("armed_n", 1), ("armed", 2), ("GF", 20), ("GS", 10),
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
