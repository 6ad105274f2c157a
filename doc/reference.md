# Reference

The reference is a self-biased beta multiplier that sets the unit current Iu on NB, a start-up circuit
that is idle once the loop runs, and a rail detector that asserts WAKE. Every bias in the control is
mirrored from NB, and WAKE enables the drivers, so WAKE is held low until the rail is high enough and
the loop is running.

## Ports

| port | direction | function |
|---|---|---|
| RANGE | in | range select, not used by this cell |
| NB | out | gate and drain of the NB diode M1, nine nfet_01v8 W=1 L=1 units, three in series in each of three columns |
| WAKE | out | logic high when the rail is above the wake threshold and the loop runs |
| VDD | inout | control supply (VDDC, tied to VOUT) |
| VSS | inout | ground |

Iu and both wake thresholds are the same in the two ranges, so RANGE is left unconnected inside the cell.

## Beta multiplier

M1 is the NB diode: nine units of the comparators' NMOS unit (nfet_01v8 W=1 L=1), three in series in each of
three parallel columns. The array has the W/L of one unit, so NB sits near a unit's gate voltage for Iu and the
comparators' unit copies keep nearly their ratio (a unit copy with its drain at the rail carries 5% more than
with the single-unit diode at tt), and it has nine times a unit's area, so its threshold spreads a third
as far. Every bias current of the comparators copies NB, so this threshold moves all of them at once (the
comparator's notes, section "Bias spread at ss_cold"). M2 (K = 8, eight fingers) has R1 in its source, and the pfet_01v8_lvt pair MP1/MP2
closes the loop. The loop runs in weak to moderate inversion, where Iu is set by the nearly PTAT drop across R1, so Iu rises
with temperature. R1 is a single res_high_po W=0.35 L=425 (about 0.39 Mohm).

The regular pfet_01v8 needs about 1 V of gate drive at 0.25 uA for L=1, so the mirror uses the low-Vt
device. MP1/MP2 are long (L=4) to keep their leakage low at ff_hot. M2 is drawn at L=2 because its
drain follows the rail, and drain-induced barrier lowering at L=1 moved Iu with the rail.

A 1 pF MIM capacitor (C1) is placed on NB in addition to the about 2 pF of comparator gates. It keeps the
coupling from the comparator tails small. More capacitance slows the settling after start-up (see the
notes below).

## Start-up

C2 (0.2 pF MIM) couples the rising rail onto node S. While S is high, MS1 pulls PB down and forces
current into the loop. Once NB is up, MS2 (four times the unit current) discharges S and holds it at VSS,
so MS1 has zero gate drive and the start-up draws no current. If the loop is off, nothing discharges
S, so the circuit also starts from a slow ramp.

## Rail detector and WAKE

MP3 copies Iu/2 into a series stack of four nfet_01v8 W=0.5 L=20 with a common gate on node A, which
acts as one diode of L=80. The stack runs at a high
current density, where the temperature coefficient of its gate voltage is partly offset by the PTAT
bias current, and its voltage sets the threshold. The matched stack MN5 to MN8 mirrors that current
onto node Y against the pull-up MP4 (Iu/8), plus MP6 (Iu/8) while WAKE is low. When the rail is too
low for MP3 to deliver its current, Y goes high. Removing MP6 once WAKE is high halves the pull-up and
lowers the trip point by about 0.18 V, which gives the hysteresis.

WAKE is the NOR of Y and S, buffered by two inverters. The S input keeps WAKE low until the loop has
started, because the current comparison on Y is a ratio of mirrored currents and gives no answer while
the loop is off.

## Brown-out detector

The rail detector above starves when the rail collapses quickly at ss_cold, so a second detector pulls
WAKE low on its own. The regular-Vt PMOS MP12 (W=0.42 L=0.15, gate at VSS) pulls node X up against the
NMOS MN14 (W=0.5 L=8), which mirrors about Iu/16 from NB. X stays near the rail while MP12 carries more
than that current and falls once the rail drops below about 0.7 V at ss_cold. The trip follows the
threshold of MP12, so it is lower at the faster corners, where the rail detector already drops WAKE in
time. NB sits on about 3 pF and decays slowly when the loop starves, so MN14 keeps its pull while the rail
falls, and X falls within about 0.2 us.

X gates the first inverter of the output, which is now a NAND of N and X. The low-Vt MP11 (W=0.42 L=0.5)
lifts NI when X falls, and the low-Vt MN12 pulls WAKE down. Both switch on a 0.6 V rail at ss_cold, where
the regular-Vt devices of the rest of the logic barely conduct. MP11 is at L=0.5 to keep its leakage low
at ff_hot. The series device MN13 (W=1) keeps NI from being pulled both ways.

The detector draws about Iu/16 from the rail. The reference's slow-range current at tt rose from 0.603 to
0.632 uA (run `signoff sim signoff/violin_bridge.toml reference_wake --corner tt`, schematic).

## Sizes

| device | size | reason |
|---|---|---|
| M1 | nfet_01v8 W=1 L=1, 3 x 3 units, three in series in each column | the NB diode that the other blocks mirror, the W/L of one unit at nine times its area |
| M2 | nfet_01v8 W=16 L=2 nf=8 | K = 8, long to keep Iu off the rail |
| R1 | res_high_po W=0.35 L=425 | sets Iu = 0.25 uA at tt |
| MP1, MP2 | pfet_01v8_lvt W=8 L=4 | low-Vt so the loop runs at 0.8 V at ss_cold |
| C1 | cap_mim_m3_1 22 x 22 um | NB bypass, about 1 pF |
| C2 | cap_mim_m3_1 10 x 10 um | couples the ramp onto S |
| MS1 | nfet_01v8 W=0.5 L=4 | start-up, current limited |
| MS2 | nfet_01v8 W=4 L=1 nf=4 | clears S within a few hundred ns |
| MP3 | pfet_01v8_lvt W=4 L=4 | Iu/2 into the stack |
| MN1 to MN8 | nfet_01v8 W=0.5 L=20 | threshold stack and its mirror, sets WAKE near 1.0 V |
| MP4, MP6 | pfet_01v8_lvt W=1 L=4 | Iu/8 each, the comparison current |
| MP5 | pfet_01v8 W=1 L=0.15 | hysteresis switch |
| MP12 | pfet_01v8 W=0.42 L=0.15 | brown-out sensor, carries Iu/16 at about 0.7 V at ss_cold |
| MN14 | nfet_01v8 W=0.5 L=8 | Iu/16 from NB, the sensor's load, trips below the rail's dip after WAKE |
| MP11 | pfet_01v8_lvt W=0.42 L=0.5 | lifts NI on a 0.6 V rail, long against leakage at ff_hot |
| MN13 | nfet_01v8 W=1 L=0.15 | series device of the NAND on NI |
| MN12 | nfet_01v8_lvt W=1 L=0.15 | pulls WAKE down on a 0.6 V rail |
| logic | pfet_01v8 W=1 to 2, nfet_01v8 W=0.42 to 1, L=0.15 | skewed to hold WAKE low at a weak rail |

## Results

The figures below come from the schematic netlist (build/sch/reference.spice), from the testbench
benches/reference_wake.sp in the `.ci/run` of commit ff28a9a at tt, ss_cold and ff_hot, with M1 at nine units.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iu at vdd (iu_ua, uA) | 0.262 | 0.204 | 0.345 |
| Iu at a 0.95 V rail (iu_ss_095_ua, uA) | 0.222 | 0.172 | 0.285 |
| WAKE rise (wake_rise_v, V) | 1.008 | 1.003 | 1.044 |
| WAKE fall (wake_fall_v, V) | 0.812 | 0.825 | 0.818 |
| Iu when WAKE rises (iu_at_wake_ua, uA) | 0.227 | 0.180 | 0.294 |
| Iu when WAKE falls (iu_at_fall_ua, uA) | 0.209 | 0.162 | 0.273 |
| supply current, slow range (i_total_slow_ua, uA) | 0.642 | 0.530 | 0.888 |
| Iu within 10 %, 2 us ramp (t_start_2us_us, us) | 4.23 | 4.76 | 3.50 |
| Iu error at the end of the 100 us ramp (err_100us_pct, %) | 0.024 | 0.054 | 0.011 |
| brown-out, WAKE fall after the rail crosses 0.8 V (brown_fall_us, us) | 1.16 | 0.224 | 0.93 |
| brown-out, rail when WAKE falls (brown_fall_v, V) | 0.600 | 0.698 | 0.600 |
| brown-out, WAKE rise after the rail is back (brown_rise_us, us) | 1.32 | 2.09 | 1.02 |

Against the single-unit M1 (`signoff sim signoff/violin_bridge.toml reference_wake` on commit 9667ba2), Iu on the
replica is 2% to 6% higher (5% at tt) and WAKE rises 1 to 4 mV higher.

The brown-out copy ramps the rail from vdd to 0.6 V in 1.5 us, holds it for 2 us and restores it in
1 us. At tt and ff_hot the brown-out detector trips below 0.6 V, and WAKE falls through the rail detector
about 1 us after the crossing, as before. That is still later than the 0.5 us aimed at for every corner.

Iu is read through the testbench replica, a single unit whose drain sits at the rail. With the single-unit
M1 the replica read 0.250 uA at tt while M1 itself carried 0.217 uA (operating point of the schematic at
1.45 V), because the replica's drain-induced barrier lowering at L=1 adds about 15 %. A mirror of NB with a lower drain
voltage carries correspondingly less.

## Testbench

benches/reference_wake.sp runs four copies of the cell in one transient.

| copy | rail | purpose |
|---|---|---|
| xw | 0 to vdd in 100 us, held 20 us, down to 0.6 V in 100 us | thresholds, Iu, slow-range current |
| xf | vdd, found by an operating point with a nodeset on NB | live Iu and fast-range current |
| x2 | 0 to vdd in 2 us | start-up time |
| x100 | 0 to vdd in 100 us | start-up from a slow ramp |

Each copy has its NB loaded with 2 pF and a replica nfet_01v8 W=1 L=1 whose drain current is read
through a 0 V source to the rail. The ramped rails are fed through 100 ohm. The start-up figures compare
each copy's replica current with that of xf.

The testbench does not cover the removal of the start-up device. To check it, you delete MS1 from the
netlist and run the same deck. In that run of the schematic at tt and ff_hot, the loop stays off
(Iu below 1e-5 uA) and WAKE stays below 25 mV for any rail above 0.36 V.

## Limits and notes

- Below a rail of about 0.35 V every device is in leakage and WAKE follows a fraction of the rail
  (up to 0.19 V at a 0.27 V rail at ff_hot, from the xw copy of the same runs). No gate in the drivers
  can switch at that rail. Above 0.35 V, WAKE stays below 50 mV until the threshold.
- In a separate transient of the schematic at ss_cold, with the rail swinging between 0.84 and 1.40 V
  at 125 kHz and 6.78 MHz, WAKE stays high and the average Iu is unchanged. Iu varies by 37 nA peak to
  peak with the 125 kHz swing, because Iu on the replica follows the rail by about 15 % per 0.5 V.
- The supply current at ff_hot (0.89 uA) is above the slow-range budget of 0.8 uA, which is set
  at tt, because Iu is PTAT.

## Design notes

- The first loop used the regular pfet_01v8, which needs about 1 V of gate drive at this current. The
  loop could not run at a 0.9 V rail, so the mirror was changed to pfet_01v8_lvt.
- The rail detector compares mirrored currents, so with the loop off the leakage currents kept their
  ratio and Y read the rail as high. The S node of the start-up was added as a second input of the NOR.
- M2 at L=1 let Iu rise by 20 % from a 0.95 V to a 1.45 V rail. At L=2 the change is about 15 % on the
  replica, most of which is the replica itself.
- With a pull-up of Iu/16 once WAKE was high, WAKE fell only at 0.68 V at tt. The pull-up was raised to
  Iu/8, which gives a fall near 0.78 V.
- With 1.8 pF on NB, the 2 us ramp overshot and took 4.5 us (tt) and 5.3 us (ss_cold) to settle within
  10 %. The bypass was reduced to 1 pF.
- With the stack at L=16, WAKE rose at 0.961 to 0.985 V, and the comparator and driver opened the switch
  2.33 ns after the coil terminal fell through that rail at ss_cold (`control_wake`). The stack is now
  L=20, which raises the threshold by about 40 mV (1.002 V at ss_cold) and leaves about 0.1 V below the
  passive rail of about 1.1 V at ss_cold. In `startup` at ss_cold (`signoff sim signoff/violin_bridge.toml startup
  --corner ss_cold --samples 0`, schematic) WAKE then rose at 3.10 us on a passive plateau of 1.13 V, and the
  output reached 90% at 3.60 us. A stack of W=0.42 L=20 gave 1.074 V at ff_hot, above the specification's
  1.05 V, and the kit has no nfet_01v8 model bin above L=20, so the threshold cannot rise further this way.
- In ten mismatch samples at ss_cold (`control_wake`), Iu at the moment WAKE rises spreads from 0.129 to
  0.200 uA around 0.177 uA, and the threshold from 0.984 to 1.028 V. The unit diode M1 (W=1 L=1) and the
  mirror MP1/MP2 set most of that spread. The sample with the lowest Iu is also the one whose switch
  opens latest at the wake threshold, so a better matched beta multiplier would give the comparator
  margin too.
- M1 was a single W=1 L=1 unit, and at ss_cold its threshold set most of the spread of the comparators' bias
  currents: 15% of a comparator's supply current in a DC deck over 200 mismatch seeds, against 7.6% for the
  mirror MP1/MP2 (the comparator's notes, section "Bias spread at ss_cold"). M1 is now nine units, three in
  series in each of three columns, and Iu on the testbench's replica rose by 5% at tt (0.262 uA against 0.250 uA,
  run `signoff sim COPY reference_wake --corner tt`, COPY the configuration in a copy of the project with M1
  changed). MP1 and MP2 at W=16 L=8 matched better but moved WAKE's thresholds out of their rows, with the
  detector's copies MP3, MP4 and MP6 scaled alike and without, and slowed the start-up at ss_cold to 9.2 to
  11.3 us, so they stay at W=8 L=4.
- With the whole rectifier at 6.78 MHz and RANGE low (`range_switch` at ss_cold, schematic), the rail fell
  from 1.3 V to about 0.61 V in 10 to 15 cycles while WAKE stayed high and followed the rail. On that rail
  both comparator outputs sat high, so both high-side switches were closed together for 210 ns (RANGE
  switched) and 91 ns (RANGE held low). The rail detector starved with the loop, its regular-Vt output
  gates barely switched on a 0.6 V rail, node A lagged the rail, and the channel charge of the mirror stack
  held Y low. A first fix in the rail detector, with a short mirror stack and low-Vt output gates, let WAKE
  fall 1.77 us after the rail crossed 0.8 V at ss_cold, too late, and raised wake_rise_v above 1.05 V at
  ff_hot. It was dropped.
- The brown-out detector (MP12, MN14) is the fix. With MP12 at L=0.18 it tripped at 0.845 V on the slow
  ramp at ss_cold, 5 mV inside the specification's wake fall, so MP12 is now at L=0.15, which gives 0.824 V
  there (the rail detector's own fall) and a WAKE fall 0.091 us after the rail crossed 0.8 V in the
  brown-out copy (run `reference_wake` at ss_cold, schematic). In `range_switch` at ss_cold (schematic,
  `signoff sim signoff/violin_bridge.toml range_switch --corner ss_cold --samples 0`) both sides are no
  longer closed together in either run (0 ns and 0 ns), and WAKE falls 3 and 4 times. A gate still closes
  twice in one cycle in both runs (closings_max 2, closings_max_low 2). With RANGE held low, GS of the
  first side closes at the passive start, opens for about 20 ns when WAKE rises again, because the
  comparator output has not risen yet on the rail that has just come back, and closes again. With RANGE
  switched, the second side closes twice within 118 ns while the rail recovers from 0.83 V in the fast
  range with WAKE high.
- A slow fall of NI (MN11 at L=4 into a 2x2 um gate capacitor) delayed the WAKE rise after a brown-out by
  about 46 ns, so that the comparators could be biased before the hand-over (run `reference_wake` at
  ss_cold, schematic). In `range_switch` at ss_cold both sides were then closed together for 2.1 ns with
  RANGE held low, and a gate still closed twice in one cycle in both runs. It was dropped.
- With the brown-out detector, `range_switch` at tt and ff_hot (schematic, same command) meets all four
  rows: no time with both sides closed and at most one closing of a gate per cycle in both runs.
- With MN14 at L=4 (Iu/8) the detector tripped at about 0.76 V in the brown-out copy at ss_cold. In
  `wake_low` at ss_cold (schematic) the rail after WAKE dipped to 0.74 V, and WAKE fell 7 times. With MN14
  at L=16 (Iu/32) the trip fell to about 0.6 V (brown_fall_us 0.61 at ss_cold, missing the project's
  0.5 us), and `wake_low` still saw 2 falls. MN14 is now at L=8 (Iu/16), which trips at 0.695 V.
- With MN14 at L=8, `range_switch` at ss_cold (schematic) meets all four rows: 0 ns and 0 ns with both
  sides closed, at most one closing of a gate per cycle in both runs, and WAKE falls 3 and 4 times. The
  same bench at tt and ff_hot was run with MN14 at L=4 only (all four rows met) and was not repeated.
- `wake_low` at ss_cold misses with the detector (wake_falls 4, closings_after_wake 0 to 2). Without it
  (the reference before this change, same run) WAKE stays high, but the rail collapses after WAKE to
  about 0.4 V and stays there, and a gate misses its closing in some cycles (closings_after_wake 0 to 1),
  so `wake_low_closings` was already missed. The detector now restarts the part on that collapse, which
  `wake_low_held` counts as falls. The collapse itself comes from the comparator, which closes the switch
  only after the coil terminal's peak on a 1.2 V coil at ss_cold (design notes, section "A 1.2 V coil at
  ss_cold").
