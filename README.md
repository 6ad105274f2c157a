# violin-bridge

violin-bridge is an active full-wave rectifier for the wireless-power receiver of a power-management chip, in
SKY130 at transistor level. It turns the voltage of a tuned receiver coil into a DC rail, and that rail is also
its only supply. The static pin RANGE selects the fast range at 6.78 MHz (high) or the low-power range at
125 kHz (low). Each high-side switch is an active diode, closed by an NMOS differential-pair comparator whose
tail current RANGE moves from weak inversion (slow range, about 0.5 uA) to strong inversion (fast range, about
40 uA). The low side is a gate-cross-coupled NMOS pair.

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

Until the reference raises WAKE, each high-side gate is tied to the opposite coil terminal, so the rail comes up
passively. WAKE rises once the rail is above about 0.96 V and the reference current is good, and the drivers
then take the gates.

## Results at tt

The table holds the typical corner (tt, 27 C, coil open-circuit peak 1.7 V). Every figure comes from the
schematic netlists, in the CI run of `signoff run signoff/violin_bridge.toml` (`.ci/run` in a fresh clone),
which ends SIGNOFF OPEN.

| Figure | Specification | tt | Bench | Source |
|---|---|---|---|---|
| PCE at 6.78 MHz into 1.5 kohm | 70% or more | 82.6% | `pce_fast` | schematic |
| Voltage conversion ratio at 6.78 MHz | 0.85 or more | 0.904 | `pce_fast` | schematic |
| Reverse charge at 6.78 MHz | 10% or less | 0.52% | `pce_fast` | schematic |
| Control current, fast range | 200 uA or less | 123 uA | `pce_fast` | schematic |
| PCE at 125 kHz into 20 kohm | 80% or more | 90.4% | `pce_slow` | schematic |
| Reverse charge at 125 kHz | 5% or less | 0.07% | `pce_slow` | schematic |
| Control current, slow range | 6 uA or less | 3.3 uA | `pce_slow` | schematic |
| Start-up to 90% at 6.78 MHz | 10 us or less | 3.46 us | `startup` | schematic |
| Closings per cycle, both ranges | 1 | 1 | `function` | schematic |
| Reference start-up, both ranges | 10 us or less | 2.21 us | `ref_startup` | schematic |

At ss_cold and ff_hot, and in ten mismatch samples at tt, the same run meets every row of the specification on
the schematic except the model's, which is not built yet. The worst PCE at 6.78 MHz is 80.0% (ff_hot) and at
125 kHz 81.8% (ff_hot). The layout is not built yet either, so no row is judged on extracted transistors.
`signoff/pending` lists what is still open.

The coil is a 12 nH inductor at Q 30 for 6.78 MHz (8.2 uH for 125 kHz), tuned by a parallel capacitor, with the
EMF set so that the open-circuit peak across ACP and ACN is the corner's coil amplitude. The voltage conversion
ratio depends on the coil's resistance, so it holds for this coil.

## Ports

| Port | Direction | Description |
|---|---|---|
| ACP, ACN | input | Coil terminals, each swinging from about -0.1 V to VOUT + 0.1 V |
| VOUT | output | Rectified output, 1.28 V to about 1.9 V, also the n-well of the high-side switches |
| VDDC | supply | Supply of the comparators, reference and drivers, tied to VOUT outside the IP |
| RANGE | input | Static CMOS level referred to VDDC, high for 6.78 MHz and low for 125 kHz |
| VSS | supply | Ground and substrate |

## Using it

You need the SKY130 PDK (sky130A) under `$PDK_ROOT`, xschem, ngspice, GNU make, Python 3 with numpy, scipy and
pytest, and `signoff`, the sign-off command of this machine. `signoff` runs the testbenches at the corners of
`signoff/corners.toml` and holds every figure to the limits in `signoff/violin_bridge.limits.toml`. Only a run
whose last line is SIGNOFF PASS is signed off.

Run the PCE at 6.78 MHz at the typical corner:

    make pce_fast

Run the tests and the whole sign-off:

    make check

`make` netlists the leaf cells from `cells/*.sch` into `build/sch` (with estimated wire loads) and `build/lvs`
(without them). `make check` runs the measurement tests with pytest, prints `signoff/pending`, and then runs
`signoff run signoff/violin_bridge.toml`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | the leaf cells as xschem schematics; three of them are written by the `*_sch.py` script beside them |
| `netlist/` | the top cell `violin_bridge` with its wire loads between cells |
| `benches/` | ngspice testbenches, the coil, and `measure.py`, which takes the figures from the waveforms |
| `tests/` | pytest tests of the measurements, their inputs in `cases/`, and the planted faults in `faults/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | design notes, the design review table and the notes of each block |
