# Design notes

Each entry is a failure seen in a simulation of the whole rectifier, with its cause and the fix. The blocks'
own notes are in `comparator.md`, `driver.md` and `reference.md`. Every figure here comes from the schematic.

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

With a 1.2 V coil from rest at ss_cold (`wake_low`, schematic), WAKE rises on a 1.02 V passive rail, but the
active rail then falls to about 0.4 V. The cause of that collapse has not been found yet. Without the brown-out detector WAKE stays high on that rail and a gate misses its
closing in some cycles. With it, WAKE falls and the part restarts four times in the run. A 1.2 V coil is below
the specification's 1.5 V, so the README states it as a limitation, and the rows `wake_low_held` and
`wake_low_closings` stay in `signoff/pending`.

## The comparator slowed down by its layout

The first extraction of the comparator carried about 51 fF of wiring on each drain of the input pair, against
the 2 fF estimated in the schematic. The fast trip point sits 72 to 77 mV above INN, and the coil terminal rises
only about 100 mV above the rail, so the slowed first stage let the terminal fall back before OUT rose, and the
switch closed on its body diode alone. The unit arrays were redrawn as two-finger units with shared diffusion
and the drain rows were moved next to the cascodes, which halved that wiring (22 fF). The comparator's own
notes hold the three attempts. OUT still does not rise in the fast range at ff_hot on the extraction, and the
whole rectifier closes its switch late, which costs voltage conversion ratio. Each row that this moves is listed
in `signoff/pending` with its figure. The cause is the large deliberate offset, which the wake threshold needs
for turn-off and which delays turn-on by as much. An offset that changes sign with the switch state is the fix,
and it belongs to the delay-compensation work.
