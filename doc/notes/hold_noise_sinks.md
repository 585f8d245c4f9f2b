# Hold noise and the folding sinks

Raising every OTA current by 1.3 through the mirror ratios, with the stack devices widened to keep their saturation voltages, took the settling error at 30 ns from 0.192 % to 0.048 % at ss_hot but raised the hold noise at ff_cold and 100 C from 207 to 214 uV (`signoff sim` of the noise deck on the extracted core with the resized devices). The wider sinks and sources gained gm with the current, and the feedback factor fell to 0.695 with their drain capacitance.

ngspice's per-device noise summary of the hold configuration named the cause. The four folding-sink halves gave 64 % of the hold variance, the PMOS sources 12 %, the NMOS cascodes 9 % and the input pair 10 %. Each sink half carries about its side's pair current and makes 2.6 times the pair's noise at about the same gm, so the sinks' gm, not the pair's, sets the excess factor.

Three changes followed. The pair went to l = 0.35 um at 50 um^2 (144/0.35), which doubles its w/l at a smaller gate, so gm1 rises with the current while beta rises to 0.74 at ff_cold. The output branches went from 1.33 to 1.06 times the half tail, with the tail at 250 uA, which moves gm from the sources and sinks to the pair at the same supply current. The sinks went from l = 1.2 um to l = 1.8 um at the same width, which lowers their gm/ID to about 11 (vdsat 0.16 V at 100 C), within the headroom that the wide-swing bias leaves. At l = 2.4 um the noise read 4 uV less, but see `doc/notes/sink_gate_startup.md`.

Lowering the cascode-bias diode `xmnb` to 1.0 um or raising it to 1.8 or 2.2 um, to give the longer sinks more drain voltage, took the gain at ss_hot from 62.2 dB to 56.2, 59.8 and 55.6 dB, so `xmnb` stays at 1.4 um.
