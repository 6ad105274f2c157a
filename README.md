# violin-bridge

violin-bridge is an active full-wave rectifier for the wireless-power receiver of a power-management chip, in
SKY130 at transistor level. It turns the voltage of a tuned receiver coil into a DC rail, and that rail is also
its only supply. The static pin RANGE selects the fast range at 6.78 MHz (high) or the low-power range at
125 kHz (low). Each high-side switch is an active diode, closed by an NMOS differential-pair comparator whose
tail current RANGE moves from weak inversion (slow range, about 0.5 uA) to strong inversion (fast range, about
40 uA). While its switch conducts, each comparator feeds both folding nodes of its input stage 20 more current
units, so the input pair never empties the fold and the deliberate offset opens the switch close to the moment
the current would reverse. The low side is a gate-cross-coupled NMOS pair.

```
 coil                                                                     store and load
 ACP o----+-------------------------------------------+------------------o VOUT --+-- C_store, R_L
          |            bridge                         |                            |
 ACN o----|--+   MP1 ACP->VOUT, MP2 ACN->VOUT (F, S)  |                            |
          |  |   MN1 ACP->VSS, MN2 ACN->VSS (cross-coupled)                        |
          |  |                                                                     |
          +--|--> comparator 1 (INP=ACP, INN=VOUT) --> driver 1 (OPP=ACN) --> GP1F, GP1S
             +--> comparator 2 (INP=ACN, INN=VOUT) --> driver 2 (OPP=ACP) --> GP2F, GP2S
   reference (beta multiplier, start-up, WAKE) --> NB, WAKE                         |
 VDDC o--- comparators, reference, drivers; tied to VOUT outside the IP -----------+
```

Until the reference raises WAKE, each driver's start-up path closes its high-side switch while the switch's own
terminal is above the rail and holds it open otherwise, so the high side works as a gate-cross-coupled pair and
the rail comes up passively. WAKE rises once the rail is above about 1.0 V and the reference current is good,
and the drivers then take the gates, the output stages first and the start-up path a few ns later. A brown-out
detector in the reference drops WAKE again when the rail collapses, so the part falls back to its passive start.

## Results

The sign-off netlists are the extracted layouts of the bridge and the comparator (capacitance only) with the
driver and the reference on their schematics. The table gives their figures from the CI run of
`signoff run signoff/violin_bridge.toml` (`.ci/run` in a fresh clone), which ended SIGNOFF OPEN in 26.1 minutes, beside the same
benches on the schematics of all four cells (`signoff sim signoff/violin_bridge.toml BENCH --schematic --corner
tt,ss_cold,ff_hot --samples 0`, with the schematics' estimated wire loads, not a sign-off). The typical corner
is tt, 27 C with a 1.7 V coil peak. The worst corner is the one with the poorest figure of the three corners of
`signoff/corners.toml`.

| Figure | Specification | Extracted, tt | Extracted, worst corner | Schematic, tt | Schematic, worst corner | Bench |
|---|---|---|---|---|---|---|
| PCE at 6.78 MHz into 1.5 kohm | 70% or more | 82.4% | 81.2% (ff_hot) | 83.2% | 81.4% (ff_hot) | `pce_fast` |
| Voltage conversion ratio at 6.78 MHz | 0.85 or more | 0.901 | 0.881 (ss_cold) | 0.909 | 0.902 (ss_cold) | `pce_fast` |
| Reverse charge at 6.78 MHz | 10% or less | 2.5% | 9.3% (ss_cold) | 0.52% | 0.60% (ss_cold) | `pce_fast` |
| Control current, fast range | 200 uA or less at tt | 126 uA |  | 126 uA |  | `pce_fast` |
| PCE at 125 kHz into 20 kohm | 80% or more | 90.4% | 87.5% (ff_hot) | 90.5% | 87.8% (ff_hot) | `pce_slow` |
| Reverse charge at 125 kHz | 5% or less | 0.88% | 1.0% (ss_cold) | 0.08% | 0.17% (ff_hot) | `pce_slow` |
| Control current, slow range | 6 uA or less at tt | 3.2 uA |  | 3.1 uA |  | `pce_slow` |
| PCE at 125 kHz, ff_hot with a 1.5 V coil | 80% or more (own row) |  | 86.4% (ff_hot vcoil=1.5) |  | 86.4% (ff_hot vcoil=1.5) | `pce_slow` |
| Start-up to 90% at 6.78 MHz | 10 us or less | 3.49 us | 3.65 us (ss_cold) | 3.47 us | 3.64 us (ss_cold) | `startup` |
| Closings per cycle, both ranges | 1 | 1 | 1 (every corner) | not run | not run | `function` |
| Reference start-up, both ranges | 10 us or less | 2.19 us | 3.50 us (ss_cold) | not run | not run | `ref_startup` |
| PCE at 6.78 MHz, ten mismatch samples at tt | 70% or more |  | 79.5% (tt sample 5) |  | not run | `pce_fast` |
| VCR at 6.78 MHz, ten mismatch samples | 0.85 or more |  | 0.880 (tt sample 5) |  | not run | `pce_fast` |
| Reverse charge at 6.78 MHz, ten mismatch samples | 10% or less |  | 8.9% (tt sample 5) |  | not run | `pce_fast` |
| PCE at 125 kHz, ten mismatch samples | 80% or more |  | 89.9% (tt sample 9) |  | not run | `pce_slow` |
| Reverse charge at 125 kHz, ten mismatch samples | 5% or less |  | 2.8% (tt sample 5) |  | not run | `pce_slow` |
| Start-up, ten mismatch samples | 10 us or less |  | 3.51 us (tt sample 4) |  | not run | `startup` |

The start-up time and the project's own rows are in the run's report (`build/signoff/violin_bridge/spec/table.md`
after `make check`). Every row that misses is in `signoff/pending`, with its figure. On the extraction every
locked row holds at every corner and in every mismatch sample, except the model's two rows, whose model is not
built yet. The project's own rows that still miss are listed there with their figures and attempts. They are
the turn-off on a rail at the wake threshold (`net_turn_off_at_wake` and its mismatch row) and the start-up with
a 1.2 V coil (`wake_low_held`, `wake_low_closings`), both set by the comparator's speed on a 1.0 V rail, the
comparator's own turn-off row at ss_cold (`net_turn_off_fast`, on a testbench that drives INP as the terminal
of a conducting switch) and the 7% margin on the reverse charge at ss_cold (`reverse_fast_margin`), both set by
the comparator's second stage on a 1.28 V rail (the comparator's notes), and two cases with RANGE set wrong
for the input (`range_switch_overlap` at ss_cold_high_coil, `range_low_closings` at ss_cold, the driver's
notes).

The comparator's first layout made it slower than its schematic, because the wiring on the drains of its input
pair was about ten times the schematic's estimate, and the fast range then missed its voltage conversion ratio.
A clamp that keeps the idle folding node from collapsing, a lighter gain node and a smaller deliberate offset
brought it back (the comparator's notes, section folding-node clamp, gain node and offset).

At ss, -40 C with a 1.95 V coil that comparator saturated while its switch conducted, so its offset acted at
turn-on but hardly at turn-off, and the reverse charge at 6.78 MHz was 10.3%. That condition is now the fourth
corner, `ss_cold_high_coil`. The folding boost keeps the comparator out of saturation while the switch
conducts (the comparator's notes, section turn-off after conduction).

The coil is a 12 nH inductor at Q 30 for 6.78 MHz (8.2 uH for 125 kHz), tuned by a parallel capacitor, with the
EMF set so that the open-circuit peak across ACP and ACN is the corner's coil amplitude. The voltage conversion
ratio depends on the coil's resistance, so it holds for this coil.

## Operating conditions

| Condition | Range |
|---|---|
| Coil open-circuit peak | 1.5 V to 1.95 V |
| Temperature | -40 C to 85 C |
| Input frequency | 6.78 MHz with RANGE high, 125 kHz with RANGE low |
| Load | 1.5 kohm and 1 nF at 6.78 MHz, 20 kohm and 10 nF at 125 kHz |

RANGE must match the input frequency. With RANGE high at 125 kHz every closing re-trips the fast comparator,
so each gate closes 39 times per cycle and PCE falls to 36.9% (`wrong_range` at tt, extracted bridge and
comparator, `make special_cases`). With RANGE low at 6.78 MHz the slow comparators
can not follow, the rail collapses, and the brown-out detector makes the part hiccup between its passive start
and wake-up. When RANGE is switched at 6.78 MHz, both sides never close together at tt, ss_cold and
ff_hot (`range_switch`). At ss, -40 C with a 1.95 V coil they close together for up to 66 ns in the cycles
after RANGE returns high, and with RANGE held low at ss_cold a gate can close twice in one cycle at a WAKE
after a brown-out. Both rows are listed in `signoff/pending`. Below the specified coil peak the part may not settle. With a 1.2 V coil at ss_cold the
rail collapses after WAKE and the part restarts repeatedly, because the comparator closes the switch only
after the coil terminal's peak, while the passive start-up closes it as the terminal rises above the rail (see
the design notes, section "A 1.2 V coil at ss_cold"). The crossings and special cases are recorded in
`doc/corner_cases.md`.

## Ports

| Port | Direction | Description |
|---|---|---|
| ACP, ACN | input | Coil terminals, each swinging from about -0.1 V to VOUT + 0.1 V |
| VOUT | output | Rectified output, 1.28 V to about 1.9 V, also the n-well of the high-side switches |
| VDDC | supply | Supply of the comparators, reference and drivers, tied to VOUT outside the IP |
| RANGE | input | Static CMOS level referred to VDDC, high for 6.78 MHz and low for 125 kHz |
| VSS | supply | Ground and substrate |

## Using it

You need the SKY130 PDK (sky130A) under `$PDK_ROOT`, xschem, ngspice, Magic, GNU make, Python 3 with numpy,
scipy and pytest, and `signoff`, the sign-off command of this machine. `signoff` runs the testbenches at the corners of
`signoff/corners.toml` and holds every figure to the limits in `signoff/violin_bridge.limits.toml`. Only a run
whose last line is SIGNOFF PASS is signed off.

Run the PCE at 6.78 MHz at the typical corner, without mismatch samples (it builds the netlists and the
layouts first):

    make pce_fast

Run the tests and the whole sign-off:

    make check

`make` netlists the leaf cells from `cells/*.sch` into `build/sch` (with estimated wire loads where a cell is not
drawn) and `build/lvs` (without them), and draws the bridge and the comparator with Magic into `build/layout`.
`make check` runs the measurement tests with pytest, prints `signoff/pending`, and then runs `signoff run` on
`signoff/bridge.toml` and `signoff/comparator.toml` (each drawn block alone, with DRC, LVS and one row on its
extraction) and on `signoff/violin_bridge.toml` (every row of the whole rectifier).

The crossings and the special cases run outside CI:

    make crossings
    make special_cases

## Files

| Folder | Contents |
|---|---|
| `cells/` | the leaf cells as xschem schematics; three of them are written by the `*_sch.py` script beside them |
| `netlist/` | the top cell `violin_bridge` with its wire loads between cells |
| `benches/` | ngspice testbenches, the coil, `measure.py`, which takes the figures from the waveforms, and `cases.toml`, the crossings and special cases |
| `tests/` | pytest tests of the measurements, their inputs in `cases/`, and the planted faults in `faults/` |
| `layout/` | the Magic scripts of the drawn cells and the layout plot script |
| `signoff/` | the sign-off configurations, the locked limits and corners, and the pending list |
| `doc/` | design notes, the design review table, the notes and layout plots of each block, the crossings and special cases |
