# Reference schematic writer
import os
import sys

MARKER = 'T {written by cells/reference_sch.py from its device table, edit the table and run it again} 0 -220 0 0 0.25 0.25 {}'

N = "sky130_fd_pr/nfet_01v8.sym"
P = "sky130_fd_pr/pfet_01v8.sym"
PL = "sky130_fd_pr/pfet_01v8_lvt.sym"
NL = "sky130_fd_pr/nfet_01v8_lvt.sym"
out = []
lab = [0]


def label(x, y, net, flip):
    lab[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}")


def text(x, y, s):
    out.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")


def mos(sym, x, y, name, d, g, s, b, w, l, nf=1):
    model = sym.split("/")[1][:-4]
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
               f"model={model} spiceprefix=X}}")
    label(x - 20, y, g, 0)
    top, bot = (d, s) if sym in (N, NL) else (s, d)
    label(x + 20, y - 30, top, 1)
    label(x + 20, y + 30, bot, 1)
    label(x + 20, y, b, 1)


def two(sym, x, y, attrs, a, b, body=None):
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
    label(x, y - 30, a, 0)
    label(x, y + 30, b, 0)
    if body:
        label(x - 20, y, body, 0)


ncap = [0]


def wire(x, y, net, value):
    ncap[0] += 1
    two("capa.sym", x, y, f"name=CW{ncap[0]} m=1 value={value} lvs_ignore=open", net, "VSS")


out += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
text(-600, -620, "Reference")
for i, (kind, net) in enumerate([("ipin", "RANGE"), ("opin", "NB"), ("opin", "WAKE"),
                                 ("iopin", "VDD"), ("iopin", "VSS")]):
    out.append(f"C {{{kind}.sym}} -600 {-520 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")
text(-600, -300, "RANGE unused, both ranges share Iu and the thresholds")

# beta multiplier
text(-100, -620, "Beta multiplier")
text(-100, -580, "low Vt, runs at a 0.8 V rail at ss_cold")
mos(PL, 0, -480, "MP1", "PB", "PB", "VDD", "VDD", 8, 4)
mos(PL, 200, -480, "MP2", "NB", "PB", "VDD", "VDD", 8, 4)
text(-100, -380, "K = 8, L = 2 against DIBL")
mos(N, 0, -280, "M2", "PB", "NB", "NR", "VSS", 16, 2, 8)
text(180, -380, "NB: Iu = 0.25 uA, 3 x 3 units, W/L of one unit, nine times its area")
for col in range(3):
    nets = ["NB", f"U{col}1", f"U{col}2", "VSS"]
    for row in range(3):
        mos(N, 200 + 130 * col, -280 + 100 * row, f"M1_{col}{row}", nets[row], "NB", nets[row + 1], "VSS", 1, 1)
text(-100, -180, "sets Iu: 0.39 Mohm")
two("sky130_fd_pr/res_high_po.sym", 20, -120,
    "name=R1 W=0.35 L=425 model=res_high_po spiceprefix=X mult=1", "NR", "VSS", "VSS")
text(540, -380, "NB bypass, 1 pF")
two("sky130_fd_pr/cap_mim_m3_1.sym", 600, -280,
    "name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X", "NB", "VSS")

# start-up
text(600, -620, "Start-up")
text(600, -580, "ramp couples S up while the loop is off")
two("sky130_fd_pr/cap_mim_m3_1.sym", 660, -480,
    "name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X", "VDD", "S")
text(780, -580, "pulls PB low to start the loop")
mos(N, 800, -480, "MS1", "PB", "S", "VSS", "VSS", 0.5, 4)
text(780, -380, "4 Iu clears S, then MS1 is off")
mos(N, 800, -280, "MS2", "S", "NB", "VSS", "VSS", 4, 1, 4)

# rail detector
text(-100, 0, "Rail detector")
text(-100, 40, "Iu / 2 into the long diode")
mos(PL, 0, 140, "MP3", "A", "PB", "VDD", "VDD", 4, 4)
text(180, 40, "Iu / 8 when WAKE is high")
mos(PL, 200, 140, "MP4", "Y", "PB", "VDD", "VDD", 1, 4)
text(380, 40, "hysteresis: + Iu / 8 while WAKE is low")
mos(P, 400, 140, "MP5", "Y2", "WAKE", "VDD", "VDD", 1, 0.15)
mos(PL, 600, 140, "MP6", "Y", "PB", "Y2", "VDD", 1, 4)
text(-100, 220, "stack of four: VGS sets the trip near 1.0 V")
stack_a = ["A", "A1", "A2", "A3", "VSS"]
stack_b = ["Y", "B1", "B2", "B3", "VSS"]
for i in range(4):
    mos(N, 0, 320 + 100 * i, f"MN{i + 1}", stack_a[i], "A", stack_a[i + 1], "VSS", 0.5, 20)
    mos(N, 200, 320 + 100 * i, f"MN{i + 5}", stack_b[i], "A", stack_b[i + 1], "VSS", 0.5, 20)

# brown-out detector
text(-100, 800, "Brown-out detector, X low below about 0.8 V at ss_cold")
text(-100, 840, "regular Vt, carries Iu / 16 at about 0.75 V at ss_cold")
mos(P, 0, 940, "MP12", "X", "VSS", "VDD", "VDD", 0.42, 0.15)
text(180, 840, "Iu / 16 from NB, holds while the loop starves")
mos(N, 200, 1040, "MN14", "X", "NB", "VSS", "VSS", 0.5, 8)

# output logic
text(800, 0, "WAKE = not (Y or S) and X")
mos(P, 800, 140, "MP7", "N1", "Y", "VDD", "VDD", 1, 0.15)
mos(P, 800, 240, "MP8", "N", "S", "N1", "VDD", 1, 0.15)
mos(N, 800, 360, "MN9", "N", "Y", "VSS", "VSS", 1, 0.15)
mos(N, 1000, 360, "MN10", "N", "S", "VSS", "VSS", 1, 0.15)
text(1180, 40, "skewed to hold WAKE low at a weak rail")
mos(P, 1200, 140, "MP9", "NI", "N", "VDD", "VDD", 2, 0.15)
text(1180, 440, "low Vt, lifts NI on a 0.6 V rail, L 0.5 against leakage")
mos(PL, 1200, 540, "MP11", "NI", "X", "VDD", "VDD", 0.42, 0.5)
mos(N, 1200, 360, "MN11", "NI", "N", "NI1", "VSS", 0.42, 0.15)
mos(N, 1200, 640, "MN13", "NI1", "X", "VSS", "VSS", 1, 0.15)
mos(P, 1400, 140, "MP10", "WAKE", "NI", "VDD", "VDD", 1, 0.15)
text(1380, 440, "low Vt, pulls WAKE down on a 0.6 V rail")
mos(NL, 1400, 360, "MN12", "WAKE", "NI", "VSS", "VSS", 1, 0.15)

# wire loads
text(-100, 1220, "wire loads")
for i, (net, value) in enumerate([("PB", "3f"), ("A", "2f"), ("Y", "2f"), ("S", "1f"),
                                  ("NR", "1f"), ("N", "1f"), ("NI", "1f"), ("X", "1f")]):
    wire(100 * i, 1320, net, value)

open(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "reference.sch"), "w").write("\n".join(out[:6] + [MARKER] + out[6:]) + "\n")
