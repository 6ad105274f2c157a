# Crossings and special cases

The corners of `signoff/corners.toml` put each extreme of process, temperature and coil amplitude together. The
crossings mix them the other way, and the special cases leave normal operation. Both run outside CI from
`benches/cases.toml`, which includes the whole rectifier's configuration and adds the crossing corners and the
special-case benches. You run them with

    make crossings
    make special_cases

and read the figures in `build/crossings/spec/values.csv` and `build/special_cases/*/spec/values.csv`.

## Crossings

| Corner | Process | Temperature | Coil peak | vdd of the block benches | Resistors and capacitors |
|---|---|---|---|---|---|
| ff_hot_low_coil | ff | 85 C | 1.5 V | 1.28 V | low |
| ss_hot_low_coil | ss | 85 C | 1.5 V | 1.28 V | high |
| ss_cold_low_passives | ss | -40 C | 1.5 V | 1.28 V | low |
| ff_hot_high_passives | ff | 85 C | 1.95 V | 1.66 V | high |

ss, -40 C with a 1.95 V coil, the crossing where the reverse charge at 6.78 MHz was worst, is now the fourth corner
of `signoff/corners.toml` (`ss_cold_high_coil`), so CI holds every row there and it is no longer a crossing.

The figures below come from one run of all nine benches of `make crossings` at the four crossings,
`signoff sim benches/cases.toml bridge_ron comparator_dc comparator_delay driver_sleep reference_wake ref_startup
pce_fast pce_slow startup --corner <the four crossings> --samples 0 --out build/crossings`, on the circuit of
commit ff28a9a: the extracted bridge and comparator (with MPF0 at 2 x 2 units and the parallel fingers merged)
and the driver and the reference (with its NB diode at nine units) on their schematics. The rows that hold at
every corner are held here too, and the rows set at one corner are given for reference.

| Figure | Limit | ff_hot_low_coil | ss_hot_low_coil | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|---|
| `bridge_ron` current path (ohm) | 20 (12 at tt) | 11.6 | 13.8 | 14.0 | 8.43 |
| `bridge_ron` S segment alone (ohm) | 200 or more at tt | 222 | 261 | 277 | 167 |
| `pce_fast` pce_pct | 70 (stretch 75) | **74.3** | 76.2 | 77.3 | 80.1 |
| `pce_fast` vcr | 0.85 | 0.878 | 0.870 | 0.885 | 0.904 |
| `pce_fast` reverse_pct | 10 (project 7) | 0.51 | 0.48 | 0.60 | 0.56 |
| `pce_fast` delay_on_ns | | 10.4 | 12.1 | 10.1 | 9.03 |
| `pce_fast` delay_off_max_ns, latest opening after the terminal's fall through VOUT | | -4.31 | -1.61 | 0.19 | -2.70 |
| `pce_fast` ictl_ua | 200 at tt | 186 | 158 | 159 | 184 |
| `pce_slow` pce_pct | 80 | 85.8 | 88.7 | 88.4 | 87.6 |
| `pce_slow` reverse_pct | 5 | 0.18 | 0.67 | 0.73 | 0.30 |
| `pce_slow` ictl_ua | 6 at tt | 6.07 | 3.21 | 3.24 | 7.01 |
| `startup` t90_us | 10 | 3.66 | 3.80 | 3.75 | 3.44 |
| `ref_startup` start_us, worse range | 10 | 2.08 | 2.88 | 3.95 | 2.69 |
| `comparator_delay` net_off_gate_fast_ns | 2.5 | -2.19 | -0.67 | 0.72 | -1.67 |
| `comparator_delay` net_off_gate_slow_ns | 80 | -25.9 | 35.4 | 54.3 | -21.4 |
| `comparator_dc` least saturation margin (mV) | 50 | 85 | 112 | 287 | 88 |
| `comparator_dc` inversion coefficient, slow and fast tail | 0.1 or less and 7 or more at tt | 0.065, 4.99 | 0.066, 5.33 | 0.149, 11.9 | 0.070, 5.78 |
| `reference_wake` wake_rise_v | 0.9 to 1.05 | 1.040 | 1.039 | **1.052** | 0.984 |
| `reference_wake` wake_fall_v | 0.85 or less | 0.825 | 0.835 | **0.866** | 0.772 |
| `reference_wake` reference current, slow range (uA) | 0.8 at tt | 0.822 | 0.654 | 0.727 | 0.681 |

Against the run of commit 6bf3713, before the bias repair (the comparator's notes, section "Bias spread at
ss_cold"), PCE at 6.78 MHz fell by 1.2 to 1.8 points at the crossings, most at ff_hot_low_coil, and the fast
range's control current rose by 17 to 21 uA: the comparators' unit copies of NB carry about 5% more current from
the nine-unit NB diode and the copies of BPF about 17% more from the four-unit MPF0, so each switch opens
earlier with more forward current. WAKE's thresholds rose by 1 to 4 mV.

The figures in bold miss a limit that holds at every corner. Every block works at every crossing, and the
specification's requirements hold at all four. Three rows miss at a crossing:

- `pce_fast_stretch`, the specification's stretch row (75%, which gates nothing, set at the worst of the four
  corners, where it holds with 76.7% at ff_hot), reads 74.3% at ff_hot with a 1.5 V coil and low resistors
  and capacitors (76.1% before the bias repair). On the circuit of commit afc2ea3, a run of `pce_fast` at that
  crossing with R1 at L=446, which took the comparators' bias back by 5%, still gave 74.8% and raised the
  reverse charge at ss_cold without mismatch from 2.35% to 2.84%, so R1 was left as it was.
- `wake_rise`, the rail at which WAKE rises, is 1.052 V against 1.05 V at ss, -40 C with a 1.5 V coil and low
  resistors and capacitors (1.050 V before the bias repair).
- `wake_fall`, the rail at which WAKE falls again, is 0.866 V against 0.85 V at the same crossing (0.864 V
  before). The passive rail at a 1.5 V coil does not dip that low, but the margin below the wake threshold is
  smaller there.

These crossing misses were not traced further and are not in `signoff/pending`, which lists the rows of the
sign-off configurations.

The comparator's own row `net_turn_off_fast`, which missed at ss_cold_low_passives before the folding sources'
repair (2.506 ns), gives 0.72 ns there (1.07 ns before the bias repair).

The rows of one corner (the tt rows of the bridge's path, the S segment, the inversion coefficients, the control
and reference currents, and `brownout_wake_fall` at ss_cold) are printed as missed in the run's report where a
crossing falls outside them, as `bridge_small_segment` at ff_hot_high_passives (167 ohm) and
`brownout_wake_fall` at three crossings (0.93 to 1.27 us). Those are not limits there. `brownout_wake_fall`
holds at ss_cold alone because at the faster and hotter corners the brown-out detector trips below 0.6 V and
the rail detector drops WAKE about 1 us after the crossing instead (the row's reason): `reference_wake` in the
`.ci/run` of commit ff28a9a gave 1.16 us at tt and 0.22 us at ss_cold, and wake_fall_v 0.812, 0.825, 0.818 and
0.817 V at the four corners.

## Special cases

The special cases ran with `make special_cases` on the circuit of commit ff28a9a (extracted bridge and
comparator with MPF0 at 2 x 2 units and the parallel fingers merged, the driver and the reference, with its NB
diode at nine units, on their schematics), each at the corner where it is hardest. `benches/cases.toml` holds a row
for each of them, so the runs below say met or missed.

| Case | Command | Figure | Row |
|---|---|---|---|
| RANGE high at 125 kHz | `signoff sim benches/cases.toml wrong_range --corner tt --samples 0` | 31 to 32 closings of every gate in each cycle, PCE 30.7%, reverse charge 1.1%, VCR 0.891, control current 150 uA | wrong_range_overlap, met (0 ns with both sides closed) |
| Field removed from a charged store, fast range | `signoff sim benches/cases.toml field_removed device_voltages --corner ff_hot --samples 0` | no gate closing after the field, 2.9e-4% of the load's charge back through the bridge | field_removed_closings_fast, met |
| Field removed from a charged store, slow range | same run | no gate closing after the field, 0.084% of the load's charge back through the bridge | field_removed_closings_slow, met |
| Device voltages, 1.95 V coil, 20 kohm | same run | at most 1.940 V between two terminals of a bridge device over the second half of each run (MN1 and MN2, fast range), 1.9504 V over the whole run | device_voltages, met |

The largest voltage over the whole run, 1.9504 V in this run, is 0.4 mV over the kit's 1.95 V rating. It comes
in the first microseconds, while the control starts into a store preset near the coil peak with the coil at
its full amplitude. The row judges the second half of each run, where the part runs in steady state, so it is
met. The run before the folding boost and the S enable chain gave 1.951 V, 1 mV over the rating, in the same
place, and the repaired comparator does not move it. On the first circuit that start gave 2.11 V across MP1F.
The start-up hold of the repaired driver keeps a gate at the rail unless its own terminal is above it, which
removed that peak.

The run of the `.ci/run` of commit 57e53a7, before the repairs of the folding sources and of the bias spread,
gave 37 to 39 closings per cycle and PCE 35.7% with RANGE high at 125 kHz, 3.0e-5% of the load's charge back
after the field in the fast range and 1.942 V over the second half of the device-voltage runs; the run before
MPFN, MPFNC and MNF0 took four units gave 37 to 39 closings per cycle and PCE 36.7%, 2.2e-5% in the fast range
and the same 0.084% in the slow range.

An earlier run of the same cases, with a driver interlock on the opposite terminal that was later taken out
(the driver's notes), gave 38 to 40 closings per cycle with RANGE high at 125 kHz and 7.1e-5% of the load's
charge back after the field in the fast range, and otherwise within 0.1 point or 1 mV of the run before the
folding boost, which gave 39 closings per cycle and PCE 36.9% with RANGE high at 125 kHz.

The first circuit, before the repairs, gave 25 gate closings after the field in the slow range and 60 closings
of every gate in each cycle with RANGE high at 125 kHz (PCE 34.8%). The project's own rows `range_switch`
(RANGE switched both ways and held low at 6.78 MHz, at every corner) and `charged_store` (a charged store with
the coil at rest, at every corner) cover the other mode changes in CI.
