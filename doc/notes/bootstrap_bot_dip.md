# Bootstrap switch: bottom plate dip at turn-on

At turn-on `en_b` releases `xmb1` and the boost capacitor starts to lift `g` through `xmp` before `xmb2` conducts. The precharge through `xmpre` and `xmpr` takes `g` only to vdd - Vt, which is below vin + Vt for most inputs, so `bot` floats for the first part of the boost and is pulled below vss. The dip appears in `xmk` (gate `en`, source `bot`), in `xmn1` and `xmk` from `n` to `bot`, and in `xmo`. An nfet `xmb3` from `vin` to `bot`, gated by `en`, now holds `bot` from the enable edge on, before `g` has risen. It is 2 um wide, because at 4 um it slowed the flip switches' turn-on at ss_hot by 0.15 ns (a copy of the settle bench, from the hold edge to `g - outp` crossing vdd/2).

With the dip gone, the kick of `en` through the gates of `xmo` and `xmk` lifted `n` 45 mV above vdd at turn-on, and a trial run without the next fix put 2.034 V across `xmk` and `xmn1` at fs, 0 C. A 2 x 2 um MIM capacitor on `n` holds the kick to 27 mV. With `xmk` still at 0.5 um that capacitor slowed the same turn-on by 0.29 ns, and with `xmk` at 1 um by 30 ps.

| stress deck at 1.98 V, worst of tt, ss, sf, fs and ff at 0 and 100 C with res and cap low or high as marked | before | after |
|---|---|---|
| dip of `bot` at turn-on, `cwire_bot` 40 fF | 101 mV (fs, 0 C, high) | 9.7 mV (ff, 0 C, high) |
| dip of `bot` at turn-on, `cwire_bot` 48 fF | 96 mV (fs, 0 C, high) | 9.6 mV (ff, 0 C, low) |
| largest \|Vgs\| of `xmk` | 2.052 V (fs, 0 C, high) | 1.594 V |
| largest \|Vds\| of `xmk` and `xmn1` | 2.041 V (fs, 0 C, high) | 2.014 V (fs, 0 C, low) |
| largest \|Vds\| of `xmo` | 2.048 V (fs, 0 C, high) | 1.812 V |

The runs were `signoff sim` of the stress deck on a copy of `signoff/sampler.toml` with those corners added, the switch, `sampling_network` and `clock_gen` from their schematics and `ota_core` extracted. The 48 fF rows stand for the drawn switch, whose MIM bottom plate adds about 8 fF to `bot`. More capacitance on `bot` dilutes the boost charge, so the unmended dip was smaller with it.

A smaller undershoot now appears at turn-off. The gate of `xmb3` and the later rise of `n` leave `bot` up to 58 mV below vss when `g` falls, where before it stayed 9 mV above. `n` is still low then, so only `xmb1` sees it, with its gate `en_b` high: 2.022 V from gate to drain at sf, 100 C, res and cap high, the largest terminal voltage left in the switch. `top` also ends each turn-off about 0.14 V lower, because `xmp` stays on longer while `g` discharges, and `xmt` restores it in the off phase.
