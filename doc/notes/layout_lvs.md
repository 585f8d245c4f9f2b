# LVS of the first drawn core

Two faults reached the match, and netgen named both.

- The CMFB hold switches were drawn with each finger at the device's whole width (1.5 um for `xs5n`, whose width is 3 um in two fingers), so netgen found every hold switch at half its size. Each finger is now half the device's width.
- When the vias from each capacitor's bottom plate to its met4 contact strip were spread evenly along the strip, a swapped coordinate put them all on the cell's axis, so the `outp`, `outn`, `bp`, `bn` and vss plates were open. The vias now run along each strip.
- When the capacitors were first placed on both sides of the rows, the `sump` port line, drawn before them, ran through the met4 top plate of the `p` output capacitor, and netgen found `sump` shorted to `outp` (and `sumn` to `outn`). Each capacitor is now placed clear of every met4 line already drawn.
