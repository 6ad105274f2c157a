# violin-bridge datasheet

violin-bridge is an active full-wave rectifier for the wireless-power receiver of a power-management chip, in
SKY130 at transistor level. You connect a tuned receiver coil across ACP and ACN and a store capacitor with
its load on VOUT, and tie VDDC to VOUT. The IP turns the coil's voltage into a DC rail that is also its only
supply. The static pin RANGE selects the fast range at 6.78 MHz (high) or the low-power range at 125 kHz (low).

Each high-side switch is an active diode, closed by an NMOS differential-pair comparator whose tail current
RANGE moves from weak inversion (slow range, about 0.5 uA) to strong inversion (fast range, about 40 uA). A
deliberate offset, set by the pair's width ratio and unequal folding currents, opens each switch just before
its current would reverse. The low side is a gate-cross-coupled NMOS pair. Until the rail reaches about 1.0 V
the bridge rectifies passively; a reference then raises WAKE and the comparators take the gates.

## Block diagram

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

In the fast range each high side closes both its segments, F and S (10.1 ohm for the whole current path at
tt); in the slow range it closes S alone (209 ohm), which the slow comparator can open in time.

## Ports

| Port | Direction | Description |
|---|---|---|
| ACP, ACN | input | Coil terminals, each swinging from about -0.1 V to VOUT + 0.1 V |
| VOUT | output | Rectified output, 1.28 V to about 1.9 V, also the n-well of the high-side switches |
| VDDC | supply | Supply of the comparators, reference and drivers; tie it to VOUT |
| RANGE | input | Static CMOS level referred to VDDC: high for 6.78 MHz, low for 125 kHz |
| VSS | supply | Ground and substrate |

## Operating conditions

| Condition | Range |
|---|---|
| Coil open-circuit peak | 1.5 V to 1.95 V |
| Temperature | -40 C to 85 C |
| Input frequency | 6.78 MHz with RANGE high, 125 kHz with RANGE low |
| Load | 1.5 kohm and 1 nF at 6.78 MHz, 20 kohm and 10 nF at 125 kHz |
| Coil | 12 nH at Q 30 (6.78 MHz) or 8.2 uH at Q 30 (125 kHz), tuned by a parallel capacitor |

Keep RANGE matched to the input frequency. With RANGE high at 125 kHz every closing re-trips the fast
comparator: each gate closes 31 to 32 times per cycle and PCE falls to 30.7%, though the sides never close
together (`wrong_range` at tt, `make special_cases`). With RANGE low at 6.78 MHz the slow comparators cannot
follow, the rail collapses, and the brown-out detector makes the part cycle between its passive start and
wake-up. You may switch RANGE while the part runs at 6.78 MHz: at the four corners the sides never close
together (`range_switch`). Below a 1.5 V coil the part may not
hold its rail: with 1.2 V at ss_cold WAKE falls four times in 20 us (`wake_low`). A removed field leaves both
switches open, and the store discharges through the load and the control alone (`field_removed`). No bridge
device sees more than 1.940 V in steady state at ff_hot with a 1.95 V coil and a 20 kohm load, and 1.9504 V in
the first microseconds of that run, 0.4 mV over the kit's 1.95 V rating (`device_voltages`; the corner-cases
page).

## Electrical characteristics

Conditions are those of the benches: the coil above, 1.5 kohm and 1 nF at 6.78 MHz, 20 kohm and 10 nF at
125 kHz. The corners are those of `signoff/corners.toml`:

| Corner | Process | Temperature | Coil peak | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 27 C | 1.7 V | typical |
| ss_cold | ss | -40 C | 1.5 V | high |
| ff_hot | ff | 85 C | 1.95 V | low |
| ss_cold_high_coil | ss | -40 C | 1.95 V | high |

Each figure has three rows, by source:

- Schematic: all four cells on their schematics with estimated wire loads, `signoff sim
  signoff/violin_bridge.toml pce_fast pce_slow startup --schematic --corner tt,ss_cold,ff_hot,ss_cold_high_coil
  --samples 0` on commit ff28a9a (not a sign-off).
- Extracted: the sign-off netlists, the bridge and the comparator from their extracted layouts (capacitance
  only) with the driver and the reference on their schematics, in `make check` in the `.ci/run` of commit ff28a9a.
- Model: the Python model fitted at each corner by the command testbench `model` in the same run.

The mismatch column is the worst of the ten mismatch samples at tt on the extraction, and where more samples run
at ss_cold_high_coil (ten at 6.78 MHz, twenty at 125 kHz) or at ss_cold (fifty at 6.78 MHz), those too. The crossings column is the worst of the four crossings of
`make crossings` on the extraction (the corner-cases page). The model is not sampled over mismatch, and no
figure of the crossings comes from it.

| Figure | Specification | Source | tt | ss_cold | ff_hot | ss_cold_high_coil | Mismatch, worst | Crossings, worst |
|---|---|---|---|---|---|---|---|---|
| PCE at 6.78 MHz (%) | 70 or more | schematic | 78.9 | 80.8 | 74.2 | 82.6 |  |  |
|  |  | extracted | 79.2 | 80.0 | 76.7 | 82.5 | 77.2 (tt sample 5); 80.9 at ss_cold_high_coil (sample 5); 78.3 at ss_cold (sample 5 of fifty) | 74.3 (ff_hot_low_coil) |
|  |  | model | 80.0 | 80.1 | 77.2 | 83.3 |  |  |
| VCR at 6.78 MHz | 0.85 or more | schematic | 0.896 | 0.895 | 0.891 | 0.913 |  |  |
|  |  | extracted | 0.899 | 0.884 | 0.897 | 0.912 | 0.893 (tt sample 5); 0.910 at ss_cold_high_coil (sample 5); 0.879 at ss_cold (sample 11 of fifty) | 0.870 (ss_hot_low_coil) |
|  |  | model | 0.900 | 0.883 | 0.899 | 0.912 |  |  |
| Reverse charge at 6.78 MHz (%) | 10 or less | schematic | 0.47 | 0.55 | 0.53 | 0.55 |  |  |
|  |  | extracted | 0.61 | 1.44 | 0.55 | 0.68 | 0.61 (tt sample 8); 1.00 at ss_cold_high_coil (sample 8); 4.47 at ss_cold (sample 3 of fifty) | 0.60 (ss_cold_low_passives) |
|  |  | model | 0.00 | 2.78 | 0.00 | 0.01 |  |  |
| Latest opening after the terminal falls through VOUT, 6.78 MHz (ns) | none | schematic | -5.36 | -1.55 | -4.38 | -3.40 |  |  |
|  |  | extracted | -2.21 | 1.01 | -4.82 | -0.61 | -0.86 (tt sample 8); 0.74 at ss_cold_high_coil (sample 8); 2.45 at ss_cold (sample 44 of fifty) | 0.19 (ss_cold_low_passives) |
|  |  | model, mean opening | -1.49 | 1.61 | -3.88 | 0.08 |  |  |
| Control current, fast range (uA) | 200 or less at tt | schematic | 165.7 | 123.4 | 271.3 | 157.7 |  |  |
|  |  | extracted | 167.5 | 123.0 | 227.3 | 159.1 | 188.2 (tt sample 5) | 186 (ff_hot_low_coil) |
|  |  | model | 160.0 | 118.6 | 227.9 | 148.7 |  |  |
| PCE at 125 kHz (%) | 80 or more | schematic | 90.3 | 89.4 | 87.3 | 91.6 |  |  |
|  |  | extracted | 90.2 | 89.3 | 87.1 | 91.5 | 89.9 (tt sample 5); 90.7 at ss_cold_high_coil (sample 12) | 85.8 (ff_hot_low_coil) |
|  |  | model | 90.2 | 89.7 | 87.2 | 91.5 |  |  |
| Reverse charge at 125 kHz (%) | 5 or less | schematic | 0.08 | 0.15 | 0.17 | 0.14 |  |  |
|  |  | extracted | 0.95 | 1.26 | 0.25 | 1.52 | 2.29 (tt sample 1); 5.38 at ss_cold_high_coil (sample 12), over 5% | 0.73 (ss_cold_low_passives) |
|  |  | model | 0.89 | 1.78 | 0.04 | 1.55 |  |  |
| Control current, slow range (uA) | 6 or less at tt | schematic | 3.21 | 2.35 | 7.13 | 2.80 |  |  |
|  |  | extracted | 3.37 | 2.37 | 7.76 | 2.93 | 3.59 (tt sample 9) | 7.01 (ff_hot_high_passives) |
|  |  | model | 3.22 | 2.32 | 7.68 | 2.72 |  |  |
| Start-up to 90% from an empty store, 6.78 MHz (us) | 10 or less | schematic | 3.46 | 3.67 | 3.44 | 3.41 |  |  |
|  |  | extracted | 3.49 | 3.74 | 3.47 | 3.42 | 3.51 (tt sample 3) | 3.80 (ss_hot_low_coil) |
| Reference start-up, worse range (us) | 10 or less | extracted | 2.08 | 3.93 | 2.17 | 2.44 | | 3.95 (ss_cold_low_passives) |
| Closings of each gate per cycle, both ranges | 1 | extracted | 1 | 1 | 1 | 1 | | |
| Model PCE less the transistors', 6.78 MHz (points) | 3 or less | model against extracted | 0.83 | 0.14 | 0.45 | 0.75 | | |
| Model PCE less the transistors', 125 kHz (points) | 3 or less | model against extracted | 0.03 | 0.33 | 0.11 | 0.03 | | |

The schematic's comparator is faster than its layout, so on the schematic the switch opens before the
terminal falls through VOUT and the reverse charge stays under 1%; the extraction adds the wiring of the input
pair's drains. At ff_hot the schematic's F gates close twice in most cycles (the comparator's notes), which
raises its control current to 271 uA. The mismatch rows at tt hold every locked limit. In two of the ten
samples at ss_cold_high_coil and twelve of the fifty at ss_cold, a gate opens near the current's reversal and
closes once more in the same cycle, with the reverse charge of those runs at 2.11% or less (the same run).

The reverse charge at 6.78 MHz over the fifty samples at ss_cold, a row of the project's own, reads 0.60% to
4.47% (mean 1.86%, standard deviation 0.87%), under 10% in every sample. Over 200 samples (`make reverse_spread`
on commit ff28a9a) it reads 0.60% to 6.11%, and the control current spreads from 98.4 to 145.0 uA around
123.0 uA without mismatch. The reverse charge at 125 kHz over the twenty samples at ss_cold_high_coil, also a
row of the project's own, fails the specification's 5% in one sample (5.38% in sample 12; mean 2.50%, standard
deviation 1.21%).

The rows that the IP still misses are in `signoff/pending`, each with its figure and its recorded attempts:
the reverse charge at 125 kHz over the twenty samples at ss_cold_high_coil (5.38%), the turn-off on a rail at
the wake threshold (4.46 ns against 2.5 ns) and the start-up with a 1.2 V coil, below the specified amplitude.

## The model

The model (`model/`) describes the comparator by the pair's differential current, Ib tanh(kappa Vdm / 2 UT)
in the slow range and Ib (Vdm / Vov) sqrt(1 - (Vdm / 2 Vov)^2) in the fast range, clipped at +-Ib beyond
sqrt(2) Vov, with Vdm taken after the trip point of the switch's present state. The current charges the first
stage's output until a fitted charge is reached, and a fitted delay of the gain stages and the driver follows.
The power path has the fitted on-resistances of the F and S segments and the low side, the body diode of an
open high side, the coil as a series L-R at Q 30 with its tuning capacitor, the store and the load. The model
integrates one cycle at a time to a steady state and gives the figures of `pce_fast` and `pce_slow`.

The command testbench `model` fits it at each corner to block decks on the sign-off netlists: the pair's
transfer at both tails (`benches/model_pair.sp`), the comparator's trip points and delays on the bench that
drives INP as the circuit does (`benches/comparator_delay.sp` and `benches/model_trip.sp`), the on-resistances
(`benches/bridge_ron.sp`, `benches/model_switches.sp`), the control current of the comparators, drivers and
reference (`benches/model_control.sp`) and the input-referred noise (`benches/model_noise.sp`). It then runs
the whole circuit's PCE in both ranges and prints the difference.

| Fitted figure | tt | ss_cold | ff_hot | ss_cold_high_coil |
|---|---|---|---|---|
| Fast tail Ib (uA), Vov (mV), residual (% of Ib) | 45.5, 219, 3.0 | 40.1, 189, 4.2 | 45.6, 229, 2.2 | 47.2, 197, 3.6 |
| Slow tail Ib, kappa, residual (% of Ib) | 525 nA, 0.593, 1.1 | 498 nA, 0.534, 1.4 | 548 nA, 0.628, 0.9 | 532 nA, 0.538, 1.3 |
| Fast trip point, switch open / closed (mV) | 79.3 / 80.6 | 61.6 / 61.4 | 98.5 / 98.3 | 64.5 / 65.5 |
| Slow trip point, switch open / closed (mV) | 17.2 / 22.0 | 12.0 / 19.3 | 30.1 / 33.9 | 13.6 / 21.6 |
| Input-referred noise, fast / slow (uV rms) | 930 / 526 | 4504 / 435 | 1150 / 692 | 677 / 419 |
| Opening jitter, fast / slow (ps) | 60 / 1100 | 246 / 903 | 76 / 1441 | 40 / 776 |

The noise is an estimate from `.noise`, integrated from a tenth of each range's frequency to a hundred times
it, because ngspice has no periodic noise analysis and its devices are silent in transient; the jitter is that
noise over the model's slope of the terminal at the opening. The model's `jitter` (in `model/rectifier.py`), run
on the tt parameters of `make sweep` on commit 6bf3713, turns 62 ps at 6.78 MHz into a one-sigma spread of 0.012
points of PCE and none of reverse charge, since the model's switch opens there with forward current, and 1.09 ns
at 125 kHz into 0.004 and 0.04 points.

The first fit of the low side took its threshold from a straight line through the conductance against the gate
near the rail. The conductance flattens above about 1.5 V, so at ff_hot the line met zero at -0.34 V, the
model's low side never turned off, and its PCE came to 16% against 80.3% (a run of the command testbench at
the four corners before this fix). The fit now takes the whole gate sweep from 0.9 V to 2.0 V,
which gives 0.25 V at ff_hot and 0.41 V at tt, and the error at ff_hot fell to 0.33 points.

The delay law with one fixed delay for both edges has no solution on this comparator, which takes longer after
its trip point to close than to open. The fit therefore runs the trip ramps of `comparator_delay` twice as steep
(`benches/model_trip.sp`) and takes each edge's fixed delay and charge from the shift between the two ramps.

A planted slip, the input pair's width ratio inverted in the layout and the schematic
(`tests/faults/pair_ratio_inverted.patch`, so LVS still matches), moves the fitted trip point with the switch
closed from 80.6 mV to 27.5 mV at tt (the command testbench on a copy of the project with the patch applied, in
the planted-fault run of `.ci/run` on commit ff28a9a), which row `model_offset_fast` (40 mV or more) refuses,
as it does at ss_cold (20.9 mV), ff_hot (34.5 mV) and ss_cold_high_coil (22.6 mV). The model's PCE error stays
at 0.62 points or less there, so the fitted figure, not the PCE, is what moves. The unequal folding currents
alone keep that trip point above zero, so the bound sits under the present comparator's least figure (61.4 mV
at ss_cold) and above the slip's.

The model's PCE over the coil amplitude and the load at each corner is in the page "Model sweep over coil amplitude and
load", which `make sweep` writes after it fits the model at the four corners. Away from the specification's loads those
figures have no limit. The model's reverse charge at 6.78 MHz runs higher than the transistors' at ss_cold
(2.78% against 1.44%), because its opening comes later after the terminal's fall, and lower at tt and ff_hot,
where its switch opens with forward current; its PCE stays within 0.8 points.

## Plots

The plots are drawn by `doc/plot_datasheet.py` (`make datasheet_plots`, after `make sweep` and `make check`).
Each says whether it comes from the model or from the extracted layouts.

![PCE against coil amplitude, model with the extracted layouts' points](pce_vs_vcoil.png)

![PCE against load, model with the extracted layouts' points](pce_vs_load.png)

![The pair's differential current in both ranges, with the fitted laws](comparator_transfer.png)

![Start-up from an empty store at tt, extracted layouts](startup.png)

![Bridge layout](bridge_layout.png)

![Comparator layout](comparator_layout.png)
