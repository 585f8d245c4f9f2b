# Two-channel clock generator: nodes kicked past the rails

The first two-channel `clock_gen` held each channel's `clk_b` high through part of the hold by a 0.42 um pfet, drove the divider's clock from two slow inverters (0.42 um at l = 0.5 um), left the stack nodes of its gates floating under moving gates, and put nothing on its latch nodes but the gates that they drive. In the sampler, where channel B's phases are unused and held, the stress bench at 1.98 V read 2.193 V at ss_cold, 0 C: |Vgs| of `xclk.xphb.xbufn`, with channel B's `cb_b` kicked 0.21 V above vdd by `clk` through the select gate's clk devices. After that pfet was widened to 2 um, 2.16 and 2.19 V remained at ss_cold and ff_cold: |Vds| of `xcr1n`, whose stack node sat under `run_lb` while `mode` held the other device off, and the slow divider inverters, whose input edges kicked their outputs 0.13 V past a rail. A copy of the generator's bench that writes every node put the stack nodes of the select gates (`pa`, `pb`, `na`, `nb`) 0.15 to 0.21 V past a rail in two-channel mode and the latch nodes `rn`, `mn` and `sn` and the divider clock 0.1 V past.

The mends: the hold pfets of the select gates at 2 um; `mode` on the rail side of every stack that it shares; the divider's clock held in one-channel mode and made by full inverters with a MOS capacitor either way on `k2`, `ckb` and `ck`; a MOS capacitor either way on each latch node; MOS capacitors of 106 fF on the select gates' stack nodes; and the clk devices of the select gates narrowed to 3 um (pfet) and 1.4 um (nfet), with wide static select devices, so that the same drive puts less of clk's edge on `clk_b` and less channel charge on `pa` and `pb`. The stress bench of the one-channel sampler now reads 2.0277 V at ss_cold and 2.019 V at ff_cold, 0 C (2.028 and 2.019 V before the second channel; `signoff sim` once), and in two-channel mode every node stays within 47 mV of the rails at ss and ff, 1.98 V, 0 and 100 C.
