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

The figures below come from one `make crossings` run on the extracted bridge and comparator, with the driver
and reference on the schematic. The run was stopped before it had finished, to free the machine for the
sign-off run, so `comparator_dc`, `comparator_delay`, `driver_sleep`, `reference_wake` and `startup` were not
run at any crossing, and `ref_startup` only at three. The crossings therefore stay in `signoff/pending`.

| Figure | Limit | ss_cold_high_coil | ff_hot_low_coil | ss_hot_low_coil | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|---|---|
| `bridge_ron` r_path_ohm | 20 | 8.44 | 11.6 | 13.8 | 14.0 | 8.43 |
| `bridge_ron` r_s_ohm | 200 at tt | 188 | 222 | 261 | 277 | 167 |
| `pce_fast` pce_pct | 70 | 76.5 | 77.3 | 77.8 | 79.5 | **69.9** |
| `pce_fast` vcr | 0.85 | **0.807** | **0.844** | **0.833** | 0.867 | **0.711** |
| `pce_fast` reverse_pct | 10 | **22.4** | 1.47 | 4.26 | 4.82 | **21.5** |
| `pce_fast` delay_on_ns | | 20.9 | 16.8 | 17.0 | 12.7 | 29.9 |
| `pce_slow` pce_pct | 80 | 91.5 | 85.7 | 88.7 | 88.5 | 86.9 |
| `pce_slow` reverse_pct | 5 | 1.38 | 0.18 | 0.57 | 0.65 | 0.31 |
| `pce_slow` ictl_ua | 6 at tt | 2.97 | 6.11 | 3.11 | 3.13 | 7.64 |
| `ref_startup` start_us | 10 | 1.98 | 2.16 | not run | 3.64 | not run |

Figures in bold miss the specification's limit. The slow range and the bridge hold at every crossing. The fast
range misses wherever the coil is at 1.95 V or the transistors are fast and hot. The switch then closes 17 to
30 ns after its terminal passes the rail, with 200 to 300 mV across it, because the extracted comparator's first
stage is too slow for its deliberate offset (the design notes, the comparator slowed down by its layout).
These misses belong to the same open item as the fast-range rows of the sign-off run.

## Special cases

The special cases were run on the schematic of the first whole circuit, before the driver, comparator and
reference were repaired, and have not been run again on the repaired and extracted circuit. They stay in
`signoff/pending` for that reason. The project's own rows now cover part of them in CI: `range_switch` (RANGE
switched both ways and held low at 6.78 MHz, at every corner) and `charged_store` (a charged store with the
coil at rest, at every corner).

| Case | Command | Figure (first circuit, schematic) |
|---|---|---|
| RANGE high at 125 kHz | `signoff sim benches/cases.toml wrong_range --corner tt` | 60 closings of every gate in each cycle, PCE 34.8%, reverse charge 2.4%, VCR 0.901, control current 127 uA |
| Field removed from a charged store, fast range | `signoff sim benches/cases.toml field_removed --corner tt` | no closing after the tank has died, 1.1e-5% of the load's charge back through the bridge |
| Field removed from a charged store, slow range | same run | 25 gate closings and 0.42% of the load's charge back through the bridge once WAKE fell on the sagging rail, the case that the start-up hold of the repaired driver removes |
| Device voltages, 1.95 V coil, 20 kohm | `signoff sim benches/cases.toml device_voltages --corner ff_hot` | at most 1.94 V between any two terminals of a bridge device over the second half of each run, and 2.11 V (MP1F, drain to source) in the first 3 us, while the control started into the preset store |

RANGE set for the wrong frequency loses efficiency but does not short the store (no time with both sides
closed in `range_switch`), so the README states it as a limitation. The 2.11 V across MP1F comes from the
first microseconds of a run whose store is preset while the reference starts, with the coil at its full
amplitude. It has not been run again with the repaired driver, whose start-up hold keeps a gate at the rail
unless its own terminal is above it.
