# Comparator

The comparator is the sensing half of an active diode. It compares a coil terminal (INP) with the
rectified output (INN, which is VOUT and also the supply VDD) and drives OUT high while INP is above
INN, which closes the high-side PMOS switch of the bridge. OUT falls as INP falls back through INN.
The static pin RANGE selects a fast, high-current mode for 6.78 MHz and a slow, low-power mode for
125 kHz. Both modes use the same input pair.

## Ports

| Port | Direction | Function |
|---|---|---|
| INP | input | coil terminal, swings from about -0.1 V to VDD + 0.1 V |
| INN | input | VOUT, at VDD |
| OUT | output | logic level, high closes the PMOS switch |
| RANGE | input | static CMOS level, high selects the fast range |
| NB | input | bias line, gate and drain of the reference's nfet_01v8 W=1 L=1 diode at 0.25 uA |
| VDD | supply | VDDC, tied to VOUT outside the cell |
| VSS | supply | ground |

## Design

The comparator must work from the lowest rail at which the reference raises WAKE (about 1.0 V at
ss_cold) up to 1.66 V, and keep working down to 0.95 V while the rail dips. At ss_cold a pfet_01v8
needs 0.89 V of VSG for 1 uA at W=1 L=0.15 and 1.07 V at L=0.3, so every PMOS that carries bias or
signal current is a pfet_01v8_lvt, and the fast tail mirror is an nfet_01v8_lvt. The input pair, the
NB mirrors and the pull-downs of the logic stay on the standard devices.

### Input stage

Both inputs sit at the rail, so the NMOS pair (M1 on INP, M2 on INN) drives a folded cascode
instead of a diode-connected PMOS load. The pair drains D1 and D2 are held below VDD by PMOS
current sources (MP1C, MP2C, MP1F, MP2F) and low-Vt PMOS cascodes (MC1, MC2) whose gates sit at
VCP. The cascodes fold the difference of the two drain currents into a low-Vt NMOS mirror (MN3,
MN4), and the single-ended output X swings from rail to rail. The pair drains stay in saturation
whatever the decision is, with 150 mV or more of V_DS - V_DSAT at every corner.

The pair is one common-centroid device in the layout. M1 is 3 and M2 is 4 fingers of nfet_01v8
W=0.93 L=0.5, so with both gates at VDD the INN side carries 4/3 of the current of the INP side and
OUT is low. OUT therefore falls slightly before INP reaches INN. In the slow range the pair runs in
weak inversion (IC 0.096 at tt) and the offset follows n UT ln N. In the fast range it runs in strong
inversion (IC of M2 is 7.3 at tt) and the offset follows Vov (1 - 1/sqrt N). MP1F has 32 units
against 21 for MP2F so that the switch opens before the current in it reverses. This asymmetry adds
to the offset in the fast range (a closing trip point of 76.9 mV at tt, 60.9 mV at ss_cold and 92.9 mV
at ff_hot on the extracted layout, section "Mismatch at ss_cold and in the slow range"). It
must stay well below the overdrive at which the switch closes (173 mV in the whole rectifier at
ss_cold_high_coil, and 180 mV at the peak of the testbench's input), and below the overdrive that the
coil gives in the worst mismatch sample, or the switch never closes.

In the fast range the tail carries about twice the current of one folding side, so the idle side's
folding node collapses. With INP low, M2 takes the whole tail, D2 falls towards TAIL and TAIL falls
with it, and at the next crossing both must be charged back before X can move. MCL, a low-Vt NMOS
between D1 and D2 with its gate on RH, holds the lower of the two about one threshold below VDD and
feeds it from the other side, whose current is then idle. Near balance both nodes sit about 0.2 V
below VDD and MCL is off. In the slow range RH is low and MCL is off.

While the switch conducts, INP stays above INN by I R_on of the high side, up to about 130 mV, and M1
takes more current than MP1F and MP1C give D1. Without help D1 then falls to the MCL clamp, 0.78 V below
VDD at ss and -40 C, and the first stage only recovers after INP has fallen through INN, so the deliberate
offset is lost at turn-off. MP1E and MP2E, 20 units each, add the same current to D1 and to D2 through
the switches MSE1 and MSE2, which Z closes while OUT is high, and MSR1 and MSR2, which RL opens in the slow
range. With the boost on, the D1 side carries
more than the whole tail and D1 stays at its cascode level, so X starts to fall as soon as INP falls
through the static trip point. The boost goes through MC1 and the mirror to X on one side and through MC2
to X on the other, so it cancels at X and leaves the trip point where it was. It draws current only while
the switch is closed, about 2 uA of control current at tt, and BPF turns it off in the slow range.

Note that the fingers are copies of one finger-wide device (`mult`), not one device with `nf`. The
kit picks its model bin from the total width, so W=3.6 nf=4 lands in the 3 to 5 um bin and gives
each 0.9 um finger 39% less current than a drawn finger of its own width. Copies of the finger
take the bin of the drawn finger and keep the exact 3:4 ratio. The copies share one mismatch draw,
scaled to the area of the whole side, which is the draw of one common-centroid device.

### Bias

Every bias current is a copy count of one unit device, because the kit's model bins do not keep a
ratio between devices of different widths or finger counts. The NMOS unit is the reference's own
W=1 L=1 device (the reference's NB diode is nine of them) and the PMOS unit is a pfet_01v8_lvt W=1 L=1 (the
fast PMOS reference MPF0 is four of them). NB drives MR1 and MR2 (two units
in series, about 0.12 uA into the slow PMOS reference BP), MTS (the 0.5 uA slow tail, on in both
ranges), MCBN1 (about 0.06 uA into VCP), MOKN, MRF (4 units, 1 uA into the fast PMOS reference
BPF) and MCBN2 (6 units, 1.5 uA more into VCP). MRF and MCBN2 reach their loads through the drain switches
MSF and MSC, which RH closes in the fast range. The fast tail comes from a local multiplier: MPFN
(4 units) copies BPF into the low-Vt diode MNF0 (4 units, 4 uA), and MTF mirrors it with 38 units at 1 uA
each. The tail must stay below the sum of the folding currents (53 units) in every mismatch sample, or
neither cascode drives X once M1 takes the tail (section "Mismatch at ss_cold_high_coil"). MPF0 feeds both
the folding sources and MPFN, so its own error cancels from that ratio, and the ratio's spread comes from
MPFN and MNF0; four units of each halve it. The level of every fast current follows NB and BPF. MPF0 is two
pairs of units in series, the W/L of one unit at four times its area, which halves the spread that BPF adds to
the reference's own; a unit copy of BPF carries about 17% more than the 1 uA in MPF0 (section "Bias spread at
ss_cold").

The PMOS references BP and BPF are cascoded diodes. MP0C and MPFC hold the drains of MP0 and MPF0,
and MPFNC (4 units, one for each unit of MPFN) the drain of MPFN, at the same VCP-derived voltage as the folding sources, so that the units copy their current
without a channel-length-modulation error. VCP is the gate of MCB, a narrow and long low-Vt diode
whose VSG is larger than that of the cascodes, so the folding sources keep some V_SD down to a
0.95 V rail. In the fast range MCBN2 draws 1.5 uA more through MCB, which lowers VCP by about 0.2 V at
ss, -40 C, so that the fast folding sources stay in saturation near the trip point (section "Mismatch at
ss_cold and in the slow range"). In the slow range MCB carries MCBN1's current alone and VCP sits where the
slow comparator is fastest.

The PMOS unit is 1 um2 (W = 1 um, L = 1 um). It matches four times better than the earlier
W = 0.5 um, L = 0.5 um unit, which halves the spread of the slow offset, and an off unit leaks
about a third as much at ff_hot. In the slow range the 53 fast folding units are off, and their
leakage at ff_hot would otherwise add to the 0.5 uA slow folding currents. The slow folding sources MP1C
and MP2C keep four units each: larger or longer ones matched better but upset the wake-up after a brown-out
with RANGE held low (section "Mismatch at ss_cold and in the slow range").

### Range decode

Two minimum inverters turn RANGE into RL (high in the slow range) and RH (high in the fast range).
In the slow range MSF and MSC are open, MPFOFF pulls BPF to VDD and MNFOFF pulls VBNF to VSS, so
all fast currents are off and the fast folding sources are cut. The pull-up of RH (MRI2P) is a
regular-Vt device, because it is off for the whole slow range and a low-Vt one leaks 0.3 uA at ff_hot.

### Output

X drives an inverter (MI2P, MI2N) to Z, and a NOR gate (MNO1, MNO2, MPO1, MPO2) makes OUT from Z
and NOKB. The pull-ups MI2P, MPO1 and MPO2 are low-Vt devices, because a pfet_01v8 W=1 L=0.15
gives only 1.4 uA at |VGS| = 0.95 V at ss_cold. MPO2 is off whenever OUT is low, which is most of
the slow range, so it is drawn at L = 0.5 um, where it leaks about 80 nA at ff_hot instead of
0.6 uA. NOKB is the bias-present detector. MOKP is an off PMOS that leaks far more than the long
MOKN, so NOKB is high when NB carries no current and OUT is then held low. With NB at 0.25 uA, MOKN
pulls NOKB to within a few millivolts of VSS.

On a low rail the inverter trips late. At 1.28 V and ss, -40 C, MI2P and MI2N are both near their
thresholds when X is at mid-rail, and Z only rises once X has fallen to about 0.45 V. This sets the
fast turn-off at ss_cold (section the comparator's own row at ss_cold below).

## Device sizes

| Device | Type | W (um) | L (um) | Copies | Reason |
|---|---|---|---|---|---|
| M1 | nfet | 0.93 | 0.5 | 3 | INP side, 3 fingers of the pair, IC under 0.1 in the slow range |
| M2 | nfet | 0.93 | 0.5 | 4 | INN side, 4 fingers, width ratio 4/3 |
| MTS | nfet | 1 | 1 | 2 | slow tail, 0.5 uA from NB |
| MTF | nfet lvt | 1 | 1 | 38 | fast tail, 38 units at 1 uA, IC of M2 above 7, headroom at 0.95 V |
| MNF0 | nfet lvt | 1 | 1 | 4 | diode for MTF at 1 uA a unit, 4 units for half the spread of the tail |
| MR1, MR2 | nfet | 1 | 1 | 1 each | series pair, about 0.12 uA into BP |
| MOKN | nfet | 1 | 1 | 1 | NB unit |
| MRF | nfet | 1 | 1 | 4 | 1 uA fast reference |
| MCBN1 | nfet | 1 | 4 | 1 | about 0.06 uA into VCP |
| MCBN2 | nfet | 1 | 1 | 6 | 1.5 uA more into VCP in the fast range, the fast folding sources in saturation |
| MSF, MSC | nfet lvt | 1, 0.42 | 0.15 | 1 | drain switches, closed in the fast range |
| MP0 | pfet lvt | 1 | 1 | 1 | PMOS unit, slow reference, 1 um2 for matching and low leakage |
| MPF0 | pfet lvt | 1 | 1 | 2 x 2 | fast reference diode at 1 uA, two pairs in series, the W/L of one unit at four times its area |
| MPFN | pfet lvt | 1 | 1 | 4 | tail feed, 4 uA into MNF0, 4 units for half the spread of the tail |
| MP1C, MP2C | pfet lvt | 1 | 1 | 4 | 0.5 uA each, 0.25 uA folded in the slow range |
| MP1F | pfet lvt | 1 | 1 | 32 | 11 more than MP2F, early turn-off at ss and -40 C |
| MP2F | pfet lvt | 1 | 1 | 21 | near M2 with both inputs at VDD |
| MP1E, MP2E | pfet lvt | 1 | 1 | 20 each | folding boost while OUT is high, equal on both sides so that no threshold moves |
| MSE1, MSE2 | pfet lvt | 2 | 0.35 | 1 | boost switches, closed while Z is low |
| MSR1, MSR2 | pfet lvt | 2 | 0.35 | 1 | series switches on RL, keep E1 and E2 off D1 and D2 in the slow range |
| MC1, MC2 | pfet lvt | 2 | 0.35 | 1 | cascodes, VSG below that of MCB |
| MP0C, MPFC | pfet lvt | 2 | 0.35 | 1 | copy the V_SD of the folding sources |
| MPFNC | pfet lvt | 2 | 0.35 | 4 | gives MPFN the V_SD of MPF0, 4 units like MPFN |
| MCB | pfet lvt | 0.42 | 2 | 1 | VCP diode, VSG well above that of MC1 |
| MPFOFF | pfet lvt | 0.42 | 0.35 | 1 | holds BPF at VDD in the slow range |
| MN3, MN4 | nfet lvt | 2 | 1 | 1 | mirror load, C1 stays below D1 at 0.95 V, L 1 for matching |
| MI2P, MI2N | pfet lvt, nfet | 1.5, 0.42 | 0.35, 0.15 | 1 | turn-off edge of Z, a light gate on X |
| MCL | nfet lvt | 1 | 0.15 | 1 | folding-node clamp, fast range only |
| MNO1 | nfet | 1.5 | 0.15 | 1 | turn-off edge of OUT into the driver |
| MNO2 | nfet | 0.42 | 0.15 | 1 | holds OUT low without bias |
| MPO1 | pfet lvt | 2 | 0.35 | 1 | series pull-up, turn-on edge |
| MPO2 | pfet lvt | 1 | 0.5 | 1 | series pull-up, off while OUT is low, L 0.5 against leakage |
| MOKP | pfet | 2 | 0.15 | 1 | off, leaks more than MOKN |
| MRI1P | pfet lvt | 0.42 | 0.35 | 1 | static range inverter, on in the slow range |
| MRI2P | pfet | 0.42 | 0.35 | 1 | static range inverter, off in the slow range, regular Vt against leakage |
| MRI1N, MRI2N | nfet | 0.42 | 0.15 | 1 | static range inverters |

The comparator is drawn, so its schematic carries no estimated wire loads, and the simulations use its
extracted layout.

## Testbenches

You run both benches from the repository root with the project configuration. It simulates the
comparator's extracted layout (capacitance only) and the schematics of the driver and the reference.
Add `--schematic` to
simulate the comparator's schematic instead, and give `--at vdd=0.95,1.05` to check the lowest
rails of the start-up.

```
python3 cells/comparator_sch.py
make build/sch/comparator.spice build/lvs/comparator.spice
signoff sim signoff/violin_bridge.toml comparator_delay comparator_dc --corner ss_cold --at vdd=0.95,1.05 --out RUN_FOLDER -j 2
```

`benches/comparator_delay.sp` drives two comparators, one with RANGE high and one with RANGE low (each
through 1 kohm). INP is driven through the coil's 10 ohm source resistance and INN is tied to VDD
through 10 ohm. Both comparators take NB from one reference, as the two comparators of the whole
rectifier do, and a copy of its NB diode reads the unit current. Each OUT drives a driver (awake,
ports IN WAKE RANGE OPP TERM GF GS VDD VSS), and each driver drives the gates of the bridge's F and S
segments. The deck runs the same circuit three times, and `alterparam` holds the inputs that a run
does not use at 0 V.

| Run | Input | Step limit |
|---|---|---|
| Fast | INP of the fast comparator as the terminal of a conducting switch, two cycles at 6.78 MHz, the second measured | 0.05 ns |
| Slow | INP of the slow comparator a sine from -0.1 V to VDD + 0.1 V with 0.3 V/us where it crosses VDD, one period measured from the trough at 0.75 of a period | 2 ns |
| Trip points | both INP ramped from below INN to above it in 6 us and back in 6 us, the slow one 1 us later | 10 ns |

The fast input is the difference that comparator 1 sees in the whole rectifier at ss_cold_high_coil.
INP rises from 0 V at 30 mV/ns to 180 mV above INN, which is the overdrive at the closing, drops to
130 mV in 0.5 ns as the switch would close (I R_on of the high side at the 23 mA peak), falls at
16 mV/ns through INN to 50 mV below it and returns to 0 V at 60 mV/ns. The same wave is applied at
every corner. The slow input is the low end of the slow range's slope, the worst case for the
comparator's own delay.

`benches/measure.py comparator_delay` reads the three runs and prints the figures below. It stops with
an error, so that the run gives no figure, when INP does not rise and then fall through INN exactly once
in the measured cycle, when OUT or the gate does not switch exactly once each way in it, when the gate
closes only after INP has fallen back through INN, or when OUT does not start low, rise on the way up
and fall on the way down of its ramp.

| Figure | Meaning |
|---|---|
| net_on_gate_fast_ns, net_on_gate_slow_ns | INP rising through INN to GF or GS falling through VDD/2, the closing |
| net_off_gate_fast_ns, net_off_gate_slow_ns | INP falling through INN to GF or GS rising through VDD/2, the opening (rows `net_turn_off_fast` and `net_turn_off_slow`) |
| net_on_fast_ns, net_on_slow_ns | INP rising through INN to OUT rising through VDD/2 |
| net_off_fast_ns, net_off_slow_ns | INP falling through INN to OUT falling through VDD/2 |
| vos_close_fast_mv, vos_close_slow_mv | INP above INN at the first rise of OUT while INP ramps up with OUT low (closing trip point) |
| vos_open_fast_mv, vos_open_slow_mv | INP above INN at the first fall of OUT while INP ramps down with OUT high (opening trip point) |
| i_fast_ua, i_slow_ua | supply current of one comparator, averaged over one period |
| iu_ua | unit current of the reference, read on a copy of the NB diode |

A negative net_off means that the switch opens before the current in it reverses. The ramps rise at
58 mV/us (fast) and 25 mV/us (slow). With ramps half as steep and without the 1 us lag, the trip points
at ss_cold_high_coil moved by 0.5 mV in the fast range (48.4 and 46.1 mV to 48.0 and 46.5 mV) and by
about 2 mV in the slow range (22.7 and 12.1 mV to 20.5 and 13.6 mV). These runs were made with ngspice on
copies of the run folder of `signoff sim signoff/comparator.toml comparator_delay --corner
ss_cold_high_coil --samples 0`, with the ramps changed. Near its trip points OUT of the slow comparator
toggles several times on the ramp (up to 16 edges), so the first edge of each direction is taken.

`comparator_dc` holds both inputs at VDD and reads the operating point at the end of a 20 us
transient. It is a command testbench. `benches/comparator_dc.py` reads the comparator's netlist that
signoff hands over (the schematic or the extraction), finds the devices by their connections, adds a
probe for each of them to the circuit in `benches/comparator_dc.sp`, runs ngspice on one thread and
prints the figures. The extraction splits every copy into a device of its own with a new name
(X0, X1 and so on) and lists drain and source in either order, so no device can be probed by its
schematic name.

| Role | Found as |
|---|---|
| INP side (M1) | every transistor with its gate on INP |
| INN side (M2) | every transistor with its gate on INN |
| Tail net | the one drain or source net that every INP and INN device shares |
| Slow tail (MTS) | every transistor on the tail net with its gate on NB |
| Fast tail (MTF) | every other transistor on the tail net, which must all share one gate net |

Devices with drain and source on one net (the dummies) and devices whose gate is tied to their own
drain or source are skipped. The script stops with an error when a role has no device, when the
pair shares no single source net, when the fast tail devices sit on more than one gate net, or when
the netlist cannot be read (a transistor line without four nodes, a call of an unknown subcircuit,
a subcircuit without `.ends`). Any failed measure or ngspice error fails the run as well. The two
no-bias figures come from the OUT nodes alone, so they are still printed when the pair cannot be
found, but the run fails all the same.

IC is computed as I_D / (I_spec W/L) with I_spec = 2 n mu Cox UT^2 per square. I_D is the sum over
the fingers of one side, and W is the sum of finger width times copy count, so the schematic's
single device with m = 3 and the extraction's three fingers give the same figure. The slope factor
n is I_D / (gm UT) of the INP side on a third copy biased deep in weak inversion (NB at 0.3 V, about
0.2 nA), with I_D and gm summed over its fingers. mu Cox is u0 Cox of the model bins that held M1 and
M2 as single devices of 2.7 and 3.6 um (u0 = 0.0277 m^2/Vs, toxe 4.148 nm, 230 uA/V^2). It was not
derived again for the bin of the 0.93 um finger. Evaluated from the bin parameters at the drawn
sizes, u0 of that bin is about 3% below that of the 2.7 um device's bin, so the printed IC may read
about 3% low. Each margin is V_DS - V_DSAT of the worst finger of its side or tail (MTS in the slow
range, MTF in the fast range), with V_DS taken from drain to source as the role defines them.
out_nobias_slow_v and out_nobias_fast_v are the highest OUT over the last 10 us of two copies whose
NB is held at 0 V.

The bench also prints the copy count that it found on each side and tail (fingers_inp, fingers_inn,
fingers_tail_slow, fingers_tail_fast), the summed currents (id1s, id2s, id1f, id2f) and the side
geometry (w1, l1, w2, l2). A side whose fingers differ in length has no single W/L and fails. The
device-finding and the figures are tested by `tests/test_comparator_dc.py` on small netlists in
`tests/cases/` in both forms. A run takes about 2 s on the schematic and 10 to 16 s on the
extraction.

## Results

All figures come from the schematic netlist with estimated wire loads. The comparator rows are from
the runs `signoff sim signoff/violin_bridge.toml comparator_delay comparator_dc --corner
tt,ss_cold,ff_hot` (each corner at its own vdd) and the same benches at ss_cold with `--at
vdd=0.95,1.05`, all with the driver as it is in this branch. These runs used the earlier
version of `comparator_delay`, whose INP was a sine rising 100 mV above INN (20 mV/ns where it crossed
VDD in the fast range), whose NB came from an ideal 0.25 uA source, and which printed t_off, t_on and one
trip point for each range (vos_fast_mv, vos_slow_mv).

| Figure | Target | tt | ss_cold | ff_hot | ss_cold 1.05 V | ss_cold 0.95 V |
|---|---|---|---|---|---|---|
| t_off_fast_ns | 1.5 | 1.47 | 1.83 | 1.78 | 2.36 | 3.05 |
| net_off_fast_ns |  | -2.10 | -1.10 | -2.05 | -0.479 | 0.250 |
| net_off_gate_fast_ns | 2.5 | -1.74 | -0.603 | -1.78 | 0.315 | 1.37 |
| t_off_slow_ns | 60 | 65.9 | 61.9 | 59.8 | 73.9 | 85.9 |
| net_off_slow_ns |  | -9.65 | 3.91 | -59.4 | 17.3 | 25.9 |
| net_off_gate_slow_ns | 80 | -9.22 | 4.73 | -59.2 | 18.7 | 27.8 |
| t_on_fast_ns |  | 9.89 | 8.03 | 12.1 | 8.89 | 11.4 |
| t_on_slow_ns |  | 168 | 135 | 225 | 133 | 142 |
| vos_fast_mv |  | 71.2 | 58.5 | 76.6 | 56.9 | 56.1 |
| vos_slow_mv |  | 22.7 | 17.4 | 35.8 | 17.0 | 18.0 |
| i_fast_ua | 50 at tt | 48.7 | 44.2 | 50.3 | 39.1 | 35.4 |
| i_slow_ua | 1.5 at tt | 1.35 | 1.19 | 2.66 | 1.14 | 1.11 |
| ic_inp_slow | 0.1 at tt | 0.096 | 0.149 | 0.070 | 0.141 | 0.136 |
| ic_inn_slow |  | 0.096 | 0.148 | 0.070 | 0.139 | 0.135 |
| ic_inp_fast |  | 7.57 | 10.5 | 5.46 | 9.02 | 8.04 |
| ic_inn_fast | 7 at tt | 7.32 | 10.3 | 5.11 | 8.85 | 7.90 |
| tail_slow_ua |  | 0.516 | 0.487 | 0.539 | 0.464 | 0.454 |
| tail_fast_ua | 40 | 40.0 | 34.1 | 40.6 | 29.6 | 26.7 |
| margin_inp_slow_mv | 50 | 354 | 432 | 311 | 413 | 407 |
| margin_inn_slow_mv | 50 | 326 | 400 | 283 | 375 | 365 |
| margin_tail_slow_mv | 50 | 693 | 493 | 921 | 299 | 216 |
| margin_inp_fast_mv | 50 | 581 | 654 | 515 | 634 | 631 |
| margin_inn_fast_mv | 50 | 348 | 494 | 156 | 499 | 509 |
| margin_tail_fast_mv | 50 | 459 | 301 | 662 | 118 | 42.5 |
| out_nobias_slow_v | 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| out_nobias_fast_v | 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

The comparator meets the current budgets, the inversion targets and the saturation margins at tt,
and OUT rests low without bias at every corner. The inversion coefficients at tt (0.096 and 7.3)
sit within 4% of their targets, and the bench's mu Cox may read them about 3% low (see the
testbench). At a 0.95 V rail at ss_cold the fast tail keeps 26.7 uA, and the comparator and driver
open the switch 1.37 ns after INP crosses INN. The tail's saturation margin there is 42.5 mV, below
the 50 mV that the corners require at their own vdd.

The turn-off delay counted from the trip point is 1.47 ns at tt and 1.8 ns at ss_cold and ff_hot.
Because the deliberate offset is 59 to 77 mV, OUT falls 1.1 to 2.1 ns before INP crosses INN at
every corner's own vdd. The same offset delays the turn-on, which takes 8 to 12 ns.

In the slow range at ff_hot the comparator draws 2.66 uA (4.15 uA before the leakage was cut, the
budget is set at tt), and the slow offset is 36 mV.

The rows that check the comparator in the whole control and the whole rectifier give these figures.

| Figure | Limit | Value | Run |
|---|---|---|---|
| net_off_at_wake_ns, worst cycle | 2.5 ns | 1.56 ns at ss_cold, -0.20 ns at tt, -2.46 ns at ff_hot | `control_wake --corner tt,ss_cold,ff_hot --samples 0` |
| net_off_at_wake_ns, worst of ten mismatch samples | 2.5 ns | 2.85 ns at ss_cold (missed, 11 of 110 openings over 2.5 ns) | `control_wake --corner ss_cold` |
| closings_at_wake | 1 | 1 at every corner and in every sample | both runs above |
| pce_pct, 125 kHz, ff_hot with a 1.5 V coil | 80% | 83.6% (ictl_ua 7.62 uA) | `pce_slow --corner ff_hot --at vcoil=1.5 --samples 0` |
| pce_pct, 6.78 MHz | 70% | 82.2% at tt, 79.8% at ff_hot | `pce_fast --corner tt,ff_hot --samples 0` |
| ictl_ua, 6.78 MHz | 200 uA at tt | 120 uA at tt | same run |
| t90_us | 10 us | 3.60 us at ss_cold, WAKE on a passive plateau of 1.13 V | `startup --corner ss_cold --samples 0` |

Each command is `signoff sim signoff/violin_bridge.toml` with the bench and options given. The
mismatch run of `control_wake` was made with the rail ramp ending at 1.05 V and 23 us. The ramp
now runs on at the same slope to 1.07 V so that the cycles after WAKE fit in the run at ff_hot, and
the run at ss_cold without mismatch gives the same 1.56 ns with either ramp. The ramp has since
started at 0.90 V in place of 0.85 V, which moves each opening by at most 0.012 ns on the extracted
comparator at tt and ss_cold (Run time, control_wake).

The mismatch row `net_turn_off_at_wake_mismatch` is still missed. Nine of the ten samples open the
switch within 2.19 ns. The tenth has a unit current 27% below nominal when WAKE rises (0.129 uA)
and opens it 2.85 ns after ACP falls through the rail. The row needs either a better matched unit
current in the reference or a faster comparator on a 1.0 V rail, and is left open.

## Design notes

- The earlier `comparator_delay` gave 1.42 ns for net_off_gate_fast_ns at ss_cold_high_coil (`signoff sim
  signoff/comparator.toml comparator_delay --corner ss_cold_high_coil --samples 0` before the testbench
  changed), while the whole rectifier opened the switch 2.72 ns after the crossing there with -7.4 mA
  through it. Two parts of that testbench hid the difference. Its sine rose only 100 mV above INN and never
  held the comparator at the 130 mV to 180 mV that a conducting switch gives, and its ideal 0.25 uA bias
  was above the reference's 0.229 uA at -40 C. The input of the conducting switch with the ideal bias gave
  1.69 ns, and the reference's bias added 1.1 ns, which brought the testbench to 2.79 ns (ngspice on copies
  of the run folder, then the testbench as it is now).
- On that input the opening trip point is 46 mV above INN at ss_cold_high_coil, so a comparator that
  followed its input would open the switch about 2.9 ns before INP falls through INN. The comparator
  instead saturates while its switch conducts and opens it 2.79 ns after, so `net_turn_off_fast` is missed
  at ss_cold (3.37 ns) and ss_cold_high_coil (2.79 ns). The fix is in the comparator, which must recover
  from conduction fast enough that its opening trip point acts. The row was met by the repair in the
  section "Mismatch at ss_cold and in the slow range".
- The deliberate offset at the wake threshold had a spread larger than its margin. In `control_wake`
  at ss_cold over ten mismatch samples (`signoff sim signoff/violin_bridge.toml control_wake --corner
  ss_cold`, row `net_turn_off_at_wake_mismatch`), the switch of the earlier design opened up to 3.10 ns
  after ACP fell through the rail, and 44 of 110 openings were later than 2.5 ns, against 2.33 ns
  without mismatch. A DC trip-point deck outside the configuration, with 20 mismatch copies of the
  comparator at a 0.96 V rail at ss_cold, gave a fast-range sigma of 12.2 mV. With the mismatch of
  the low-Vt NMOS alone it was 10.1 mV, with the regular NMOS alone (the pair) 3.1 mV, and with the
  low-Vt PMOS alone 4.2 mV. The mirror MN3 and MN4 dominates because the folding sources sit at the
  edge of triode (V_SD of 0.10 to 0.13 V against a V_DSAT of 0.14 V at 0.96 V and at 1.28 V, since
  VCP follows the rail). Only about 37% of a change in pair current then reaches X, and the mirror's
  error is referred to the input about 2.7 times larger. A larger pair alone would have bought little.
- Attempts on that spread, each in the same DC deck and in `control_wake` at ss_cold without
  mismatch: MN3 and MN4 at W = 4 um, L = 1 um cut the sigma to 7.9 mV (7.1 mV with MCB at L = 2 um),
  but the larger X made the switch open 0.36 ns later on a rail at the wake threshold, which costs
  more than the sigma saves, so the mirror stays at W = 2 um, L = 0.5 um (10.6 mV). A wake threshold
  of 1.04 V alone left the sigma at 11.7 mV, although every 10 mV of rail makes the opening about
  0.15 ns earlier. With the larger mirror, 34 units on MP1F gave 1.34 ns without mismatch and
  2.61 ns in the worst of ten samples (9 of 110 openings over 2.5 ns), but in the DC deck the fast
  offset rose to 92 mV at tt and 110 mV at ff_hot (83 mV and 99 mV with 32 units). With 36 units OUT
  never rose at tt and ff_hot in `comparator_delay`, because the offset (99 mV at tt) reached the
  100 mV by which INP rises above INN. MP1F therefore stayed at 30 units then. It had 28 units
  after the mismatch samples of the drawn comparator (section folding-node clamp, gain node and offset
  below), and has 32 since the mismatch repair (section "Mismatch at ss_cold and in the slow range").
- The remaining spread at the wake threshold is not only the comparator's. In the samples of
  `control_wake` at ss_cold, the unit current when WAKE rises spreads from 0.129 to 0.200 uA around
  0.177 uA, and the sample with the lowest unit current opened latest. The reference's unit diode
  and mirror set most of that spread.
- The pair drawn as W = 2.7 um nf = 3 and W = 3.6 um nf = 4 reversed the offsets: 32 mV in the fast
  range and -21 mV in the slow range at a 1.0 V rail at ss_cold, against 50 mV and 15 mV with single
  fingers. The kit selects the model bin from the total width, so the 4-finger device fell in the
  3 to 5 um bin and each of its fingers carried 39% less current than a 0.9 um device at the same
  bias (tt, VGS 0.45 V). The pair is now 3 and 4 copies of one finger.
- In the slow range at ff_hot the comparator drew 4.15 uA against 1.38 uA at tt. An operating point
  at ff_hot with both inputs at the rail showed where the excess went: MPO2 (off while OUT is low)
  leaked 0.61 uA, the range inverter's pull-up MRI2P 0.32 uA, and the 51 off fast folding units
  0.52 uA. The 38 off tail units leaked less than 1 nA, so the tail needs no series switch. MPO2 is
  now W = 1 um, L = 0.5 um (82 nA), MRI2P is a regular-Vt device (under 1 nA), and the folding units
  are W = 1 um, L = 1 um (174 nA for all 51). The comparator now draws 2.66 uA at ff_hot in the slow
  range (run `comparator_delay` at ff_hot), and the slow offset there fell from 49 mV to 36 mV.
- Folding units of W = 1 um, L = 1 um made the switch open about 0.2 ns later at the wake threshold
  than the W = 0.5 um, L = 0.5 um units, and an MPO2 of W = 3 um, L = 0.5 um another 0.15 ns, by the
  load on D1, D2 and Z. A wider MI2P (W = 3 um), a minimum MI2N and a wider MNO1 (W = 1.5 um) won
  back about 0.1 ns.
- With the pair as fingers and 36 tail units, the inversion coefficients at tt were 0.0995 (slow,
  limit 0.1) and 7.20 (fast, limit 7), because equal fingers share the slow tail equally. The fast
  tail is now 38 units and the fingers 0.93 um wide, which gives 0.096 and 7.3 and a fast current of
  48.7 uA at tt.
- On a rail at the wake threshold at ss_cold (control_wake), the comparator let OUT fall 1.65 ns and
  the driver GF rise 1.16 ns after ACP fell through the rail, 2.81 ns against the 2.5 ns target.
  Five fast reference units in place of four (25% more fast current) gained only 0.07 ns. Two more
  units on MP1F (28) gave 2.56 ns and four more (30) gave 2.33 ns, by a larger deliberate offset.
  With 30 units the offset at tt was 77 mV and the switch opened 2.36 ns before INP crossed INN
  (4.14 ns at ff_hot), which cost about 0.7 percentage points of PCE at tt (run `pce_fast` at tt and
  ff_hot).

- Mirror ratios set by different widths or finger counts did not hold, because each width falls in
  its own model bin (a 0.5 um PMOS diode and a 22 um source gave 11 times instead of 44 times, and an
  nfet W=4 nf=4 L=1 landed in a bin that stops ngspice on a negative Dsub). Every mirror is now a copy
  count of one unit device.
- Short PMOS mirrors whose diode saw a different V_SD than the copy were off by 20 % to 300 % (the
  fast tail reached 137 uA at ff_hot). The PMOS references are now cascoded diodes and the fast tail
  comes from a local NMOS multiplier fed through a cascoded copy.
- A bias-present detector with a stack of long PMOS pull-ups was as strong as the NB unit, so NOKB
  sat at 0.69 V at tt and high at ff_hot. It is now a leakage ratio between an off PMOS and a long NMOS.
- D2 collapses while INP is low, because all of the tail current then flows in M2. With 150 tail
  units at 0.25 uA the tail node recovered slowly and M1 briefly exceeded its source, so D1 dipped
  just before the crossing. Dense tail units (41 at 1 uA) and 32 units on MP1F brought the fast
  turn-off delay from 2.0 ns to 1.6 ns at tt.
- A skewed second inverter with a long NMOS, and longer cascodes and mirror load for more gain, both
  added capacitance on X or C1 and made turn-off slower (up to 3.3 ns), so they were dropped. Narrowing
  MC1, MC2, MN3 and MN4 to minimum gave the last step to 1.43 ns.
- A `.dc` sweep for the trip point cannot feed a `.meas tran` expression in the same deck, so the
  trip point comes from ramped copies of the comparator instead.
- The first version did not work below a rail of about 1.1 V at ss_cold. At 0.95 V the measure of
  GF found no edge, and at 1.05 V the fast supply current fell from 41 uA to 6.2 uA, with 9.5 ns from
  INP crossing INN to GF rising. The bias stack had no headroom: the NMOS pass gate that carried NB
  to the fast mirrors needs VDD - V(NB) above its threshold (NB sits at 0.66 V at ss_cold), the
  cascoded pfet_01v8 references need 0.9 to 1.1 V of VSG at 1 uA, and VCP fell to VSS, which left
  the folding sources in triode. The fast mirrors now take NB directly and are switched in their
  drains (MSF, MSC), every PMOS in the bias, folding and pull-up paths is a pfet_01v8_lvt, the fast
  tail mirror is an nfet_01v8_lvt, and the cascode bias MCB is a narrow, long low-Vt diode. At 0.95 V
  the fast tail keeps 78 % of its current at 1.28 V.
- Low-Vt folding units of L = 0.35 um leaked about 60 nA each at ff_hot. The 47 fast units, which
  are off in the slow range, then carried 2.9 uA into D1 and D2 against 0.5 uA of slow folding
  current, and OUT never rose in the slow range. The PMOS unit was then made W = 0.5 um, L = 0.5 um
  (8 nA), and is now W = 1 um, L = 1 um.

## Turn-off after conduction

The drawn core of the earlier layout met every locked row at tt, ss_cold and ff_hot, but at ss, -40 C with a
1.95 V coil (now the corner ss_cold_high_coil) its reverse charge at 6.78 MHz was 10.3%. Saved inner nodes
of `pce_fast` there showed the cause. While the switch conducted, M1 took more current than the D1 side's
28 folding units could give, so D1 fell to the MCL clamp 0.78 V below VDD and X sat at the rail. D1
recovered only as INP fell back, D1 and D2 crossed at 7 mV of input instead of near the 51 mV static trip
point, and the gate opened 2.7 ns after ACP fell through VOUT. The offset thus worked at turn-on and was
lost at turn-off.

Each attempt below was made on the whole rectifier in a copy of the run folder of `signoff sim
signoff/violin_bridge.toml pce_fast --corner CORNER --samples 0`, with the devices added to the extracted
comparator's subcircuit in its `cells.spice` and the deck run with `ngspice -b run.sp`, as the debug runs
of a block inside the circuit are made. The opening is the time from the terminal's fall through VOUT to
the gate's rise through half the rail, averaged over the ten measured cycles of both switches.

| Attempt | Corner | PCE (%) | VCR | Reverse charge (%) | Opening (ns) | Kept |
|---|---|---|---|---|---|---|
| Drawn core, as in CI | ss_cold_high_coil | 83.64 | 0.906 | 10.32 | 2.72 | |
| Drawn core | tt | 82.41 | 0.901 | 2.47 | 1.27 | |
| Drawn core | ss_cold | 81.45 | 0.881 | 9.34 | 3.08 | |
| Drawn core | ff_hot | 81.16 | 0.907 | 0.60 | 0.09 | |
| 1. Boost of 20 units on each side, switched by Z | ss_cold_high_coil | 84.61 | 0.911 | 1.12 | 0.31 | yes |
| 1 | tt | 82.46 | 0.902 | 0.63 | -0.32 | |
| 1 | ss_cold | 81.91 | 0.883 | 5.61 | 2.31 | |
| 1 | ff_hot | 80.75 | 0.906 | 0.59 | -2.13 | |
| 2. Boost, and a PMOS from X to VSS with its gate on VCP (pfet_01v8 W 2 L 0.15) | ss_cold | 81.64 | 0.881 | 6.62 | 2.53 | no |
| 3. Boost, and the same clamp on a pfet_01v8_lvt W 2 L 0.35 | ss_cold | 81.60 | 0.880 | 6.18 | 2.43 | no |
| 4. Boost, and MI2N at L 0.3 for a higher trip of the X inverter | ss_cold | 81.74 | 0.882 | 6.47 | 2.50 | no |
| 4 | tt | 82.38 | 0.901 | 0.63 | -0.07 | |
| 5. Boost, and two more units on MP1F | ss_cold | 81.81 | 0.882 | 5.00 | 2.16 | no |

Attempt 1 on the earlier extraction (MP1E, MP2E and the switches added to the netlist) brought the
reverse charge at ss_cold_high_coil from 10.3% to 1.1%, and X then started to fall while INP was still
above the static trip point. At ss_cold the switch still opens about 2.3 ns late. There the rail is only
about 1.32 V, X sits near the rail and must slew about 0.7 V down to the 0.6 V trip of the MI2P and MI2N
inverter, and the first stage's differential current grows only with INP's distance below the trip point,
so the slew takes about 3 ns. Attempts 2 to 5 ran on the drawn boost (the extraction of the layout below). The
clamp on VCP (2, 3) limits X near VCP plus a PMOS threshold, which is at or above a 1.32 V rail at ss and
-40 C, so it does not act where it is needed. A higher inverter trip (4) moved the opening by less than
0.1 ns. Two more units on MP1F (5) raise the static trip point and open the switch earlier, but they move
the closing trip point by the same amount, and 30 units once left a switch without a closing in a mismatch
sample at tt (section folding-node clamp, gain node and offset), so MP1F stayed at 28 units until the mismatch
repair of the section "Mismatch at ss_cold and in the slow range", whose smaller spread of the closing trip
point lets it take 32.

The boost is drawn in `layout/comparator.tcl` (two rows of ten units, the two switches on Z and the two series
switches on RL described under the slow range below), DRC and LVS clean in `signoff run
signoff/comparator.toml --only drc,lvs`. The run `signoff sim signoff/violin_bridge.toml BENCH --samples 0` of
every bench of the configuration on its extraction, with the driver and the reference from their schematics,
gave:

| Corner | PCE (%) | VCR | Reverse charge (%) | Control current (uA) | Opening, latest (ns) | Before the boost: PCE, VCR, reverse charge |
|---|---|---|---|---|---|---|
| tt | 82.29 | 0.899 | 0.62 | 127.7 | 0.21 | 82.41, 0.901, 2.47 |
| ss_cold | 81.30 | 0.878 | 7.42 | 92.7 | 2.69 | 81.45, 0.881, 9.34 |
| ff_hot | 80.72 | 0.905 | 0.56 | 178.1 | -1.50 | 81.16, 0.907, 0.60 |
| ss_cold_high_coil | 84.34 | 0.908 | 2.08 | 124.2 | 1.08 | 83.64, 0.906, 10.32 |

The figures before the boost are the drawn-core rows of the table above. The largest reverse charge is now at
ss_cold, 0.42 points over the project's 7% margin row and well under the specification's 10%. PCE at ff_hot
is 0.44 points lower, because the switch opens 1.5 ns before the terminal's crossing there and the
conduction is shorter. The static trip points that `comparator_delay` prints in the same run are 61.8 mV with
the switch open and 59.1 mV with it closed at tt, 46.5 and 42.1 mV at ss_cold, 76.7 and 74.3 mV at ff_hot, and
50.7 and 48.4 mV at ss_cold_high_coil, so the boost moves the threshold by 2 to 4 mV. In the slow range the
same run gave 1.03% of reverse charge at tt (0.88% before the boost) and a slow opening 77.0 ns after INP fell
through INN at ss_cold in `comparator_delay` (row `net_turn_off_slow`, 80 ns).

### The comparator's own row at ss_cold

With the boost drawn, `comparator_delay` (INP driven with the circuit's input, NB from the reference) gave
an opening 3.20 ns after INP fell through INN at ss_cold, against the 2.5 ns of row `net_turn_off_fast`
(`signoff sim signoff/comparator.toml comparator_delay --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0`,
0.90, 3.20, -0.60 and 1.59 ns). The bench's 1.28 V rail is lower than the circuit's at ss_cold and its input
falls at the 16 mV/ns of the fourth corner, so it is harsher there than `pce_fast`. X sat at 1.24 V and Z
only rose once X had fallen to about 0.45 V (the low-rail trip above). The attempts ran on copies of the
bench's run folder at ss_cold with the fast run alone and the devices changed in the extracted comparator's
subcircuit, once at the corner's 1.28 V and once with vdd at 1.0 V, the rail at which WAKE rises. Opening
and closing are counted from INP crossing INN to GF crossing half the rail. MI2F in the table is a pull-up
of Z made of PMOS units from BPF beside MI2P, so that Z rises as soon as MI2N carries less than the units'
current, with X still well above mid-rail. It draws current only while X is high, and BPF turns it off in
the slow range.

| Change | 1.28 V: opening, closing (ns) | 1.0 V: opening, closing (ns) |
|---|---|---|
| None (the drawn boost) | 3.20, 10.63 | 5.41, 18.14 |
| MI2N at L 0.3, 0.5 and 1 um | 3.24, 3.32 and 3.52; 10.49 to 11.68 | not run |
| MI2F of 3, 6, 10, 15 and 20 units, MI2N as drawn | 2.87, 2.47, 1.85, 1.03 and 0.36; 10.74 to 11.66 | not run |
| MI2F of 12 units, drawn | 1.76, 11.45 | OUT never rises |
| MI2F of 8, 10 and 12 units, MI2N W 0.84 um | 2.63, 2.43 and 2.23; 10.35 to 10.42 | 3.91 and 3.48 (16.1, 16.6); with 12 units no gate closing |
| MI2F of 12 units, MI2N low-Vt W 0.42 um | 2.16, 10.62 | no gate closing |
| MI2F of 12, 14, 16, 20 and 24 units, MI2N low-Vt W 0.84 um | 2.46, 2.30, 2.15, 1.85 and 1.58; 10.02 to 10.16 | 3.27, 2.80, 2.36, 1.69 and 1.21; 14.35 to 15.18 |
| MI2F of 32 units, MI2N low-Vt W 0.84 um | not run | no gate closing |
| MI2F of 24 units, MI2N low-Vt W 1.26 um | 1.86, 9.95 | 1.68, 14.19 |

A longer MI2N raised the trip too little, because MI2P, not MI2N, sets it on a low rail. MI2F raises it,
but on a 1.0 V rail MI2N must still pull Z down against MI2F with X at the rail. With the minimum regular
MI2N that failed from 12 units on. The drawn 12 units met the reverse charge (0.62% at tt, 3.14% at ss_cold)
but closed no gate after WAKE at ss_cold in `control_wake` (`signoff sim signoff/violin_bridge.toml
control_wake range_switch pce_fast --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0`), so they were
replaced. A low-Vt MI2N of W 0.84 um holds Z low against up to 24 units and fails at 32. With 20 units it gave
1.85 ns at 1.28 V and 1.69 ns at 1.0 V in these copies (0.67 ns at tt, -0.28 ns at ff_hot and 1.29 ns at
ss_cold_high_coil), and on its drawn layout `pce_fast` gave 0.62% reverse charge at tt and 3.51% at ss_cold,
and `control_wake` opened the switch at most 0.65 ns after the crossing at tt (`signoff sim
signoff/violin_bridge.toml BENCH --samples 0`, the runs that finished). But the larger gate on X and the lower
trip of the X inverter slowed the slow range, which has no MI2F: the slow half of the bench at ss_cold opened
the switch 85.6 ns after INP fell through INN against 77.0 ns without the change and the 80 ns of row
`net_turn_off_slow` (copies of the bench's run folder with the slow run alone). MI2N alone at low Vt and
W 0.84 um gave 82.9 ns there, and MI2F alone 78.0 ns. A regular MI2N with a low-Vt W 0.84 um device behind a
switch on RH gave 1.95 ns at 1.28 V but no gate closing at 1.0 V and 84.9 ns in the slow range, because the
second gate still loads X. The Z pull-up was therefore taken out again, and the comparator is the drawn boost
with its series switches. The row stayed open at ss_cold after these attempts, until the repair in the section
"Mismatch at ss_cold and in the slow range" met it.

### The slow range

The first drawn boost had no series switch on RL, so in the slow range Z connected the idle nodes E1 and E2
(about ten off units each) to D1 and D2 while the switch conducted. The slow folding nodes carry 0.25 uA, and
the reverse charge at 125 kHz at tt rose from 0.88% to 1.80% (`signoff sim signoff/violin_bridge.toml
pce_slow --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0`, 2.11% at ss_cold). MSR1 and MSR2, opened
by RL in the slow range, brought it back to 1.02% at tt (PCE 90.33%, the same command at tt).

The series switches cost the fast range at ss_cold. `signoff sim signoff/violin_bridge.toml pce_fast --corner
tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0` gave 7.42% of reverse charge at ss_cold with them against
6.29% without them (0.62% and 0.63% at tt), and a copy of the run folder with the driver of the earlier
design gave 7.36%, so the difference is the comparator's. A single switch per side whose gate is the NAND of
OUT and RH, in place of the two in series, was drawn and run too (`signoff sim signoff/violin_bridge.toml
pce_fast pce_slow comparator_delay --corner ss_cold,tt --samples 0`). It gave 8.31% at ss_cold, and the slow
half of `comparator_delay` opened the switch 85.1 ns after INP fell through INN at ss_cold. The gate's extra tracks
lengthen the rows between the pair and the folding nodes, which may be the cause, but it was not traced
further. It was taken out, and the series
switches on RL stay. The project's 7% row `reverse_fast_margin` stayed missed at ss_cold after these attempts,
until the repair in the section "Mismatch at ss_cold and in the slow range" met it.

The boost needs no change of threshold with the switch's state, so the conditions on such a change (the
closed-state threshold below the input that conduction gives, a state taken from the gate with no delay
element, and a lower closing threshold armed only after the terminal has fallen) do not arise. The static
trip point in each state of the switch is printed by `comparator_delay`.

### Mismatch at ss_cold_high_coil

Row `reverse_fast_high_coil_mismatch` runs `pce_fast` over ten mismatch samples at ss_cold_high_coil. With
the 35-cycle deck (`signoff sim` of that deck over both sets of mismatch samples, run-time notes, section
"Shorter benches for the fourth corner"; extracted bridge and comparator) it gave 1.79% to 7.42% reverse charge
in seven samples, 13.7% in sample 10 and 13.3% in sample 7, and no value in sample 6, where GP1F stops
closing after the third cycle. In sample 7 the latest opening comes 3.47 ns after ACP falls through VOUT with
-12.6 mA through the switch (PCE 78.6%, VCR 0.861), in sample 10 3.06 ns with -9.9 mA (PCE 82.1%, VCR 0.869),
against 1.07 ns and -2.7 mA without mismatch. The first run of the row, in a `.ci/run` with a 20-cycle deck,
gave 13.9% in sample 7 and the same stop in sample 6. The locked mismatch rows run at tt, so only this row sees
it. The slow openings of samples 7 and 10 were not traced.

A debug copy of the run of sample 6 (its deck and `cells.spice`, run with `ngspice -b run.sp`, with the inner
nodes of comparator 1 and driver 1 saved) shows why comparator 1 stops. In the first three cycles NB is still
at 0.71 to 0.79 V, and with ACP 0.2 V above VOUT D2 rises to 1.65 V, X to 1.64 V and OUT closes the switch.
From the fourth cycle NB has settled to 0.65 V. The same 0.19 V of input then pulls D1 down to 0.85 V, where
MCL holds it, about 0.85 V below VDD, and MCL feeds D1 from D2. D2 only reaches 1.30 V, 0.4 V below VDD, so
neither cascode MC1 nor MC2 conducts into the gain node, X stays below 0.12 V and OUT stays low. The larger
the input, the more M1 takes and the more MCL draws from D2. The run does not show whether a slower input
would trip the comparator on its way up. It shows that with the coil's input, rising at about 20 mV/ns to
0.19 V, the comparator of this sample no longer trips once the bias has settled. Both gates of that side then
stay open, ACP rises only about 0.2 V above VOUT, and the run still gives PCE 82.0%, VCR 0.877 and 1.2%
reverse charge, while side 2 closes in every cycle.

The currents of comparator 1 in a second debug copy of the same run (ngspice on the run folder of sample 6,
1.2 us, with the drain currents of every tail and folding unit, MNF0, MPFN and MPF0 saved) show what sets
the window. At the peak of the input in cycle 8 the 38 tail units carry 51.9 uA and the folding sources
31.0 uA (MP1F) and 21.3 uA (MP2F), 52.3 uA together. Once M1 takes the tail, D1 can only hold its folding
current, so the rest of the tail comes from D2 through MCL and M2, and with the tail as large as both folding
currents nothing is left for MC2 and X. By design the tail is 38 units against 49, 22% less. In this sample
a tail unit carries 1.366 uA against 1.142 uA in its diode MNF0 (a ratio of 1.196), and MPFN 1.106 uA against
1.07 uA in an average folding unit. MPF0 feeds both the folding sources and MPFN, so its own error cancels,
and the ratio of the tail to the folding currents rests on the two single units MPFN and MNF0. The kit's
mismatch of a single low-Vt PMOS unit of 1 um2 is about twice that of the NMOS unit (10.9 mV and 5.5 mV of
threshold), and at -40 C a few millivolts move a unit's current by several percent.

#### Repair: four units in MPFN and MNF0

MPFN and MNF0 now have four units each, at the same 1 uA a unit, so the ratio of the tail to the folding
currents spreads half as far and the tail is unchanged. The fast range draws 3 uA more in each comparator.
The layout places the four MNF0 units in the bias row and the four MPFN units in the reference row, each pair
sharing a supply stripe, and the cell grows from 51.2 um to 55.0 um in width (5442 um2); DRC and LVS are
clean (`signoff run signoff/comparator.toml --only drc,lvs,pex`).

The same `pce_fast` deck of 35 cycles on the new extraction (`signoff sim signoff/violin_bridge.toml pce_fast
--corner ss_cold_high_coil --samples 10`) met the row: every sample switched in every cycle, and the reverse
charge came to 0.68% to 8.15% (sample 9, the latest opening 2.49 ns after the terminal's fall with -7.72 mA),
against 1.66% without mismatch. PCE over the samples was 80.80% to 84.72% and VCR 0.897 to 0.912. The draws
differ from those before, because each added device takes its own draw, so the samples are not the same
circuits as the ones above. At tt, ss_cold and ff_hot without mismatch the new comparator gave PCE 82.22%,
81.27% and 80.56%, VCR 0.902, 0.880 and 0.907 and reverse charge 0.61%, 7.35% and 0.57%, against 82.29%,
81.31%, 80.71%, 0.900, 0.878, 0.906, 0.62%, 7.45% and 0.56% in the `.ci/run` of commit 52c70de. The
fast range's control current rose by about 6 uA (130.6 uA at tt), and PCE fell by 0.04 to 0.15 points.

#### MPFNC with four units

That repair left the cascode MPFNC of MPFN at one unit. With four times its current MPFNC needs a larger
V_SG, so DRN sits higher and MPFN has a smaller V_SD than MPF0, whose cascode MPFC carries one unit. MPFN then
fed 0.98 uA a unit into MNF0, and the fast tail fell from 40.0 uA to 37.1 uA at tt (`comparator_dc` in the
`.ci/run` of commit 1d08ead), so row `inversion_fast` missed with an inversion coefficient of 6.83 against 7.
MPFNC now has four units like MPFN, one in each of four places of the reference row. `signoff sim
signoff/violin_bridge.toml comparator_dc --corner tt --samples 0` gives 7.33 again and a tail of 40 uA, and
DRC, LVS and extraction stay clean with the same cell size. `pce_fast` with this comparator (`signoff sim
signoff/violin_bridge.toml pce_fast --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0`, 12 cycles,
extracted bridge and comparator) gave PCE 81.92%, 81.03%, 80.32% and 84.06%, VCR 0.901, 0.878, 0.906 and
0.909, and reverse charge 0.62%, 7.44%, 0.56% and 1.94% at tt, ss_cold, ff_hot and ss_cold_high_coil. The
figures of the sign-off are in the section "Results after the repair" below.

In four of the ten samples one gate closed twice in a cycle (20 openings in 10 cycles): the switch opened
0.05 to 0.25 ns after the terminal's fall with under 1 mA left, and the comparator closed it once more in the
same cycle. The waveforms of these closings were not traced. Before the repair one sample of ten did this. The reverse charge of those samples stays at 0.80% to 2.57%. The
locked rows count closings at the four corners without mismatch, where every gate closes once per cycle.

#### Results after the repair

The `.ci/run` of commit 57e53a7 simulates the comparator with MPFN, MPFNC and MNF0 at four units and with
its parallel fingers merged into one device each (run-time notes, section "Merged fingers and preset
starts"), so its mismatch samples are new draws. `pce_fast` there (12 cycles, the last 5 measured, extracted
bridge and comparator) gave:

| Corner | PCE (%) | VCR | Reverse charge (%) | Latest opening after the terminal's fall (ns) | Most negative current at an opening (mA) |
|---|---|---|---|---|---|
| tt | 81.92 | 0.9006 | 0.62 | 0.17 | +0.08 |
| ss_cold | 81.03 | 0.8783 | 7.43 | 2.70 | -3.91 |
| ff_hot | 80.32 | 0.9064 | 0.56 | -1.58 | +4.80 |
| ss_cold_high_coil | 84.06 | 0.9087 | 1.95 | 1.03 | -2.54 |
| ss_cold_high_coil, ten samples | 82.41 to 84.69 | 0.9028 to 0.9119 | 0.76 to 5.38 | 0.34 to 2.23 | -6.43 to -0.43 |
| tt, ten samples | 80.10 to 82.97 | 0.8979 to 0.9022 | 0.60 to 1.73 | -0.66 to 1.38 | -2.85 to +1.87 |

Row `reverse_fast_high_coil_mismatch` is met (5.38% in sample 7, against 13.7% before the repair), and every
sample switched in every measured cycle. Against the `.ci/run` of commit 52c70de, before the repair, PCE fell by
0.37, 0.28, 0.39 and 0.28 points at tt, ss_cold, ff_hot and ss_cold_high_coil, inside one point, mostly because
the fast range's control current rose by 5.4 uA at tt (133.4 uA against 128.0), the three added units of 1 uA
in each comparator's MPFN branch. VCR moved by at most 0.001. In five samples at ss_cold_high_coil (2, 4, 5, 6 and 10) and five at tt (1, 3, 6, 7 and 9) one gate
opens early with forward current in some cycles, and the terminal, driven up by the coil's current, trips the
comparator once more in the same cycle: 7 to 10 openings of that gate over the 5 measured cycles. The reverse
charge of those samples stays at 0.60% to 1.73%. No row counts closings over mismatch; `function` counts
one closing per cycle at the four corners.

### Mismatch at ss_cold and in the slow range

Two rows of the project's own hold the reverse charge over mismatch samples where each range is worst:
`reverse_fast_cold_mismatch` runs `pce_fast` at ss_cold (10% or less, over twenty samples in this section and
fifty since the section "Bias spread at ss_cold") and `reverse_slow_high_coil_mismatch` runs `pce_slow` at
ss_cold_high_coil (5% or less, over twenty samples). On the comparator of the section above (`signoff sim
signoff/violin_bridge.toml pce_fast --corner ss_cold --samples 20` and the same for `pce_slow` at
ss_cold_high_coil, on commit ca011f4, extracted bridge and comparator) the fast row read 1.83% to 12.11%
(mean 7.16%, standard deviation 3.16%, six samples over 10%) and the slow row 0.31% to 6.88% (mean 2.74%,
standard deviation 1.61%, sample 1 over 5%). Over the 40 openings of each run the fast switches opened 0.74
to 4.68 ns after the terminal's fall (standard deviation 0.85 ns), and the slow ones -20.7 to 161.6 ns after
it (standard deviation 46.9 ns).

A trip-point deck outside the configuration found where the spread comes from. It shifts the gate of each
device of the LVS netlist by 5 mV in turn, sweeps INP through INN in DC with the boost switches held in one
state, and multiplies each shift of the trip point by the kit's mismatch sigma of that device, A_VT over the
square root of W L m (3.36 mV um for nfet_01v8, 5.46 for nfet_01v8_lvt, 10.89 for pfet_01v8_lvt). NB came
from an ideal unit current, and the deck is a tool of this analysis only.

| Figure | Fast range, ss_cold, switch closed | Slow range, ss_cold_high_coil |
|---|---|---|
| Trip point, no mismatch | 45.7 mV | 16.9 mV |
| Sigma of the trip point, all devices | 15.0 mV | 13.5 mV |
| MN3, MN4 | 7.9, 8.2 mV | 5.5, 5.5 mV |
| MC1, MC2 | 6.1, 6.1 mV | 0.6, 0.4 mV |
| M1, M2 | 2.8, 2.5 mV | 2.8, 2.5 mV |
| MP1F, MP2F or MP1C, MP2C | 1.6, 1.4 mV | 7.8, 6.6 mV |

In the fast range the folding sources sat in triode near the trip point (V_SD of 0.11 to 0.12 V against a
V_DSAT of 0.15 V at ss, -40 C on a 1.28 V rail, the boost sources at 0.06 V), so a cascode's threshold moved
its side's current, and only part of a change in pair current reached X, which made the mirror's error
large against the pair's. In the slow range the slow folding sources, four units a side in weak inversion
at twice the pair's current, carry more than half of the spread.

Each attempt below ran on the whole rectifier: the devices were changed in the extracted comparator and in
its schematic in a copy of the configuration, and the run was `signoff sim COPY pce_fast --corner ss_cold
--samples 20` (or `pce_slow` at ss_cold_high_coil), so the wiring is that of the drawn cell before the change.
Rows marked drawn ran on a redrawn and extracted layout. The openings are those of both switches over the
twenty samples.

| Attempt | Fast row over 20 samples (%) | Fast openings (ns) | Slow row over 20 samples (%) | Kept |
|---|---|---|---|---|
| Comparator of the section above | 1.83 to 12.11, mean 7.16 | mean 2.53, sd 0.85 | 0.31 to 6.88, mean 2.74 | |
| 1. MCB at L 8, VCP lower in both ranges | 1.06 to 9.19, mean 4.43 | mean 1.89, sd 0.75 | not run; the slow half of `comparator_delay` at ss_cold opened 89.0 ns after the crossing against the 80 ns of `net_turn_off_slow` | no |
| 2. MCBN2 at 6 units, VCP lower in the fast range alone | 1.04 to 9.13, mean 4.40 | mean 1.89, sd 0.75 | unchanged | yes |
| 3. 2, and MN3 and MN4 at L 1 | 1.77 to 9.37, mean 5.28 | mean 2.18, sd 0.56 | | yes |
| 4. MCB at L 8, MN3 and MN4 at L 2 | 3.67 to 11.71, mean 7.68 | mean 2.72, sd 0.48 | | no |
| 5. 3, and MC1 and MC2 at W 4 | 1.54 to 9.15, mean 4.77 | mean 2.04, sd 0.59 | | no, drawn the slow opening at ss_cold came 88.5 ns after the crossing |
| 6. 5, and a clamp of X on VCP (pfet_01v8_lvt W 2 L 0.35) | no value in 2 samples, whose rail did not settle | mean 1.70, sd 0.46 | | no |
| 7. 5, and MPF0 at 4 units with MRF at 16 | 1.64 to 7.57, mean 4.87 | mean 2.08, sd 0.54 | | no |
| 8. 5, and MP1F at 30 units | 0.87 to 7.13, mean 3.29 | mean 1.60, sd 0.61 | 0.44 to 6.97, mean 2.89 | yes, without 5 |
| 9. 8, and MP1C, MP2C and MP0 at L 8 | 0.84 to 7.06, mean 3.23 | mean 1.58, sd 0.61 | 0.75 to 5.89, mean 2.90 | no |
| 10. 9, and MP1C at 5 units | 0.83 to 6.89 | | 0.12 to 2.04, mean 0.59 | no, OUT of the slow comparator rose twice in one slow period at ff_hot in `comparator_delay` |
| 11. 5 and 8, and MP1C 9, MP2C 8 and MP0 2 units of W 0.5 L 4, drawn | 1.17 to 10.85, mean 5.12 | | 0.52 to 3.43, mean 1.52 | no, `range_switch` at ss_cold |
| 12. 2, 3 and 8, and MP1C and MP2C at 8 units, MP0 at 2, drawn | 1.94 to 9.16, mean 4.57 | | 0.50 to 5.40, mean 2.37 | no, `range_switch` at ss_cold and ss_cold_high_coil |
| 13. 2, 3 and 8, drawn | 1.69 to 9.27, mean 4.66 | mean 1.98, sd 0.67 | 0.81 to 6.34, mean 2.76 | |
| 14. 13 with MP1F at 32 units, drawn | 1.05 to 7.47, mean 3.39 | mean 1.59, sd 0.70 | 0.79 to 6.43, mean 2.79 | yes |

Attempt 2 lowers VCP by about 0.2 V in the fast range only, so the fast folding sources keep 0.2 V of V_SD
at the trip point on a 1.28 V rail. In the trip-point deck the fast spread with the switch closed fell from
15.0 mV to 11.7 mV, and the cascodes' share from 6.1 mV to 2.5 mV. Attempt 1 did the same with a longer MCB,
but in the slow range D2 then sat lower, and X, which sits at the rail while the switch conducts, drags D2
down with it through MC2 in triode before it reaches the trip of the X inverter, so the slow turn-off took
12 ns longer. Attempt 3 halves the mirror's share (8.1 mV in all); a longer mirror (4) loads C1 and slows the
fast turn-off more than its matching gains. The wider cascodes of attempt 5 added junction capacitance on D2
and X that the drawn layout showed in the slow turn-off. The clamp of X (6) caught X near VCP plus a threshold,
which in two samples was below the trip of the X inverter, so those comparators stopped closing. MPF0 (7) sets
the level of every fast folding current, not the offset, and its four units changed nothing. Two more units
on MP1F (8) and two more again (14) raise the deliberate offset: the closing trip point is 76.9 mV at tt and
92.9 mV at ff_hot, under the 160 mV of overdrive at which the switch closes there.

In the slow range the spread comes from MP1C and MP2C, and the attempts on them met a limit in `range_switch`.
With RANGE held low at 6.78 MHz the rail collapses and the reference cycles WAKE. At each WAKE the slow
comparator must give the right output while its bias nodes come back from a 0.7 V rail, or the driver hands
the gate over twice in one cycle. `range_switch` at ss_cold on copies of the configuration with the
comparator of the section above and the slow sources changed alone found a second closing in a cycle with 9
against 8 units of W 1 L 1, 5 against 4, and 9 against 8 of W 0.5 L 2, and both sides closed together with
8 units of W 0.5 L 4 a side (40.8 ns), 17 against 16 of them, 12 units of W 1 L 1 a side (1.0 ns) and 16
(5.1 ns). Four times the current into BP (MR1 and MR2 at four units, MP0 at eight) did not help with 9 against
8 units of W 0.5 L 4. Eight units of W 1 L 1 a side passed there, and at all four corners with the changes of
attempt 8, but failed once drawn (12). Attempt 10 passed `range_switch` on the
earlier extraction and lost `comparator_delay` at ff_hot instead. Without the reference's own mismatch (every
device of the reference drawn with `mult` raised, so that its draws vanish) the slow openings spread by
45.0 ns against 46.9 ns, so the reference is not the cause. Row `reverse_slow_high_coil_mismatch` is
therefore missed with the slow sources as they were, 0.79% to 6.43% on the comparator of attempt 14, and listed
in `signoff/pending` (0.46% to 5.22% after the bias repair, section "Bias spread at ss_cold").

#### Results of the repair

The figures below come from `make check` on commit 6bf3713 (extracted bridge and comparator, the driver and the
reference on their schematics). The comparator's own bench, `comparator_delay`:

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_high_coil |
|---|---|---|---|---|---|
| net_off_gate_fast_ns | 2.5 | -0.58 | 1.82 | -2.28 | 0.50 |
| net_off_gate_slow_ns | 80 | 44.1 | 76.7 | -21.8 | 59.5 |
| vos_close_fast_mv, vos_open_fast_mv | | 76.9, 73.8 | 60.9, 55.4 | 92.9, 89.6 | 62.0, 60.0 |

`pce_fast`, 12 cycles, the last 5 measured:

| Corner | PCE (%) | VCR | Reverse charge (%) | Latest opening after the terminal's fall (ns) | Control current (uA) |
|---|---|---|---|---|---|
| tt | 80.79 | 0.9002 | 0.61 | -1.42 | 147.5 |
| ss_cold | 80.89 | 0.8819 | 2.52 | 1.45 | 108.4 |
| ff_hot | 78.59 | 0.9009 | 0.56 | -3.61 | 202.8 |
| ss_cold_high_coil | 83.64 | 0.9116 | 0.69 | 0.15 | 140.7 |
| ss_cold, twenty samples | | | 1.05 to 7.47, mean 3.39, sd 2.11 | 0.18 to 3.16 | |
| ss_cold_high_coil, ten samples | | | 0.67 to 3.06 | | |
| tt, ten samples | 79.13 to 82.94 | 0.8974 to 0.9026 | 0.60 to 0.62 | | |

Against the comparator of the section above, PCE at 6.78 MHz is 1.1 points lower at tt and 1.7 points lower at
ff_hot, because each switch now opens earlier with forward current (3.6 mA at tt, 9.6 mA at ff_hot) and the
fast range draws 14 uA more at tt (147.5 uA against 133.4 uA), most of it in the folding sources, which now
deliver their full current out of triode. VCR moved by at most 0.004. At ss_cold_high_coil the opening now
falls within 0.15 ns of the current's reversal, and there both gates close a second time in each cycle, for
about a nanosecond, after an opening with 0.2 mA of forward current: the terminal, still driven by the coil,
rises back through the closing trip point. The reverse charge there is 0.69% and `function` counts one closing
per cycle at the four corners; the same happens in five of the ten samples at ss_cold_high_coil and two of
the twenty at ss_cold, and no row counts closings in `pce_fast`.

`pce_slow` over twenty samples at ss_cold_high_coil gave 0.79% to 6.43% (mean 2.79%, standard deviation
1.52%), and at the four corners 1.00%, 1.29%, 0.26% and 1.60% (PCE 90.31%, 89.39%, 87.13% and 91.56%).
`range_switch` keeps its rows at tt, ss_cold and ff_hot, and at ss_cold_high_coil both sides close together
for 26.0 ns (67.1 ns before). `control_wake` opens the switch 4.45 to 4.73 ns after ACP falls through the rail
at ss_cold (5.31 to 5.53 ns before) and 3.76 to 5.06 ns over its ten samples, and the 1.2 V coil of
`wake_low` still restarts the part, so those rows stay listed. Every other row of the configuration holds at
every corner and in every sample where it held before.

### Bias spread at ss_cold

Row `reverse_fast_cold_mismatch` now draws fifty mismatch samples at ss_cold, and `make reverse_spread` runs
the same bench over 200 samples and prints each sample's control current beside its reverse charge
(`benches/spread.py`). Each sample number keeps its seed, so samples 1 to 50 of the longer run are the
row's samples.

On the comparator of the section above (commit 9667ba2, extracted bridge and comparator, the driver and the
reference on their schematics) the row failed: 1.04% to 11.71% over the fifty samples, with sample 32 at
11.71% (`signoff sim signoff/violin_bridge.toml pce_fast --corner ss_cold --samples 50`). Over the 200 samples
(`signoff sim signoff/violin_bridge.toml pce_fast --corner ss_cold --samples 200`, the run of `make
reverse_spread`) it read 0.59% to 11.71% (mean 3.42%, standard deviation 2.09%), and two samples exceeded 10%:

| Sample | Control current (uA) | Reverse charge (%) | Latest opening after the terminal's fall (ns) |
|---|---|---|---|
| none | 108.4 | 2.52 | 1.45 |
| 32 | 84.1 | 11.71 | 4.05 |
| 136 | 86.5 | 10.05 | 3.51 |
| 141 | 77.7 | 9.11 | 3.66 |
| 173, the lowest control current | 72.3 | 8.36 | 3.08 |

The control current spread from 72.3 to 150.6 uA (standard deviation 14.7 uA), and the reverse charge followed
it with a correlation of -0.76: the fast comparator opens later the less current its bias gives it. Among the
first twenty samples, the row's draws before (worst 7.47%), the lowest control current was 82.3 uA (sample 9).

#### Where the bias spreads

A DC deck outside the configuration found where the spread comes from. It holds the reference (schematic) and
two extracted comparators on a 1.28 V rail at ss, -40 C, with RANGE high and INP 0.3 V below INN, takes the
operating point for ngspice seeds 1 to 200 with the kit's mismatch on, and reads each comparator's supply
current and the tail current of the first. To take one device's share, every other device is drawn with its
mismatch scale `mult` raised to 10^6, which leaves its current and removes its draw (100 seeds for each single
device). The deck is a tool of this analysis only. Unlike the comparator's trip-point deck above, it drives NB
from the reference, so the reference's part of the spread is in it.

| Mismatch on | Supply current of each comparator, standard deviation | Tail current |
|---|---|---|
| every device | 20.4%, 18.2% | 22.1% |
| the reference alone | 16.4% | |
| its NB diode M1 alone (nfet_01v8 W=1 L=1) | 15.0% | |
| its mirror MP1 and MP2 alone (pfet_01v8_lvt W=8 L=4) | 7.6% | |
| its M2 alone | 0.7% | |
| the comparators alone (100 seeds) | 11.2%, 10.3% | 13.9% |
| MPF0 alone (one PMOS unit) | 9.2% | 10.3% |
| MRF alone (four NB units) | 4.2% | 4.6% |
| MPFN and MNF0 alone | 1.1% | 7.1% |
| MP1F and MP2F alone | 1.1% | 0.2% |

NB is the gate of M1, and every NB unit in the comparators copies it, so a threshold step of M1 moves every
bias current of both comparators at once. At about 0.2 uA and -40 C a unit runs in weak inversion, where 3.4 mV
of threshold (the kit's sigma for one nfet_01v8 unit of 1 um2) moves its current by about 13%. MPF0, a single
PMOS unit with about 11 mV of threshold sigma, sets BPF, from which every fast folding source and the tail's
multiplier copy, so it moves the comparator's whole fast current. With less current the deliberate offset,
which follows the overdrive of the pair in the fast range, is smaller and the gain node slews more slowly, so
the opening comes later; the 200-sample run shows the opening following the control current, and the debug
run of sample 32 below separates the reference's part from the comparators' own.

#### Repair of the bias spread

Each attempt ran the same DC deck and then `pce_fast` at ss_cold over the 200 samples (`signoff sim COPY
pce_fast --corner ss_cold --samples 200`, COPY the configuration in a copy of the project with the change).
Rows marked drawn ran on a redrawn and extracted comparator. Each added device takes draws of its own, so the
samples of one attempt are other circuits than those of the next.

| Attempt | Supply current of each comparator, standard deviation (DC deck) | Reverse charge over 200 samples (%) | Control current over 200 samples (uA) | Kept |
|---|---|---|---|---|
| Comparator of the section above | 20.4%, 18.2% | 0.59 to 11.71, mean 3.42, sd 2.09 | 72.3 to 150.6, sd 14.7 | |
| 1. M1 as 2 x 2 units in series and parallel | 14.2%, 15.3% | not run | | no, 3 x 3 matches better |
| 2. M1 as 3 x 3 units | 13.7%, 14.9% | 0.59 to 10.31, mean 2.82, sd 1.59; sample 32 over 10% | 82.9 to 137.7, sd 9.4 | yes, with 6 |
| 3. 2, and MP1, MP2, MP3, MP4 and MP6 at twice their W and L | 11.5%, 12.6% | not run | | no |
| 4. 3, and MPF0 and MPFC at 4 parallel units with MRF at 16, drawn | 7.8%, 8.7% (not drawn) | 0.80 to 7.20, mean 2.69, sd 1.19; before the redraw, with the devices changed in the extracted netlist, 0.90 to 8.30 over the first fifty samples | 97.8 to 134.1, sd 6.3 | no, WAKE rose at 0.881 V at ss_cold, and the reference took 11.3 us to start there |
| 5. 2, and MPF0 and MPFC at 4 parallel units with MRF at 16, drawn | 10.5%, 11.1% | 0.68 to 8.59, mean 2.74, sd 1.32 | 91.3 to 135.1, sd 8.5 | no, `range_switch` at ss_cold |
| 6. 2, and MPF0 as 2 x 2 units in series and parallel, drawn | 11.5%, 11.6% | 0.60 to 6.11, mean 1.91, sd 0.95 | 98.4 to 145.0, sd 9.2 | yes |

M1 is now nine W=1 L=1 units, three columns of three in series: the W/L of one unit at nine times its area, so
NB sits near where a unit's gate sits at Iu, and the comparators' copies of it keep nearly their ratio (Iu
read on the testbench's replica, a unit with its drain at the rail, rose by 5% at tt, 0.262 uA against
0.250 uA). Its own share of the spread falls by three. Alone (attempt 2) it left sample 32 at 10.31%.

MPF0 is now four PMOS units, two in parallel from VDD to FM and two from FM to DRF, at the same 1 uA from MRF's
four NB units: the W/L of one unit at four times its area, so BPF spreads half as far. The stack needs more gate
drive than one unit for the same current, so a unit copy of BPF carries about 17% more (each comparator's supply
46.8 uA against 39.9 uA, the tail 28.0 uA against 23.5 uA, in the DC deck at ss_cold without mismatch), and every
fast current rises by that much. The four units share their stripes in the reference row, and the cell is
60.5 um by 99.6 um (6024 um2); DRC, LVS and extraction are clean (`signoff run signoff/comparator.toml --only
drc,lvs,pex`).

Attempt 5 reached its spread with four parallel units in MPF0, fed by sixteen NB units at 4 uA, but the
`.ci/run` of commit afc2ea3 then failed three rows of `range_switch` at ss_cold that had held: with RANGE held
low both sides closed for 5.5 ns, and a gate closed twice in a cycle in both runs. There the rail collapses and
WAKE cycles, and the overlap came just before a rise of WAKE on a 0.72 V rail. `range_switch` at ss_cold (`signoff
sim COPY range_switch --corner ss_cold --samples 0`) met its rows with attempt 2 alone and failed them again
with the devices of attempt 5 put into the extracted netlist of the comparator before the change (6.02 ns with
RANGE held low), so the sixteen NB units and their current, not the redrawn wiring, made the difference. A
smaller NB bypass with attempt 5 (C1 at 20 x 20 um and 18 x 18 um) moved the overlaps (2.84 ns with RANGE
switched, and 5.06 ns and 2.90 ns) but did not remove them. Attempt 6 keeps MRF and the NB load as they were, and
meets the four rows of `range_switch` at all four corners.

The reference's mirror MP1 and MP2 is now the largest share (7.6%). A larger mirror (attempt 3, W=16 L=8)
narrowed the spread further but moved WAKE's thresholds, which follow the ratio of MP1 to the detector's copies
MP3, MP4 and MP6 (`signoff sim COPY reference_wake ref_startup --corner tt,ss_cold,ff_hot --samples 0`,
schematic). With the copies scaled alike (attempt 4) WAKE rose at 0.881 V at ss_cold, under the 0.9 V of
`wake_rise`, and the reference took 11.3 us to start at ss_cold against the 10 us of `ref_startup`, because PB
carries four times the gate area. With the copies left at W=4 L=4 and W=1 L=4 WAKE rose at 1.078 V at ff_hot,
over 1.05 V, fell at 0.852 V at ss_cold, over 0.85 V, and the reference took 9.2 us to start at ss_cold. The
mirror and the detector are left as they were. With M1 at nine units, `reference_wake` and `ref_startup` on the
same copy gave WAKE rising at 1.003, 1.008 and 1.044 V and falling at 0.825, 0.812 and 0.818 V at ss_cold, tt
and ff_hot, and the reference starting within 4.41 us.

A debug copy of the whole-circuit run of sample 59, the worst of the 200 with attempt 6 (its deck and
`cells.spice`, run with `ngspice -b run.sp`, NB and each comparator's BPF and VBNF saved), shows what is left.
NB sits at 0.645 V against 0.652 V without mismatch, and the control current at 104.9 uA against 123.0 uA. With
the reference's draws removed (every reference device at `mult` 10^6 in that copy) the run gives 117.0 uA, 4.35%
and its latest opening 2.07 ns after the terminal's fall; with the comparators' draws removed instead it gives
110.6 uA, 2.32% and 1.40 ns. Together they read 6.11% and 2.47 ns. The same copy of sample 32 with attempt 5 gave
8.59% together, 4.72% without the reference's draws and 5.43% without the comparators'.

#### Results of the bias repair

The figures below come from the `.ci/run` of commit ff28a9a (extracted bridge and comparator, the driver and
the reference on their schematics), except those of `control_wake`. `comparator_delay`, the comparator's own
bench:

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_high_coil |
|---|---|---|---|---|---|
| net_off_gate_fast_ns | 2.5 | -1.12 | 1.43 | -2.90 | -0.03 |
| net_off_gate_slow_ns | 80 | 40.7 | 75.0 | -22.3 | 57.6 |
| vos_close_fast_mv, vos_open_fast_mv | | 80.9, 79.1 | 64.4, 58.7 | 100.1, 96.8 | 66.2, 64.0 |
| i_fast_ua | | 64.5 | 47.8 | 82.6 | 57.5 |

The inversion coefficient of the fast tail at tt is 8.19 (`comparator_dc`, 7 or more), against 7.33 before.

`pce_fast`, 12 cycles, the last 5 measured:

| Corner | PCE (%) | VCR | Reverse charge (%) | Latest opening after the terminal's fall (ns) | Control current (uA) |
|---|---|---|---|---|---|
| tt | 79.20 | 0.8987 | 0.61 | -2.21 | 167.5 |
| ss_cold | 79.97 | 0.8840 | 1.44 | 1.01 | 123.0 |
| ff_hot | 76.72 | 0.8966 | 0.55 | -4.82 | 227.3 |
| ss_cold_high_coil | 82.53 | 0.9123 | 0.68 | -0.61 | 159.1 |
| ss_cold, fifty samples | 78.26 to 80.96 | 0.8795 to 0.8877 | 0.60 to 4.47, mean 1.86, sd 0.87 | 0.23 to 2.45 | 108.3 to 142.2 |
| ss_cold_high_coil, ten samples | 80.87 to 83.45 | 0.9095 to 0.9135 | 0.67 to 1.00 | -1.32 to 0.74 | 144.4 to 181.7 |
| tt, ten samples | 77.16 to 80.50 | 0.8926 to 0.9016 | 0.59 to 0.61 | -3.02 to -0.86 | 153.6 to 188.2 |

Row `reverse_fast_cold_mismatch` is met over its fifty samples, with more than half of the limit to spare.
Against `make check` on commit 6bf3713, PCE at 6.78 MHz is 1.6 points lower at tt and 1.9 points lower at
ff_hot, and the fast range draws 20 uA more at tt and 25 uA more at ff_hot: the comparators' unit copies of NB
carry about 5% more current from the nine-unit diode and the copies of BPF about 17% more from the four-unit
MPF0, and with more current the deliberate offset is larger, so each switch opens earlier with forward current
(5.1 mA at tt, 12.0 mA at ff_hot). The opening at ss_cold still comes after the current's reversal, 1.01 ns
after the terminal's fall without mismatch and up to 2.45 ns over the fifty samples. Without mismatch each
gate closes once per cycle at every corner; in two of the ten samples at ss_cold_high_coil and twelve of the
fifty at ss_cold a gate closes a second time in a cycle after an opening near the current's reversal, with the
reverse charge of those runs at 2.11% or less. `pce_slow` over the twenty samples at ss_cold_high_coil reads
0.77% to 5.38% (0.79% to 6.43% before, over other draws), and `range_switch` holds its four rows at the four
corners, with 0 ns of both sides closed at ss_cold_high_coil (25.96 ns before), so that row has left
`signoff/pending`.

The draws of every mismatch sample are new: the reference's NB diode takes nine draws where it took one and
MPF0 two where it took one, and the kit draws in the order of the devices, so sample N is another circuit than
before. From an operating point on its 0.90 V rail, `control_wake` then found the reference awake in some of
its ten samples at ss_cold, inside the detector's hysteresis, whatever the guesses of the operating point, and
on a 0.75 V rail one sample started with its beta multiplier off. The bench now dips the rail to 0.76 V for
1.5 us after the operating point, under every falling threshold of WAKE, so that the reference is asleep and
its loop runs when the ramp starts; every sample then woke at 0.982 to 1.029 V. `signoff sim
signoff/violin_bridge.toml control_wake --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0` and `--corner
ss_cold --samples 10` with that start give 4.13 to 4.46 ns at ss_cold and 3.16 to 6.22 ns over the ten samples
(4.45 to 4.73 and 3.76 to 5.06 ns before, over other draws), so rows `net_turn_off_at_wake` and its mismatch row
stay listed.

## Layout

The layout is drawn by `layout/comparator.tcl`, which places devices from the kit's Magic generators in rows
and wires them by hand. `make layout` runs it and writes `build/layout/comparator.gds`, and `make plots`
redraws the picture below. The cell is 60.5 um by 99.6 um (6024 um2).

![Comparator layout, drawn by layout/plot.py from build/layout/comparator.gds](comparator_layout.png)

### Floorplan

The devices sit in fifteen rows, NMOS in the lower half and PMOS in the upper half under one n-well tied to
VDD. Each row has a tap strip across the whole cell at its bottom (p-tap to VSS, n-tap to VDD), its gate
tracks on metal2 above the strip, the devices with their gate contacts below, and the drain and source
tracks on metal2 above the devices. A row whose neighbour above is of the same kind takes its supply
stripes straight up on metal1 to that neighbour's tap strip, so it has no supply track. Each net that
leaves its row runs on its own metal3 spine right of the rows, with a via2 on every track. The rows are
aligned on the right, next to the spines.

| Row, from the bottom | Devices |
|---|---|
| bias | MR1, MR2, MRF (4 units), MCBN2 (6 units), MOKN, MCBN1, MNF0 (4 units), MSF, MSC |
| logic_n | MRI1N, MRI2N, MNFOFF |
| tail_a, tail_b | MTF (19 two-finger units), MTS (one two-finger unit) |
| pair | M1 and M2 with dummies, then MCL next to the spines |
| mirror | MN3 and MN4 with dummies, MI2N, MNO1, MNO2 |
| cascode | MCB, MPO1, MPO2, MI2P, MC2, MSR2, MSE2, MC1, MSR1, MSE1 |
| fold_d2_low, fold_d1_low, fold_d1_high, fold_d2_high | MP1F, MP2F, MP1C, MP2C |
| boost_e1, boost_e2 | MP1E, MP2E (ten two-finger units each) |
| logic_p | MRI1P, MRI2P, MOKP |
| reference | MP0, MP0C, MPF0 (2 x 2 units), MPFC, MPFN (4 units), MPFNC (4 units), MPFOFF |

The rows are stacked so that the nets of the signal path stay short. The tail rows lie right under the
pair, the mirror and the output pull-downs lie between the pair and the cascodes, and the output pull-ups
share the cascode row, so X, Z, C1 and OUT cross only the mirror and cascode rows. The folding rows sit right
above the cascodes. The bias row, the PMOS references and the range decode, which carry the slow nets BP,
BPF, VBNF, VCP and NB, are at the ends of the cell, two or more rows from the pair. The boost rows lie above
the folding rows, because E1 and E2 carry only the boost current, and the boost switches share the cascode
row with MC1 and MC2, whose drain stripes they share.

The spines of X, Z, C1 and OUT are nearest the rows, then D1, an empty place, D2 and TAIL. The drains of the
folding rows and the tail rows run on a metal2 track over the devices' own diffusion, and so does TAIL in
the pair row. The ports are labelled on their metal3 spines.

### Matched groups

The unit arrays are drawn as two-finger units of W = 1 um and L = 1 um with the drain in the middle and the
sources outside. Neighbouring units share their source stripe, so a row of units is one continuous
diffusion. Magic extracts every finger as a device of the table's W and L, which keeps the model bin of
the schematic, and LVS merges the parallel fingers into the table's copies. The 21 fingers of MP2F are ten
units and one single finger at the end of a row.

| Group | Pattern | Where |
|---|---|---|
| M1, M2 | D M2 M1 M2 M1 M2 M1 M2 D, single fingers of W = 0.93 um | pair row |
| MP1F, MP1C | F F F F C F F F F in both rows, in units | fold_d1_low, fold_d1_high |
| MP2F, MP2C | F F F C F F and H F F C F F F, in units (H is the single finger) | fold_d2_low, fold_d2_high |
| MN3, MN4 | D MN3 MN4 D, one two-finger device with a shared source | mirror row |
| MC1, MC2 | side by side | cascode row |
| MP1E, MP2E | ten units each, one row a side | boost_e1, boost_e2 |
| MTF, MTS | 10 MTF units, then 9 MTF units and the MTS unit | tail rows |

Both M1 (3 fingers) and M2 (4 fingers) have their centroid at the middle of the pair row. Each dummy D has
its gate, source and drain on VSS, and netgen drops it as a shorted device. The folding sources of D1 lie in
the two middle rows and those of D2 in the two outer rows, so both sides share one centroid in height, and
each row is centred in width with its slow units in the middle. A row carries one drain net only, which
keeps the drain tracks as short as the units allow. MN3 and MN4 keep the table's W = 2 um, one finger each,
and sit mirrored about their shared source.

### Sign-off of the block

`signoff/comparator.toml` checks the block alone. Its rows are `net_turn_off_fast`,
`comparator_delay.net_off_gate_fast_ns` at most 2.5 ns at every corner on the extracted comparator, and
`net_turn_off_slow`, `comparator_delay.net_off_gate_slow_ns` at most 80 ns; the bench runs in this
configuration alone. The
testbench (section Testbenches) drives INP as the terminal of a conducting switch at ss_cold_high_coil:
up at 30 mV/ns to 180 mV above INN, down to 130 mV as the switch closes, and through INN at 16 mV/ns. It
biases NB from the reference and loads each comparator with a driver, and neither of them is drawn, so the
configuration includes their schematic netlists `build/sch/driver.spice` and `build/sch/reference.spice`
through `[spice] include`. A `[[cell]]` entry with an empty layout does not serve, because signoff then
leaves the row unmeasured.

The figures below come from the extracted comparator with the driver and the reference on their
schematics, in the runs `signoff sim signoff/comparator.toml comparator_delay --corner tt,ss_cold_high_coil
--samples 0 -j 2` and `signoff sim signoff/comparator.toml comparator_delay --corner ss_cold,ff_hot
--samples 0`. `signoff sim signoff/violin_bridge.toml comparator_delay --corner tt --samples 0` gives the
same figures at tt.

| Figure | Limit | tt | ss_cold | ff_hot | ss_cold_high_coil |
|---|---|---|---|---|---|
| net_off_gate_fast_ns | 2.5 | 1.62 | 3.37 | 0.49 | 2.79 |
| net_off_fast_ns | | 1.18 | 2.81 | 0.14 | 2.41 |
| net_on_gate_fast_ns | | 8.85 | 9.82 | 8.97 | 8.81 |
| net_on_fast_ns | | 7.60 | 7.98 | 7.95 | 7.76 |
| vos_close_fast_mv | | 58.8 | 46.2 | 69.3 | 48.4 |
| vos_open_fast_mv | | 56.6 | 42.9 | 67.1 | 46.1 |
| i_fast_ua | | 44.5 | 32.9 | 56.9 | 40.5 |
| net_off_gate_slow_ns | 80 in the whole rectifier | 38.4 | 68.7 | -13.7 | 54.2 |
| net_on_gate_slow_ns | | 209 | 204 | 226 | 205 |
| vos_close_slow_mv | | 25.4 | 21.2 | 34.6 | 22.7 |
| vos_open_slow_mv | | 14.3 | 9.8 | 25.0 | 12.1 |
| i_slow_ua | | 1.20 | 0.85 | 2.57 | 1.01 |
| iu_ua | | 0.250 | 0.199 | 0.325 | 0.229 |

Those figures are from the comparator before its folding boost and before MPFN, MPFNC and MNF0 took four units.
On the comparator before the repair of the section "Mismatch at ss_cold and in the slow range" the `.ci/run`
of commit 57e53a7 gave net_off_gate_fast_ns 0.84, 3.19, -0.66 and 1.52 ns and net_off_gate_slow_ns 44.3, 77.0,
-13.8 and 60.0 ns at tt, ss_cold, ff_hot and ss_cold_high_coil, so `net_turn_off_fast` was missed at ss_cold
alone. The present comparator's figures are in that section, and both rows are met at every corner. At ss_cold_high_coil the testbench agrees with the
whole rectifier. `signoff sim signoff/violin_bridge.toml pce_fast --corner ss_cold_high_coil --samples 0`
(extracted bridge and comparator) opens each switch 2.72 ns after its terminal falls through VOUT
(delay_off_ns, 2.72 ns in the latest opening), with -7.44 mA through the switch (i_off_ma, -7.46 mA at
most), and closes it 8.77 ns after the terminal rises through VOUT with 173 mV across it. The same deck
run with ngspice on a copy of its run folder, with a 0.05 ns step limit in place of 0.25 ns and the
comparator's OUT saved, gives 2.77 to 2.79 ns to the opening, 2.42 to 2.44 ns to OUT falling and
8.77 ns to the closing.

The step limit of the fast run was checked by halving it. On copies of the run folders of the first
command above, run with ngspice and `benches/measure.py`, 0.025 ns in place of 0.05 ns moved
net_off_gate_fast_ns from 2.789 to 2.790 ns at ss_cold_high_coil and from 1.617 to 1.619 ns at tt. The
earlier version's 0.5 ns limit gives 2.595 ns at ss_cold_high_coil on the new input.

In the whole rectifier's configuration the comparator has its layout key, so its extracted netlist
(capacitance only) replaces its schematic. The estimated wire loads are gone from the schematic writer. They
carried `lvs_ignore=open`, so the LVS netlist is the same with or without them.

## Layout results

This section records the first layouts, before the folding boost and before MPFN and MNF0 took four units
each (section "Mismatch at ss_cold_high_coil"). All figures in this section come from the extracted layout, and the figures of `comparator_delay` in it
from its earlier version (section Results). The wiring is the sum of the extracted
capacitances on each net in `build/signoff/comparator/netlists/comparator.spice`. The first cut is the
layout of single-finger devices that this one replaces.

The run `signoff run signoff/comparator.toml` passes both DRC decks (KLayout's and Magic's) with no error,
matches 41 devices and 7 ports in LVS, and extracts 520.5 fF of wiring against 764.8 fF for the first cut.

| Net | First cut (fF) | Now (fF) | Estimated in the schematic (fF) |
|---|---|---|---|
| D1, D2 | 51.0, 51.7 | 22.7, 22.2 | 2, 2 |
| TAIL | 45.8 | 20.0 | 2 |
| X, C1 | 14.6, 12.3 | 8.7, 10.0 | 1, 1 |
| Z, OUT | 15.9, 11.8 | 11.3, 7.9 | 1, 1 |
| BPF, VBNF | 71.7, 70.0 | 74.3, 64.2 | 3, 3 |

The shared drains also halve the junctions on D1, D2 and TAIL (AD = 0.145 um2 a finger against 0.29 um2).
X, C1 and OUT carry 10 fF or less and Z 11.3 fF. D1, D2 and TAIL carry about twice the goal of 10 fF. Their
tracks must reach 17 and 13 folding units and 20 tail units, and the largest shares are to the n-well
(7.6 fF on D1, 6.2 fF on D2), to the substrate (9.2 fF on TAIL) and to the gates beside the drain stripes
(3.5 fF from D1 to BPF, 5.6 fF from TAIL to VBNF).

The block's row, from `comparator_delay` in the same run:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| net_off_gate_fast_ns | 2.5 | -0.04 | 1.53 | no value |
| vos_fast_mv | | 71.2 | 58.6 | 76.5 |
| t_on_fast_ns | | 15.9 | 12.4 | no value |
| net_off_gate_slow_ns | 80 in the whole rectifier | 26.9 | 44.1 | -24.1 |

The row was met at tt and ss_cold, but OUT never rose in the fast range at ff_hot. The folding-node clamp
and the lighter gain node below mend that, and the README gives the block's row from the CI run.

In the whole rectifier, the runs below simulated the extracted comparator (its netlist in each run's
`cells.spice`) with the driver and the reference from their schematics.

| Run | Figure | Limit | Extracted, now | Extracted, first cut |
|---|---|---|---|---|
| `signoff sim signoff/violin_bridge.toml comparator_delay --corner ss_cold -j 2` | net_off_gate_fast_ns | 2.5 | 1.53 | 2.27 |
| the same | net_off_gate_slow_ns | 80 | 44.1 | 92.0 |
| `signoff sim signoff/violin_bridge.toml control_wake --corner ss_cold --samples 0 -j 2` | net_off_at_wake_ns, worst cycle | 2.5 | 4.10 | 5.68 |
| the same | closings_at_wake | 1 | 1 | |
| `signoff sim signoff/violin_bridge.toml pce_fast --corner tt --samples 0 -j 2` | PCE (%) | 70 | 78.3 | 79.2 |
| the same | VCR | 0.85 | 0.830 | 0.864 |
| the same | reverse charge (%) | 10 | 9.80 | 13.6 |
| the same | control current (uA) | 200 | 113.9 | 117.0 |
| `signoff sim signoff/violin_bridge.toml pce_fast --corner ff_hot --samples 0 -j 2` | PCE (%) | 70 | 75.8 | not run |
| the same | VCR | 0.85 | 0.795 | not run |
| the same | reverse charge (%) | 10 | 8.56 | not run |
| the same | control current (uA) | 200 | 135.6 | not run |

The fast turn-off in the whole rectifier now meets its row at ss_cold and the reverse charge is back under its
limit at tt and ff_hot. The switch still turns on late (delay_on_ns is 18.6 at tt and 22.9 at ff_hot), so
the conduction is short and VCR misses its row at both corners, and the turn-off on a rail at the wake
threshold is 4.10 ns against 2.5 ns. The first cut's control_wake figure is its nominal run, and its
pce_fast run at ff_hot was not made.

### Schematic against layout at ff_hot

On the schematics of all four cells (`signoff sim signoff/violin_bridge.toml pce_fast pce_slow startup
--schematic --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0`, with the schematics' estimated wire
loads, not a sign-off), `pce_fast` at ff_hot gave 78.3% against 80.7% on the extracted comparator, with
conduction_ns 3.6 against 7.1. In that run GP1F closes twice in most cycles: it opens while the switch still
carries about 7.6 mA forward with ACP 66 mV above VOUT, because the faster schematic comparator trips on its
static offset (about 70 mV at ff_hot) as soon as the I R_on input falls to it, and it closes again for under
1 ns some 3 ns later while ACP is still 40 to 50 mV above VOUT. On the extracted comparator the same opening
comes 1.5 ns before the terminal's crossing with about 4.6 mA forward (`pce_fast` at ff_hot in the run of the
S enable chain, the driver's notes), and `function` counts one closing per cycle at every corner, so the
sign-off netlist does not do it. The schematic's figures are therefore not a guide to the fast range at
ff_hot.

### Operating point on the extraction

The table gives the operating point of the extracted comparator (capacitance only) next to its schematic.
The extracted figures come from the runs `signoff sim signoff/violin_bridge.toml comparator_dc --corner C
--samples 0 -j 2` at tt, ss_cold and ff_hot, and the schematic figures from the same runs with
`--schematic`. At tt the schematic figures are exactly those of the earlier bench, which probed M1, M2, MTS
and MTF by name (the same command with `--schematic`, run before the bench was changed). On the extraction
the bench found 3 INP fingers, 4 INN fingers, 2 slow tail fingers and 38 fast tail fingers at every corner.

| Figure | Limit | tt, extracted | tt, schematic | ss_cold, extracted | ss_cold, schematic | ff_hot, extracted | ff_hot, schematic |
|---|---|---|---|---|---|---|---|
| ic_inp_slow | 0.1 at tt | 0.0963 | 0.0962 | 0.149 | 0.149 | 0.0702 | 0.0701 |
| ic_inn_fast | 7 at tt | 7.32 | 7.32 | 10.3 | 10.3 | 5.11 | 5.11 |
| tail_slow_ua | | 0.516 | 0.516 | 0.487 | 0.487 | 0.539 | 0.539 |
| tail_fast_ua | | 40.0 | 40.0 | 34.1 | 34.1 | 40.6 | 40.6 |
| margin_inp_slow_mv | 50 | 354 | 354 | 432 | 432 | 311 | 311 |
| margin_inn_slow_mv | 50 | 326 | 326 | 400 | 400 | 283 | 283 |
| margin_tail_slow_mv | 50 | 693 | 693 | 493 | 493 | 921 | 921 |
| margin_inp_fast_mv | 50 | 582 | 581 | 654 | 654 | 515 | 515 |
| margin_inn_fast_mv | 50 | 349 | 348 | 494 | 494 | 157 | 156 |
| margin_tail_fast_mv | 50 | 459 | 459 | 302 | 301 | 662 | 662 |
| out_nobias_slow_v | 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| out_nobias_fast_v | 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

Every row of `comparator_dc` is met on the extraction. The inversion rows are judged at tt only, and the
figures at the other corners are given for reference. The two netlists agree within 0.5% on every figure
except the no-bias outputs, which are below 0.1 mV on both. The differences were not traced further. The
crossings and the lowest rails of the start-up (`--at vdd=0.95,1.05`) were not run on the extraction.

## Layout design notes

Each entry is a failure met while drawing the comparator, with its cause and the fix or the attempts.

### Operating-point probes on the extraction

The first `comparator_dc` read M1, M2, MTS and MTF by their schematic names. The extraction names every
finger anew (X0, X1 and so on), so each probe found no device, and the failed measures voided every figure of
the run, the no-bias outputs included. The bench is now a command testbench that finds the devices by
their nets in whichever netlist signoff hands over and sums the fingers of each side.

### Tap contacts too close to the strip's ends

The first tap strips had their contacts 0.1 um inside the tap diffusion at the ends and 0.115 um along the
sides, under the 0.12 um that Magic's rule licon.7 asks in one direction. The strips are now 0.42 um tall
with their contacts 0.13 um inside the ends.

### Wiring of the first cut

The first cut drew every copy as a single-finger device in rows of up to 17 units, each on its own
diffusion, and ran D1 and D2 on metal2 tracks across three fast folding rows, the slow folding row, the pair
and the cascodes, with a metal3 spine from the pair to the top folding row. That gave 51 fF of wiring on D1
and D2, 46 fF on TAIL and 12 to 16 fF on X, C1, Z and OUT. On the extracted first cut OUT never rose in the
fast range at tt and ff_hot, because INP overshoots INN by at most 100 mV at the peak of its sine, the
static trip point is 72 mV at tt and 78 mV at ff_hot, and the slowed first stage let INP fall back before
OUT rose. Narrower tracks (57.9 and 51.2 fF on D1 and D2) and a VDD track between D1 and D2 (51.0 and
51.7 fF) did not change that.

### Attempts on the compact layout

The fix is the compact layout above. Each attempt was run as `signoff run signoff/comparator.toml`.

| Attempt | D1, D2 (fF) | TAIL (fF) | X, C1, Z, OUT (fF) | net_off_gate_fast_ns at tt, ss_cold, ff_hot |
|---|---|---|---|---|
| First cut | 51.0, 51.7 | 45.8 | 14.6, 12.3, 15.9, 11.8 | no value, 2.27, no value |
| 1. Two-finger units with shared diffusion, one drain net to a folding row, pair right under the cascodes | 21.4, 21.5 | 22.7 | 15.7, 12.1, 19.7, 12.7 | no value, 2.68, no value |
| 2. Drain and tail tracks over the diffusion, mirror between the pair and the cascodes, spines 0.9 um from the rows | 21.8, 22.1 | 20.1 | 11.4, 11.2, 13.5, 8.5 | 0.27, 1.88, no value |
| 3. X, Z, C1 and OUT on the nearest spines, TAIL over the pair's diffusion | 22.7, 22.2 | 20.0 | 8.7, 10.0, 11.3, 7.9 | -0.04, 1.53, no value |

After three attempts OUT rises at tt, 15.9 ns after INP crosses INN, but still not at ff_hot, where the
trip point is 76.5 mV and INP stays above it for too short a time. The block's row at ff_hot, `control_wake`
at ss_cold (4.10 ns against 2.5 ns) and VCR in `pce_fast` at tt and ff_hot (0.830 and 0.795 against 0.85)
were still missed on the extracted layout after these three layout attempts.

### Folding-node clamp, gain node and offset

The waveforms of `comparator_delay` at tt on the extraction showed where the time went. With INP low, D2
sat at TAIL and TAIL near 0.2 V, and at each crossing both had to be charged back by a few microamperes
before X could rise. X then slewed over about 1 V into the 3 um gate of MI2P. Three changes of the device
table followed, each drawn in `layout/comparator.tcl` and run on the extraction with `signoff sim
signoff/violin_bridge.toml BENCH --corner tt,ss_cold,ff_hot --samples 0` (Sparse solver, 40 cycles in
`pce_fast`, before the run-time changes in the run-time notes).

| Change | net_off_gate_fast_ns tt, ss_cold, ff_hot | t_on_fast_ns tt, ff_hot | vos_fast_mv tt |
|---|---|---|---|
| 3. Compact layout | -0.04, 1.53, no value | 15.9, no value | 71.2 |
| 4a. MCL clamps D1 and D2 in the fast range | -0.19, not run, -2.15 | 12.5, 15.4 | 71.2 |
| 4b. MI2P W = 1.5 um in place of 3 um | -0.05, 1.37, -0.63 | 11.4, 12.9 | 70.0 |
| 5. MP1F 28 units in place of 30 | 0.79, 1.81, 0.41 | 10.6, 11.9 | 61.4 |

In the whole rectifier (`pce_fast`, extracted bridge and comparator):

| Change | PCE (%) tt, ss_cold, ff_hot | VCR tt, ss_cold, ff_hot | reverse charge (%) tt, ss_cold, ff_hot | ten mismatch samples at tt |
|---|---|---|---|---|
| 3. Compact layout | 78.3, not run, 75.8 | 0.830, 0.842, 0.795 | 9.80, 12.8, 8.56 | 5 samples without a closing |
| 4b | 82.5, 81.9, 81.0 | 0.902, 0.883, 0.908 | 0.82, 6.38, 0.57 | one switch in sample 5 never closes (its terminal rises 175 mV above the rail) |
| 5 | 82.4, 81.5, 81.2 | 0.902, 0.881, 0.908 | 2.47, 9.40, 0.60 | PCE 79.5 to 83.6, VCR 0.880 to 0.903, reverse charge 0.69 to 8.99 |

The clamp brought the fast turn-on back from 15.9 ns to 12.5 ns at tt and let OUT rise at ff_hot. The lighter
MI2P took another 1.1 ns at tt. The ten mismatch samples showed that the 70 mV offset left one comparator
without a closing, so MP1F lost two units. That costs reverse charge at ss_cold (9.40% against the 10%
limit) and the turn-off on a rail at the wake threshold.

`control_wake` with these changes gave 4.05 to 4.25 ns at ss_cold after change 4b and 4.54 to 4.72 ns after
change 5 (2.64 to 2.78 ns at tt, 0.32 to 0.55 ns at ff_hot), against 2.5 ns. On the 1.0 V rail the clamp holds
D1 about 0.5 V below VDD while the switch conducts, D1 recovers only as ACP falls back, and X then slews
from the rail to the 0.45 V threshold of the MI2P and MI2N inverter with a net current of about 2.5 uA. The
row stays open. A larger offset at a low rail alone, a higher clamp level (which needs a device of lower
threshold than the kit's low-Vt NMOS) or a faster driver are the ways left.
