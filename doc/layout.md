# Layout

Four cells are drawn: `ota_core`, `ota_cmfb`, `bootstrap_switch` and `sampling_network`. `ota_core` and `ota_cmfb` come from one gdstk script and the others each from their own, in `layout/`, and the scripts share `layout/primitives.py`, which holds the kit's layer numbers and rule values and the primitives that they draw with: a MOS finger row in a tap ring, a tap ring, a cap_mim_m3_1 plate, a straight wire, vias, met3 trunks and a port label. There is no router, no copied kit cell and no schematic writer. `make layout` writes the four GDS files and `make extract` writes Magic's netlist of each through its own configuration, with each device's fingers merged for the sampler benches (`layout/merge_fingers.py`). The clock generator is not drawn yet.

| cell | size (um) | area (um^2) | extracted wiring (fF) | configuration |
|---|---|---|---|---|
| `ota_core` | 118.3 by 315.7 | 37,355 | 2,881 | `signoff/ota_core.toml` |
| `ota_cmfb` | 102.7 by 246.9 | 25,359 | 1,952 | `signoff/ota_cmfb.toml` |
| `bootstrap_switch` | 38.8 by 41.0 | 1,594 | 209.5 | `signoff/bootstrap_switch.toml` |
| `sampling_network` | 100.0 by 80.2 | 8,024 | 309.3 | `signoff/sampling_network.toml` |

The areas are signoff's lvs figures. The wiring is the sum of every capacitor in Magic's netlist of the cell, and every capacitance below is summed from the same netlists, written by `make extract` on this tree; Magic ties the substrate to vss, so the figures to vss include the substrate. Magic also counts each MIM's met4 top plate over its met3 bottom plate as wiring, beside the kit's model of the capacitor, about 0.09 fF/um^2.

## ota_core

`layout/ota_core.py` draws the OTA, its bias and the CMFB as one flat cell. Each transistor row is a strip of fingers inside its own tap ring, with the gate contacts strapped on top in li and met1 and each source and drain column carried down in met1 to a met2 bus below the fingers. Vertical met3 trunks join the buses of a net from row to row, and met4 lines take the trunks to the capacitors, the resistor string and the ports. Every port is labelled on met4 at the left or right edge of the cell.

![layout](ota_core_layout.png)

### Floorplan

The rows are stacked in one column, from top to bottom. The OTA rows are mirror images about the column's vertical axis with `p` and `n` nets exchanged, and every `p`/`n` trunk pair sits at the same distance left and right of the axis.

| row | devices | fingers (each), width, length (um) | well |
|---|---|---|---|
| cmfb_p | `xs1p`–`xs8p` (lvt) | 2, 1 (ph1) or 3 (ph2), 0.35 | vdd |
| bias_p1 | `xmpr`, `xmv1`, `xmq1` | 4, 11, 1 | vdd |
| bias_p2 | `xmpc`, `xmv2`, `xmq2`; `xmpb` | 2, 15, 0.5; 2, 1, 0.5 | vdd |
| sources | `xmsp`, `xmsn` | 16, 19.4, 1 | vdd |
| cascodes, two rows | `xmcp`, `xmcn` | 12, 17.6, 0.5 | vdd |
| tail | `xmt`; `xmtd` | 12, 17.5, 0.5; 2, 7.5, 0.5 | vdd |
| pair, two rows | `xmp1`, `xmp2` | 8, 18, 0.35 | own, on `tail` |
| ncascodes, two rows | `xmkp`, `xmkn` | 8, 11.25, 1 | substrate |
| sinks, two rows | `xmfp`, `xmfn`, `xmgp`, `xmgn` | 8, 15.96, 1.8 | substrate |
| bias_n1 | `xmin`, `xms1`–`xms3`; `xmnr` | 2, 4, 1.2; 2, 9.6, 1.8 | substrate |
| bias_n2 | `xmnc`; `xmnb` | 2, 6.4, 1; 2, 0.7, 1 | substrate |
| cmfb_n | `xs1n`–`xs8n` (lvt) | 2, 0.5 (ph1) or 1.5 (ph2), 0.35 | substrate |

The output, sense and refresh capacitors of the `p` side stand left of the column and those of the `n` side right, at the same heights, from the pair upwards. The decoupling capacitors of `vocm` and `vbn` are above them on the left, and the decoupling of `vcm_in` and the resistor string on the right.

### Symmetry

Each `p`/`n` pair of nets has its trunks, its port lines and its capacitor lines drawn as mirror images. Within a row where `p` and `n` fingers alternate, their met2 buses lie one pitch apart, so the stripes of one side are 0.8 um longer than their mirrors. The port lines of the left edge cross the `outp` trunk and those of the right edge the `outn` trunk, and the left edge carries more of them. Summed from Magic's netlist, the wiring capacitance of each pair agrees within 1.7 fF, except `outp`/`outn` within 3.2 fF:

| pair | p (fF) | n (fF) |
|---|---|---|
| `sump`, `sumn` | 22.7 | 22.7 |
| `fp`, `fn` | 104.8 | 103.5 |
| `sp`, `sn` | 105.7 | 105.7 |
| `outp`, `outn` | 193.7 | 196.9 |
| `ap`, `an` | 83.8 | 85.2 |
| `bp`, `bn` | 93.4 | 95.1 |

### Summing-node shield

Each summing node leaves the pair on a met4 port line that runs between two vss met4 lines, 1.5 um clear on each side, for the whole width of the cell. The output trunks stand 15 um from the axis, outside the pair rows, and where each passes under its summing-node line it drops to met2 beneath a met3 patch tied to both vss lines. In Magic's netlist each summing node couples to its own output by 0.013 fF and to the other output not at all; before the shield the figure was 1.74 fF (`doc/notes/summing_node_shield.md`).

### Matching

| group | arrangement |
|---|---|
| input pair | Its own n-well on `tail`, holding only the pair and its dummies, with an n-tap ring on `tail`. Two rows cross-coupled: the first has `xmp1` left of `xmp2`, the second `xmp2` left of `xmp1`, so both centroids fall on the middle. A dummy finger at each end of each row. |
| folding sinks | Two rows of units of two fingers in the order `gp fn fp gn gp fn fp gn`, the second row with `p` and `n` exchanged, so the four halves share one centroid. End dummies. |
| PMOS sources | One row of units alternating `sp`, `sn`, with end dummies. |
| PMOS and NMOS cascodes | Two rows of two strips, `p n` over `n p`, each strip with end dummies. The strips stand apart because the two sides' sources differ. |
| tail mirror | `xmtd` in the middle of the tail row, half of `xmt` on either side. |
| resistor string | Six res_high_po bars of 0.5 um side by side with a dummy bar at each end, tied to vss, in a p-tap ring. |

Each dummy has gate, source and drain on its strip's source net, so the match drops it. Magic's netlist still lists it; the merged netlist that the sampler benches simulate drops a dummy only where its bulk is on the same net too.

### Checks and wiring

`signoff run signoff/ota_core.toml` runs the kit's KLayout deck, Magic's full rules, the netgen match and the extraction on `build/gds/ota_core.gds`, and the gain bench on the extracted core. Its planted fault, `tests/faults/pair_drain_swapped.patch`, wires one drain column of `xmp1` to `fn`, and lvs refuses it. Design failures met while drawing are in `doc/notes/layout_drc.md`, `doc/notes/layout_lvs.md`, `doc/notes/summing_node_coupling.md` and `doc/notes/summing_node_shield.md`.

## ota_cmfb

`layout/ota_core.py` draws `ota_cmfb` when its output file is named so. It leaves out the rows bias_n1, bias_n2, bias_p1 and bias_p2, the tail diode `xmtd` that stood between the two halves of `xmt` in the tail row, the trunks of the bias's own nets (`iref`, `vcm_in`, `xn`, `yp`, `yv`, `yq`), the resistor string and the decoupling capacitors of `vocm`, `vbn` and `vcm_in`. Every other row, trunk, capacitor and shield is drawn as in `ota_core`, so the OTA's and the CMFB's matching and the summing-node shield are the same; the two halves of `xmt` stand 2.45 um nearer the axis, still symmetric, and the cell's port edge stands 2 um past its widest capacitors, the sense capacitors, so its summing-node shield lines are shorter. The bias lines are ports on met4 at the cell's left edge, as in the core.

In Magic's netlist of `make extract` each summing node carries 21.5 fF of wiring (22.7 fF in `ota_core`), 5.9 fF of it to vss, 8.3 fF to `tail`, 4.5 fF to its own fold node, 0.46 to 0.49 fF to the other fold node and 1.68 fF to the other summing node; it couples 0.014 fF to its own output and none to the other. lvs and pex pass in `signoff run signoff/ota_cmfb.toml`.

![layout](ota_cmfb_layout.png)

## bootstrap_switch

`layout/bootstrap_switch.py` draws the bootstrapped switch as one flat cell, which the sampler places four times.

![layout](bootstrap_switch_layout.png)

### Floorplan

The transistor rows stand in a left column, joined by vertical met3 trunks, and the capacitors in a right column, joined to the trunks by horizontal met4 lines. Every transistor keeps the schematic's finger width, one finger per device, and the main switch is five fingers of 8 um in one strip.

| row | devices | well |
|---|---|---|
| switch | `xmsa`–`xmse`, `xmn1`, `xmk`, `xmb3`, `xmb2`, `xmb1` | substrate |
| gate | `xmh`, `xmpr` (lvt), `xmpre`, `xmoff`, `xdan`, `xdbn` | substrate |
| boost | `xmp` | its own n-well on `top`, with an n-tap ring on `top` |
| drivers | `xmo`, `xdbp`, `xdap` | n-well on vdd |
| doubler | `xmqa`, `xmq1`, `xmq2`, `xmt` | substrate, in the right column |

The boost row's well stands 1.34 um from the drivers' vdd well, the only other well, and nwell.2a asks for 1.27 um. The boost capacitor `xcb` fills the lower right. Its met3 bottom plate reaches the `bot` bus of the switch row through a tab at its left edge, and a met2 vss plate under it, tied to the rings of the switch and gate rows, gives `bot` the capacitance to vss that holds its undershoot at turn-off (`doc/notes/bootstrap_layout_turnoff_undershoot.md`). The doubler row and its four capacitors stand above `xcb`. The second column of those capacitors stands 2.3 um higher than the first, so that its met4 lines pass between the first column's capacitors. `xcn` stands left of the boost row.

Each capacitor keeps the schematic's plate order, the top plate (capm, via3, met4) first, and every met3 bottom plate sits on a driven node: `bot` for `xcb`, `pa` for `xcq1`, `pb` for `xcq2` and vss for `xcpa`, `xcpb` and `xcn`.

Some neighbours are chosen. The `top` trunk stands between the `g` and `n` trunks, a vss trunk between the `pa` and `pb` trunks, and in the driver row the `pa` bus stands next to `en_b`, not `en` (`doc/notes/bootstrap_layout_plate_kicks.md`).

### Ports

| port | edge | layer |
|---|---|---|
| `vin` | left, on the switch row's lowest bus but one | met2 |
| `vout` | right, on the switch row's lowest bus, below `xcb` | met2 |
| `en`, `en_b`, `vdd`, `vss` | top, on their trunks | met3 |

### Boosted gate

`g` runs on the topmost gate bus of the switch row, above the fingers, and on one trunk up through the gate row to the boost row. `vin` and `vout` leave on the lowest buses of the same row, below the fingers, so no wire of `g` crosses or runs beside them. Its coupling to them, 0.67 fF to `vin` and 0.63 fF to `vout`, comes from the fingers themselves, where the gate straps pass the ends of the source and drain columns.

### Extracted capacitance

| net | to all other nets and vss (fF) | of it, to vss (fF) |
|---|---|---|
| `g` | 11.0 | 3.8 |
| `top` | 56.6 | 11.0 |
| `bot` | 86.1 | 42.6 |
| `n` | 11.6 | 3.5 |
| `a` | 8.6 | 2.6 |
| `b` | 7.2 | 2.3 |
| `pa` | 15.3 | 8.5 |
| `pb` | 16.1 | 9.6 |
| `m` | 5.5 | 1.7 |
| `vin` | 14.2 | 2.0 |
| `vout` | 13.9 | 3.6 |

36.4 fF of the `top` and `bot` figures lie between the two plates of `xcb`. `vin` and `vout` couple by 8.6 fF, mostly through the side-by-side met1 columns of the main switch's fingers.

### Checks

Signoff's drc finds no error in the kit's KLayout deck or in Magic's full rules, and lvs matches 30 devices and 6 ports. `make extract` extracts the cell through `signoff/bootstrap_switch.toml` and merges the main switch's fingers into `build/extracted/bootstrap_switch_merged.spice`, which still matches the schematic. On the model's switch deck (`model/decks/switch.sp`, run by hand once) the extracted cell has the on-resistance of the schematic that carried estimated wire loads:

| corner | Ron, schematic with wire loads (ohm) | Ron, extracted (ohm) |
|---|---|---|
| tt | 22.1 to 24.1 | 22.1 to 24.2 |
| ss_hot | 33.4 to 37.8 | 33.4 to 38.1 |
| ss_cold | 25.8 to 29.6 | 25.8 to 29.8 |
| ff_cold | 15.3 to 16.2 | 15.3 to 16.3 |

The schematic's comments on the bottom plate's dip, the kick on `n` and the kicks on `pa` and `pb` give the drawn cell's figures from the stress bench at the 20 crossings of `make stress`, run with the switch drawn and the network from its schematic; the device voltages of the whole drawn path are in the datasheet.

The planted fault `tests/faults/boost_pfet_bulk.patch` makes the same slip in the schematic and in the script: `xmp` gets a vdd tap ring, tied to the vdd trunk, in place of its ring on `top`. lvs still matches, the extracted netlist has `xmp`'s bulk on vdd, and `make check-switch` on the faulted copy reads Ron from 33.7 to 358 ohm and a switch-step SFDR of 70.8 dB at ss_hot, below its 72 dB bound, where the drawn switch reads 129.9 dB at worst (ff_cold). Failures met while drawing are in `doc/notes/bootstrap_layout_driver_terminals.md`, `bootstrap_layout_driver_ring.md`, `bootstrap_layout_doubler_links.md`, `bootstrap_layout_plate_kicks.md` and `bootstrap_layout_turnoff_undershoot.md`.

## sampling_network

`layout/sampling_network.py` draws the two sampling capacitors, the top-plate switches with their dummies and the output reset switch as one flat cell.

![layout](sampling_network_layout.png)

### Floorplan

Each sampling capacitor is four cap_mim_m3_1 units of 11 by 11 um, 250.4 fF each at typical (2.0 fF/um^2 and 0.19 fF/um of perimeter), 1,001 fF a side against 1,003 fF for the single 22.2 um plate they replace. The eight units stand in two rows cross-coupled as the input pair is, `p p n n` over `n n p p`, so that both sides share one centroid, inside a ring of sixteen dummy units whose plates are both on vss. Each pair of units shares one met3 bottom plate.

The top plates (met4) of each pair join a met4 bus in the 4 um channel between the two rows. At the centre `sump` passes from the upper bus to the lower one on met4 and `sumn` crosses beneath it on met2. Each summing node leaves on a met4 line through the gap between two dummy units, whose vss plates flank it, and then between two vss lines 1.5 um clear to the cell's edge, `sump` left and `sumn` right as mirror images. The bottom plates join under the array on met2, one crossing the other on met1, and leave on met2 along the upper plates.

The top-plate switches stand beside the array under the summing-node lines, each with its half-size dummy in the same row on the array side. The output reset switches stand below the array on its axis, the nfet row under the pfet row, and the port lines run on met4 along the bottom in the order `outp`/`outn`, `ph1`, vss, `ph1_b`, vdd, `ph1e`, `vcm_in`, `ph1e_b`, so that a quiet line parts each phase from its complement; side by side, `ph1e` and `ph1e_b` had 16.9 fF between them and broke the device-voltage row (`doc/notes/network_phase_lines.md`). They now couple by 0.61 fF, and `vcm_in` sees `ph1e` and `ph1e_b` alike, 16.5 and 16.1 fF.

| port | metal | edge |
|---|---|---|
| `botp`, `botn` | met2 | left, right |
| `sump`, `sumn` | met4 | left, right |
| `outp`, `outn` | met4 | left, right |
| `vcm_in ph1 ph1_b ph1e ph1e_b vdd vss` | met4 | both |

Two things are drawn with `box` in the script: the capacitor unit, because `mim()` brings the bottom plate up to a met4 strip beside each plate, and a poly head under each gate contact of the 0.15 um top-plate switches, which `Row` draws no wider than the finger.

### Extraction

| net | total (fF) | to vss (fF) |
|---|---|---|
| `sump`, `sumn` | 60.9, 61.0 | 8.5, 8.7 |
| `botp`, `botn` | 74.5, 73.4 | 23.6, 22.4 |
| `outp`, `outn` | 13.7, 14.5 | 4.2, 3.8 |

Magic lists no capacitance from either summing node to either output. `sump` couples to `sumn` by 2.9 fF, mostly between the two buses that face each other in the channel. Each top plate has 46.6 fF to its own bottom plate beside the units' 1,001 fF, about 10.6 fF a unit from the met4 plate's edge to the met3 margin, so it adds to the sampling capacitance and leaves the flip-around gain alone. The dummy units are dropped by the match as shorted, and `layout/merge_fingers.py` keeps all 30 devices of the extracted netlist. Signoff's drc finds no error in either deck and lvs matches.
