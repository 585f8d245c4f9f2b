# Clock generator nodes past the supply

The ph1 delay of `clock_gen` was an inverter of l = 0.6 um devices driven by `q1`. Its output `d1` carries only the next inverter and 1 fF of wire, so the edges of `q1` reached it through the long devices' gate-drain capacitance and pushed it past both rails at 1.98 V; the swing stood across `xd1n` (Vds) and `xd2n` (Vgs). The non-overlap inverters of l = 0.45 um did the same to `f1` and `f2`. The series node `s1` of the phase 1 NOR floated at vdd once both its pfets were off, and the rise of `fb2` lifted it (2.22 V across `xp1b`). Smaller kicks reached `fb1`, from `q2` falling through the 4 um `xp2b` against the 0.5 um `xg1n`, and `s2`, `q1` and `clk_buf` (0.06 to 0.08 V). Loading `d1` does not serve: with 40 fF more on it, `d1` still went 57 mV above vdd at fs, 0 C, and ph2 came 1.68 ns later at ss_hot (scratch runs of `clock_gen` alone, its outputs loaded with capacitors).

The ph1 delay and both non-overlap inverters are now current-starved. Minimum switches (0.42/0.15) drive the output, and long devices toward the rails, with their gates on the rails, set the delay. The long devices' channels hold the internal nodes against the switches' charge, and the inverter after `d1` is twice its former size, to load `d1`. The g inverters are 2/4 um, which holds `fb1` and `fb2` at vss and loads `f1` and `f2`. The phase 1 NOR has `fb2` next to `q1`, so that `s1` never floats at vdd, with 3 um there and 2 um at vdd. The `clk_buf` inverter is 0.5/0.7 um, because it is off the hold path.

The figures come from scratch runs of the whole sampler (`clock_gen` from its schematic, extracted `ota_core`) with vdd ramped over 1 us, the benches' clock through 500 ohm and a full-scale 4.75 MHz input. Each run is judged from 1 us to 3 us, over 20 cycles. The device voltages are the largest |Vgs|, |Vgd| and |Vds| of any `clock_gen` device over the five processes at 0 C and 100 C, with res and cap low and high (20 runs at 1.98 V).

| `clock_gen` at 1.98 V | before | after |
|---|---|---|
| worst device voltage | 2.285 V, `xd2n` Vgs and `xd1n` Vds, fs 0 C | 2.028 V, `xeon` Vds, fs 0 C |
| devices above 2.03 V | 24 of 48 | none of 54 |
| `d1` above vdd, below vss | 0.305, 0.252 V | 0.039, 0.042 V |
| `f1` above vdd, below vss | 0.298, 0.275 V | 0.044, 0.043 V |
| `s1` above vdd | 0.237 V | 0.047 V |
| `fb1` below vss | 0.136 V | 0.023 V |

The delay from the hold edge (`clk` at the pin falling through vdd/2) to ph2 rising through vdd/2, the lead of ph1e's fall over ph1's, and the gaps from ph1 falling to ph2 rising and from ph2 falling to ph1 rising are taken at vdd/2. The lead and both gaps grew at every corner run, by 3.7 % at the least (the lead at fs, 1.98 V, 100 C). The ph2 delay grew most at ss_cold, by 0.21 ns.

| corner | ph2 delay (ns) | ph1e lead (ns) | ph1-to-ph2 gap (ns) | ph2-to-ph1 gap (ns) |
|---|---|---|---|---|
| ss_hot | 1.666 to 1.810 | 0.597 to 0.680 | 0.655 to 0.748 | 1.086 to 1.271 |
| ss_cold | 1.732 to 1.946 | 0.622 to 0.749 | 0.686 to 0.811 | 1.078 to 1.318 |
| tt | 1.181 to 1.263 | 0.414 to 0.461 | 0.460 to 0.521 | 0.752 to 0.855 |
| ff_cold | 0.869 to 0.909 | 0.293 to 0.316 | 0.333 to 0.373 | 0.555 to 0.610 |
| ff, 1.98 V, 100 C | 0.922 to 0.955 | 0.320 to 0.338 | 0.352 to 0.389 | 0.606 to 0.654 |
| fs, 1.98 V, 0 C | 0.964 to 0.992 | 0.323 to 0.342 | 0.377 to 0.409 | 0.620 to 0.701 |
| fs, 1.98 V, 100 C | 1.033 to 1.053 | 0.356 to 0.369 | 0.401 to 0.431 | 0.683 to 0.756 |

The later ph2 costs the settle bench little: at ss_hot settle_30ns reads 0.048 % (0.046 % before) and settle_40ns 0.0028 % (0.0027 %), from `signoff sim` of the settle bench with the extracted `ota_core`.
