# Hold noise and the folding sinks

Raising every OTA current by 1.3 through the mirror ratios, with the stack devices widened to keep their saturation voltages, took the settling error at 30 ns at ss_hot from 0.192 % to 0.048 %, but the hold noise at ff_cold and 100 C rose from 207 to 214 uV. The wider sinks and sources gained gm with the current, and the feedback factor fell from 0.699 to 0.695 with their drain capacitance. These trials ran the noise and settle decks of `signoff sim` with the extracted core's netlist, its device sizes edited in place.

ngspice's per-device noise summary of the hold configuration names the cause. In the core before the resizing, at ff_cold and 100 C, the four folding-sink halves gave 67 % of the hold variance, the PMOS sources 12 %, the input pair 10 % and the NMOS cascodes 7 %. Each sink half carries about its side's pair current at about the pair's gm, and the kit's nfet at that bias makes about 2.6 times the pfet pair's noise per unit gm, so the sinks set the excess factor.

The trials that followed, in order, each on top of the one before:

| trial | noise at ff_cold, 100 C (uV) | settle_30ns at ss_hot (%) |
|---|---|---|
| core before the resizing | 237.9 | 0.192 |
| every current 1.3 times, stack devices widened | 243.8 | 0.048 |
| pair 143/0.35 (50 um^2) in place of 140/0.5: twice the w/l, beta from 0.695 to 0.745 | 233.0 | 0.023 |
| sinks at l = 2.4 um in place of 1.2 um, same width: gm/ID from about 15 to 11 | 223.3 | 0.020 |
| tail 250 uA, output branches 1.06 times the half tail in place of 1.33, which moves gm from the sources and sinks to the pair | 217.9 | 0.011 |
| 0.5 pF more hold load on each output | 205.2 | 0.038 |
| final core: sinks at l = 1.8 um, the added load in the CMFB sense capacitors, sink width trimmed | 208.2 | 0.046 |

The last row's start-up and common-mode reasons are in `doc/notes/sink_gate_startup.md`. In the final core the sinks give 63 % of the hold variance, the sources 12 %, the pair 12 % and the NMOS cascodes 8 %.

Lowering the cascode-bias diode `xmnb` to 1.0 um, or raising it to 1.8 or 2.2 um, to give the longer sinks more drain voltage, took the gain at ss_hot from 62.2 dB to 56.2, 59.8 and 55.6 dB, so `xmnb` stays at 1.4 um.
