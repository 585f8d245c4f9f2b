# settle_30ns on the drawn signal path

With the bootstrap switches and the sampling network drawn and extracted, the settling residual 30 ns after the hold edge at ss_hot rose from 0.052 % to 0.062 %, and the worst of the ten mismatch samples from 0.074 % to 0.075 %, against the 0.08 % margin row. Both rows still hold. Each cell was put in alone on a copy of the tree, with the settle bench at ss_hot without mismatch (`signoff sim`, schematic of the other cell):

| cells drawn | settle_30ns (%) | hold edge to `ph2` (ns) | hold edge to flip switches on (ns) |
|---|---|---|---|
| `ota_core` only (CI run of the tree before) | 0.052 | 1.819 | 2.183 |
| and `sampling_network` | 0.055 | 1.845 | 2.208 |
| and `bootstrap_switch` | 0.058 | 1.878 | 2.439 |
| all three | 0.062 | 1.903 | 2.463 |

Most of the rise is the later flip-switch turn-on, 0.26 ns, from the drawn switch: its `bot` carries 86 fF, 43 fF of it to vss through the met2 plate that holds the bottom plate's undershoot at turn-off within the device-voltage row (`bootstrap_layout_turnoff_undershoot.md`), where the schematic carried 40 fF, and `xmb3` and `xmb2` must bring it to the output before the gate is boosted. The network adds its phase-line loads to `ph1`, so `ph2`, which waits for `ph1` to fall, rises 26 ps later, and its summing-node wiring (8.5 fF to vss and 2.9 fF between the two nodes) lowers beta a little. No bias ratio of the OTA was retuned.
