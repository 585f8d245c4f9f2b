# Summing-node coupling in the extracted core

The first extracted core read a held error of 0.37 % at tt in the function bench, against 0.028 % on the schematic. Every held level was 0.73 % short, a gain error. The `outp` port line had been placed on met4 1 um from the `sump` port line, side by side for 56 um, which put 7.0 fF between `sump` and `outp` (Magic's netlist). In hold that capacitance stands beside the 1 pF sampling capacitor from the output back to the summing node, so the closed-loop gain falls by about its ratio.

The summing-node port lines are now drawn first, with 2.5 um kept clear on each side, and the signal trunks alternate with bias trunks, which shield them. `sump` to `outp` fell to 1.7 fF, and the function bench reads 0.123 % at tt with the per-finger netlist of the same layout (`signoff sim` of a scratch configuration on the extracted core).

The 1.7 fF that remained is removed by the shield of `doc/notes/summing_node_shield.md`.
