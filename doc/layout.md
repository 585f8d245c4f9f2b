# Layout of ota_core

`layout/ota_core.py` draws the OTA, its bias and the CMFB as one flat cell with gdstk, from the kit's layer numbers and rule values, and writes `build/gds/ota_core.gds` (`make layout`). It has no router and copies no kit cell. Each transistor row is a strip of fingers inside its own tap ring, with the gate contacts strapped on top in li and met1 and each source and drain column carried down in met1 to a met2 bus below the fingers. Vertical met3 trunks join the buses of a net from row to row, and met4 lines take the trunks to the capacitors, the resistor string and the ports. Every port is labelled on met4 at the left or right edge of the cell.

![layout](ota_core_layout.png)

## Floorplan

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

## Symmetry

Each `p`/`n` pair of nets has its trunks, its port lines and its capacitor lines drawn as mirror images. Within a row where `p` and `n` fingers alternate, their met2 buses lie one pitch apart, so the stripes of one side are 0.8 um longer than their mirrors. The port lines of the left edge cross the `outp` trunk and those of the right edge the `outn` trunk, and the left edge carries more of them. Summed from Magic's netlist, the wiring capacitance of each pair agrees within 1.7 fF, except `outp`/`outn` within 3.2 fF:

| pair | p (fF) | n (fF) |
|---|---|---|
| `sump`, `sumn` | 22.7 | 22.7 |
| `fp`, `fn` | 104.8 | 103.5 |
| `sp`, `sn` | 105.7 | 105.7 |
| `outp`, `outn` | 193.7 | 196.9 |
| `ap`, `an` | 83.8 | 85.2 |
| `bp`, `bn` | 93.4 | 95.1 |

## Summing-node shield

Each summing node leaves the pair on a met4 port line that runs between two vss met4 lines, 1.5 um clear on each side, for the whole width of the cell. The output trunks stand 15 um from the axis, outside the pair rows, and where each passes under its summing-node line it drops to met2 beneath a met3 patch tied to both vss lines. In Magic's netlist each summing node couples to its own output by 0.013 fF and to the other output not at all; before the shield the figure was 1.74 fF (`doc/notes/summing_node_shield.md`).

## Matching

| group | arrangement |
|---|---|
| input pair | Its own n-well on `tail`, holding only the pair and its dummies, with an n-tap ring on `tail`. Two rows cross-coupled: the first has `xmp1` left of `xmp2`, the second `xmp2` left of `xmp1`, so both centroids fall on the middle. A dummy finger at each end of each row. |
| folding sinks | Two rows of units of two fingers in the order `gp fn fp gn gp fn fp gn`, the second row with `p` and `n` exchanged, so the four halves share one centroid. End dummies. |
| PMOS sources | One row of units alternating `sp`, `sn`, with end dummies. |
| PMOS and NMOS cascodes | Two rows of two strips, `p n` over `n p`, each strip with end dummies. The strips stand apart because the two sides' sources differ. |
| tail mirror | `xmtd` in the middle of the tail row, half of `xmt` on either side. |
| resistor string | Six res_high_po bars of 0.5 um side by side with a dummy bar at each end, tied to vss, in a p-tap ring. |

Each dummy has gate, source and drain on its strip's source net, so the match drops it. Magic's netlist still lists it; the merged netlist that the sampler benches simulate drops a dummy only where its bulk is on the same net too.

## Checks and wiring

`signoff run signoff/ota_core.toml` runs the kit's KLayout deck, Magic's full rules, the netgen match and the extraction on `build/gds/ota_core.gds`, and the gain bench on the extracted core. The cell is 37,355 um^2 with 2,881 fF of extracted wiring capacitance. Its planted fault, `tests/faults/pair_drain_swapped.patch`, wires one drain column of `xmp1` to `fn`, and lvs refuses it. Design failures met while drawing are in `doc/notes/layout_drc.md`, `doc/notes/layout_lvs.md`, `doc/notes/summing_node_coupling.md` and `doc/notes/summing_node_shield.md`.
