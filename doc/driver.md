# Driver

The driver turns the comparator output into the gate drive of one high-side PMOS switch of the bridge. The
switch has two segments in parallel: F (pfet_01v8, W=700 um, L=0.18 um, nf=70, gate GF) and S (W=20 um, nf=2, gate GS).
A low gate closes its segment. In normal operation both gates follow the inverse of IN in the fast range, and
only GS switches in the slow range while GF is held at VDD. During start-up, before the reference raises WAKE,
the driven outputs are released and both gates are connected to the opposite coil terminal OPP, so the high
side works as a gate-cross-coupled pair.

## Ports

| port | direction | function |
|---|---|---|
| IN | input | comparator output, high closes the switch |
| WAKE | input | high once the reference is good, low during start-up |
| RANGE | input | static level referred to VDD, high selects the fast range |
| OPP | input | opposite coil terminal, swings from about -0.1 V to VDD + 0.1 V |
| TERM | input | own coil terminal, the source of the switch that GF and GS drive |
| GF | output | gate of the F segment (about 1.5 pF) |
| GS | output | gate of the S segment (about 40 fF) |
| VDD | supply | VDDC, tied to VOUT outside the cell |
| VSS | supply | ground |

## Operation

| WAKE | RANGE | GF | GS |
|---|---|---|---|
| high | high | not IN | not IN |
| high | low | VDD | not IN |
| low | either | OPP through pass switches | OPP through pass switches |

The turn-off edge (IN falling, gate rising) is the critical one, because a late turn-off lets current flow
back from VOUT into the coil. The turn-on edge is allowed to be slower.

## Circuit

IN drives exactly one inverter of nfet_01v8 W=0.5 and pfet_01v8 W=1 (the comparator is sized against this
load), which produces inb. From there, two tapered chains drive the gates. Every gate that changes on the
turn-off edge is sized for that edge, and its opposite device is smaller.

- The F path runs from inb through a plain inverter (in_buf) to a NAND of in_buf with the decoded fast-range
  enable (open_f, high when the F segment must be open). open_f drives two pre-drivers, a NAND with awake
  for the PMOS gate (gate_pf) and an inverter for the NMOS gate (gate_nf) of the output stage.
- The S path is taken off in_buf through its own inverter (open_s), so that inb only carries the 4 um
  input of the F path. A NAND with awake drives gate_ps and a NOR with sleep drives gate_ns.
- The range decode forms fast_n as NAND(awake, RANGE) and fast as its inverse. RANGE only sees two small
  gates.
- The wake buffer forms sleep as the inverse of WAKE and awake as the inverse of sleep.
- A low-Vt transmission gate from OPP to each gate is closed while WAKE is low.
- A start-up pull-down joins each gate to OPP through an NMOS whose gate (boost) is lifted to TERM by a small
  PMOS while WAKE is low, and held at VSS by an NMOS once WAKE is high. It takes its gate drive from the coil,
  so it closes the switch while the own terminal is high even when the rail is too low for the transmission
  gates (0.5 V at ss_cold, where the body diodes of the switches drop about 0.95 V).

Each output stage has split gates. While WAKE is low, gate_pf and gate_ps are held at VDD and gate_nf and
gate_ns at VSS, so both output devices are off and nothing fights OPP. The same split keeps crowbar
current out of the large stage, because the pre-drivers are skewed so that the NMOS gate falls before the
PMOS gate falls on the turn-off edge, and the PMOS gate rises before the NMOS gate rises on the turn-on edge.

When GF is connected to OPP, the output devices see their drain 0.1 V beyond a rail. That forward-biases
drain junctions by 0.1 V only, and no channel path joins OPP to VDD or VSS.

### Sizes

All regular-Vt devices use L=0.15. The low-Vt NMOS devices use L=0.35, where they pass more current at
0.8 V and leak less than at L=0.15. The low-Vt PMOS devices use L=0.7, because at L=0.35 they leak about
0.36 uA per um at ff_hot with the gate at the source.

| device | type | W (um) | reason |
|---|---|---|---|
| MP1, MN1 | pfet, nfet | 1, 0.5 | input stage, fixed by the comparator load |
| MP6, MN6 | pfet, nfet | 2, 2 | in_buf, kept small to unload inb |
| MP7 | pfet | 12 | open_f rise, turn-off edge, drives 35 um of gates |
| MN7, MN8 | nfet | 5, 6 | open_f fall through the stack, turn-on edge |
| MN9, MN10 | nfet | 14, 20 | gate_pf fall on the turn-off edge, with the static MN10 wide to hide the stack |
| MP9 | pfet | 14 | gate_pf rise, releases MPF before MNF turns on |
| MN11, MP11 | nfet, pfet | 5, 2.5 | gate_nf falls fast and rises slowly |
| MPF | pfet | 100 (nf=10) | GF rise in about 0.1 ns at tt, fan-out about 5 into the F gate |
| MNF | nfet | 20 (nf=4) | GF fall, turn-on edge |
| MP17, MN17 | pfet, nfet | 2, 1 | open_s inverter |
| MN12, MN13 | nfet | 1.5, 2 | gate_ps fall, turn-off edge |
| MP14, MP15 | pfet | 1.5, 1.5 | gate_ns rise, weak on purpose |
| MPS, MNS | pfet, nfet | 6 (nf=2), 2 | S output stage, fan-out about 4 into the S gate |
| MP2 | pfet_01v8_lvt | 2 (L=0.7) | holds sleep, and the pass NMOS gates, at VDD at start-up |
| MNPF, MPPF | nfet_01v8_lvt, pfet_01v8_lvt | 16 (nf=4, L=0.35), 64 (nf=8, L=0.7) | GF pass switch |
| MNPS, MPPS | nfet_01v8_lvt, pfet_01v8_lvt | 1 (L=0.35), 3 (L=0.7) | GS pass switch |
| MPB, MNB | pfet, nfet | 1, 1 | lift boost to TERM asleep, hold it low awake |
| MNBF, MNBS | nfet | 4, 1 | start-up pull-down of GF and GS to OPP |

The remaining devices are static gating and hold devices of minimum or near-minimum size. Route loads of
0.1 fF per um are placed on the internal nets, with 20 fF on GF and 10 fF on GS for the route to the bridge.

## Testbenches

`benches/driver_delay.sp` instantiates the drivers of both high-side switches, half a cycle apart, in each
range. IN is driven through 2 kohm with 100 ps edges, RANGE and WAKE through 1 kohm, and GF and GS are loaded
by pfet_01v8 devices of the bridge segment sizes with source, drain and well on a separate VDD rail. The fast
pair toggles at 6.78 MHz and the slow pair at 125 kHz, each on its own supply. Delays are taken from IN
crossing VDD/2 at the pin to the gate crossing VDD/2, in the third fast cycle. The supply currents are
averaged over five whole fast cycles and one whole slow cycle, and cover both drivers.

`benches/driver_sleep.sp` holds WAKE low and drives OPP with a 6.78 MHz sine through 100 ohm, and TERM with
the same sine in antiphase, with IN still toggling. Four drivers run side by side: fast and slow range, each at
VDD = 0.5 V with the coil swinging from -0.1 V to vcoil (start-up on the body diodes) and at the corner's vdd
with the coil swinging from -0.1 V to VDD + 0.1 V. GF and GS are sampled at the OPP trough and peak of the fourth
cycle, and the worst distance from OPP over three whole cycles is also printed (the `_error_mv` figures).
The slow range uses the same 6.78 MHz OPP because that is the harder case for the pass switches.

Run them from the project root with `signoff sim CONFIG driver_delay --corner tt` (and `driver_sleep`,
`ss_cold`, `ff_hot`), where CONFIG is a development configuration that lists the driver cell and both
benches. The transient step is 0.1 ns. A 0.5 ns step moves t_off_gf by about 2%.

## Results

All figures come from the schematic (build/sch/driver.spice) in the `driver_delay` and `driver_sleep` runs
of `signoff/violin_bridge.toml` at each corner, with the F load at 700 um and L = 0.18 um.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| t_off_gf_ns | 0.452 | 0.917 | 0.314 | 0.6 at tt, 1.0 at ss_cold |
| t_off_gs_ns | 0.419 | 0.864 | 0.283 | 0.6 at tt, 1.0 at ss_cold |
| t_on_gf_ns | 0.709 | 1.437 | 0.512 | slower allowed |
| t_on_gs_ns | 0.551 | 1.193 | 0.378 | slower allowed |
| i_fast_ua (both drivers, 6.78 MHz) | 23.9 | 18.5 | 32.8 | 40 at tt |
| i_slow_ua (both drivers, 125 kHz) | 0.040 | 0.030 | 1.32 | 0.6 at tt |
| gf_slow_min_v | 1.450 | 1.280 | 1.660 | VDD |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gf_low_v, gs_low_v (OPP at -0.1 V) | -0.100, -0.100 | -0.100, -0.100 | -0.099, -0.100 |
| gf_high_v (OPP at vdd + 0.1 V) | 1.550 | 1.380 | 1.760 |
| gf_slow_low_v, gf_slow_high_v | -0.100, 1.550 | -0.100, 1.380 | -0.099, 1.760 |
| gf_low_startup_v, gs_low_startup_v (VDD = 0.5 V) | -0.094, -0.098 | -0.100, -0.100 | -0.100, -0.100 |
| gf_high_startup_v (OPP at vcoil, VDD = 0.5 V) | 0.805 | 1.266 | 0.708 |
| gf_error_mv, gs_error_mv (corner vdd) | 23, 22 | 156, 161 | 13, 13 |
| i_sleep_ua (two drivers, corner vdd) | 0.79 | 0.65 | 3.00 |
| i_opp_ua (one OPP source) | -0.010 | -0.003 | -0.82 |

At the 0.5 V start-up supply the gates reach OPP's trough at every corner, which is what closes the switch.
Above the rail they follow OPP only to within a few hundred mV, because the wells of the pass PMOS sit at 0.5 V,
and the own terminal is then low, so the switch stays open. The coil drives current into the 0.5 V supply through
the source-to-well diodes of MPB and the pass PMOS (i_sleep_startup_ua is negative), which in the rectifier
charges the store like the body diodes of the bridge.

## Limitations

GF and GS reach OPP at its peak and trough at every corner, but they lag OPP while it crosses mid-rail,
because there both pass devices are near threshold. At 0.8 V the worst distance is 190 mV at tt and 407 mV
at ss_cold. At VDD = 0.5 V and ss_cold the pass switches hardly conduct at all (GF stays at 0.49 V at the
OPP trough when the sleep testbench is run with the start-up supply set to 0.5 V). At that supply and temperature the regular-Vt bridge PMOS
has even less drive than the pass switches, so the rectifier then starts on its body diodes and the low side.

At ff_hot with WAKE low, the off output stage (MPF, 100 um) leaks about 1 uA from VDD into GF, and so into
OPP, while OPP is low. This is leakage only and stops once WAKE is high. With WAKE high, the regular-Vt
logic leaks about 0.6 uA for each driver at ff_hot, which sets i_slow_ua there.

i_sleep_ua includes the charge of the input stage and the first inverters, which keep toggling with IN.

## Design notes

- In the whole rectifier at ss_cold, the start-up stopped at a 0.5 V rail. The transmission gates are driven
  from the rail, and at 0.5 V their gates reached only 0.2 V, so GF and GS stayed between 0.5 and 0.9 V and the
  switches never closed. The TERM port and the start-up pull-down (MPB, MNB, MNBF, MNBS) were added. In the
  `startup` debug run at ss_cold of the schematic the passive rail then rose to 1.1 V within 19 cycles.

- The first sizing (MPF 40 um, gate_pf NAND of two 4 um NMOS, a NOR with the range enable right after the
  input inverter) gave t_off_gf of 0.61 ns at tt and 1.28 ns at ss_cold. The NAND stack was too weak for the
  MPF gate and inb carried both paths. It was fixed by widening MPF to 100 um and the stack to 14 and 20 um,
  moving the range gating one stage later into a NAND, and taking the S branch off in_buf.
- Upsizing for the turn-off edge pushed t_on_gf to 1.05 ns at tt, because the rising edge went through the
  series PMOS of the NOR. Replacing the NOR by an inverter followed by a NAND put the stack on the NMOS side.
- With MP9 at 6 um, gate_nf rose before gate_pf on the turn-on edge, so MNF turned on while MPF was still
  on. MP9 was widened to 14 um and the turn-on order is now correct.
- Regular-Vt pass switches left GF up to 0.52 V away from OPP at 0.8 V and tt, because both devices were in
  subthreshold around mid-rail. They were replaced by low-Vt devices of twice the width.
- At ss_cold and 0.8 V the sleep node sagged to 0.54 V, so GF reached only 0.19 V at the OPP trough. The
  regular-Vt PMOS of the wake inverter carries about 76 nA per um there, and the gate coupling of the pass
  NMOS pulled the node down. A low-Vt PMOS (W=2) now holds it.
- With low-Vt PMOS devices at L=0.35 (pass switches and wake inverter), i_slow_ua was 7.65 at ff_hot, mostly
  channel leakage from GF into OPP through MPPF while OPP was low. These devices now use L=0.7, with MPPF
  doubled to 64 um to keep its drive, and i_slow_ua at ff_hot is 1.32. The low-Vt NMOS devices moved to
  L=0.35 at the same time, which raised their drive at 0.8 V and ss_cold by half.
