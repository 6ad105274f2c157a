# Comparator schematic writer
import os
import sys

MARKER = 'T {written by cells/comparator_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}'

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "comparator.sch")

# name, kind, W, L, copies, D, G, S, B, note
DEV = [
    # range decode
    ("MRI1P", "pl", 0.42, 0.35, 1, "RL", "RANGE", "VDD", "VDD", "low Vt, static"),
    ("MRI1N", "n", 0.42, 0.15, 1, "RL", "RANGE", "VSS", "VSS", "minimum, static"),
    ("MRI2P", "p", 0.42, 0.35, 1, "RH", "RL", "VDD", "VDD", "regular Vt, off in the slow range, low leakage at ff_hot"),
    ("MRI2N", "n", 0.42, 0.15, 1, "RH", "RL", "VSS", "VSS", "minimum, static"),
    # bias present detector
    ("MOKP", "p", 2, 0.15, 1, "NOKB", "VDD", "VDD", "VDD", "off, leaks far more than MOKN"),
    ("MOKN", "n", 1, 1, 1, "NOKB", "NB", "VSS", "VSS", "NB unit, long for low leakage"),
    # slow reference
    ("MR1", "n", 1, 1, 1, "BP", "NB", "RS", "VSS", "two NB units in series, 0.12 uA"),
    ("MR2", "n", 1, 1, 1, "RS", "NB", "VSS", "VSS", "lower half of the series pair"),
    ("MP0", "pl", 1, 1, 1, "DR0", "BP", "VDD", "VDD", "PMOS unit, 1 um2 for matching, L 1 for low leakage at ff_hot"),
    ("MP0C", "pl", 2, 0.35, 1, "BP", "VCP", "DR0", "VDD", "copies the VSD of the folding sources"),
    # fast reference and local multiplier
    ("MRF", "n", 1, 1, 4, "RFD", "NB", "VSS", "VSS", "4 NB units, 1 uA"),
    ("MSF", "nl", 1, 0.15, 1, "BPF", "RH", "RFD", "VSS", "drain switch, on in the fast range"),
    ("MPF0A", "pl", 1, 1, 2, "FM", "BPF", "VDD", "VDD", "MPF0, upper pair: 2 x 2 units at 1 uA, W/L of one unit, 4 times its area, half the spread of BPF"),
    ("MPF0B", "pl", 1, 1, 2, "DRF", "BPF", "FM", "VDD", "MPF0, lower pair in series with the upper; a unit copy carries about 17% more"),
    ("MPFC", "pl", 2, 0.35, 1, "BPF", "VCP", "DRF", "VDD", "copies the VSD of the folding sources"),
    ("MPFOFF", "pl", 0.42, 0.35, 1, "BPF", "RH", "VDD", "VDD", "holds BPF at VDD in the slow range"),
    ("MPFN", "pl", 1, 1, 4, "DRN", "BPF", "VDD", "VDD", "4 units, 4 uA into the tail diode, a quarter of the mismatch of one unit"),
    ("MPFNC", "pl", 2, 0.35, 4, "VBNF", "VCP", "DRN", "VDD", "4 units like MPFN, so that MPFN has the VSD of MPF0"),
    ("MNF0", "nl", 1, 1, 4, "VBNF", "VBNF", "VSS", "VSS", "tail diode, 4 units at 1 uA, so the tail stays below MP1F and MP2F together in mismatch"),
    ("MNFOFF", "n", 0.42, 0.15, 1, "VBNF", "RL", "VSS", "VSS", "holds VBNF at VSS in the slow range"),
    # tail
    ("MTS", "n", 1, 1, 2, "TAIL", "NB", "VSS", "VSS", "2 NB units, 0.5 uA in both ranges"),
    ("MTF", "nl", 1, 1, 38, "TAIL", "VBNF", "VSS", "VSS", "38 units at 1 uA, IC of M2 above 7, low Vt for headroom at 0.95 V"),
    # input pair
    ("M1", "n", 0.93, 0.5, 3, "D1", "INP", "TAIL", "VSS", "3 fingers of the common-centroid pair, IC under 0.1 in the slow range"),
    ("M2", "n", 0.93, 0.5, 4, "D2", "INN", "TAIL", "VSS", "4 fingers, W ratio 4/3 sets the deliberate offset"),
    # folding node clamp
    ("MCL", "nl", 1, 0.15, 1, "D1", "RH", "D2", "VSS", "fast range only, holds the idle side's folding node near the tail, off near balance"),
    # folding current sources
    ("MP1C", "pl", 1, 1, 4, "D1", "BP", "VDD", "VDD", "4 units, 0.5 uA, 0.25 uA folded in the slow range"),
    ("MP2C", "pl", 1, 1, 4, "D2", "BP", "VDD", "VDD", "matches MP1C"),
    ("MP1F", "pl", 1, 1, 32, "D1", "BPF", "VDD", "VDD", "32 units, 11 more than MP2F, early turn-off at ss and -40 C"),
    ("MP2F", "pl", 1, 1, 21, "D2", "BPF", "VDD", "VDD", "21 units, near M2 with both inputs at VDD"),
    # folding boost while the switch conducts
    ("MP1E", "pl", 1, 1, 20, "E1", "BPF", "VDD", "VDD", "20 units more into D1 while OUT is high, so M1 never empties the fold"),
    ("MP2E", "pl", 1, 1, 20, "E2", "BPF", "VDD", "VDD", "matches MP1E, so the boost cancels at X and moves no threshold"),
    ("MSE1", "pl", 2, 0.35, 1, "B1", "Z", "E1", "VDD", "closed while Z is low, no added delay"),
    ("MSE2", "pl", 2, 0.35, 1, "B2", "Z", "E2", "VDD", "matches MSE1"),
    ("MSR1", "pl", 2, 0.35, 1, "D1", "RL", "B1", "VDD", "fast range only, keeps E1 off the slow folding node"),
    ("MSR2", "pl", 2, 0.35, 1, "D2", "RL", "B2", "VDD", "matches MSR1"),
    # cascodes and their bias
    ("MC1", "pl", 2, 0.35, 1, "C1", "VCP", "D1", "VDD", "low Vt, W 2 keeps its VSG below MCB"),
    ("MC2", "pl", 2, 0.35, 1, "X", "VCP", "D2", "VDD", "matches MC1"),
    ("MCB", "pl", 0.42, 2, 1, "VCP", "VCP", "VDD", "VDD", "narrow and long, VSG well above that of MC1"),
    ("MCBN1", "n", 1, 4, 1, "VCP", "NB", "VSS", "VSS", "long, about 0.06 uA"),
    ("MCBN2", "n", 1, 1, 6, "VCD", "NB", "VSS", "VSS", "adds 1.5 uA in the fast range, so that VCP gives the folding sources their saturation"),
    ("MSC", "nl", 0.42, 0.15, 1, "VCP", "RH", "VCD", "VSS", "drain switch, on in the fast range"),
    # mirror load
    ("MN3", "nl", 2, 1, 1, "C1", "C1", "VSS", "VSS", "low Vt, C1 stays below D1 at 0.95 V, L 1 for matching"),
    ("MN4", "nl", 2, 1, 1, "X", "C1", "VSS", "VSS", "matches MN3"),
    # gain to logic
    ("MI2P", "pl", 1.5, 0.35, 1, "Z", "X", "VDD", "VDD", "low Vt, half the former width for a light X"),
    ("MI2N", "n", 0.42, 0.15, 1, "Z", "X", "VSS", "VSS", "minimum, X carries a few fF"),
    ("MNO1", "n", 1.5, 0.15, 1, "OUT", "Z", "VSS", "VSS", "fast turn-off edge into the driver"),
    ("MNO2", "n", 0.42, 0.15, 1, "OUT", "NOKB", "VSS", "VSS", "holds OUT low without bias"),
    ("MPO1", "pl", 2, 0.35, 1, "NO1", "NOKB", "VDD", "VDD", "series pair, low Vt for turn-on at 0.95 V"),
    ("MPO2", "pl", 1, 0.5, 1, "OUT", "Z", "NO1", "VDD", "off while OUT is low, L 0.5 for low leakage, light load on Z"),
]

MODELS = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}

PORTS = [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUT"), ("ipin", "RANGE"),
         ("ipin", "NB"), ("iopin", "VDD"), ("iopin", "VSS")]


def main():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for i, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {i * 40 - 400} 0 0 {{name=p{i + 1} lab={net}}}")
    columns = 6
    for i, (name, kind, w, l, copies, d, g, s, b, note) in enumerate(DEV):
        x = (i % columns) * 400
        y = (i // columns) * 250
        model = MODELS[kind]
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                     f"{{name={name} W={w} L={l} nf=1 mult={copies} model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind.startswith("n") else (s, d)
        for px, py, net, flip in ((-20, 0, g, 0), (20, -30, top, 1), (20, 30, bottom, 1), (20, 0, b, 1)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}")
    open(OUT, "w").write("\n".join(lines[:6] + [MARKER] + lines[6:]) + "\n")


main()
