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
| ss_cold_high_coil | ss | -40 C | 1.95 V | 1.66 V | high |
| ff_hot_low_coil | ff | 85 C | 1.5 V | 1.28 V | low |
| ss_hot_low_coil | ss | 85 C | 1.5 V | 1.28 V | high |
| ss_cold_low_passives | ss | -40 C | 1.5 V | 1.28 V | low |
| ff_hot_high_passives | ff | 85 C | 1.95 V | 1.66 V | high |

The figures below come from one run of all nine benches of `make crossings` at the five crossings,
`signoff sim benches/cases.toml bridge_ron comparator_dc comparator_delay driver_sleep reference_wake ref_startup
pce_fast pce_slow startup --corner <the five crossings> --samples 0`, on the extracted bridge and comparator
(with its folding-node clamp and 28 units on MP1F) and the driver and reference on the schematic. This is
the circuit of the final CI run. The rows that hold at every corner are held here too, and the rows set at tt alone
are given for reference.

| Figure | Limit | ss_cold_high_coil | ff_hot_low_coil | ss_hot_low_coil | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|---|---|
| `bridge_ron` r_path_ohm | 20 | 8.44 | 11.6 | 13.8 | 14.0 | 8.43 |
| `pce_fast` pce_pct | 70 | 83.6 | 79.5 | 80.0 | 80.7 | 82.0 |
| `pce_fast` vcr | 0.85 | 0.906 | 0.892 | 0.877 | 0.888 | 0.901 |
| `pce_fast` reverse_pct | 10 | **10.3** | 0.55 | 1.67 | 3.66 | 5.46 |
| `pce_fast` delay_on_ns | | 8.77 | 9.87 | 11.4 | 9.59 | 9.97 |
| `pce_slow` pce_pct | 80 | 91.7 | 86.4 | 88.9 | 88.5 | 88.1 |
| `pce_slow` reverse_pct | 5 | 1.42 | 0.19 | 0.60 | 0.66 | 0.42 |
| `pce_slow` ictl_ua | 6 at tt | 2.86 | 5.63 | 3.05 | 3.13 | 6.54 |
| `startup` t90_us | 10 | 3.40 | 3.71 | 3.81 | 3.71 | 3.38 |
| `ref_startup` start_us, worst | 10 | 4.53 | 2.17 | 2.50 | 3.63 | 2.74 |
| `comparator_delay` net_off_gate_fast_ns | 2.5 | 1.42 | 0.45 | 0.75 | 1.85 | 0.71 |
| `comparator_delay` net_off_gate_slow_ns | 80 | 37.4 | -18.1 | 26.2 | 47.7 | -11.7 |
| `comparator_dc` worst saturation margin (mV) | 50 | 440 | 246 | 270 | 302 | 193 |
| `comparator_dc` out_nobias_fast_v | 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `reference_wake` wake_rise_v | | 1.007 | 1.036 | 1.035 | 1.050 | 0.982 |
| `driver_sleep` gf_rest_v | | 1.660 | 1.280 | 1.280 | 1.280 | 1.660 |

Figures in bold miss the specification's limit. Every block works at every crossing. The reverse charge at
6.78 MHz misses by 0.3 points at ss and -40 C with a 1.95 V coil, where the comparator opens the switch latest
(net_off_gate_fast_ns 1.42 ns from the crossing) while the coil drives the most current. It is listed in
`signoff/pending`. The deliberate offset that would open the switch earlier there is the one that kept a switch
of one mismatch sample from closing (the comparator notes).

## Special cases

The special cases ran on the circuit of the last CI run (extracted bridge and comparator, the driver and the
reference on the schematic), each at the corner where it is hardest. `benches/cases.toml` holds a row for
each of them, so the runs below say met or missed.

| Case | Command | Figure | Row |
|---|---|---|---|
| RANGE high at 125 kHz | `signoff sim benches/cases.toml wrong_range --corner tt --samples 0` | 39 closings of every gate in each cycle, PCE 36.9%, reverse charge 1.9%, VCR 0.911, control current 118 uA | wrong_range_overlap, met (0 ns with both sides closed) |
| Field removed from a charged store, fast range | `signoff sim benches/cases.toml field_removed device_voltages --corner ff_hot --samples 0` | no gate closing after the field, 2.2e-5% of the load's charge back through the bridge | field_removed_closings_fast, met |
| Field removed from a charged store, slow range | same run | no gate closing after the field, 0.084% of the load's charge back through the bridge | field_removed_closings_slow, met |
| Device voltages, 1.95 V coil, 20 kohm | same run | at most 1.942 V between two terminals of a bridge device over the second half of each run (MN1 and MN2, fast range), 1.951 V over the whole run | device_voltages, met |

The largest voltage over the whole run, 1.951 V, comes in the first microseconds, while the control starts into
a store preset near the coil peak with the coil at its full amplitude, and it stays within 1 mV of the kit's
1.95 V rating. On the first circuit that start gave 2.11 V across MP1F. The start-up hold of the repaired driver
keeps a gate at the rail unless its own terminal is above it, which removed that peak.

An earlier run of the same cases, with a driver interlock on the opposite terminal that was later taken out
(the driver's notes), gave 38 to 40 closings per cycle with RANGE high at 125 kHz and 7.1e-5% of the load's
charge back after the field in the fast range, and within 0.1 point or 1 mV of the figures above otherwise.

The first circuit, before the repairs, gave 25 gate closings after the field in the slow range and 60 closings
of every gate in each cycle with RANGE high at 125 kHz (PCE 34.8%). The project's own rows `range_switch`
(RANGE switched both ways and held low at 6.78 MHz, at every corner) and `charged_store` (a charged store with
the coil at rest, at every corner) cover the other mode changes in CI.
