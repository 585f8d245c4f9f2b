# Crossings of the ranges

The sign-off corners pair slow process with high resistance and capacitance and fast process with low. Three further crossings of the specification's ranges were run once outside CI, on the schematic, with `signoff sim` on a copy of `signoff/sampler.toml` that adds these corners. Every row held.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 100 C | low |
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ff_cold_rchigh | ff | 1.98 V | 0 C | high |

| bench (row) | limit | ff_hot_low | ss_cold_rclow | ff_cold_rchigh |
|---|---|---|---|---|
| function (%) | at most 1 | 0.042 | 0.030 | 0.026 |
| settle_40ns (%) | at most 0.1 | 0.0023 | 0.0012 | 0.0009 |
| loop, hold_pm (deg) | at least 60 | 84.1 | 84.9 | 84.1 |
| cmfb, cm_overshoot (%) | at most 10 | 1.18 | 1.57 | 1.16 |
| noise at 100 C (uV) | at most 250 | 242.9 | | |
| ota_gain (dB) | at least 60 | 63.1 | | |
| startup, iref on time / 500 ns late (ns) | at most 1000 | 290 / 790 | 290 / 790 | 190 / 690 |
| offset (sigma of 30 samples, mV) | at most 3 | 2.19 | 2.25 | 2.08 |

The noise and gain benches were run at ff_hot_low only, because fast process with low capacitance and the low supply is their worst crossing. At ff_hot_low the gain bench first failed its own check, with the output common mode 35 mV from vocm in the first measured hold, because two warm-up cycles left the CMFB short of its final state. The bench now has six warm-up cycles and reads 10 mV there.

The start-up and offset benches were run at all three crossings, the offset with the same 30 fixed-seed mismatch samples as the sign-off run. The offset bench starts from initial conditions, in which the boost capacitors of the bootstrapped switches are nearly empty, so its first holds carry the start-up transient. It now runs four holds and reads the fourth, and its post fails a sample whose third and fourth holds differ by more than 0.05 mV; the largest such difference at the crossings is 0.004 mV, at ss_cold_rclow. When the bench read the second of two holds, the offset row missed at ss_cold_rclow with 5.08 mV, and the bench missed at the sign-off corner ss_cold too, although the row is judged at tt only. The design note Offset bench warm-up gives the cause and the figures at the sign-off corners.
