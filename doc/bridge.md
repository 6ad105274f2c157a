# Bridge

The bridge carries the rectified current. Each coil terminal has a high-side PMOS switch to VOUT, split into a
large segment (F) for the fast range and a small one (S) that works alone in the slow range, and a low-side
NMOS to VSS whose gate is driven by the other terminal. The low-side pair is gate-cross-coupled, so it
commutates by itself. The high-side gates come from the drivers.

## Ports

| Port | Direction | Function |
|---|---|---|
| ACP, ACN | inout | coil terminals |
| VOUT | inout | rectified output, also the n-well of the high-side switches |
| VSS | inout | ground and substrate |
| GP1F, GP1S | input | gates of the F and S segments on ACP |
| GP2F, GP2S | input | gates of the F and S segments on ACN |

## Devices

| Device | Type | W / L (um) | Fingers | Terminals (D G S B) |
|---|---|---|---|---|
| MP1F, MP2F | pfet_01v8 | 700 / 0.18 | 70 | VOUT, GP1F or GP2F, ACP or ACN, VOUT |
| MP1S, MP2S | pfet_01v8 | 20 / 0.16 | 2 | VOUT, GP1S or GP2S, ACP or ACN, VOUT |
| MN1 | nfet_01v8 | 300 / 0.15 | 30 | ACP, ACN, VSS, VSS |
| MN2 | nfet_01v8 | 300 / 0.15 | 30 | ACN, ACP, VSS, VSS |

The schematic is `cells/bridge.sch`, with the reason for each size beside the device. It has no estimated
wire loads, because the extracted layout is simulated in its place.

## Layout

The layout is drawn by `layout/bridge.tcl`, which places devices from the kit's Magic generators and wires them by
hand. `make layout` runs it and writes `build/layout/bridge.gds`. The cell is 76.1 um by 32.0 um.

![Bridge layout, drawn by layout/plot.py from build/layout/bridge.gds](bridge_layout.png)

### Floorplan

The four high-side devices sit in one row, MP1F, MP1S, MP2S and MP2F from left to right, so that the ACP side
is on the left and the ACN side on the right. Every finger is 10 um wide, so both segments have the same
height and their gate contacts line up along the top of the row. The row lies in one n-well tied to VOUT.

The low side sits below, centred under the high side. MN1 and MN2 are drawn as 30 two-finger units that
alternate MN1, MN2 along the row. Each unit has its drain in the middle and shares its outer source stripes
with its neighbours, so every source stripe is VSS. MN2's gate contacts are on the top edge of the array and
MN1's on the bottom edge, which keeps the two gate straps on opposite sides without a crossing.

The gate pins GP1F, GP1S, GP2S and GP2F leave the top edge on metal2. ACP and ACN are labelled on metal4
between the rows, VOUT on the metal3 drain band of the high side and VSS on the metal3 source band of the low
side, both at the centre line.

### Guard rings

The high-side well is closed by an n-tap ring, and the low side by a p-tap ring. Both come from the kit's
guard-ring generator with metal1 on their vertical sides. The n-tap ring is tied to VOUT through via columns
under the VOUT band, and the p-tap ring to VSS under the VSS band. VSS is the only ground of the cell.

### Metal

The current path is ACP, MP1, VOUT and VSS, MN2, ACN (or the mirror of it), with peaks of about 15 mA and an
average equal to the load current, about 1 mA in the fast range. Every source and drain stripe is metal1 over
the generator's local interconnect, 0.23 um wide and as long as the finger, with a via1 column along about half
of its length. The stripes are collected by plates of metal2 and metal3 joined by via2 arrays over their whole
area.

| Net | Layers | Width (um) | Length (um) |
|---|---|---|---|
| VOUT band across the high-side row | metal2, metal3 | 4.7 | 76.1 |
| ACP, ACN plates over the high side | metal2, metal3, metal4 | 4.5 | 36.0 |
| ACP, ACN bands over the low side | metal2, metal3 | 4.1 | 29.1 |
| VSS band over the low side | metal2, metal3 | 2.8 | 31.8 |
| ACP, ACN straps between the rows | metal4 | 13.2 | 19 to 27 |
| High-side gate straps | metal1 bar, metal2 to the pin | 0.6, 0.8 | up to 33.4 |

The widths are set by resistance, not by current density. The densest section at the 15 mA peak is the VOUT
band at its label, with 4.7 um of metal2 and metal3 carrying about 1.6 mA per um of width. Between the
20 ohm limit of row `bridge_path` and the 15.0 ohm of the schematic at ss_cold, the layout may add 5 ohm. The
diffusion contacts take about 1.8 ohm of that by themselves. Magic's extraction rules count 585 ohm for each
P+ contact and 185 ohm for each N+ contact, and the number of contacts is set by the device widths. The plates
are as wide as the devices allow, and the wiring adds about 1 ohm.

## Results

`bridge_ron` drives 10 mA through the path with F and S closed from the rail, and 1 mA through S alone. Each
figure below comes from the run named in its row, on the netlist named there. "Extracted, RC" is the layout
extracted by Magic with wiring resistance (the configuration `signoff/bridge.toml`), and "extracted, C" is the
same layout with capacitance only (the configuration `signoff/violin_bridge.toml`).

| Figure | Run | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Path resistance (ohm) | `signoff run signoff/bridge.toml` | extracted, RC | 12.98 | 16.75 | 11.42 |
| Path resistance (ohm) | `signoff sim signoff/violin_bridge.toml bridge_ron --corner CORNER` | extracted, C | 10.07 | 14.03 | 8.43 |
| Path resistance (ohm) | the same with `--schematic` | schematic | 11.10 | 14.97 | 9.50 |
| S alone (ohm) | `signoff run signoff/bridge.toml` | extracted, RC | 242.0 | 307.3 | 201.7 |
| S alone (ohm) | `signoff sim signoff/violin_bridge.toml bridge_ron --corner CORNER` | extracted, C | 208.9 | 277.0 | 167.5 |
| S alone (ohm) | the same with `--schematic` | schematic | 229.1 | 294.5 | 188.9 |

The limit of 20 ohm at every corner is met on the extracted layout with its wiring resistance.
`signoff run signoff/bridge.toml` also passes both DRC decks with no error, matches the layout to the
schematic device for device, and catches the planted fault `tests/faults/bridge_drains_swapped.patch`, in
which the low side's drain vias are one unit out of phase.

In the whole rectifier, `signoff sim signoff/violin_bridge.toml pce_fast --corner tt -j 2` simulates the
extracted bridge (capacitance only) with the other blocks from their schematics. A second run at tt took the
same bench with the bridge extracted with its wiring resistance, from a copy of that configuration with
`parasitics = "rc"` on the bridge and `--samples 0`. It was run once and is not part of CI.

| Figure at tt | Extracted, C | Extracted, RC | Schematic |
|---|---|---|---|
| PCE at 6.78 MHz (%) | 82.77 | 82.19 | 82.6 |
| VCR at 6.78 MHz | 0.906 | 0.899 | 0.904 |
| Reverse charge (%) | 0.72 | 0.56 | 0.52 |
| ngspice analysis time (s) | 110 | 596 | |

The schematic column is the README's CI run at tt. In the same capacitance-only run, the ten mismatch
samples at tt gave PCE from 80.55% to 84.63% and VCR from 0.882 to 0.911. The extraction with wiring
resistance costs about 0.6 percentage points of PCE and 0.007 of VCR against the capacitance-only one, and it
makes the run about six times slower, so the whole rectifier is signed off on the capacitance-only
extraction. S was lengthened after the RC run, which moves the fast-range path by 0.015 ohm (`bridge_ron` at
tt, extracted, C).

Two more benches were run once on the capacitance-only extraction, each as `signoff sim
signoff/violin_bridge.toml BENCH --corner CORNER --samples 0`, at the corners where their margins are
smallest.

| Run | PCE (%) | VCR | Reverse charge (%) | Schematic PCE (%) |
|---|---|---|---|---|
| `pce_fast` at ss_cold | 84.14 | 0.903 | 0.81 | not recorded |
| `pce_slow` at ff_hot | 82.32 | | 0.21 | 81.8 (README's CI run) |

Run one `signoff` command at a time in a worktree. Two runs started together shared the extraction, and one
of them simulated the schematic bridge.

## Design notes

Each entry is a failure met while drawing the bridge, with its cause and the fix.

### Gate contacts too close

With all gate contacts on one side, the generator leaves the poly and local interconnect pads of
neighbouring fingers 0.15 um apart, under the 0.21 um and 0.17 um spacing rules. The script merges the pads
of each device (of each two-finger unit on the low side) with a poly bar and a local interconnect bar, and
straps them with a metal1 bar. The generator also centres the cell's bounding box, so a device with its gate
contacts on one side has its diffusion 0.18 um (pfet) or 0.155 um (nfet) off the instance origin. The script
places each device by its diffusion centre to keep the bars on the contacts.

### Via1 on the narrow stripes

A via1 column on the 0.23 um metal1 stripe failed the metal1 enclosure rule (via.5a) at its ends. Each column
now widens the stripe to 0.26 um and runs 0.09 um past the via area.

### Plate drawn with swapped corners

One plate call passed its corners in the wrong order and painted metal3 and via2 up to 38 um, which Magic
reported by moving the gate labels onto metal3. The corners are now passed in order.

### Wide-metal spacing

The metal3 bands of the low side were 0.15 um apart and the high-side gate lines 0.185 um from the metal2
plates, under the spacing of wide metal (0.4 um on metal3, 0.28 um on metal2). The bands are now 0.4 um apart
and the high-side plates end 0.385 um short of the gate lines.

### Low-side gate bar on the stripe ends

The first low-side gate bars were drawn 0.3 um either side of the contact centre, which brought them within
0.035 um of the drain and source stripes. DRC reported the spacing, and a bar that touched the stripes would
have shorted each gate to its drain. The bars now start 0.16 um beyond the stripes.

### Guard-ring corners

With metal1 on all four sides, the guard-ring generator overlaps the contact rows at the corners (mcon spacing
and metal1 width). The rings now carry metal1 on their vertical sides only, which is where they are tied.

### S segment under 200 ohm after extraction

With L = 0.15 um, S alone read 197.6 ohm at tt on the extracted layout (capacitance only, `signoff sim
signoff/violin_bridge.toml bridge_ron --corner tt`), under the 200 ohm of row `bridge_small_segment`. The
extracted fingers read about 9% less than the two-finger schematic device (218 ohm). S is now drawn at
L = 0.16 um in the schematic and the layout. The finger pitch and gate contacts are unchanged, and S reads
208.9 ohm extracted and 229.1 ohm on the schematic in the same run.

### Path over 12 ohm at tt with wiring resistance

The first-cut target of 12 ohm at tt (row `bridge_path_typical` of `signoff/violin_bridge.toml`) is met there
on the capacitance-only extraction (10.07 ohm), but the extraction with wiring resistance gives 12.98 ohm.
The difference is mostly the diffusion contacts, which no metal can remove. Each attempt below was run as
`signoff sim signoff/bridge.toml bridge_ron --corner tt`, with S still at L = 0.15 um.

| Attempt | Path at tt, extracted RC (ohm) |
|---|---|
| First cut, metal4 only on the straps between the rows | 13.03 |
| Metal4 over the whole ACP and ACN plates of the high side and over the VOUT band beyond the straps | 12.96 |
| The metal4 over the VOUT band taken off again | 12.96 |

The contact resistance falls only with wider devices, which would add gate charge to the drivers. The path
meets the specification's 20 ohm at every corner, so the sizes are kept. The whole-rectifier rows run on the
capacitance-only extraction, which leaves out about 2.9 ohm of the path at tt.
