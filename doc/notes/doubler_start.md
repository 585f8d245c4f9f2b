# Bootstrap switch: doubler and recharge at the first edge after a held clock

The doubler (`xmq1`, `xmq2`, `xcq1`, `xcq2`) pumps `a` to about twice vdd in the off phase so that `xmt` can bring `top` to vdd. It only builds that level edge by edge. While the clock is held, after a supply ramp or after any stop, `a` and `b` sit near vdd - Vt and vdd, and the boost capacitor of a switch that is held on is empty. With the plates of `xcq1` and `xcq2` on `en_b` and `en`, the first edge then raised one doubler node by about 0.87 vdd while the other fell by as much before its cross device could restore it, and at turn-off `top` fell with `bot` to near vss while `a` rose to 3 V. In steady clocking the doubler and `xmt` see about 1.9 V.

Each plate is now driven locally so that it falls fast and rises slowly. `pa` falls through a 1 um nfet on `en` in 0.1 to 0.2 ns, ahead of `top` at turn-on, and rises from `en_b` through a 0.42/0.7 um pfet whose gate is on vss. `pb` falls through a 0.42 um nfet on `en_b` and rises from `en` through a 0.42/1 um pfet. The rise takes 2.8 to 7 ns from ff, 0 C to ss, 100 C, slow enough for the cross devices to restore the falling node and for `xmt` to charge `top` as `a` rises, and well inside the 50 ns phase. A 4 x 4 um MIM capacitor on each plate holds the kicks from the drivers' gates and from the doubler nodes to 52 mV beyond the rails. A diode-connected nfet `xmqa` from vdd holds `a` near vdd - Vt when `pa` falls at the first turn-on after a held off phase, when `a` has no pumped charge to lose and `top` rises with an input that may be as high as 1.74 V during start-up.

Three other drives were tried at fs and ss, 0 C. Inverters on `en` and `en_b` with weak pull-ups and no plate capacitors let their own gate kicks push the plates 0.3 V beyond the rails, 2.32 V across the drivers. Pull-down nfets fed from the opposite phase cancel those kicks, but a device between `en` and `en_b` sees both phases' overshoots, 2.030 V. Leaving `pb` on `en` put 2.233 V across `xmq1` and `xmq2` at the input switches' first turn-on.

| stress deck at 1.98 V, worst of tt, ss, sf, fs and ff at 0 and 100 C with res and cap low or high as marked | before | after |
|---|---|---|
| largest \|Vgs\|, \|Vgd\| or \|Vds\| of `xmt` | 2.532 V, \|Vgs\| (sf, 100 C, high) | 1.901 V, \|Vds\| (ss, 0 C, high) |
| \|Vgs\| of `xmq1` and `xmq2` | 2.439 V (sf, 100 C, high) | 1.894 V (ss, 100 C, high) |
| \|Vgb\| and \|Vbs\| of `xmq1` and `xmq2` | 3.900 V (ss, 0 C, high) | 3.871 V (sf, 0 C, high) |

The runs were `signoff sim` of the stress deck (a 1 us supply ramp, the clock held high until 200 ns after it, a full-scale input at 1.0 V common mode, every instant after the ramp judged) on a copy of `signoff/sampler.toml` with those corners added, the switch, `sampling_network` and `clock_gen` from their schematics and `ota_core` extracted. The doubler's gates still rise to about twice vdd above the substrate, as before. The plate devices see at most 2.013 V, which is the overshoot of `en` itself.
