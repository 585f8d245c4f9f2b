# Sampling network layout: phase lines side by side

The first drawing of `sampling_network` ran its port lines on met4 along the bottom of the cell, the full 100 um width, at a pitch of 1 um in the order `ph1 ph1_b vdd vss vcm_in ph1e ph1e_b`, and the `ph1e` and `ph1e_b` trunks of each top-plate switch stood side by side. Magic found 16.9 fF between `ph1e` and `ph1e_b` and 9.3 fF between `ph1` and `ph1_b`. With all three cells drawn, the stress bench at 1.98 V read 2.056 V at ss_cold, 0 C, and 2.056 V at ff_cold, 0 C, against the 2.03 V row: |Vds| of the clock generator's `xeon`, the nfet of the `ph1e` driver, with `ph1e` kicked 76 mV above vdd by `ph1e_b` as the two cross at the hold edge.

A quiet line now parts each phase from its complement (`ph1 vss ph1_b vdd ph1e vcm_in ph1e_b`), and `vcm_in`'s trunk stands between the `ph1e` and `ph1e_b` trunks. The couplings fell to 0.61 fF and 0.46 fF. `vcm_in` now sees `ph1e` and `ph1e_b` alike, 16.5 and 16.1 fF, so their opposite edges cancel on it.
