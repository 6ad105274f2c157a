# Design notes

Each entry is a failure seen in a simulation of the whole rectifier, with its cause and the fix. The blocks'
own notes are in `comparator.md`, `driver.md` and `reference.md`. Every figure here comes from the schematic, except where a section names the extracted layouts.

## Reverse charge read from integration ringing

The first `pce_fast` run at tt printed a reverse charge of 27% of the forward charge, although the gates opened
about 1 ns before the coil terminal fell through VOUT. The current through the 0 V meter between the VOUT pin
and the 1 nF store changed sign at every time step (about 2.4 mA each way) while the switches were open. This is
the ringing of the trapezoidal rule on a stiff node, and the measurement counted every negative step as reverse
charge. The benches now run with Gear integration (`method=gear` in the configuration's `[spice]` options). The
same run then gave 0.46% reverse charge and the same PCE within 0.01 percentage points (run `pce_fast` at tt,
schematic).

## Start-up stalled at ss_cold

In the first `startup` run at ss_cold the rail stopped at 0.5 V and WAKE never rose. The body diodes of the
high-side switches drop about 0.95 V at -40 C, and the pass switches that tie each high-side gate to the
opposite coil terminal before WAKE are gated from the rail. At a 0.5 V rail their gates reached only 0.2 V,
so the high-side gates stayed between 0.5 and 0.9 V and the switches never closed. The driver now has a port
TERM on its own coil terminal. While WAKE is low, a small PMOS lifts a node to TERM, and that node drives two
NMOS from the high-side gates to OPP. When the own terminal is high the gate is pulled to the low opposite
terminal with the coil's full swing as gate drive, whatever the rail. Once WAKE is high, an NMOS holds the node
at VSS. In the `startup` debug run at ss_cold the passive rail then rose to 1.1 V within 19 cycles.

## Leakage of the F segment in the slow range at ff_hot

`pce_slow` at ff_hot gave 74.4% PCE and 12.3% reverse charge. Between the conduction windows, about 17 uA flowed
back out of the VOUT pin into the low coil terminal. The open F segment (560 um of pfet_01v8 at L = 0.15 um)
leaks about 21 nA per um at 85 C with its gate at VOUT, and it is idle for the whole slow range. At L = 0.18 um
the same device leaks 0.09 nA per um, and its on-resistance is about 25% higher. The F segments are now 700 um
at L = 0.18 um, which keeps the current path at 11.1 ohm at tt and 15.0 ohm at ss_cold (run `bridge_ron`). The
same `pce_slow` run at ff_hot then gave 86.8% PCE and 0.60% reverse charge.

## Control too slow on a rail near WAKE's threshold at ss_cold

With the start-up fixed, WAKE rose at ss_cold on a passive rail of 1.1 V. The rail then fell to about 0.77 V
and stayed there. At a 1.0 V rail the comparator's fast tail and gain currents collapse (6.2 uA in place of
41 uA at 1.05 V, run `comparator_delay` at ss_cold with the rail set to 0.95, 1.05, 1.15 and 1.28 V), so its
output rose only after the coil terminal had peaked, and the switch stayed closed for about 25 ns after the
terminal fell below VOUT, which emptied the store.

The comparator was reworked first. Its bias now takes NB straight into switched mirrors and uses low-Vt PMOS
loads and cascodes, so at a 0.95 V rail at ss_cold its fast tail keeps 25 uA (78% of its value at 1.28 V). The
driver still failed there, because every pull-up of its chain was a regular-Vt PMOS, which carries about
2.8 uA per um at that rail. Every device of the driver that switches on an edge is now low-Vt, and the
comparator and driver together open the switch 2.39 ns after the coil terminal falls through a 0.95 V rail at
ss_cold (run `comparator_delay` at ss_cold with the rail set to 0.95 V). The row `net_turn_off_at_wake` of
`control_wake` now times every opening of the switch in the cycles just after WAKE, on a rail ramped through the
wake threshold, at every corner. The low-Vt devices leak more at ff_hot, where the two drivers draw 62 uA in the
fast range and 3.9 uA in the slow range (run `driver_delay` at ff_hot), against 33 uA and 1.3 uA before. The
control-current limits are set at tt, where the drivers draw 29 uA and 0.09 uA.

The row stayed open at ss_cold after that rework (2.81 ns against 2.5 ns on a 0.96 V rail, `control_wake` in
the first CI run). Three attempts were made, each in `control_wake` at ss_cold: 25% more fast current in the
comparator (2.73 ns), two more folding units on the INP side for a larger deliberate offset (2.56 ns), and four
more such units (2.33 ns). The last one is kept. It makes the switch open earlier at every corner, which costs
about 0.7 percentage points of PCE at 6.78 MHz at tt (82.6%) and 0.9 at ff_hot (80.0%), run `pce_fast` in CI.

## Both sides closed on a collapsed rail at ss_cold

With RANGE low at 6.78 MHz (`range_switch` at ss_cold, schematic) the slow comparators can not follow the input,
so the active rail fell from 1.3 V to about 0.61 V within 15 cycles. WAKE stayed high and followed the rail,
because the rail detector compares mirrored currents that starve with the loop and its regular-Vt output gates
barely switch on a 0.6 V rail. On that rail both comparator outputs sat high, and both high-side switches were
closed together for 210 ns (RANGE switched) and 91 ns (RANGE held low). The reference now has a brown-out
detector (a regular-Vt PMOS sensor against a mirrored Iu/16 load, with low-Vt devices that pull WAKE low), which
drops WAKE on a rail below about 0.7 V at ss_cold. The part then falls back to its passive start and wakes again,
and `range_switch` shows no time with both sides closed at tt, ss_cold and ff_hot. The reference's notes hold
the three attempts.

## A 1.2 V coil at ss_cold

With a 1.2 V coil from rest at ss_cold, WAKE rises at 6.79 us on a 1.03 V passive rail, and the active rail
then falls below the brown-out trip within four cycles. WAKE falls and the part restarts four times in 20 us,
with 0 to 2 closings of a gate per cycle after the first WAKE. The figures in this section come from
`signoff sim signoff/violin_bridge.toml wake_low --corner ss_cold --samples 0 -j 1`, with the bridge and the
comparator from their extracted layouts (capacitance only) and the driver and the reference from their
schematics. The waveforms come from a copy of `benches/wake_low.sp` that also saves the coil terminals,
both comparator outputs, driver nodes and the VOUT and VDDC pin currents. That copy is not kept.

### Cause

The active switch closes too late in each cycle to carry the charge that the rail needs. The table compares the
high side on ACP in the last passive cycle before WAKE with the first active cycle after it. Times are from the
start of the cycle, and the charge is the forward charge into the VOUT pin in that half cycle.

| figure | passive, before WAKE | active, first cycle after WAKE |
|---|---|---|
| rail | 1.010 V | 0.986 V |
| ACP rises above the rail | 60.7 ns | 61.0 ns |
| ACP rises 75 mV above the rail (about the comparator's trip point) | 63.9 ns | 64.0 ns |
| ACP peak | 73.9 ns | 73.7 ns |
| comparator OUT crosses VDD/2 | 74.7 ns | 75.1 ns |
| GF crosses VDD/2, switch closed | 62.9 ns | 80.3 ns |
| ACP falls below the rail | 85.4 ns | 87.3 ns |
| forward charge in the half cycle | 60.9 pC | 7.5 pC |
| reverse charge in the half cycle | 5.3 pC | 1.0 pC |

The start-up pull-down closes the switch 2.2 ns after the terminal rises above the rail and holds it for most
of the 24.5 ns in which the terminal stays above it. The comparator's output rises 11 ns after its trip
point, which is after the terminal's peak, and the driver adds 5.2 ns. The switch then conducts only on the
falling side of the peak, so the rail falls, the comparator slows further (26 ns from the trip point to OUT on
a 0.85 V rail two cycles later) and the switch stops closing at all. Reverse current and the hand-over play no
part. The gates are held through the hand-over, and the late turn-off costs about 1 pC per half cycle.

### Power budget

The coil's power is not the limit. A 12 nH coil at Q 30 tuned at 6.78 MHz is a source of 15.3 ohm at
resonance, so a 1.2 V open-circuit peak makes 11.7 mW available. The load draws 0.67 mW at a 1.0 V rail
and the control about 70 uA, or 0.07 mW (the VDDC pin current averaged over the last passive cycles, with the
comparators already biased in the fast range). Per half cycle, the rail needs 49 pC for the load and 5 pC for
the control, about 54 pC in all.

The limit is the time for which the switch is closed. At a 1.0 V rail at ss_cold the closed high side measures
about 30 ohm from the terminal to VOUT, and the terminal rises only about 140 mV above the rail. The forward
charge of the last passive cycle, counted from a later closing time to the end of the half cycle, shows what a
switch closed at that time can deliver on the same tank and rail.

| switch closed at | forward charge |
|---|---|
| 62.7 ns (the passive path) | 60.4 pC |
| 64.0 ns (comparator trip point, no delay) | 60.2 pC |
| 66.0 ns | 57.2 pC |
| 68.0 ns | 52.0 pC |
| 70.0 ns | 44.8 pC |
| 74.0 ns (terminal peak) | 27.1 pC |
| 75.1 ns (comparator OUT, driver without delay) | 22.6 pC |
| 80.3 ns (the run) | 4.4 pC |

To hold a 1.0 V rail the switch must close by about 67 ns, within about 3 ns of the comparator's trip point.
The extracted comparator takes 11 ns there, so even a driver without delay would deliver 22.6 pC, 42% of the
need. With this architecture, in which the comparator alone closes the switch once WAKE is high, a 1.2 V coil
at ss_cold can not hold the active rail. The driver can not move the comparator's output earlier. A larger
unit current from the reference would speed the comparator, but it would also raise the comparator's
fast-range offset, which follows the overdrive, and the wake threshold. That was not tried.

### Attempts

| attempt | run | figure | why it fell short |
|---|---|---|---|
| brown-out detector at Iu/8, Iu/16 and Iu/32 (the reference's notes) | `wake_low` at ss_cold, schematic comparator | 7, 4 and 2 falls of WAKE | the detector only restarts the part on a rail that collapses anyway |
| faster turn-on of the driver (MN1 1.5 um, MN7 and MN8 8 and 16 um, MP11 and MP21 6 um, MNF 48 um, MN17 2 um), not kept | `wake_low` at ss_cold, extracted comparator, same command | OUT to GF 4.0 ns in place of 5.2 ns, 10.6 pC in the first active half cycle, 4 falls, 0 to 1 closings | the comparator's output comes after the terminal's peak |
| comparator with its folding-node clamp, a lighter gain node and 28 units on MP1F (the comparator's notes) | `wake_low` at ss_cold in the `.ci/run` of this change, extracted comparator | 5 falls of WAKE, 0 to 1 closings per cycle after WAKE | the turn-on at 6.78 MHz and a 1.45 V rail is 4 to 5 ns faster, but on the 1.0 V rail the comparator still closes the switch late |

The remaining routes lie outside the driver and the reference's sizing. One is a comparator whose offset
changes sign with the switch state, so that it trips as the terminal crosses the rail, which belongs to the
delay-compensation work. The other is a driver that keeps the start-up pull-down closing the switch while WAKE
is high and the rail is low. That reverses the fix of the boost path, which conducted while WAKE was high and
closed both sides together with RANGE low at ss_cold, so it needs its own design review. A 1.2 V coil is below
the specification's 1.5 V. The README states it as a limitation, and the rows `wake_low_held` and
`wake_low_closings` stay in `signoff/pending` with these figures.

## The comparator slowed down by its layout

The first extraction of the comparator carried about 51 fF of wiring on each drain of the input pair, against
the 2 fF estimated in the schematic. The fast trip point sits 72 to 77 mV above INN, and the coil terminal rises
only about 100 mV above the rail, so the slowed first stage let the terminal fall back before OUT rose, and the
switch closed on its body diode alone. The unit arrays were redrawn as two-finger units with shared diffusion
and the drain rows were moved next to the cascodes, which halved that wiring (22 fF). The comparator's own
notes hold the three attempts. OUT still did not rise in the fast range at ff_hot on that extraction, and the
whole rectifier closed its switch late, which cost voltage conversion ratio. Each idle folding node collapsed to
the tail while the other side carried the whole tail current, and had to be charged back at every crossing. A clamp on the folding nodes, a lighter gain node and a smaller offset
then brought the fast-range rows back on the extraction (the comparator's notes, section folding-node clamp,
gain node and offset). An offset that changes sign with the switch state does not serve here, because the tank
holds the terminal stiff, so right after the switch closes the comparator sees the same small difference that
closed it and would open it again at a larger turn-off offset.
