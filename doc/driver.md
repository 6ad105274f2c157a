# Driver

The driver turns the comparator output into the gate drive of one high-side PMOS switch of the bridge. The
switch has two segments in parallel: F (pfet_01v8, W=700 um, L=0.18 um, nf=70, gate GF) and S (W=20 um, nf=2, gate GS).
A low gate closes its segment. In normal operation both gates follow the inverse of IN in the fast range, and
only GS switches in the slow range while GF is held at VDD. During start-up, before the reference raises WAKE,
the output stages are off and a start-up path closes the switch while the own coil terminal TERM is high and
holds both gates at VDD otherwise. The high side then works as a gate-cross-coupled pair that stays open while
both terminals rest below a charged store.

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

| WAKE | RANGE | TERM | GF | GS |
|---|---|---|---|---|
| high | high | any | not IN | not IN |
| high | low | any | VDD | not IN |
| low | either | high, OPP low | OPP | OPP |
| low | either | low | VDD | VDD |

The turn-off edge (IN falling, gate rising) is the critical one, because a late turn-off lets current flow
back from VOUT into the coil. The turn-on edge is allowed to be slower.

When WAKE rises, the output stages take the gates first and the start-up devices let go 3.4 to 4.4 ns later, so no
gate is left undriven. Once WAKE is high the start-up path stays off whatever the coil terminals do, even with a
terminal far above a low rail.

When RANGE rises while WAKE is high, GF stays at VDD until IN has been low once, so the F segment takes up the
next closing and never joins one that the S segment began in the slow range.

## Circuit

The control must work from the rail at which WAKE rises (about 0.96 V) up to 1.66 V. At ss_cold and a 0.95 V
rail a regular-Vt pfet_01v8 carries only about 2.8 uA per um with its gate at VSS, against 27 uA per um for the
nfet_01v8 and 17.5 uA per um for a pfet_01v8_lvt at L=0.35. Every device that switches on an edge is therefore
low-Vt: the PMOS devices at L=0.35 (the kit's shortest) or L=0.5 where they also leak in the slow range, the
NMOS devices at L=0.15. Static gating and hold devices are regular-Vt.

### Signal path

IN drives one inverter (MP1, MN1), which produces inb. From there, two tapered chains drive the gates. Every
gate that changes on the turn-off edge is sized for that edge, and its opposite device is smaller.

- MP1 takes its supply through the header MP1H, which range_n turns off in the slow range. The small L=0.5
  device MP1S lifts inb alone there. This keeps the wide low-Vt MP1 from leaking while IN is high in the slow
  range, and leaves the fast turn-off edge almost as it was.
- The shared buffer in_buf is the inverse of inb and feeds both chains.
- The F path forms open_f as NAND(in_buf, fast, armed), which is high when the F segment must be open. open_f drives
  two pre-drivers, a NAND with fast for the PMOS gate (gate_pf) and a NOR with fast_n for the NMOS gate
  (gate_nf) of the output stage. Outside the fast range gate_pf is therefore held high and gate_nf low, so
  both output devices are off.
- In the slow range GF is held at VDD by the keeper MPK, whose gate hold_n is NAND(awake, not RANGE).
  Because MPF is off with GF at VDD, neither MPF nor the pre-driver PMOS devices leak in the slow range.
- The S path forms open_s as the inverse of in_buf. A NAND with awake_s drives gate_ps and a NOR with sleep
  drives gate_ns. awake_s is awake after four more inverters with slow rising edges (the S enable chain), so
  at WAKE the S output stage may lift GS only once open_s has followed IN through the three stages of the
  input path. The F path gets the same order from the range decode, whose fast comes two stages after awake.
- The range decode forms fast_n as NAND(awake, RANGE) and fast as its inverse.
- The arming latch forms armed, which hold_n clears in the slow range and which is set again while IN is low
  or while asleep. When RANGE rises while IN is already high, the F segment therefore waits for the next
  closing instead of joining the S segment's closing half way through. The latch is a static inverter
  (MPA2, MNA4) with a weak keeper (MPA3, MNA5) at L=1, cleared by MPA1 and set through MNA1 in series with
  MNA2 (inb) or MNA3 (sleep). Because it is set while asleep, the hand-over at WAKE is unchanged.

Each output stage has split gates, so both output devices can be held off while WAKE is low. The same split
keeps crowbar current out of the large stage, because the pre-drivers are skewed so that the NMOS gate falls
before the PMOS gate falls on the turn-off edge, and the PMOS gate rises before the NMOS gate rises on the
turn-on edge.

### Start-up path

The start-up path works from a rail of a few hundred mV, because it takes its gate drive from the coil.

- The start-up pull-down joins each gate to OPP through an NMOS (MNBF, MNBS) whose gate boost is lifted to TERM
  by the small PMOS MPB. So the switch closes while its own terminal is high and the opposite one low, even
  when the rail is far too low for any logic (0.5 V at ss_cold, where the body diodes of the switches drop
  about 0.95 V).
- The start-up hold lifts each gate to VDD through two series PMOS devices, one gated by release and one by
  TERM (MPH1 and MPH2 for GF, MPH3 and MPH4 for GS). So a gate sits at the rail whenever its own terminal is
  low, in particular when both terminals of a coil at rest sit below a charged store.
- There are no pass switches from OPP to the gates. A gate that followed OPP closed all four switches of the
  bridge when both terminals rested below a charged store, and a pass PMOS whose gate sat at the rail conducted
  from a terminal above the rail into VDD once awake.

Once awake, MNB holds boost at VSS, and the gate of MPB (bgate) follows TERM, so MPB has no gate drive at any
rail. bgate is pulled to TERM by MPG1, whose gate bgate_n is held at VSS by MNG2 once released and follows TERM
through MPG2 before that. The n-wells of MPG1 and MPG2 sit at TERM, so neither of them conducts from a
terminal above the rail into VDD. While WAKE is low, the low-Vt MNG1 holds bgate at VSS from a 0.5 V rail.

### Hand-over at WAKE

The wake buffer forms sleep as the inverse of WAKE and awake as the inverse of sleep, both within about 2 ns of
WAKE at ss_cold on a 0.965 V rail. awake enables the output stages. A slow inverter (MN30 at L=1 into the
gate capacitor MC30) forms release_n from awake, and release is its inverse. release turns the start-up hold
off, lets MNB hold boost at VSS and turns bgate over to TERM. The release comes 3.4 to 4.4 ns after both gates are
driven at every corner on a 0.965 V rail (`driver_wake`), so the hand-over is make-before-break. During those
few ns the output stage and the start-up devices can both act on a gate, which draws a short crowbar current
from VDD into OPP through MNBF.

With TERM 0.7 V above a 0.965 V rail at ss_cold (a copy of `driver_wake` with that TERM, not kept as a
bench), MPF can not pull GF up against MNBF either, whose gate then sits 1.8 V above OPP. GF is then driven 13.9
ns after WAKE, 1.2 ns after the release, by MNBF to OPP until the release and by MPF after it. A release 18 ns
after WAKE (MC30 at 20 um) gave the same order, so MC30 stayed at 12 um. Once released, boost stayed below
5 mV at every corner in that copy.

In the slow range, GF is taken over by the keeper MPK, which can not overcome MNBF. If TERM is high at WAKE,
GF therefore stays at OPP until the release and then rises within about 24 ns at ss_cold on a 0.965 V rail.

### Sizes

Regular-Vt devices and low-Vt NMOS devices in the chains use L=0.15. Low-Vt PMOS devices on a critical edge use
L=0.35. The low-Vt PMOS devices that toggle or sit off with their drain low in the slow range use L=0.5, because
a low-Vt PMOS at L=0.35 leaks about 0.3 uA per um at ff_hot, against about 0.035 uA per um at L=0.5. The hold
devices that must work from a 0.5 V rail use low-Vt devices at L=0.7.

| device | type | W (um) | reason |
|---|---|---|---|
| MP1, MN1 | pfet_01v8_lvt, nfet_01v8_lvt | 3, 0.5 | input stage, trips early in both directions from a slow comparator edge |
| MP1H | pfet_01v8_lvt | 12 (nf=2) | header of MP1, off in the slow range, wide so that the turn-off edge slows by about 10% |
| MP1S | pfet_01v8_lvt | 0.5 (L=0.5) | lifts inb in the slow range, where 80 ns are allowed |
| MP6, MN6 | pfet_01v8_lvt, nfet_01v8_lvt | 4 (L=0.5), 6 | in_buf, skewed for the turn-off edge, MP6 long against slow-range leakage |
| MP7 | pfet_01v8_lvt | 14 | open_f rise, turn-off edge, drives about 50 um of gates |
| MN7, MN8, MN8A | nfet_01v8_lvt | 4, 8, 16 | open_f fall through the stack, turn-on edge, with the static MN8 and MN8A wider |
| MP8A | pfet | 0.5 | holds open_f high while the F segment is not armed |
| MPA1 | pfet_01v8_lvt | 1 (L=0.5) | clears armed in the slow range, wins over the keeper MNA5 at a 1.0 V rail |
| MNA1, MNA2, MNA3 | nfet, nfet_01v8_lvt, nfet | 1, 0.42, 0.5 | set armed while IN is low (MNA2, a small load on inb) or while asleep (MNA3) |
| MPA2, MNA4 | pfet, nfet_01v8_lvt | 0.5, 1 | armed, regular-Vt PMOS because it sits off with its drain low in the slow range |
| MPA3, MNA5 | pfet, nfet | 0.42, 0.42 (L=1) | keeper of armed_n |
| MN9, MN10 | nfet_01v8_lvt | 20, 32 | gate_pf fall on the turn-off edge, with the static MN10 wide to hide the stack |
| MP9 | pfet_01v8_lvt | 18 | gate_pf rise, releases MPF before MNF turns on |
| MN11 | nfet_01v8_lvt | 6 | gate_nf fall, MNF off before MPF turns on |
| MP11, MP21 | pfet_01v8_lvt | 3 (L=0.5), 3 | gate_nf rise through the stack, weak on purpose, MP11 off in the slow range |
| MPF | pfet_01v8_lvt | 110 (nf=11) | GF rise, turn-off edge from a 0.95 V rail |
| MNF | nfet_01v8_lvt | 24 (nf=4) | GF fall, turn-on edge |
| MPK | pfet_01v8_lvt | 4 (L=0.5) | lifts GF within about 30 ns when the slow range is set or at WAKE |
| MP10 | pfet_01v8_lvt | 4 (L=0.7) | holds gate_pf at VDD outside the fast range and at a 0.5 V rail |
| MP16 | pfet_01v8_lvt | 2 (L=0.5) | fast rise, so that the F stage is live about 5 ns after WAKE |
| MP17, MN17 | pfet_01v8_lvt, nfet_01v8_lvt | 3 (L=0.5), 1 | open_s inverter |
| MN12, MN13 | nfet_01v8_lvt | 2, 2 | gate_ps fall, turn-off edge, MN13 static once awake_s is high |
| MP12 | pfet_01v8_lvt | 2 (L=0.5) | gate_ps rise, turn-on edge |
| MP13 | pfet | 0.5 | holds MPS off until awake_s rises, where MPS may conduct because GS is held at VDD anyway |
| MP32, MN32, MP34, MN34 | pfet_01v8_lvt, nfet_01v8_lvt | 1 (L=0.7), 0.5 | S enable chain, sleep_s1 and sleep_s |
| MP33, MN33, MP35, MN35 | pfet_01v8_lvt, nfet_01v8_lvt | 0.5 (L=0.7), 1 | S enable chain, awake_s1 and awake_s, slow rise, held low at a 0.5 V rail |
| MP14, MP15 | pfet_01v8_lvt | 1.5, 1.5 (L=0.5) | gate_ns rise, weak on purpose |
| MN14 | nfet_01v8_lvt | 1 | gate_ns fall, MNS off before MPS turns on |
| MPS, MNS | pfet_01v8_lvt, nfet_01v8_lvt | 5 (L=0.5), 2 | S output stage into the S gate |
| MP2 | pfet_01v8_lvt | 2 (L=0.7) | holds sleep at VDD at start-up |
| MP3, MN3 | pfet_01v8_lvt, nfet_01v8_lvt | 2, 2 | awake, low-Vt so that it rises within 1 ns at 0.965 V, and held low at a 0.5 V rail |
| MN16 | nfet_01v8_lvt | 2 | holds fast low at a 0.5 V rail |
| MP30, MN30 | pfet_01v8_lvt, nfet_01v8 | 1 (L=0.7), 0.42 (L=1) | release_n, held high at a 0.5 V rail, slow fall |
| MC30 | nfet_01v8 | 12 (L=1, nf=2) | gate capacitor of release_n, release about 13 ns after WAKE at ss_cold |
| MP31, MN31 | pfet_01v8_lvt, nfet_01v8_lvt | 2, 1 | release, drives the gates of the start-up hold |
| MPH1, MPH2 | pfet_01v8_lvt | 12 (L=0.5, nf=2), 12 (nf=2) | hold GF at VDD at start-up while TERM is low |
| MPH3, MPH4 | pfet_01v8_lvt | 1.5 (L=0.5), 1.5 | the same for GS |
| MPB, MNB | pfet, nfet | 1, 1 | lift boost to TERM until released, hold it low after |
| MNBF | nfet | 8 (nf=2) | start-up pull-down of GF to OPP |
| MNBS | nfet | 0.42 (L=1) | start-up pull-down of GS, weak so that MPS opens GS before the release |
| MPG1, MNG1 | pfet (L=1), nfet_01v8_lvt | 0.42, 1 | bgate, follows TERM once released, held low at a 0.5 V rail before |
| MPG2, MNG2 | pfet, nfet | 0.5, 2 | bgate_n, MNG2 wins over MPG2 with TERM above the rail |

The remaining devices are static gating and hold devices of minimum or near-minimum size. Route loads of
0.1 fF per um are placed on the internal nets, with 20 fF on GF and 10 fF on GS for the route to the bridge.

The input stage (MP1, MP1S, MN1) loads the comparator output with about 1.3 um2 of gate.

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
cycle. The `_error_mv` figures are the worst distance of the gate from OPP over three whole cycles while the own
terminal alone is above the rail, which is when the gate must follow OPP to close the switch. The `_open_drop_mv`
figures are the worst distance of the gate below the rail while OPP is above it. A fifth driver has both
terminals held at 0.6 V, as a coil at rest below a charged store, and `gf_rest_drop_mv` is the distance of its
GF below the rail.

`benches/driver_wake.sp` raises WAKE through 1 kohm with a 2 ns edge on three drivers in their start-up states:
one with IN low, TERM 0.3 V above the rail and OPP at -0.1 V, whose gates sit at OPP and must rise, one with IN
high, TERM at -0.1 V and OPP above the rail, whose gates sit at VDD and must fall, and the first case in the slow
range. `t_wake_gf_ns` and `t_wake_gs_ns` are the worse of the two fast-range drivers, from WAKE crossing VDD/2 to
the gate crossing VDD/2. `release_margin_ns` is the time from the later of them to release crossing VDD/2.

The start-up and mode-change cases run on the whole rectifier:

| bench | case | figures |
|---|---|---|
| `wake_ramp` | field ramped from zero to the corner's amplitude over 20 us, empty 1 nF store, 1.5 kohm | `wake_falls` after the first rise on a rail of 0.8 V or more, and the fewest and most `closings_after_wake` of each gate in every cycle from one cycle after WAKE |
| `wake_low` | 1.2 V coil from rest, empty 1 nF store, 1.5 kohm | the same |
| `range_switch` | 6.78 MHz from a preset tank and store as in `pce_fast`, RANGE from the rail through 1 kohm with 10 ns edges, low after 10 cycles and high after 30, then a second run with RANGE held low | `both_closed_ns`, the time in which a gate of each side is below VDDC/2 together, and `closings_max`, the most closings of any gate in one cycle, both from the sixth cycle on (`_low` for the second run) |
| `charged_store` | 1 nF store at 1.66 V with 1.5 kohm, coil network at rest with no field, all other nodes from 0 V | the mean current of the IP (VOUT and VDDC pins) over the first 5 us, its highest 10 ns mean, and the store's and the load's mean currents |

`charged_store` holds the IP's own current to the rows, not the store's. A 1 nF store on 1.5 kohm has a time
constant of 1.5 us, so over 5 us it gives up at most 1.66 nC, a mean of 0.33 mA whatever the IP does. The
IP's mean is held to 200 uA, the specification's control current in the fast range. Its highest 10 ns mean is
held to 2 mA. The load alone draws 1.1 mA at 1.66 V, the reference's start-up draws under 1 mA, and a closed
high side with a conducting low side draws tens of mA. The first 5 ns are left out of the peak current,
because every node of the IP charges from 0 V at once in that time.

Run the driver benches from the project root with `signoff sim signoff/violin_bridge.toml driver_delay --corner
tt` (and `driver_sleep`, `driver_wake` with `--at vdd=0.965`, `ss_cold`, `ff_hot`). The transient step is
0.1 ns. A 0.5 ns step moves t_off_gf by about 2%.

## Results

All figures come from the schematic (build/sch/driver.spice and the other cells of `build/sch`) in runs of
`signoff sim signoff/violin_bridge.toml BENCH --corner CORNER`, with the F load at 700 um and L = 0.18 um.

The `driver_delay` figures come from `signoff sim signoff/violin_bridge.toml driver_delay --corner tt` (and
`ss_cold`, `ff_hot`).

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| t_off_gf_ns | 0.409 | 0.527 | 0.331 | 0.6 at tt, 1.0 at ss_cold |
| t_off_gs_ns | 0.490 | 0.671 | 0.382 | 0.6 at tt, 1.0 at ss_cold |
| t_on_gf_ns | 1.085 | 1.558 | 0.877 | slower allowed |
| t_on_gs_ns | 0.815 | 1.140 | 0.644 | slower allowed |
| i_fast_ua (both drivers, 6.78 MHz) | 29.4 | 21.6 | 60.6 | 40 at tt |
| i_slow_ua (both drivers, 125 kHz) | 0.073 | 0.047 | 1.16 | 0.6 at tt, 1.3 at ff_hot |
| gf_slow_min_v | 1.450 | 1.280 | 1.660 | VDD |

On the low rail at ss_cold (`signoff sim signoff/violin_bridge.toml driver_delay --corner ss_cold --at
vdd=0.95`):

| figure | vdd = 0.95 V | before this change | target at 0.95 V |
|---|---|---|---|
| t_off_gf_ns | 1.173 | 1.050 | about 1.5 |
| t_off_gs_ns | 1.697 | 1.210 | about 1.5 |
| t_on_gf_ns | 4.582 | 3.403 | about 3 |
| t_on_gs_ns | 3.316 | 2.701 | about 3 |
| i_fast_ua | 13.4 | 13.6 | |
| i_slow_ua | 0.030 | 0.028 | |

The hand-over at WAKE on a 0.965 V rail, from the run of the S enable chain (`signoff sim
signoff/violin_bridge.toml driver_wake ... --corner tt,ss_cold,ff_hot,ss_cold_high_coil --samples 0`, section
"The S enable chain"; the bench sets its own rail and coil, so ss_cold_high_coil repeats ss_cold):

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| t_wake_gf_ns | 5.44 | 8.75 | 4.21 | 20 or less |
| t_wake_gs_ns | 4.30 | 7.30 | 3.22 | |
| t_release_ns | 9.83 | 12.72 | 7.61 | |
| release_margin_ns | 4.39 | 3.97 | 3.40 | 1 or more |
| t_wake_slow_gf_ns | 16.7 | 24.0 | 12.7 | |
| gf_open_min_v, gf_close_max_v after the release | 0.965, 0.000 | 0.965, 0.000 | 0.965, 0.001 | |

While WAKE is low (`signoff sim signoff/violin_bridge.toml driver_sleep --corner tt`, and `ss_cold`, `ff_hot`):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gf_low_v, gs_low_v (OPP at -0.1 V, TERM above the rail) | -0.100, -0.099 | -0.100, -0.100 | -0.095, -0.095 |
| gf_high_v (OPP at vdd + 0.1 V, TERM low) | 1.450 | 1.280 | 1.660 |
| gf_error_mv, gs_error_mv (row at most 200 for GF) | 2.8, 11.7 | 2.9, 12.8 | 5.5, 19.4 |
| gf_open_drop_mv | 0.5 | 0.6 | 0.5 |
| gf_rest_v, gs_rest_v (both terminals at 0.6 V) | 1.450, 1.449 | 1.280, 1.280 | 1.660, 1.660 |
| gf_low_startup_v, gs_low_startup_v (VDD = 0.5 V) | -0.100, -0.100 | -0.100, -0.100 | -0.098, -0.098 |
| gf_high_startup_v (VDD = 0.5 V) | 0.481 | 0.300 | 0.499 |
| gf_error_startup_mv (VDD = 0.5 V) | 83 | 204 | 37 |

The whole rectifier, with the commands `signoff sim signoff/violin_bridge.toml BENCH --corner CORNER --samples 0`.
The `range_switch` rows come from runs with the reference's brown-out detector. The other rows come from
earlier runs and were not repeated with it.

| bench, corner | figure | value | row |
|---|---|---|---|
| `wake_ramp`, ss_cold | WAKE rise, rail at WAKE | 18.15 us, 1.110 V | |
| `wake_ramp`, ss_cold | wake_falls | 0 | 0 |
| `wake_ramp`, ss_cold | closings_after_wake, each gate over 65 cycles | 1 to 1 | 1 |
| `wake_low`, ss_cold | WAKE rise, rail at WAKE | 6.36 us, 1.019 V | |
| `wake_low`, ss_cold | wake_falls | 0 | 0 |
| `wake_low`, ss_cold | closings_after_wake, each gate over 91 cycles | 1 to 1 | 1 |
| `startup`, ss_cold | t90_us, passive plateau | 3.63 us, 1.134 V | 10 us or less |
| `startup`, tt | t90_us, passive plateau | 3.47 us, 1.090 V | 10 us or less |
| `function`, ss_cold and tt | pulses_per_cycle, both ranges | 1 | 0.9 to 1.1 |
| `control_wake`, ss_cold | net_off_at_wake_ns, worst of 11 | 2.435 | 2.5 or less |
| `control_wake`, tt, ff_hot | net_off_at_wake_ns, worst of 11 | 0.678, -1.601 | 2.5 or less |
| `control_wake`, every corner | closings_at_wake | 1 | 1 |
| `range_switch`, tt | both_closed_ns, both_closed_low_ns | 0, 0 | 0 |
| `range_switch`, ff_hot | both_closed_ns, both_closed_low_ns | 0, 0 | 0 |
| `range_switch`, tt and ff_hot | closings_max, closings_max_low | 1, 1 | 1 or less |
| `range_switch`, ss_cold | both_closed_ns, both_closed_low_ns | 0, 0 | 0 |
| `range_switch`, ss_cold | closings_max, closings_max_low | 1, 1 | 1 or less |
| `range_switch`, ss_cold_high_coil, extracted comparator | both_closed_ns, both_closed_low_ns | 9.58, 0 | 0 |
| `range_switch`, ss_cold_high_coil, extracted comparator | closings_max, closings_max_low | 1, 1 | 1 or less |
| `charged_store`, tt | i_ip_mean_ua, i_ip_peak_10ns_ua | 33.0, 694 | 200, 2000 |
| `charged_store`, ss_cold | i_ip_mean_ua, i_ip_peak_10ns_ua | 26.8, 665 | 200, 2000 |
| `charged_store`, ff_hot | i_ip_mean_ua, i_ip_peak_10ns_ua | 39.8, 720 | 200, 2000 |
| `charged_store`, tt | i_store_mean_ma, i_load_mean_ma | 0.322, 0.289 | |
| `comparator_delay`, ss_cold, tt, ff_hot | net_off_gate_fast_ns | -0.560, -2.173, -4.093 | 2.5 or less |
| `comparator_delay`, ss_cold, tt, ff_hot | net_off_gate_slow_ns | -23.1, -42.6, -175.1 | 80 or less |
| `comparator_delay`, ss_cold with vdd=0.95 | net_off_gate_fast_ns, net_off_fast_ns | 2.002, 0.622 | |
| `pce_fast`, tt | pce_pct, vcr, reverse_pct, ictl_ua | 82.6, 0.903, 0.49, 123 | 70 or more, 0.85 or more, 10 or less, 200 or less |
| `pce_slow`, ff_hot with vcoil=1.5 | pce_pct, reverse_pct, ictl_ua | 82.9, 0.31, 8.03 | 80 or more (83 aimed at) |

The peak IP current in `charged_store` (about 3.8 mA for under 0.5 ns at every corner) comes when WAKE rises,
about 210 ns after the start, as the internal nodes of the control switch. Before that the reference draws up
to about 0.7 mA while it starts. With the first circuit's driver the same bench gives 65.5 uA and 4.31 mA
(run `charged_store` at tt with the first circuit's driver netlisted from its device table, schematic), with
both terminals and all four gates near 0.7 V for the first 250 ns, so the 10 ns peak is the row that separates
the two. The same first driver gives 85 ns and 109 ns with both sides closed and two closings of a gate in one
cycle in `range_switch` at ss_cold, with WAKE high throughout. Its start-up path kept closing the F segments
while awake and so held the rail higher than the present driver does there.

`wake_ramp` takes about 215 s of analysis at ss_cold and `wake_low` about 156 s, so both are rows at ss_cold
alone. `range_switch` takes 75 to 112 s for its two runs, `charged_store` 57 to 69 s and `driver_wake` about
10 s at each corner.

## Limitations

With RANGE low at 6.78 MHz at ss_cold (`range_switch`), the slow comparators can not follow the coil, and the
rail falls to about 0.69 V within a few cycles, where the reference's brown-out detector drops WAKE. The part
then restarts on its passive path, wakes on a rail of about 1.2 V and browns out again, three to four times in
each run. At a WAKE after a brown-out the start-up pull-down of one side can still hold its F gate low while
the other side's output stage closes its S gate on a comparator output that lags by more than a cycle. Both
sides were closed together for 2.98 ns with RANGE switched and 1.90 ns with RANGE held low (`range_switch` at
ss_cold in the last `.ci/run`), so `range_switch_overlap` and `range_low_overlap` are missed at ss_cold and
stay in `signoff/pending`. Three attempts on the driver are recorded in the design notes below. RANGE set to
the slow range at 6.78 MHz is outside the operating conditions in the README.

At ss_cold_high_coil the same mode change holds the rail at about 1.04 V with WAKE high, and after RANGE rises
again the fast comparators decide late for two to three cycles. Both sides are then closed together, for
9.58 ns in two windows after the F arming, 66.8 ns in four windows on the comparator before its mismatch repair,
and 26.0 ns on the repaired comparator (`range_switch` at ss_cold_high_coil in `make check` on commit 6bf3713,
extracted comparator; the comparator's notes), so `range_switch_overlap` stays in `signoff/pending` at that
corner too. The section "The charge that the overlap
draws from the store" below gives that charge.

With a 1.2 V coil at ss_cold (`wake_low` with the extracted comparator) the active rail does not hold after
WAKE. The comparator's output rises about 11 ns after its trip point, past the coil terminal's peak, and the
driver closes GF 5.2 ns later, so the switch carries 7.5 pC of the 54 pC that the rail needs in a half
cycle. A faster turn-on (OUT to GF in 4.0 ns) gave 10.6 pC. The design notes, section "A 1.2 V coil at
ss_cold", hold the budget.

With the field ramped over 20 us at ss_cold (`wake_ramp`), the passive rail waits at about 0.55 V while the
field rises from 1.16 V to 1.33 V, with WAKE at about a quarter of the rail, and reaches 1.0 V once the reference
holds WAKE fully low. From a 1.2 V field switched on at once (`wake_low`) the rail leaves 0.55 V after about
1 us. Both runs wake once and hold WAKE.

While WAKE is low and the coil runs above a charged store, the start-up pull-down compares TERM with OPP, not
with the rail. A gate then falls when TERM is about one NMOS threshold above OPP and rises again when the
start-up hold overcomes MNBF, at about TERM = 0.5 V on the falling side at the corner's rail in
`driver_sleep`. So the switch conducts backwards for part of each cycle until WAKE rises, as a passive
cross-coupled rectifier does. With the coil at rest nothing conducts.

The turn-on edge at ss_cold and 0.95 V takes 4.5 ns, over the 3 ns aimed at. It is set by the break-before-make
order, because MNF only turns on once gate_pf has released MPF, and by the L=0.5 devices MP6 and MP11 that
cut the slow-range leakage.

The low-Vt output device MPF leaks about 0.3 uA per um at ff_hot when it is off with its drain low, which
raises i_fast_ua at ff_hot to about 60 uA. The current targets are set at tt.

At a 0.5 V rail the start-up hold is weak, so GF sits at about 0.3 V instead of the rail while OPP is high
(gf_high_startup_v). The bridge PMOS then has less than its threshold across it, and the rectifier starts on
its body diodes, the low side and the start-up pull-down.

The comparator_delay testbench runs with a 0.5 ns maximum time step, which rounds the comparator output edge.

## RANGE switched back at ss_cold_high_coil

At ss_cold_high_coil (ss, -40 C, a 1.95 V coil) `signoff sim signoff/violin_bridge.toml range_switch --corner
ss_cold_high_coil --samples 0` printed both_closed_ns 14.48 and closings_max 2 with RANGE switched, and 0 ns and 1
with RANGE held low, on the circuit before the F arming (extracted bridge and comparator, capacitance only, the
driver and the reference on their schematics). WAKE did not fall in either run. The waveforms in this section come
from a copy of that run's deck and cells with 0 V meters in series with the store and in the VOUT and VSS
connections of each side of the extracted bridge, which also saves the coil terminals, the four gates, WAKE, both
comparator outputs and inner nodes of the drivers and comparators. The copy, run with `ngspice -b run.sp`, gives
14.66 ns in the same three windows and is not kept. Times are from the start of the run, in which RANGE falls
after 10 cycles and rises again at 4.425 us.

### The collapsed rail

With RANGE low at 6.78 MHz the slow comparators decide about 18 ns after their terminal falls below the rail, so
each high side closes while its own terminal is low and conducts backwards. The coil then delivers through the
body diodes, and the rail settles at 1.04 to 1.09 V. That is above the brown-out trip, so WAKE stays high (lowest
rail 0.976 V). When RANGE rises again, the fast comparators start on this rail with their terminal up to 0.9 V
above it. Their outputs rise 35 to 71 ns after the terminal rises through the rail, and most of them stay high for
61 to 73 ns, about half a period. Comparator 1 then misses two cycles and comparator 2 one, and from 5.0 us both
decide within about 7 ns again, after which the rail is back at 1.7 V within two cycles. While INP is 0.9 V above
the rail, D1 of the comparator sits at 0.54 to 0.65 V and its gain node X takes about 55 ns to move by 0.7 V.

| comparator | terminal above the rail (us) | OUT rises (us) | OUT high (ns) |
|---|---|---|---|
| 1 | 4.4748 | 4.5455 | 60.9 |
| 1 | 4.6219 | 4.6660 | 71.9 |
| 1 | 4.7704, 4.9179 | no rise | |
| 1 | 5.0772 | 5.0842 | 13.3 |
| 2 | 4.4015 | 4.4678 | 69.2 |
| 2 | 4.5483 | 4.6029 | 72.6 |
| 2 | 4.6956 | 4.7304 | 34.6 |
| 2 | 4.8442 | no rise | |
| 2 | 4.9917 | 4.9990 | 27.0 |

### Both sides closed

Each window starts when one comparator output rises late while the other is still high from its own late decision.
The drivers pass both outputs on within a few ns, and WAKE and the release stay high throughout, so neither the
start-up path nor the brown-out detector takes part. The overlap comes once, in three consecutive hand-overs
between 4.60 and 4.74 us, and not again before the run ends at 6.64 us.

| window (us) | length (ns) | rail (V) | charge back through the high sides (pC) | net charge at the VOUT pin (pC) | largest reverse current of one side (mA) | rail fall in the window (mV) |
|---|---|---|---|---|---|---|
| 4.6071 to 4.6085 | 1.45 | 1.010 | 0.53 | -0.45 | 0.57 | 2.4 |
| 4.6700 to 4.6777 | 7.72 | 1.022 | 7.97 | -7.90 | 0.87 | 14.1 |
| 4.7337 to 4.7392 | 5.49 | 1.038 | 10.91 | +85.5 | 3.91 | none, the rail rises by 80 mV |

In the second window 7.9 mV of the fall is the bridge's charge and the rest is the load and the control. In the
third, side 2 delivers 96.6 pC forward with up to 31.9 mA while side 1 is still closed with its terminal at -0.08
V. The 19.4 pC drawn back in the three windows is 1.9% of the 1.02 nC that the 1 nF store holds at 1.02 V, and a
fifth of the 99 to 105 pC that the load takes in one cycle at that rail (174 pC at 1.72 V). The closings in the
wrong half cost much more in the same cycles. The high sides carry 108, 109 and 72 pC back in the three cycles
from 4.425 us, against 12.7 pC per cycle with RANGE low before and 11.7 to 20.2 pC per cycle once the fast range
has recovered. The overlap is therefore a small part of a rail that is already collapsed, and it is set by the
comparator's decision time on that rail, not by the driver.

### A gate closing twice

GP1F closed at 4.4368 and 4.5510 us, both within one counting cycle of the bench (4.4252 to 4.5727 us). OUT1 had
been high since 4.3920 us, a slow-range decision 18 ns after ACP fell below the rail, and GP1S had been closed
since 4.3955 us with ACP at 0 V. RANGE rose through half the rail at 4.4299 us, the driver's fast at 4.4345 us and
hold_n at 4.4364 us, and GP1F fell through half the rail at 4.4368 us. The range decode thus let the F output
stage follow an IN that was already high, and the F segment joined a backward closing half way through. It drew
30.6 pC back from the store with up to 2.4 mA until OUT1 fell at 4.4544 us. The second closing is the fast
comparator's next late decision. The double closing comes 170 ns before the first overlap window and from the
driver's range decode alone, so it is not a consequence of the overlap, although both come from the collapsed
rail.

The arming latch (see the signal path) keeps GF at VDD after RANGE rises until IN has been low once. With it,
`signoff sim signoff/violin_bridge.toml range_switch --corner ss_cold_high_coil --samples 0` prints both_closed_ns
9.58, closings_max 1, both_closed_low_ns 0 and closings_max_low 1. The first closing of GP1F after RANGE rises is
now at 4.5512 us, and armed rises 4.3 ns after OUT1 falls at 4.4525 us. The two windows left (2.34 ns at 4.5983 us
and 7.35 ns at 4.6687 us) have the same cause as before. A debug copy of this run, made in the same way, gives
2.43 and 7.28 ns for them, in which the high sides carry 2.07 and 7.68 pC back with at most 0.93 mA in one side
and the rail falls by 4.7 and 13.7 mV. Over the four cycles after RANGE rises the high sides carry 212 pC back,
against 290 pC without the arming, and the rail is back at 1.7 V one cycle sooner. `range_switch_overlap` stays in
`signoff/pending`. The attempts are listed in the design notes.

### With the comparator's folding boost

The comparator now feeds its folding nodes more current while its switch is closed (comparator notes, turn-off
after conduction). On that comparator, with the arming latch, `signoff sim signoff/violin_bridge.toml range_switch
--samples 0` (every corner, extracted bridge and comparator) printed both_closed_ns 65.72 at ss_cold_high_coil and
0 at tt, ss_cold and ff_hot, closings_max 1 at every corner, both_closed_low_ns 0 at every corner, and
closings_max_low 2 at ss_cold and 1 elsewhere. The overlap at ss_cold_high_coil is thus longer than the 9.58 ns
above, and the overlap at ss_cold after a brown-out is gone. The longer overlap was not traced; the section "The charge that the overlap draws from the
store" below measures that charge on the present circuit, and `range_switch_overlap` stays in
`signoff/pending`. With RANGE held low
at ss_cold, GP2S closed at 1.606 us while WAKE was low after a brown-out and again at 1.629 us, 3 ns after WAKE
rose, in one counting cycle, so row `range_low_closings` missed. The next section mends it.

### The S enable chain

A debug copy of the `range_low` half of that run at ss_cold (its deck and cells, run with `ngspice -b`, with
the inner nodes of driver 2 saved) showed the cause of the second closing. When WAKE rose at 1.626 us after the
brown-out, GP2S had been held closed by the start-up pull-down since 1.606 us, and OUT2 rose with WAKE. awake
reached the S pre-driver's NAND about 0.7 ns before open_s had followed IN through inb and in_buf, so gate_ps
fell for under 1 ns, the S output stage lifted GS to 1.14 V, and GS fell again at 1.629 us: two closings in one
counting cycle. The F path does not do this, because its enable fast comes two stages after awake.

The S path now takes its enable from awake_s, awake after four more inverters whose rising edges are slow
(MP32 to MP35, at L=0.7 where they pull up). In the same debug copy GP2S closed once, at 1.606 us, awake_s rose
0.67 ns after open_s had fallen, and gate_ps did not fall. `signoff sim signoff/violin_bridge.toml range_switch
control_wake function startup wake_low wake_ramp driver_delay driver_sleep driver_wake charged_store pce_slow
pce_fast --samples 0 --corner tt,ss_cold,ff_hot,ss_cold_high_coil` (extracted bridge and comparator, driver and
reference on their schematics) then printed closings_max_low 1 at every corner, with both_closed_low_ns 0,
closings_max 1 and both_closed_ns 0 at tt, ss_cold and ff_hot, and 65.72 ns at ss_cold_high_coil as before.
The S gate now opens later at WAKE: t_wake_gs_ns in `driver_wake` went from 2.12 to 4.30 ns at tt, 3.39 to
7.30 ns at ss_cold and 1.68 to 3.22 ns at ff_hot, still inside the F gate's 5.44, 8.75 and 4.21 ns, and
release_margin_ns stayed at 4.39, 3.97 and 3.40 ns. Against the same command before the change, `pce_fast`
moved by at most 0.01 points of PCE and its latest opening by at most 0.01 ns at each corner, and the worst
net_off_at_wake_ns of `control_wake` by 0.01 ns. `pce_slow` moved by up to 0.08 points (87.33% to 87.25% at
ff_hot), but its deck was shortened between the two runs, so that change is not the driver's alone.

### The charge that the overlap draws from the store

On the comparator with four units in MPFN and MNF0 (comparator notes, section "Mismatch at ss_cold_high_coil"),
`signoff sim signoff/violin_bridge.toml range_switch --corner ss_cold_high_coil --samples 0` printed
both_closed_ns 66.84, closings_max 1, both_closed_low_ns 0 and closings_max_low 1 (extracted bridge and
comparator, schematic driver and reference). A debug copy of the run's first half, with the store current
i(vmout) and the store saved (the same deck and cells, run with `ngspice -b`), gives four overlap windows after
RANGE rises at 4.43 us: 3.87 ns at 4.609 us, 16.56 ns at 4.683 us, 23.43 ns at 4.749 us and 22.43 ns at 4.816
us, 66.3 ns in all. In them the store delivers 37.6 pC back into the bridge, with at most 1.49 mA, and the
rail falls by 6, 13, 32 and 35 mV within the windows, to 0.971 V at its lowest. The load draws about 104 pC a
cycle from the 1.06 V rail, and the store took in 104 to 105 pC a cycle with RANGE low, 75, 94 and 93 pC in the
three cycles after RANGE rose, and 727 pC in the next, once the fast comparators decide in time. The overlap
thus costs about a third of one cycle's load charge, WAKE does not fall (wake_falls 0), and the rail is at 1.75
V again two cycles later. It happens only on the 1.0 V rail that the slow range leaves at 6.78 MHz, so
`range_switch_overlap` stayed in `signoff/pending` with 66.8 ns. The charge of the 26.0 ns overlap of the
repaired comparator was not measured. With the comparator's and the reference's bias repair (the comparator's
notes, section "Bias spread at ss_cold"), whose fast currents are about 17% larger, the `.ci/run` of commit
ff28a9a gave 0 ns at ss_cold_high_coil and at the three other corners, so the row is met and has left
`signoff/pending`; the driver is unchanged, and why the overlap went was not traced.

## Design notes

- With RANGE low at 6.78 MHz at ss_cold (`range_switch` in the `.ci/run` of the comparator's clamp, extracted
  comparator), both sides were closed together for 2.98 ns and
  1.90 ns in the two runs of the bench. Each time the brown-out detector had dropped WAKE, and at the next WAKE
  the start-up pull-down of one side still held its F gate low while the other side's output stage closed its
  S gate on a slow comparator output that lagged by more than a cycle. An interlock was tried: PMOS devices
  gated by OPP (MPIF, W=6 um, MPIS, W=3 um) in series with the pull-ups of gate_nf and gate_ns, and NMOS
  devices gated by OPP (MNIF, MNIS) that held both pre-driver outputs low. The same run then gave 0 ns at ss_cold and tt,
  and `pce_fast` and `driver_delay` at ss_cold and tt moved by under 0.06 points of PCE and 0.1 ns.
- That first interlock held the pre-driver outputs low through low-Vt NMOS devices of 1 um at L=0.15, which
  won over the pull-ups once OPP passed about 0.4 V. In `startup` at tt, mismatch sample 5, the comparator of
  the second side, whose offset is the largest of the ten samples, closes its switch late in the half cycle,
  when the opposite terminal has already risen past 0.4 V. The interlock blocked those closings, the second
  side never closed after WAKE and the rail settled at 1.39 V with no t90_us (`.ci/run`, row
  `startup_mismatch`). The same five samples without the interlock all reached t90_us (3.39 to 3.51 us). The
  interlock NMOS devices were then made regular-Vt devices of 0.42 um at L=1, so that the interlock acted only
  once the series PMOS devices opened near the rail. Samples 1 to 5 of `startup` and `range_switch` at ss_cold
  were then met, but the `.ci/run` with it gave no t90_us in samples 9 and one more of `startup`, and 5.98%
  reverse charge at 125 kHz in sample 5 (row `reverse_slow_mismatch`, limit 5%). The interlock was taken out
  again, and the two overlap rows stay in `signoff/pending`.
- A third attempt qualified each gate by its own terminal instead of the opposite one. An inverter from TERM
  (pfet_01v8 W=1 um and nfet_01v8 W=0.42 um, both at L=1) and a NOR with fast_n formed an enable of the F path
  in place of fast in the NAND that forms open_f, and a second input of open_s took the buffered TERM, so
  neither gate could close while its own terminal was below about mid-rail. In `range_switch` at ss_cold
  (`signoff sim signoff/violin_bridge.toml range_switch driver_delay driver_wake --corner ss_cold --samples 0`,
  extracted comparator) no overlap came at a WAKE any more, but the run took another path through its
  brown-outs. Both sides then read as closed for 14.04 ns while WAKE was low on a 0.65 V rail, where GP2F
  kept the 0.1 V to which the start-up pull-down had taken it, because the start-up hold has almost no drive
  at that rail (a switch with 0.55 V across its gate and source is still off there, but the row counts any
  gate below VDDC/2 as closed). With RANGE held low the overlap was 0.10 ns, and GP1S closed twice in one
  cycle, once by the start-up pull-down just before WAKE and again by the output stage once the slow
  comparator's output rose after it, which missed `range_low_closings` (met without the qualifier). `driver_wake` also lost its closing case, whose own terminal is held
  at -0.1 V with IN high, which the qualifier refuses. The qualifier was taken out. The overlaps that are
  left come from the brown-out cycles on a collapsed rail with RANGE set wrong, where the start-up hold
  has almost no drive at ss_cold, so the two overlap rows stay in `signoff/pending` after these three
  attempts.
- At ss_cold_high_coil GP1F closed twice in one counting cycle of `range_switch` (closings_max 2), because
  the range decode let the F output stage follow an IN that was already high when RANGE rose (section
  "RANGE switched back at ss_cold_high_coil"). A first arming latch, as built now but with MPA2 a
  pfet_01v8_lvt of W=1 um at L=0.5, gave 9.56 ns, 1, 0 ns and 1 in `range_switch` at ss_cold_high_coil
  (`signoff sim signoff/violin_bridge.toml range_switch --corner ss_cold_high_coil --samples 0`, extracted
  bridge and comparator, schematic driver and reference), against 14.48 ns, 2, 0 ns and 1 before. `function`
  gave 1 closing per cycle at tt and ss_cold_high_coil, the `driver_wake` and `driver_sleep` rows were met at
  ss_cold and ss_cold_high_coil (t_wake_gf_ns 8.74 against 8.65, release_margin_ns 3.98 against 4.03), and
  `pce_fast` at tt gave 82.39% against 82.42% (`signoff sim signoff/violin_bridge.toml function pce_fast
  --corner tt --samples 0`, and `function driver_wake driver_sleep` at ss_cold_high_coil, `driver_wake
  driver_sleep` at ss_cold). `driver_delay` at ff_hot then gave i_slow_ua 1.266 against 1.155 from a copy of
  the same run with the earlier driver, only 0.034 uA inside its 1.3 uA row, because MPA2 sits off with its
  drain low in the slow range. It was not kept.
- The second attempt makes MPA2 a regular-Vt pfet_01v8 of W=0.5 um and is kept. The same commands give
  9.58 ns, 1, 0 ns and 1 in `range_switch` at ss_cold_high_coil, 1 closing per cycle in `function` at tt and
  ss_cold_high_coil, the `driver_wake` and `driver_sleep` rows met at ss_cold and ss_cold_high_coil with the
  same figures as the first attempt, and 82.39% in `pce_fast` at tt (82.42% before, reverse charge 2.49%
  against 2.46%). `driver_delay` (`--corner tt,ss_cold,ff_hot`) gives i_slow_ua 1.158 at ff_hot, t_on_gf_ns
  1.085 at tt (1.068 before, from the third NMOS in the open_f stack) and t_off_gf_ns 0.409 at tt (0.407
  before). `range_switch` at ss_cold gives 2.98 ns and 1.90 ns with both sides closed and one closing per cycle,
  the same as the earlier driver in a copy of the same run (3.00 ns and 1.92 ns with the first attempt).
- With the interlock, `driver_wake` found no closing of the instance whose opposite terminal is held 0.1 V
  above the rail, which the interlock refuses. That bench is unchanged now that the interlock is out.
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
- The design review of the first circuit found that the hand-over at WAKE left GF undriven for about 124 ns
  at ss_cold on a 0.965 V rail. sleep fell within a
  few ns and released the pass NMOS, but the output stages waited for awake and fast. awake carried the 0.37 pF
  gate of the pass PMOS MPPF and was pulled up by a regular-Vt PMOS of W=2, and fast by another. The pass
  switches are gone (see the charged store below), awake is pulled up by a low-Vt PMOS (MP3) and fast by a
  low-Vt PMOS at L=0.5 (MP16), and the start-up devices let go only on release, which a slow inverter derives
  from awake. GF is now driven 8.65 ns after WAKE and release follows 4.03 ns later (run `driver_wake` at ss_cold
  with vdd=0.965, schematic).
- With MC30 at W=4 um, release came 6.8 ns after WAKE and GF was driven only at 8.6 ns, so the release still
  came first (run `driver_wake` at ss_cold with vdd=0.965, schematic). MC30 is now 12 um wide, which puts the
  release at 12.7 ns.
- With MNBS an nfet of W=1 um at L=0.15, GS rose only at the release, 14.1 ns after WAKE, because MPS could not
  pull it up against MNBS with its gate at TERM (same run). MNBS is now W=0.42 um at L=1, enough for the 40 fF
  S gate at start-up, and GS is driven 3.3 ns after WAKE.
- Once awake, boost still rose with a coil terminal above the rail, because MPB's gate sat at the rail, and the
  pass PMOS MPPF conducted from OPP into VDD in the same case. MPB's gate now follows TERM once released, and the
  pass switches are gone. With RANGE switched both ways and held low at 6.78 MHz, no gate closes twice in a cycle
  and the sides never close together at tt and ff_hot (run `range_switch`, schematic). At ss_cold see the
  limitations.
- The same review found that a charged store with the coil at rest and WAKE low drew up to 92 mA through the
  bridge, because each gate followed the opposite terminal through the pass switches and all four switches
  conducted. In the `charged_store` run at tt the first driver gives a highest 10 ns mean of 4.31 mA, with both
  terminals and all four gates near 0.7 V. The gates are now held at VDD by the start-up hold whenever the own
  terminal is low, and pulled to OPP only through the start-up pull-down, which needs the own terminal about a
  threshold above OPP. The IP now draws 0.69 mA at most over 10 ns and 33 uA on average over the first 5 us at
  tt (run `charged_store`, schematic).
- The first boost gate was a latch supplied from TERM, with MPG2 at L=1 and a regular-Vt MNG1 gated from the
  rail. With a 1.2 V coil at ss_cold the passive rail stopped at 0.47 V and WAKE never rose (run `wake_low` at
  ss_cold, schematic), and with the field ramped over 20 us WAKE rose only at 20.3 us, once the field was
  nearly full (run `wake_ramp` at ss_cold). On each rising edge of TERM, bgate_n lagged TERM through the weak
  MPG2, so MPG1 turned on and lifted bgate, and MNG1 could not hold it from a 0.5 V rail. MPB then stayed off and
  the start-up pull-down never closed the switch. MPG2 is now a short device gated by release, MPG1 the weak one,
  and MNG1 low-Vt. The same `wake_low` run then woke at 6.37 us on a 1.01 V rail and held WAKE.
- The drivers drew 3.9 uA at ff_hot in the slow range (run `driver_delay` at ff_hot). With MP6, MP11, MP17 and MPS
  moved to L=0.5, MP13 made a small regular-Vt device and the pass switches removed, they drew 1.59 uA, of which
  about 0.66 uA was the low-Vt MP1 with IN high (same run, first attempt). MP1 now takes its supply through the
  header MP1H, which is off in the slow range, and MP1S alone lifts inb there. The drivers now draw 1.15 uA at
  ff_hot (same run), against about 1.3 uA aimed at, and t_off_gf at ss_cold on a 0.95 V rail rose from 1.05 to
  1.17 ns.
- In `range_switch` at ff_hot each gate closed twice within 6 ns in the second and third cycles after the preset,
  before RANGE changed, while the preset tank and store settled. The closings are counted from the sixth cycle.
