# Crossings of the ranges

The sign-off corners pair slow process with high resistance and capacitance and fast process with low. Three further crossings of the specification's ranges were run once outside CI with `signoff sim` on a copy of `signoff/sampler.toml` that adds these corners, first on the schematic and again on the resized extracted core. Every row held both times.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 100 C | low |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_cold_rchigh | ff | 1.98 V | 0 C | high |

| bench (row) | limit | ff_hot_low | ss_cold_rclow | ff_cold_rchigh |
|---|---|---|---|---|
| function (%) | at most 1 | 0.054 (0.042) | 0.036 (0.030) | 0.033 (0.026) |
| settle_40ns (%) | at most 0.1 | 0.0007 (0.0023) | 0.0003 (0.0012) | 0.0002 (0.0009) |
| settle_30ns (%) | at most 0.1 | 0.012 | 0.006 | 0.004 |
| loop, hold_pm (deg) | at least 60 | 81.4 (84.1) | 82.2 (84.9) | 81.6 (84.1) |
| cmfb, cm_overshoot (%) | at most 10 | 0.03 (1.18) | 2.88 (1.57) | 1.19 (1.16) |
| noise at 100 C (uV) | at most 250 | 209.9 (242.9) | | |
| ota_gain (dB) | at least 60 | 62.0 (63.1) | | |
| startup, iref on time / 500 ns late (ns) | at most 1000 | 290 / 890 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (190 / 690) |
| offset (sigma of 30 samples, mV) | at most 3 | 1.85 (2.19) | 1.90 (2.25) | 1.77 (2.08) |

The figures are from the extracted core after its resizing for margin (`doc/notes/hold_noise_sinks.md`), run once with `signoff sim` on a copy of `signoff/sampler.toml` that adds the three corners. In brackets are the figures of the schematic before the core was drawn. The crossings were not run again after the clock generator and the bootstrap switch were mended for device voltages; `make stress` runs the stress bench at every process with res and cap low and high at 1.98 V (datasheet, section Device voltages at 1.98 V). At ff_hot_low the held error (0.054 %) and the gain (62.0 dB) are the worst of any corner or crossing, because fast process at the low supply and 100 C leaves the stack devices the least drain voltage, and the start-up with `iref` late takes one sample longer than at the sign-off corners.

The noise and gain benches were run at ff_hot_low only, because fast process with low capacitance and the low supply is their worst crossing. At ff_hot_low the gain bench first failed its own check, with the output common mode 35 mV from vocm in the first measured hold, because two warm-up cycles left the CMFB short of its final state. The bench then had six warm-up cycles and read 10 mV there. On the resized core, whose CMFB refresh takes back a smaller part of a common-mode error each cycle, six cycles left 19.4 mV at the first read there, so the bench now has twelve and reads 7.0 mV.

The start-up and offset benches were run at all three crossings, the offset with the same 30 fixed-seed mismatch samples as the sign-off run. The offset bench starts from initial conditions, in which the boost capacitors of the bootstrapped switches are nearly empty, so its first holds carry the start-up transient. It now runs four holds and reads the fourth, and its post fails a sample whose third and fourth holds differ by more than 0.05 mV; the largest such difference at the crossings in the schematic run was 0.004 mV, at ss_cold_rclow. When the bench read the second of two holds, the offset row missed at ss_cold_rclow with 5.08 mV, and the bench missed at the sign-off corner ss_cold too, although the row is judged at tt only. The design note Offset bench warm-up gives the cause and the figures at the sign-off corners.

## Drawn signal path

With `bootstrap_switch` and `sampling_network` drawn, the switch bench and the network's function bench ran once at the three crossings on the extracted cells, through copies of `signoff/bootstrap_switch.toml` and `signoff/sampling_network.toml` written by `python3 benches/crossings.py OUT BENCH --config CONFIG --named` and run with `signoff sim`. The function bench simulates all three drawn cells extracted and the clock generator from its schematic. In brackets are the function figures of the extracted core with the other blocks from their schematics, from the table above. Both rows hold at every crossing.

| bench (row) | limit | ff_hot_low | ss_cold_rclow | ff_cold_rchigh |
|---|---|---|---|---|
| switch, sfdr (dB) | at least 60 | 125.17 | 122.13 | 128.84 |
| function (%) | at most 1 | 0.054 (0.054) | 0.039 (0.036) | 0.038 (0.033) |

At ff_hot_low the function bench reads an offset of -0.036 mV and a gain error of -0.099 %, the largest of the three; the gain error is the finite loop gain, lowest there.


## Two-channel clock generator

The generator's two benches of `signoff/sampler_ilv.toml`, `clkgen` in two-channel mode and `clkgen_one` with `mode` low, ran once at the three crossings, outside CI, through a copy written by `python3 benches/crossings.py build/crossings/ilv.toml clkgen,clkgen_one --config signoff/sampler_ilv.toml --named` and run with `signoff sim`, on the schematic of `clock_gen`. Every row holds.

| bench (row) | limit | ff_hot_low | ss_cold_rclow | ff_cold_rchigh |
|---|---|---|---|---|
| clkgen, skew (ps) | at most 33 | 0.04 | 0.02 | 0.06 |
| clkgen, phase_order (ns) | at least 0.5 | 1.75 | 2.62 | 1.24 |
| clkgen, first_channel | at most 0 | 0 | 0 | 0 |
| clkgen, cha | at most 0 | 0 | 0 | 0 |
| clkgen_one, one_channel | at most 0 | 0 | 0 | 0 |

The generator holds no resistor or MIM capacitor, so ss_cold_rclow and ff_cold_rchigh read as ss_cold and ff_cold do. Fast process at the low supply and 100 C, the one new condition, leaves about the phase-order margin of tt.
