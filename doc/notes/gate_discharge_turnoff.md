# Bootstrap switch: gate discharge at turn-off

`xmpr`, with its gate on vdd, keeps `m` and with it `xmoff` within vdd of vss. At turn-off `xmoff` pulls `m` down within tens of picoseconds, while `g` follows `top` down over about 0.2 ns. `xmpr` carried the difference. On the flip switches, whose input `outp` reaches 1.74 V during start-up and 1.38 V in steady clocking, that was up to 2.192 V at ss, 1.98 V, 0 C, res and cap low, and 2.110 V in steady clocking at fs, 0 C, res and cap high.

An nfet `xmh` from vdd to `m`, gated by `g`, now holds `m` up while `g` is still boosted, so `g` and `m` fall together. It also lifts `m` to vdd in the on phase, where `xmpr` then carries g - vdd in place of vin + Vt. At 2 um `xmh` leaves 1.888 V from drain to source of `xmpr` at the ss corner, and at 1 um it left 2.049 V. Its own gate-to-source voltage is that same difference.

Two other mends were tried. `xmoff` at 1 um left 2.103 V and cut the gap between the flip switch's turn-off and the input switch's turn-on at ff_cold from 0.52 to 0.36 ns (a copy of the settle bench, each gate 0.5 V above its input). The source of `xmoff` on `bot` made `m` follow `bot` down, but it discharged the boost capacitor through `xmp`, `xmpr` and `xmoff` at every turn-off and cut the gap between the input switch's turn-off and the flip switch's turn-on at ss_hot from 0.74 to 0.32 ns.

With `xmh` the gap at the hold edge is 0.32 ns at ff_cold, against 0.35 ns before, and 0.65 ns at ss_hot. The gap at the track edge is unchanged. The figures are from `signoff sim` of the stress deck and of the settle copy on a copy of `signoff/sampler.toml`, with the switch, `sampling_network` and `clock_gen` from their schematics and `ota_core` extracted.
