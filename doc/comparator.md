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

### Input stage

Both inputs sit at the rail, so the NMOS pair (M1 on INP, M2 on INN) drives a folded cascode
instead of a diode-connected PMOS load. The pair drains D1 and D2 are held a few hundred millivolts
below VDD by PMOS current sources (MP1C, MP2C, MP1F, MP2F) and PMOS cascodes (MC1, MC2) whose gates
sit at VCP. The cascodes fold the difference of the two drain currents into an NMOS mirror (MN3,
MN4), and the single-ended output X swings from rail to rail. The pair drains therefore stay in
saturation whatever the decision is, with 220 mV or more of V_DS - V_DSAT at every corner.

M1 is narrower than M2 (W = 2.7 um against 3.6 um, L = 0.5 um), so with both gates at VDD the INN side
carries more current and OUT is low. OUT therefore falls slightly before INP reaches INN. In the
slow range the pair runs in weak inversion (IC of M1 is 0.095 at tt) and the offset follows
n UT ln N. In the fast range it runs in strong inversion (IC of M2 is 8.1 at tt) and the offset
follows Vov (1 - 1/sqrt N). MP1F is 32 units against 26 for MP2F because M1 must not exceed its
current source when INP peaks at VDD + 0.1 V. Note that this asymmetry adds to the offset in the fast
range (51 mV at tt against about 20 mV from the widths alone).

### Bias

Every bias current is a copy count of one unit device, because the kit's model bins do not keep a
ratio between devices of different widths or finger counts. The NMOS unit is the reference's own
W=1 L=1 device. NB drives MR1 (0.25 uA into the slow PMOS reference BP), MTS (the 0.5 uA slow tail,
on in both ranges), MCBN1 (about 0.12 uA into the cascode bias) and MOKN. In the fast range MGP passes
NB on to GTF, which drives MRF (1 uA into the fast PMOS reference BPF) and MCBN2 (0.5 uA more into
VCP). The fast tail comes from a local multiplier: MPFN copies BPF into the diode MNF0, and MTF
mirrors it with 41 units at 1 uA each. The gate area on NB is about 12 um2 (about 0.1 pF), well below
the 1 pF that two comparators may hang on the line.

The PMOS references BP and BPF are cascoded diodes. MP0C and MPFC hold the drains of MP0 and MPF0
at the same VCP-derived voltage as the folding sources, so that the short PMOS units copy their
current without a channel-length-modulation error. VCP itself is the gate of MCB, a diode longer than
the cascodes, so that VCP sits 0.15 to 0.5 V lower than the cascodes need and the folding sources
keep that much V_SD.

### Range decode

Two minimum inverters turn RANGE into RL (high in the slow range) and RH (high in the fast range).
In the slow range MGN pulls GTF to VSS, MPFOFF pulls BPF to VDD and MNFOFF pulls VBNF to VSS, so all
fast currents are off and the fast folding sources are cut.

### Output

X drives a small inverter (MI2P, MI2N) to Z, and a NOR gate (MNO1, MNO2, MPO1, MPO2) makes OUT from
Z and NOKB. NOKB is the bias-present detector. MOKP is an off PMOS that leaks far more than the long
MOKN, so NOKB is high when NB carries no current and OUT is then held low. With NB at 0.25 uA, MOKN
pulls NOKB to within a few millivolts of VSS.

## Device sizes

| Device | Type | W (um) | L (um) | Copies | Reason |
|---|---|---|---|---|---|
| M1 | nfet | 2.7 | 0.5 | 1 | INP side, IC 0.095 in the slow range |
| M2 | nfet | 3.6 | 0.5 | 1 | INN side, width ratio 4/3, 1.4 to 1.5 times the current of M1 |
| MTS | nfet | 1 | 1 | 2 | slow tail, 0.5 uA from NB |
| MTF | nfet | 1 | 1 | 41 | fast tail, 41 units at 1 uA, small tail capacitance |
| MNF0 | nfet | 1 | 1 | 1 | diode for MTF |
| MR1, MOKN | nfet | 1 | 1 | 1 | NB units |
| MRF | nfet | 1 | 1 | 4 | 1 uA fast reference |
| MCBN1 | nfet | 1 | 2 | 1 | about 0.12 uA into VCP |
| MCBN2 | nfet | 1 | 1 | 2 | 0.5 uA more into VCP in the fast range |
| MP0 | pfet | 1 | 0.15 | 1 | slow reference unit |
| MP1C, MP2C | pfet | 1 | 0.15 | 2 | 0.5 uA each, 0.25 uA folded in the slow range |
| MPF0, MPFN | pfet | 1 | 0.3 | 1 | fast reference unit and tail feed, 1 uA |
| MP1F | pfet | 1 | 0.3 | 32 | stays above M1 at INP = VDD + 0.1 V |
| MP2F | pfet | 1 | 0.3 | 26 | stays above M2 with both inputs at VDD |
| MC1, MC2 | pfet | 1 | 0.15 | 1 | cascodes, minimum size keeps X and C1 light |
| MP0C, MPFC, MPFNC | pfet | 4 | 0.15 | 1 | copy the V_SD of the folding sources |
| MCB | pfet | 1 | 0.5 | 1 | VCP diode, longer than the cascodes |
| MN3, MN4 | nfet | 0.5 | 0.5 | 1 | mirror load, narrow to keep X and C1 light |
| MI2P, MI2N | pfet, nfet | 1, 0.42 | 0.15 | 1 | small, X carries a few fF |
| MNO1 | nfet | 1 | 0.15 | 1 | turn-off edge of OUT |
| MPO1, MPO2 | pfet | 2 | 0.15 | 1 | series pull-up, turn-on may be slower |
| MOKP | pfet | 2 | 0.15 | 1 | off, leaks more than MOKN |

The schematic also carries estimated wire loads of 1 to 3 fF on the internal nets, which the LVS
netlist drops.

## Testbenches

You run both benches from the repository root with a development configuration of kind `models`
that lists the cell `comparator` with `schematic = "build/sch/{cell}.spice"`:

```
make build/sch/comparator.spice build/lvs/comparator.spice
signoff sim CONFIG comparator_delay comparator_dc -j 2
```

`benches/comparator_delay.sp` drives two comparators (RANGE high and low through 1 kohm) from coil
sources with 10 ohm source resistance. INP is a sine from -0.1 V to VDD + 0.1 V whose frequency gives
20 mV/ns (fast) or 0.3 V/us (slow) where it crosses VDD, the low end of each range and the worst case
for the comparator's own delay. INN is tied to VDD through 10 ohm, NB comes from 0.25 uA into a
W=1 L=1 diode with 1 pF for the other comparator, and each OUT drives the driver's first stage. Two
more copies see a slow ramp of INP to find the static trip point.

| Figure | Meaning |
|---|---|
| vos_fast_mv, vos_slow_mv | static trip point of INP above INN |
| t_off_fast_ns, t_off_slow_ns | turn-off delay, counted from the moment INP falls through the static trip point |
| net_off_fast_ns, net_off_slow_ns | t_off less offset over slope, which is the delay from INP falling through INN |
| t_on_fast_ns, t_on_slow_ns | delay from INP rising through INN to OUT rising through VDD/2 |
| i_fast_ua, i_slow_ua | supply current of one comparator, averaged over 20 fast periods or one slow period |

Note that t_off is counted from the trip point so that the deliberate offset does not hide the
comparator's own delay. A negative net_off means that OUT falls before the current in the switch
reverses.

`benches/comparator_dc.sp` holds both inputs at VDD and reads the operating point at the end of a
20 us transient. IC is computed as I_D / (I_spec W/L) with I_spec = 2 n mu Cox UT^2 per square.
The slope factor n is I_D / (gm UT) of M1 on a third copy biased deep in weak inversion (NB at 0.3 V,
about 0.2 nA), and mu Cox is u0 Cox of the model bins that hold M1 and M2 (u0 = 0.0277 m^2/Vs, toxe
4.148 nm, 230 uA/V^2). The margins are V_DS - V_DSAT of M1, M2 and the tail devices (MTS in the slow
range, MTF in the fast range). out_nobias_v is the highest OUT over the last 10 us of two copies
whose NB is held at 0 V.

## Results

All figures come from the schematic netlist with estimated wire loads, in the run
`dev_comparator.sim.comparator_delay+comparator_dc`.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| t_off_fast_ns | 1.5 | 1.43 | 2.45 | 1.18 |
| net_off_fast_ns | | -1.12 | 0.63 | -1.92 |
| t_off_slow_ns | 60 | 44.9 | 70.0 | 32.1 |
| net_off_slow_ns | | -24.8 | 12.6 | -67.1 |
| t_on_fast_ns | | 5.6 | 5.3 | 6.2 |
| t_on_slow_ns | | 114 | 108 | 143 |
| vos_fast_mv | | 50.9 | 36.4 | 62.0 |
| vos_slow_mv | | 20.9 | 17.2 | 29.7 |
| i_fast_ua | 50 at tt | 50.4 | 41.3 | 59.5 |
| i_slow_ua | 1.5 at tt | 1.49 | 1.32 | 2.14 |
| ic_inp_slow | 0.1 at tt | 0.095 | 0.146 | 0.070 |
| ic_inn_slow | | 0.106 | 0.167 | 0.077 |
| ic_inp_fast | | 7.7 | 10.6 | 6.1 |
| ic_inn_fast | 7 at tt | 8.1 | 11.3 | 6.3 |
| tail_slow_ua | | 0.52 | 0.49 | 0.54 |
| tail_fast_ua | 40 | 40.1 | 34.0 | 45.0 |
| margin_inp_slow_mv | 50 | 408 | 535 | 275 |
| margin_inn_slow_mv | 50 | 351 | 480 | 223 |
| margin_tail_slow_mv | 50 | 696 | 499 | 920 |
| margin_inp_fast_mv | 50 | 664 | 731 | 595 |
| margin_inn_fast_mv | 50 | 495 | 632 | 347 |
| margin_tail_fast_mv | 50 | 463 | 309 | 651 |
| out_nobias_v | 0.1 | 0.000 | 0.000 | 0.000 |

The comparator meets its limits at tt and ff_hot, except that the fast range draws 50.4 uA at tt,
0.8 % above its budget. At ss_cold the turn-off delay counted from the trip
point is 2.45 ns in the fast range and 70 ns in the slow range, above the specification's 1.5 ns and
60 ns, although OUT still falls within 0.63 ns and 12.6 ns of INP crossing INN. The slow range
draws 2.1 uA at ff_hot, mostly subthreshold leakage of the folding sources, while the budget is set
at tt.

## Design notes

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
