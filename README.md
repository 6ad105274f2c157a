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

The sign-off netlists are the extracted layouts of the bridge and the comparator (capacitance only, with the
parallel fingers of each device merged into one) with the driver and the reference on their schematics. The
table gives their figures from `make check` in the `.ci/run` of commit ff28a9a, beside the same benches on the schematics of all four cells (`signoff sim
signoff/violin_bridge.toml pce_fast pce_slow startup --schematic --corner tt,ss_cold,ff_hot,ss_cold_high_coil
--samples 0` on the same commit, with the schematics' estimated wire loads, not a sign-off). The typical corner
is tt, 27 C with a 1.7 V coil peak. The worst corner is the one with the poorest figure of the four corners of
`signoff/corners.toml`; ss_cold_high_coil is ss, -40 C with a 1.95 V coil.

| Figure | Specification | Extracted, tt | Extracted, worst corner | Schematic, tt | Schematic, worst corner | Bench |
|---|---|---|---|---|---|---|
| PCE at 6.78 MHz into 1.5 kohm | 70% or more | 79.2% | 76.7% (ff_hot) | 78.9% | 74.2% (ff_hot) | `pce_fast` |
| Voltage conversion ratio at 6.78 MHz | 0.85 or more | 0.899 | 0.884 (ss_cold) | 0.896 | 0.891 (ff_hot) | `pce_fast` |
| Reverse charge at 6.78 MHz | 10% or less | 0.61% | 1.44% (ss_cold) | 0.47% | 0.55% (ss_cold_high_coil) | `pce_fast` |
| Reverse charge at 6.78 MHz, margin | 7% or less (own row) | 0.61% | 1.44% (ss_cold) | 0.47% | 0.55% (ss_cold_high_coil) | `pce_fast` |
| Latest opening after the terminal falls through VOUT, 6.78 MHz | none | -2.21 ns | 1.01 ns (ss_cold) | -5.36 ns | -1.55 ns (ss_cold) | `pce_fast` |
| Switch current at that opening, most negative | none | +5.11 mA | -1.31 mA (ss_cold) | +8.79 mA | +2.33 mA (ss_cold) | `pce_fast` |
| Control current, fast range | 200 uA or less at tt | 167 uA |  | 166 uA |  | `pce_fast` |
| PCE at 125 kHz into 20 kohm | 80% or more | 90.2% | 87.1% (ff_hot) | 90.3% | 87.3% (ff_hot) | `pce_slow` |
| Reverse charge at 125 kHz | 5% or less | 0.95% | 1.52% (ss_cold_high_coil) | 0.08% | 0.17% (ff_hot) | `pce_slow` |
| Control current, slow range | 6 uA or less at tt | 3.4 uA |  | 3.2 uA |  | `pce_slow` |
| PCE at 125 kHz, ff_hot with a 1.5 V coil | 80% or more (own row) |  | 85.8% (ff_hot vcoil=1.5) |  | 85.8% (ff_hot vcoil=1.5) | `pce_slow` |
| Start-up to 90% at 6.78 MHz | 10 us or less | 3.49 us | 3.74 us (ss_cold) | 3.46 us | 3.67 us (ss_cold) | `startup` |
| Closings per cycle, both ranges | 1 | 1 | 1 (every corner) | not run | not run | `function` |
| Reference start-up, both ranges | 10 us or less | 2.08 us | 3.93 us (ss_cold) | not run | not run | `ref_startup` |
| PCE at 6.78 MHz, ten mismatch samples at tt | 70% or more |  | 77.2% (tt sample 5) |  | not run | `pce_fast` |
| VCR at 6.78 MHz, ten mismatch samples at tt | 0.85 or more |  | 0.893 (tt sample 5) |  | not run | `pce_fast` |
| Reverse charge at 6.78 MHz, ten mismatch samples at tt | 10% or less |  | 0.61% (tt sample 8) |  | not run | `pce_fast` |
| Reverse charge at 6.78 MHz, ten mismatch samples at ss_cold_high_coil | 10% or less (own row) |  | 1.00% (sample 8) |  | not run | `pce_fast` |
| Reverse charge at 6.78 MHz, fifty mismatch samples at ss_cold | 10% or less (own row) |  | 4.47% (sample 3) |  | not run | `pce_fast` |
| PCE at 125 kHz, ten mismatch samples at tt | 80% or more |  | 89.9% (tt sample 5) |  | not run | `pce_slow` |
| Reverse charge at 125 kHz, ten mismatch samples at tt | 5% or less |  | 2.29% (tt sample 1) |  | not run | `pce_slow` |
| Reverse charge at 125 kHz, twenty mismatch samples at ss_cold_high_coil | 5% or less (own row) |  | 5.38% (sample 12), missed |  | not run | `pce_slow` |
| Start-up, ten mismatch samples at tt | 10 us or less |  | 3.51 us (tt sample 3) |  | not run | `startup` |
| Model PCE less the transistors' PCE, 6.78 MHz | 3 points or less | 0.83 | 0.83 (tt) | | | `model` |
| Model PCE less the transistors' PCE, 125 kHz | 3 points or less | 0.03 | 0.33 (ss_cold) | | | `model` |

The start-up time and the project's own rows are in the run's report (`build/signoff/violin_bridge/spec/table.md`
after `make check`). Every row that misses is in `signoff/pending`, with its figure. On the extraction every
locked row holds at every corner and in the ten mismatch samples at tt, the model's two rows among them: the
Python model, fitted at each corner to block benches on the same netlists, gives the transistors' PCE within
0.9 points in both ranges (the datasheet, section "The model").

The reverse charge over mismatch samples at the corner where each range is worst is a row of the project's own.
At 6.78 MHz the row draws fifty samples at ss_cold and reads 0.60% to 4.47% (mean 1.86%, standard deviation
0.87%), under the specification's 10% in every sample. `make reverse_spread` runs the same bench over 200
samples and prints each sample's control current beside its reverse charge: on commit ff28a9a it read 0.60% to
6.11%, with control currents of 98.4 to 145.0 uA around 123.0 uA without mismatch (`signoff sim
signoff/violin_bridge.toml pce_fast --corner ss_cold --samples 200`, extracted bridge and comparator). Before
the reference's NB diode took nine units and the comparator's fast PMOS reference MPF0 four, the same 200
samples read 0.59% to 11.71%, and the control current fell to 72.3 uA, a third under its nominal value (the
comparator's notes, section "Bias spread at ss_cold"). At 125 kHz the row draws twenty samples at
ss_cold_high_coil and reads 0.77% to 5.38% (mean 2.50%, standard deviation 1.21%), so the specification's 5%
fails there in one of the twenty samples, 5.38% in sample 12. That row is listed in `signoff/pending` with its
recorded attempts: the slow comparator's untrimmed offset comes mostly from its slow folding sources, and every
larger or longer slow source or larger slow offset that met the row made a gate close twice or both sides close
together with RANGE held low at 6.78 MHz (the comparator's notes, section "Mismatch at ss_cold and in the slow
range").

The project's other rows that still miss are listed with their figures and attempts. They are the turn-off on a
rail at the wake threshold (`net_turn_off_at_wake` and its mismatch row) and the start-up with a 1.2 V coil
(`wake_low_held`, `wake_low_closings`), both set by the comparator's speed on a 1.0 V rail.

In two of the ten mismatch samples of `pce_fast` at ss_cold_high_coil and twelve of the fifty at ss_cold, a gate
opens near the current's reversal and closes once more in the same cycle (the comparator's notes, section "Bias
spread at ss_cold"). The reverse charge stays at 2.11% or less there, `function` counts one closing per cycle at
the four corners, and no row counts closings in `pce_fast`.

On the schematics at ff_hot the F gates close twice in most cycles, because the faster schematic comparator opens
the switch while it still carries forward current and then trips again. The extraction does not do this, and
`function` counts one closing per cycle there (the comparator's notes, section "Schematic against layout at
ff_hot").

The simulations of that run add up to 106 CPU-minutes, under the 190 CPU-minutes with which CI ends within its
120-minute limit on a two-core machine (the run-time notes, with the sum per bench). Most of the saving comes
from the merged fingers: Magic writes each finger as a transistor of its own, 830 in the whole rectifier,
and with the merged netlists the benches simulate 314 devices (the count of the `.ci/run` of commit ff28a9a).

The comparator's first layout made it slower than its schematic, because the wiring on the drains of its input
pair was about ten times the schematic's estimate, and the fast range then missed its voltage conversion ratio.
A clamp that keeps the idle folding node from collapsing, a lighter gain node and a smaller deliberate offset
brought it back (the comparator's notes, section folding-node clamp, gain node and offset).

At ss, -40 C with a 1.95 V coil that comparator saturated while its switch conducted, so its offset acted at
turn-on but hardly at turn-off, and the reverse charge at 6.78 MHz was 10.3%. That condition is now the fourth
corner, `ss_cold_high_coil`. The folding boost keeps the comparator out of saturation while the switch
conducts (the comparator's notes, section turn-off after conduction), and the tail's multiplier takes four units
in each of its devices, so that the tail stays below the folding currents over mismatch (the comparator's
notes, section "Mismatch at ss_cold_high_coil"). At ss, -40 C the fast folding sources then still sat in triode
near the trip point, and the comparator's mirror carried most of its offset's spread, so over twenty samples at
ss_cold six exceeded 10%. In the fast range VCP now sits lower, so that the folding sources stay in saturation,
the mirror is longer and the deliberate offset larger (the comparator's notes, section "Mismatch at ss_cold
and in the slow range"). Over fifty samples at ss_cold a sample with low bias current still exceeded 10%: the
comparator opens later the less current it draws, and its bias copied the threshold of a single NB unit in the
reference and a single PMOS unit in its fast reference. Both are now arrays of units in series and parallel,
nine and four units with the W/L of one (the comparator's notes, section "Bias spread at ss_cold"). Against the
comparator before these two repairs, PCE at 6.78 MHz is 2.7 points lower at tt (79.2% against 81.9%) and 3.6
points lower at ff_hot (76.7% against 80.3%), because each switch now opens earlier with forward current and the
fast range draws 34 uA more at tt.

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
so each gate closes 31 to 32 times per cycle and PCE falls to 30.7% (`wrong_range` at tt, extracted bridge and
comparator, `make special_cases` on commit ff28a9a). With RANGE low at 6.78 MHz the slow comparators
can not follow, the rail collapses, and the brown-out detector makes the part hiccup between its passive start
and wake-up. When RANGE is switched at 6.78 MHz, both sides never close together at the four corners
(`range_switch`, the `.ci/run` of commit ff28a9a); before the bias repair they did for 26 ns at ss, -40 C with
a 1.95 V coil in the cycles after RANGE returned high (the driver's notes). With RANGE held low, each gate
closes at most once in a cycle at every corner, also at a WAKE after a brown-out. Below the specified coil peak the part may not settle. With a 1.2 V coil at ss_cold the
rail collapses after WAKE and the part restarts repeatedly, because the comparator closes the switch only
after the coil terminal's peak, while the passive start-up closes it as the terminal rises above the rail (see
the design notes, section "A 1.2 V coil at ss_cold"). The crossings and special cases are recorded in
the page "Crossings and special cases".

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
scipy and pytest (and matplotlib for the datasheet's plots), and `signoff`, the sign-off command of this machine. `signoff` runs the testbenches at the corners of
`signoff/corners.toml` and holds every figure to the limits in `signoff/violin_bridge.limits.toml`. Only a run
whose last line is SIGNOFF PASS is signed off.

Run the PCE at 6.78 MHz at the typical corner, without mismatch samples (it builds the netlists and the
layouts first):

    make pce_fast

Run the tests and the whole sign-off:

    make check

`make` netlists the leaf cells from `cells/*.sch` into `build/sch` (with estimated wire loads where a cell is not
drawn) and `build/lvs` (without them), draws the bridge and the comparator with Magic into `build/layout`, and
extracts them into `build/extracted`, where `layout/merge_parallel.py` writes the parallel fingers of each device
as one instance for the benches.
`make check` runs the measurement tests with pytest, prints `signoff/pending`, and then runs `signoff run` on
`signoff/bridge.toml` and `signoff/comparator.toml` (each drawn block alone, with DRC, LVS and one row on its
extraction) and on `signoff/violin_bridge.toml` (every row of the whole rectifier).

The crossings and the special cases run outside CI:

    make crossings
    make special_cases

So does the reverse charge at 6.78 MHz over 200 mismatch samples at ss_cold, about an hour of simulation, which
prints each sample's control current beside its reverse charge (`benches/spread.py`):

    make reverse_spread

The model's sweep over coil amplitude and load fits the model at the four corners and writes the page "Model
sweep over coil amplitude and load" in `doc/`, and the datasheet's plots need it and a sign-off run (`make check`) first, and matplotlib:

    make sweep
    make datasheet_plots

## Files

| Folder | Contents |
|---|---|
| `cells/` | the leaf cells as xschem schematics; three of them are written by the `*_sch.py` script beside them |
| `netlist/` | the top cell `violin_bridge` with its wire loads between cells |
| `benches/` | ngspice testbenches, the coil, `measure.py`, which takes the figures from the waveforms, `spread.py`, which tables the mismatch samples of a run, and `cases.toml`, the crossings and special cases |
| `model/` | the Python model of the rectifier, its fits to the block benches, its command testbench and its sweep |
| `tests/` | pytest tests of the measurements, the model and the fits, their inputs in `cases/`, and the planted faults in `faults/` |
| `layout/` | the Magic scripts of the drawn cells, the extraction configuration, the finger merge and the layout plot script |
| `signoff/` | the sign-off configurations, the locked limits and corners, and the pending list |
| `doc/` | the datasheet and its plots, the model's sweep, design notes, the design review table, the notes and layout plots of each block, the crossings and special cases |
