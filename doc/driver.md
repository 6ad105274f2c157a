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

The control must work from the rail at which WAKE rises (about 0.96 V) up to 1.66 V. At ss_cold and a 0.95 V
rail a regular-Vt pfet_01v8 carries only about 2.8 uA per um with its gate at VSS, against 27 uA per um for the
nfet_01v8 and 17.5 uA per um for a pfet_01v8_lvt at L=0.35. Every device that switches on an edge is therefore
low-Vt: the PMOS devices at L=0.35 (the kit's shortest), the NMOS devices at L=0.15. Static gating and hold
devices are regular-Vt.

IN drives one inverter (MP1, MN1), which produces inb. From there, two tapered chains drive the gates. Every
gate that changes on the turn-off edge is sized for that edge, and its opposite device is smaller.

- The shared buffer in_buf is the inverse of inb and feeds both chains.
- The F path forms open_f as NAND(in_buf, fast), which is high when the F segment must be open. open_f drives
  two pre-drivers, a NAND with fast for the PMOS gate (gate_pf) and a NOR with fast_n for the NMOS gate
  (gate_nf) of the output stage. Outside the fast range gate_pf is therefore held high and gate_nf low, so
  both output devices are off.
- In the slow range GF is held at VDD by the small keeper MPK, whose gate hold_n is NAND(awake, not RANGE).
  Because MPF is off with GF at VDD, neither MPF nor the pre-driver PMOS devices leak in the slow range.
- The S path forms open_s as the inverse of in_buf. A NAND with awake drives gate_ps and a NOR with sleep
  drives gate_ns.
- The range decode forms fast_n as NAND(awake, RANGE) and fast as its inverse.
- The wake buffer forms sleep as the inverse of WAKE and awake as the inverse of sleep.
- A low-Vt transmission gate from OPP to each gate is closed while WAKE is low.
- A start-up pull-down joins each gate to OPP through an NMOS whose gate (boost) is lifted to TERM by a small
  PMOS while WAKE is low, and held at VSS by an NMOS once WAKE is high. It takes its gate drive from the coil,
  so it closes the switch while the own terminal is high even when the rail is too low for the transmission
  gates (0.5 V at ss_cold, where the body diodes of the switches drop about 0.95 V).

Each output stage has split gates, so both output devices can be held off while WAKE is low and nothing
fights OPP. The same split keeps crowbar current out of the large stage, because the pre-drivers are skewed
so that the NMOS gate falls before the PMOS gate falls on the turn-off edge, and the PMOS gate rises before
the NMOS gate rises on the turn-on edge. This order holds at every corner in the probe runs.

When GF is connected to OPP, the output devices see their drain 0.1 V beyond a rail. That forward-biases
drain junctions by 0.1 V only, and no channel path joins OPP to VDD or VSS.

### Sizes

Regular-Vt devices and low-Vt NMOS devices in the chains use L=0.15. Low-Vt PMOS devices on a critical edge use
L=0.35. The turn-on devices of the S path use L=0.5, because the S path toggles in the slow range and a low-Vt
PMOS at L=0.35 leaks about 0.36 uA per um at ff_hot, against 0.06 uA per um at L=0.5. The pass switches use
low-Vt devices at L=0.35 (NMOS) and L=0.7 (PMOS), as do the two hold devices that must work from a 0.5 V rail.

| device | type | W (um) | reason |
|---|---|---|---|
| MP1, MN1 | pfet_01v8_lvt, nfet_01v8_lvt | 3, 0.5 | input stage, trips early in both directions from a slow comparator edge |
| MP6, MN6 | pfet_01v8_lvt, nfet_01v8_lvt | 3, 6 | in_buf, skewed for the turn-off edge |
| MP7 | pfet_01v8_lvt | 14 | open_f rise, turn-off edge, drives about 50 um of gates |
| MN7, MN8 | nfet_01v8_lvt | 4, 8 | open_f fall through the stack, turn-on edge, with the static MN8 wider |
| MN9, MN10 | nfet_01v8_lvt | 20, 32 | gate_pf fall on the turn-off edge, with the static MN10 wide to hide the stack |
| MP9 | pfet_01v8_lvt | 18 | gate_pf rise, releases MPF before MNF turns on |
| MN11 | nfet_01v8_lvt | 6 | gate_nf fall, MNF off before MPF turns on |
| MP11, MP21 | pfet_01v8_lvt | 3, 3 | gate_nf rise through the stack, weak on purpose |
| MPF | pfet_01v8_lvt | 110 (nf=11) | GF rise, turn-off edge from a 0.95 V rail |
| MNF | nfet_01v8_lvt | 24 (nf=4) | GF fall, turn-on edge |
| MPK | pfet | 1 | holds GF at VDD in the slow range |
| MP10 | pfet_01v8_lvt | 4 (L=0.7) | holds gate_pf at VDD outside the fast range and at a 0.5 V rail |
| MP17, MN17 | pfet_01v8_lvt, nfet_01v8_lvt | 2, 1 | open_s inverter |
| MN12, MN13 | nfet_01v8_lvt | 2, 2 | gate_ps fall, turn-off edge |
| MP12 | pfet_01v8_lvt | 2 (L=0.5) | gate_ps rise, turn-on edge |
| MP14, MP15 | pfet_01v8_lvt | 1.5, 1.5 (L=0.5) | gate_ns rise, weak on purpose |
| MN14 | nfet_01v8_lvt | 1 | gate_ns fall, MNS off before MPS turns on |
| MPS, MNS | pfet_01v8_lvt, nfet_01v8_lvt | 4, 2 | S output stage into the S gate |
| MN3 | nfet_01v8_lvt | 4 | holds awake low at a 0.5 V rail against the channel of MPPF |
| MN16 | nfet_01v8_lvt | 2 | holds fast low at a 0.5 V rail |
| MP2 | pfet_01v8_lvt | 2 (L=0.7) | holds sleep, and the pass NMOS gates, at VDD at start-up |
| MNPF, MPPF | nfet_01v8_lvt, pfet_01v8_lvt | 16 (nf=4, L=0.35), 64 (nf=8, L=0.7) | GF pass switch |
| MNPS, MPPS | nfet_01v8_lvt, pfet_01v8_lvt | 1 (L=0.35), 3 (L=0.7) | GS pass switch |
| MPB, MNB | pfet, nfet | 1, 1 | lift boost to TERM asleep, hold it low awake |
| MNBF, MNBS | nfet | 4, 1 | start-up pull-down of GF and GS to OPP |

The remaining devices are static gating and hold devices of minimum or near-minimum size. Route loads of
0.1 fF per um are placed on the internal nets, with 20 fF on GF and 10 fF on GS for the route to the bridge.

Note that the input stage is no longer the regular-Vt inverter of W=0.5 and W=1. Its gate area is about
1.1 um2 instead of 0.23 um2, so the comparator output sees about 8 fF more. The comparator_delay figures
below include that load.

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

Run them from the project root with `signoff sim signoff/violin_bridge.toml driver_delay --corner tt` (and
`driver_sleep`, `ss_cold`, `ff_hot`). The transient step is 0.1 ns. A 0.5 ns step moves t_off_gf by about 2%.

## Results

All figures come from the schematic (build/sch/driver.spice) in runs of `signoff/violin_bridge.toml`, with the
F load at 700 um and L = 0.18 um. The `driver_delay` and `driver_sleep` figures at the corners' own vdd come
from `signoff sim signoff/violin_bridge.toml driver_delay driver_sleep --corner tt` (and `ss_cold`, `ff_hot`).

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| t_off_gf_ns | 0.371 | 0.476 | 0.301 | 0.6 at tt, 1.0 at ss_cold |
| t_off_gs_ns | 0.399 | 0.535 | 0.311 | 0.6 at tt, 1.0 at ss_cold |
| t_on_gf_ns | 0.920 | 1.291 | 0.754 | slower allowed |
| t_on_gs_ns | 0.699 | 0.979 | 0.553 | slower allowed |
| i_fast_ua (both drivers, 6.78 MHz) | 29.4 | 21.7 | 62.4 | 40 at tt |
| i_slow_ua (both drivers, 125 kHz) | 0.093 | 0.042 | 3.88 | 0.6 at tt |
| gf_slow_min_v | 1.450 | 1.280 | 1.659 | VDD |

On the low rail at ss_cold (`signoff sim signoff/violin_bridge.toml driver_delay --corner ss_cold --at
vdd=0.95,1.05`):

| figure | vdd = 0.95 V | vdd = 1.05 V | target at 0.95 V |
|---|---|---|---|
| t_off_gf_ns | 1.050 | 0.754 | about 1.5 |
| t_off_gs_ns | 1.210 | 0.865 | about 1.5 |
| t_on_gf_ns | 3.403 | 2.284 | about 3 |
| t_on_gs_ns | 2.701 | 1.767 | about 3 |
| i_fast_ua | 13.6 | 15.9 | |
| i_slow_ua | 0.028 | 0.032 | |

With the comparator (`signoff sim signoff/violin_bridge.toml comparator_delay --corner ss_cold --at
vdd=0.95,1.05`), net_off_gate_fast_ns is 2.386 at 0.95 V and 1.322 at 1.05 V (at most 2.5). The comparator
alone accounts for 1.194 ns and 0.432 ns of that (net_off_fast_ns).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gf_low_v, gs_low_v (OPP at -0.1 V) | -0.100, -0.100 | -0.100, -0.100 | -0.096, -0.097 |
| gf_high_v (OPP at vdd + 0.1 V) | 1.550 | 1.380 | 1.756 |
| gf_slow_low_v, gf_slow_high_v | -0.100, 1.550 | -0.100, 1.380 | -0.096, 1.756 |
| gf_low_startup_v, gs_low_startup_v (VDD = 0.5 V) | -0.100, -0.100 | -0.100, -0.100 | -0.097, -0.099 |
| gf_high_startup_v (OPP at vcoil, VDD = 0.5 V) | 1.006 | 1.140 | 1.090 |
| gf_error_mv, gs_error_mv (corner vdd) | 23, 23 | 156, 160 | 16, 15 |
| i_sleep_ua (two drivers, corner vdd) | 1.70 | 1.20 | 23.6 |
| i_opp_ua (one OPP source) | -0.037 | -0.002 | -9.27 |

At the 0.5 V start-up supply the gates reach OPP's trough at every corner, which is what closes the switch.
Above the rail they follow OPP only to within a few hundred mV, because the wells of the pass PMOS sit at 0.5 V,
and the own terminal is then low, so the switch stays open. The coil drives current into the 0.5 V supply through
the source-to-well diodes of MPB, MPF and the pass PMOS (i_sleep_startup_ua is negative), which in the rectifier
charges the store like the body diodes of the bridge.

## Limitations

The turn-on edge at ss_cold and 0.95 V takes 3.4 ns, somewhat over the 3 ns aimed at. It is set by the
break-before-make order, because MNF only turns on once gate_pf has released MPF.

The low-Vt output device MPF leaks about 0.36 uA per um at ff_hot when it is off with its drain low. This
raises i_fast_ua at ff_hot to 62 uA (33 uA with the regular-Vt stage), and, with WAKE low, about 10 uA for
each driver flows from VDD through MPF and the pass switches into OPP (i_sleep_ua, i_opp_ua). The current
targets are set at tt, where MPF leaks about 0.3 uA. In the slow range the F path is static and does not
leak, and i_slow_ua at ff_hot (3.9 uA against 1.3 uA before) comes from the low-Vt devices of the input
stage, in_buf and the S path, which keep toggling.

GF and GS reach OPP at its peak and trough at every corner, but they lag OPP while it crosses mid-rail,
because there both pass devices are near threshold. At VDD = 0.5 V and ss_cold the regular-Vt bridge PMOS has
less drive than the pass switches, so the rectifier then starts on its body diodes, the low side and the
start-up pull-down.

The comparator_delay testbench runs with a 0.5 ns maximum time step, which rounds the comparator output edge.
In a copy of that deck with a 0.05 ns maximum step, net_off_gate_fast_ns at ss_cold and 0.95 V was 2.33 to
2.37 ns for the sizes tried near the final ones, against 2.39 to 2.73 ns with the 0.5 ns step.

i_sleep_ua includes the charge of the input stage and the first inverters, which keep toggling with IN.

## Design notes

- At ss_cold on a 0.95 V rail (the rail at which WAKE rises), GF stayed between about 0.8 V and VDD in the
  `comparator_delay` run, and at 1.05 V the driver added about 3.9 ns after the comparator output. All pull-ups in the chain were regular-Vt PMOS devices, which carry about
  2.8 uA per um there, so each PMOS stage took 1.5 to 5 ns (t_off_gf 14.0 ns, t_on_gf 22.6 ns at 0.95 V in the
  `driver_delay` run at ss_cold). Every device that switches on an edge was changed to low-Vt, the input PMOS
  was widened to 3 um so that inb rises early from the slow comparator edge, and the F pre-drivers were
  regated (gate_pf with fast, gate_nf with fast_n, and the keeper MPK for the slow range) so that no low-Vt
  PMOS of the F path leaks in the slow range. t_off_gf is now 1.05 ns and net_off_gate_fast_ns 2.39 ns at
  0.95 V.
- With the low-Vt output stage, GF stayed at 0.15 to 0.24 V at the OPP trough at ff_hot and a 0.5 V rail.
  The channel of the pass PMOS MPPF coupled awake up to 0.9 V while OPP was high, which turned on the range
  decode, pulled fast high and turned MPF on. MN3 (awake) and MN16 (fast) are now low-Vt devices of 4 and 2 um,
  and MP10 (gate_pf hold) a low-Vt device of 4 um at L=0.7. GF now reaches -0.097 V there.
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
