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
comparator: each gate closes 28 to 29 times per cycle and PCE falls to 34.3%, though the sides never close
together (`wrong_range` at tt, `make special_cases`). With RANGE low at 6.78 MHz the slow comparators cannot
follow, the rail collapses, and the brown-out detector makes the part cycle between its passive start and
wake-up. You may switch RANGE while the part runs at 6.78 MHz: at tt, ss_cold and ff_hot the sides never close
together, and at ss, -40 C with a 1.95 V coil they do for 26 ns in the cycles after RANGE returns high
(`range_switch`; the driver's notes give about 38 pC from the store for the earlier 67 ns overlap). Below a 1.5 V coil the part may not
hold its rail: with 1.2 V at ss_cold WAKE falls four times in 20 us (`wake_low`). A removed field leaves both
switches open, and the store discharges through the load and the control alone (`field_removed`). No bridge
device sees more than 1.941 V in steady state at ff_hot with a 1.95 V coil and a 20 kohm load, and 1.9504 V in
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
  --samples 0` on commit 6bf3713 (not a sign-off).
- Extracted: the sign-off netlists, the bridge and the comparator from their extracted layouts (capacitance
  only) with the driver and the reference on their schematics, in `make check` on commit 6bf3713.
- Model: the Python model fitted at each corner by the command testbench `model` in the same run.

The mismatch column is the worst of the ten mismatch samples at tt on the extraction, and where more samples run
at ss_cold_high_coil (ten at 6.78 MHz, twenty at 125 kHz) or at ss_cold (twenty at 6.78 MHz), those too. The crossings column is the worst of the four crossings of
`make crossings` on the extraction (the corner-cases page). The model is not sampled over mismatch, and no
figure of the crossings comes from it.

| Figure | Specification | Source | tt | ss_cold | ff_hot | ss_cold_high_coil | Mismatch, worst | Crossings, worst |
|---|---|---|---|---|---|---|---|---|
| PCE at 6.78 MHz (%) | 70 or more | schematic | 80.6 | 82.1 | 75.8 | 83.9 |  |  |
|  |  | extracted | 80.8 | 80.9 | 78.6 | 83.6 | 79.1 (tt sample 6); 82.3 at ss_cold_high_coil; 78.9 at ss_cold (sample 35 of fifty) | 76.1 (ff_hot_low_coil) |
|  |  | model | 81.5 | 80.9 | 78.9 | 84.2 |  |  |
| VCR at 6.78 MHz | 0.85 or more | schematic | 0.900 | 0.896 | 0.895 | 0.915 |  |  |
|  |  | extracted | 0.900 | 0.882 | 0.901 | 0.912 | 0.897 (tt sample 2); 0.907 at ss_cold_high_coil; 0.868 at ss_cold (sample 43 of fifty) | 0.872 (ss_hot_low_coil) |
|  |  | model | 0.902 | 0.880 | 0.902 | 0.911 |  |  |
| Reverse charge at 6.78 MHz (%) | 10 or less | schematic | 0.48 | 0.56 | 0.59 | 0.55 |  |  |
|  |  | extracted | 0.61 | 2.52 | 0.56 | 0.69 | 0.62 (tt sample 9); 3.06 at ss_cold_high_coil (sample 9); 11.71 at ss_cold (sample 32 of fifty), missed | 0.84 (ss_cold_low_passives) |
|  |  | model | 0.00 | 4.44 | 0.00 | 0.65 |  |  |
| Latest opening after the terminal falls through VOUT, 6.78 MHz (ns) | none | schematic | -4.54 | -1.15 | -2.95 | -2.66 |  |  |
|  |  | extracted | -1.42 | 1.45 | -3.61 | 0.15 | -0.05 (tt sample 9); 1.49 at ss_cold_high_coil (sample 9); 3.17 at ss_cold (sample 15) | 0.61 (ss_cold_low_passives) |
|  |  | model, mean opening | -0.93 | 2.02 | -2.93 | 0.67 |  |  |
| Control current, fast range (uA) | 200 or less at tt | schematic | 146.2 | 109.0 | 247.6 | 139.8 |  |  |
|  |  | extracted | 147.5 | 108.4 | 202.8 | 140.7 | 167.4 (tt sample 6) | 167 (ff_hot_high_passives) |
|  |  | model | 140.7 | 104.8 | 203.6 | 131.5 |  |  |
| PCE at 125 kHz (%) | 80 or more | schematic | 90.4 | 89.5 | 87.4 | 91.7 |  |  |
|  |  | extracted | 90.3 | 89.4 | 87.1 | 91.6 | 89.5 (tt sample 8); 90.7 at ss_cold_high_coil (sample 8) | 86.0 (ff_hot_low_coil) |
|  |  | model | 90.3 | 89.7 | 87.3 | 91.6 |  |  |
| Reverse charge at 125 kHz (%) | 5 or less | schematic | 0.08 | 0.15 | 0.17 | 0.15 |  |  |
|  |  | extracted | 1.00 | 1.29 | 0.26 | 1.60 | 2.91 (tt sample 5); 6.43 at ss_cold_high_coil (sample 17), over 5% | 0.80 (ss_cold_low_passives) |
|  |  | model | 0.99 | 1.85 | 0.05 | 1.64 |  |  |
| Control current, slow range (uA) | 6 or less at tt | schematic | 3.10 | 2.30 | 6.95 | 2.74 |  |  |
|  |  | extracted | 3.25 | 2.32 | 7.61 | 2.86 | 3.97 (tt sample 8) | 6.94 (ff_hot_high_passives) |
|  |  | model | 3.11 | 2.27 | 7.52 | 2.67 |  |  |
| Start-up to 90% from an empty store, 6.78 MHz (us) | 10 or less | schematic | 3.48 | 3.66 | 3.44 | 3.40 |  |  |
|  |  | extracted | 3.50 | 3.73 | 3.44 | 3.41 | 3.51 (tt sample 3) | 3.81 (ss_hot_low_coil) |
| Reference start-up, worse range (us) | 10 or less | extracted | 2.17 | 3.75 | 2.16 | 2.25 | | 3.81 (ss_cold_low_passives) |
| Closings of each gate per cycle, both ranges | 1 | extracted | 1 | 1 | 1 | 1 | | |
| Model PCE less the transistors', 6.78 MHz (points) | 3 or less | model against extracted | 0.75 | 0.02 | 0.32 | 0.59 | | |
| Model PCE less the transistors', 125 kHz (points) | 3 or less | model against extracted | 0.01 | 0.31 | 0.14 | 0.01 | | |

The schematic's comparator is faster than its layout, so on the schematic the switch opens before the
terminal falls through VOUT and the reverse charge stays under 1%; the extraction adds the wiring of the input
pair's drains. At ff_hot the schematic's F gates close twice in most cycles (the comparator's notes), which
raises its control current to 248 uA. The mismatch rows at tt hold every locked limit. At ss_cold_high_coil,
without mismatch and in five of its ten samples, and in two of the twenty samples at ss_cold, a gate opens near
the current's reversal and closes once more in the same cycle, with the reverse charge of those runs at 3.1%
or less (the comparator's notes, section "Results of the repair").

The reverse charge at 125 kHz over the twenty samples at ss_cold_high_coil, a row of the project's own, fails
the specification's 5% in two samples (6.43% in sample 17 and 5.08% in sample 5; mean 2.79%, standard
deviation 1.52%). At 6.78 MHz the reverse charge fails 10% at ss_cold in a sample with low bias current: over
fifty samples it reads 1.04% to 11.71%, and sample 32, at 11.71%, draws 84.1 uA of control current against
108.4 uA without mismatch (`signoff sim signoff/violin_bridge.toml pce_fast --corner ss_cold --samples 50` on
commit 9667ba2, extracted bridge and comparator).

The rows that the IP still misses are in `signoff/pending`, each with its figure and its recorded attempts:
the reverse charge at 6.78 MHz over the fifty samples at ss_cold (11.71%), the reverse charge at 125 kHz over the
twenty samples at ss_cold_high_coil (6.43%), the turn-off on a rail at
the wake threshold (4.73 ns against 2.5 ns), the start-up with a 1.2 V coil, below the specified amplitude, and
RANGE switched back at ss_cold_high_coil (26 ns with both sides closed).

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
| Fast tail Ib (uA), Vov (mV), residual (% of Ib) | 40.1, 209, 3.1 | 34.7, 180, 4.3 | 40.9, 219, 2.3 | 41.1, 187, 3.7 |
| Slow tail Ib, kappa, residual (% of Ib) | 525 nA, 0.593, 1.1 | 498 nA, 0.534, 1.4 | 548 nA, 0.628, 0.9 | 532 nA, 0.538, 1.3 |
| Fast trip point, switch open / closed (mV) | 76.6 / 74.0 | 58.0 / 58.1 | 91.2 / 91.1 | 60.5 / 61.4 |
| Slow trip point, switch open / closed (mV) | 16.5 / 23.3 | 11.9 / 19.4 | 30.8 / 34.6 | 13.7 / 21.5 |
| Input-referred noise, fast / slow (uV rms) | 971 / 526 | 4936 / 435 | 1195 / 692 | 709 / 419 |
| Opening jitter, fast / slow (ps) | 62 / 1095 | 266 / 901 | 78 / 1435 | 41 / 773 |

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
(`tests/faults/pair_ratio_inverted.patch`, so LVS still matches), moves the pair's own offset from 16.7 mV to
-34.7 mV and the fitted trip point with the switch closed from 74.0 mV to 26.9 mV at tt (the command testbench
on a copy of the project with the patch applied, in the planted-fault run of `make check` on commit 6bf3713),
which row `model_offset_fast` (40 mV or more) refuses, as it does at ss_cold (20.4 mV) and ss_cold_high_coil
(21.5 mV). The model's PCE error stays at 0.52 points there, so the fitted figure, not the PCE, is what moves.
The unequal folding currents alone keep that trip point above zero, so the bound sits under the present
comparator's least figure (58.1 mV at ss_cold) and above the slip's. At ff_hot the slip is not caught: the
patched fast comparator's OUT rises at 30.3 mV on the trip ramp, falls 1.4 ns later and rises for good at
33.0 mV, while on the ramp twice as steep it rises once at 33.3 mV (the model's block decks on the extracted
patched comparator, in the same planted-fault run). No trip charge and non-negative delay of
the law give both ramps and the bench's 5.7 ns closing, so the model's fit stops, the command testbench exits
with 1, and signoff counts a run without a value as no catch (CI on commit 67bafd6). The comparator before its
mismatch repair was caught at all four corners. The fault stands in `signoff/pending` with the two changes of
the fit that were run on those block decks and not kept.

The model's PCE over the coil amplitude and the load at each corner is in the page "Model sweep over coil amplitude and
load", which `make sweep` writes after it fits the model at the four corners. Away from the specification's loads those
figures have no limit. The model's reverse charge at 6.78 MHz runs higher than the transistors' at ss_cold
(4.44% against 2.52%), because its opening comes later after the terminal's fall, and lower at tt and ff_hot,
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
