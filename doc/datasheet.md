# yeldroop-sampler datasheet

yeldroop-sampler is a fully differential track-and-hold for SKY130 at 10 MS/s. It samples a 1.2 V peak-to-peak differential input on 1 pF of cap_mim_m3_1 per side through bootstrapped switches with bottom-plate sampling. In hold the same capacitors are flipped around a folded-cascode OTA, so the held differential output equals the sampled input. The OTA's cascodes and current sources are biased by wide-swing cascode current mirrors from one reference current, a switched-capacitor CMFB sets the output common mode, and a transistor-level clock generator makes the non-overlapping phases from one clock pin. Every block is hand-written SPICE on the kit's devices. The OTA core (`ota_core`: the OTA, its bias and the CMFB) is drawn and extracted, and the other blocks are schematics.

```
            ph1                      Cs 1 pF
  inp --50--[bootstrap]--+-- botp ----||---- sump --+
                         |                          |   +-----------------------+
                         +--[bootstrap]-- outp      +---| folded-cascode OTA    |--+-- outp
                             ph2 (flip)                 | PMOS pair, wide-swing |  |
  inn --50--[bootstrap]--+-- botn ----||---- sumn ------| cascode bias from     |--+-- outn
            ph1          |                              | iref, SC CMFB         |  |
                         +--[bootstrap]-- outn          +-----------------------+  |
                             ph2 (flip)                  top plates to vcm_in on   |
                                                         ph1e, outputs shorted ----+
                                                         on ph1
  clk --500--[clock_gen]-- ph1 ph1e ph2 and their complements
```

## Operation and timing

The clock `clk` is high in track and low in hold. Its falling edge, where `clk` crosses vdd/2 on the pin, is the hold edge. In track each capacitor's bottom plate follows its input through a bootstrapped NMOS switch, its top plate sits at `vcm_in` (vdd/6), and the two outputs are shorted together, so the differential output is zero and the output common mode rests at vdd/2. In hold the bottom plate of each capacitor is connected to the output of its own side and its top plate drives the OTA input, so that `outp - outn` settles from zero to `inp - inn` as sampled.

| phase | high during | drives |
|---|---|---|
| `ph1e` | track, falls first at the hold edge | top-plate switches to `vcm_in`, whose opening is the sampling instant |
| `ph1` | track | input switches, output reset switch, CMFB refresh |
| `ph2` | hold | bootstrapped flip switches, CMFB connection to the outputs |
| `ph1e_b`, `ph1_b`, `ph2_b` | complements | transmission gates and top-plate dummies |

At the hold edge `ph1e` falls first, then `ph1`, and then `ph2` rises. At the track edge `ph2` falls before `ph1` and `ph1e` rise. Every settling, accuracy and spectral figure below is read 40 ns after the hold edge, except the stretch row settle_30ns. With the 50 % clock at 10 MS/s the held output is therefore valid from 40 ns after the hold edge until the next rising edge of `clk`, and the converter behind the sampler must take its sample in that window.

## Pins

| pin | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input |
| `outp`, `outn` | output | held differential output, common mode vdd/2 |
| `clk` | input | sampling clock, high in track, hold edge falling |
| `iref` | input | reference current into the pin |
| `vdd`, `vss` | supply | supply and ground |

The drawn cell `ota_core` also brings out its bias lines (`vbtail`, `vbp`, `vbpc`, `vbnc`, `vbn`, `vcm_in`, `vocm`), so that a second interleaved channel can share them.

## Operating conditions

| condition | value |
|---|---|
| supply `vdd` | 1.62 to 1.98 V |
| temperature | 0 to 100 C |
| input common mode | 0.9 V ± 0.1 V |
| input range | 1.2 V peak-to-peak differential full scale, each input 0.6 to 1.2 V at 0.9 V common mode |
| input source | 50 ohm per side |
| clock | 10 MS/s, 50 % duty cycle, driven through 500 ohm with 200 ps edges |
| reference current | 20 uA into `iref`, from a source of 1 Mohm in parallel with 1 pF |
| load | 1 pF on each output |

## Performance

The figures are from one `signoff run signoff/sampler.toml` of this tree in CI, with reltol 1e-5 and vntol 1e-7, and reltol 1e-6 in the model's record and block runs. Every sampler bench simulates `ota_core` from its extracted layout (Magic's netlist with its wiring capacitance and each device's fingers merged), and the other blocks from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low). Stretch rows are printed and gate nothing. The rows named after a semicolon are the project's own margin rows, which CI holds on the same runs. In brackets is the figure from the CI run of the previous release, before the clock generator and the bootstrap switch were mended for device voltages. The device_voltage row runs at 1.98 V and at 0 C and 100 C, and settle_30ns_mismatch at ss_hot alone, each for CI's budget.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt, function; function_margin | held error, worst of nine levels from -0.6 to +0.6 V in both orders (% of full scale) | at most 1; at most 0.07 | 0.034 (0.034) | 0.041 (0.041) | 0.032 (0.032) | 0.036 (0.036) |
| settle_40ns | full-scale step, error 40 ns after the hold edge (% of final value) | at most 0.1 | 0.0001 (0.0003) | 0.0029 (0.0027) | 0.0008 (0.0008) | 0.0001 (0.0002) |
| settle_30ns, stretch; settle_30ns_margin | the same, 30 ns after the hold edge (%) | at most 0.1; at most 0.08 | 0.0061 (0.0056) | 0.052 (0.046) | 0.026 (0.022) | 0.0011 (0.0013) |
| sfdr | 64-sample coherent record at 4.84 MHz, 1.1 V peak-to-peak differential (dB) | at least 60 | 105.9 (105.0) | 93.0 (93.0) | 102.7 (102.3) | 110.7 (109.7) |
| noise; noise_margin | total differential output noise at 100 C (uV rms) | at most 250; at most 225 | 198 (198) | 191 (191) | 191 (191) | 208 (208) |
| ota_gain | OTA open-loop gain, least over the output swing, in the clocked sampler (dB) | at least 60 | 67.3 (67.3) | 62.8 (62.8) | 66.7 (66.7) | 67.7 (67.7) |
| hold_pm | phase margin of the hold loop (deg) | at least 60 | 81.8 (81.8) | 83.2 (83.1) | 83.4 (83.3) | 80.6 (80.5) |
| cm_overshoot | output common-mode step, overshoot (%) | at most 10 | 0.98 (0.96) | 0 (0) | 3.53 (3.17) | 0.97 (0.93) |
| offset | input-referred offset with charge injection, sigma of 30 fixed-seed mismatch samples (mV) | at most 3 | 1.85 (1.82) | | | |
| power; power_margin | supply power with the reference current (mW) | at most 2.5; at most 1.25 | 1.179 (1.163) | | | |
| startup | ready time after the supply ramp, `iref` on time / 500 ns late (ns) | at most 1000 | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) |
| model_sfdr | model SFDR against the transistors' on the sfdr record at reltol 1e-6 (dB) | at most 3 | 1.21 (0.91) | 0.94 (0.85) | 0.44 (0.01) | 0.34 (0.89) |
| model_sndr, stretch | model SNDR of a 4096-sample record with noise at 100 C (dB) | at least 59 | 65.8 (65.8) | 66.2 (66.1) | | 65.4 (65.4) |
| device_voltage | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any MOS device after a 1 us supply ramp with the clock held, at 1.98 V, 0 C / 100 C (V) | at most 2.03 | | | 2.028 / 2.023 | 2.024 / 2.019 |
| settle_30ns_mismatch | the same as settle_30ns, worst of 10 fixed-seed mismatch samples (%) | at most 0.08 | | 0.074 | | |

The function and function_tt rows read the same bench, and function_tt is judged at tt alone. The noise rows run at 100 C at every corner, so ss_hot and ss_cold differ only in name there, and model_sndr runs at 100 C at tt, ss_hot and ff_cold only. Offset and power are judged at tt only. The noise figure is an estimate (see Noise). The open-loop gain of `ota_core` alone on its extracted layout, held by a bench servo at each output level, is the row ota_gain of `signoff run signoff/ota_core.toml`: 67.4 dB at tt, 63.2 at ss_hot, 66.9 at ss_cold and 67.5 at ff_cold, against the same 60 dB.

The sfdr row runs at reltol 1e-5. The same record on the schematic at reltol 1e-6 (`signoff sim` at each corner, once outside CI) reads between 0.1 dB (ss_hot) and 1.7 dB (ff_cold) higher, so the record against which the model is compared runs at reltol 1e-6.

### Model against transistors

The Python model (document Model of the sampler) follows one held sample through the track, the sample, the static and dynamic hold and the noise, with its parameters from block simulations at the same corner. The command bench `model` of the same run simulates the blocks and the sampler's sfdr record at reltol 1e-6 on the extracted `ota_core`, and runs the model on that record; the row model_sfdr is the difference of the two SFDRs. `model_long` runs the model alone on 4096 samples with noise at 100 C.

| SFDR (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| transistors, sfdr record at reltol 1e-6 | 106.04 | 93.00 | 102.68 | 111.04 |
| model, same record | 107.25 | 93.94 | 103.12 | 111.38 |

## Power

The power row is the average power at tt (1.8 V, 27 C) drawn from the supply and the reference current together, with a full-scale 1.09 MHz sine at the input, read over the ten clock cycles that follow two warm-up cycles.

## Device voltages at 1.98 V

The stress bench ramps the supply from 0 to 1.98 V in 1 us with `clk` held high and `iref` off, turns `iref` on at the end of the ramp, releases the clock 200 ns later and then clocks a full-scale 4.84 MHz sine at an input common mode of 1.0 V (each input 0.7 to 1.3 V) for 2 us. Its post (`measure/stress.py`) flattens the sampler, with `ota_core` extracted and the other blocks from their schematics, and reads every MOS device's largest |Vgs|, |Vgd| and |Vds| at every instant after the ramp. The kit holds its 1.8 V device models to 1.95 V between terminals, below the specification's own 1.98 V supply, so the project's row device_voltage allows the supply plus 50 mV, 2.03 V. The row runs at ff_cold and ss_cold, each at 0 C and 100 C. `make stress` runs the same bench at tt, ss, sf, fs and ff, each with res and cap low and with them high, at 0 C and 100 C:

| process | res and cap | worst at 0 C (V) | worst at 100 C (V) | device at 0 C |
|---|---|---|---|---|
| tt | low | 2.027 | 2.021 | `xclk.xeon` \|Vds\| |
| tt | high | 2.027 | 2.021 | `xclk.xeon` \|Vds\| |
| ss | low | 2.028 | 2.023 | `xclk.xbufn` \|Vds\| |
| ss | high | 2.028 | 2.023 | `xclk.xbufn` \|Vds\| |
| sf | low | 2.025 | 2.020 | `xclk.xeon` \|Vds\| |
| sf | high | 2.025 | 2.022 | `xclk.xeon` \|Vds\| |
| fs | low | 2.029 | 2.023 | `xclk.xeon` \|Vds\| |
| fs | high | 2.029 | 2.023 | `xclk.xeon` \|Vds\| |
| ff | low | 2.024 | 2.019 | `xclk.xeon` \|Vds\| |
| ff | high | 2.024 | 2.019 | `xclk.xeon` \|Vds\| |

Every figure is the largest over the whole run after the ramp, and each is within 2 mV of the largest in steady clocking after the first three cycles. What remains above the supply is the overshoot of the clock phases and their drivers' outputs by 30 to 50 mV, which the gates of the switches that they drive kick past the rails; `xeon` drives `ph1e`. The largest figure outside `clock_gen` is 2.022 V, |Vgd| of `xmb1` in an input switch at sf, 100 C, res and cap high, at turn-off. In `ota_core` no device exceeds 1.983 V between terminals, and in the sampling network 1.894 V (runs at fs, 0 C and ss, 100 C, res and cap high).

The voltage doubler of each bootstrapped switch (`xmq1`, `xmq2`) pumps its nodes to about twice vdd, 3.74 V, so its devices carry up to 3.87 V from gate to bulk and from bulk to source, against the kit's -1.95 V for Vbs, and the recharge device `xmt` 3.75 V; between their own terminals the three stay at 1.90 V or less. The gates of the main switches rise to 3.23 V with |Vgs| and |Vgd| within the row. The MIM capacitors carry 2.00 V at most, and no poly resistor more than 0.55 V.

Before the mends of this release the same `make stress` read 2.311 to 2.532 V, worst at sf, 100 C, res and cap high: |Vgs| of the recharge device `xmt` of an input switch at the first hold edge after the held clock. In steady clocking the worst was 2.285 V across `xclk.xd1n` and `xclk.xd2n` at fs, 0 C. The causes and the mends are in the notes on the clock generator's nodes, the bootstrap switch's bottom plate, its doubler at start-up and its gate discharge (`doc/notes/clock_d1_kick.md`, `bootstrap_bot_dip.md`, `doubler_start.md`, `gate_discharge_turnoff.md`).

## Mismatch

`make mismatch` runs three benches through `signoff sim` on `signoff/sampler.toml` with fixed-seed mismatch samples, outside CI, on the extracted `ota_core` and the other blocks' schematics. The held error, offset and gain error come from the function bench, whose post fits a straight line to the held against the sampled levels: held = (1 + gain error) sampled + offset, both differential. The offset is that of the output, which equals the input-referred offset at the sampler's unity gain.

| bench, corner | samples | figure | without mismatch | least | greatest | sigma |
|---|---|---|---|---|---|---|
| sfdr, ss_hot | 10 | SFDR (dB) | 92.99 | 91.86 | 94.10 | 0.64 |
| sfdr, tt | 10 | SFDR (dB) | 105.95 | 105.01 | 106.61 | 0.45 |
| function, ss_hot | 10 | held error, worst level (% of full scale) | 0.041 | 0.083 | 0.371 | 0.087 |
| function, ss_hot | 10 | offset (mV) | 0.002 | -1.22 | 3.96 | 1.58 |
| function, ss_hot | 10 | gain error (%) | -0.077 | -0.082 | -0.074 | 0.002 |
| offset, tt | 100 | offset with charge injection (mV) | | -5.14 | 4.21 | 1.74 |

The held error with mismatch is almost all offset: at the worst sample, 0.371 % of full scale, the offset is 3.96 mV (0.33 %). The converter behind the sampler calibrates the offset, and the gain error moves by 0.002 % (sigma) from sample to sample. The row settle_30ns_mismatch holds every one of 10 samples at ss_hot to 0.08 % in CI (see Performance).

## Start-up

The startup row ramps the supply from 0 to vdd in 1 us with the clock running and a full-scale input that alternates in sign every sample, and turns `iref` on at the end of the ramp or 500 ns later. Its figure is the time from the end of the ramp after which every held sample stays within 1 % of full scale. The bias is set by `iref` through plain mirrors and has no start-up circuit of its own.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise row is an estimate. It adds, as root sum of squares, two .noise analyses integrated from 1 kHz to 10 GHz. The first holds the clock low and takes the differential output in hold. The second holds the clock high and takes the charge on the sampling capacitors in track (bottom plate less summing node over the feedback factor), which holds the sampled kT/C referred to the held output. Both run at 100 C, and the switched-capacitor nodes get noiseless DC paths to the levels that the clocked circuit sets there. At ff_cold and 100 C the hold term is 174 uV and the track term 114 uV. ngspice's per-device summary of the hold analysis there gives 63 % of the hold variance to the four folding-sink halves, 12 % to the PMOS sources, 12 % to the input pair and 8 % to the NMOS cascodes (`signoff sim` of the noise bench, extracted `ota_core`).

## Plots

![settling](settle.png)

Full-scale step settling of both signs at ss_hot, extracted `ota_core`, from `make plots` (`signoff sim signoff/sampler.toml settle --corner ss_hot`).

![spectrum](spectrum.png)

Spectrum of the 64-sample held record at ss_hot, transistors with the extracted `ota_core` against the model, from `make plots` (`signoff sim signoff/sampler.toml model --corner ss_hot`).

![gain](gain.png)

Open-loop gain of `ota_core` alone against the differential output level at the four corners, extracted layout, from `make plots` (`signoff sim signoff/ota_core.toml gain`).

![noise](noise.png)

Differential output noise density of the hold configuration at tt and 100 C, extracted `ota_core`, from `make plots` (`signoff sim signoff/sampler.toml noise --corner tt`).

<img src="ota_core_layout.png" width="200" alt="ota_core layout">

The layout of `ota_core`, drawn by `make layout`. It covers 37,355 um^2, the figure of `signoff run signoff/ota_core.toml`, and its floorplan and matching groups are given in the document Layout of ota_core.

## Limits of use

- Every performance row runs at an input common mode of 0.9 V. The upper end of the ±0.1 V range was run only in the stress bench at 1.98 V, which judges no accuracy, and the lower end only in the device-voltage runs of the previous release.
- Only `ota_core` is drawn and extracted. The bootstrapped switches, the sampling network with its 1 pF capacitors and the clock generator are simulated from their schematics with estimated wire loads, including the plate-to-substrate capacitance of each MIM capacitor, which the kit's model lacks. Their layouts will add capacitance on the summing nodes, which the margin rows leave room for.
- The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
- Mismatch enters the offset row (30 samples at tt) and the settle_30ns_mismatch row (10 samples at ss_hot) in CI, and the spectrum, the held error and the offset in `make mismatch` (see Mismatch). At one standard error 10 samples estimate a sigma within about 24 % and 30 within about 13 %. The other rows are without mismatch.
- `signoff/pending` lists no unmet row. It lists the cells that are not built yet: the drawn bootstrap switch and sampling network, and the OTA without bias of a second channel.
- The model leaves out the static offset, memory between samples and even-order settling errors, and its sampling instant differed from the transistors' by 46 to 69 ps on the core before its resizing (document Model of the sampler, section What the model leaves out).
- Every MOS device stays within 2.03 V between its terminals at 1.98 V, the supply plus 50 mV, which is 80 mV beyond the kit's documented 1.95 V range for its 1.8 V devices (see Device voltages at 1.98 V). The doubler of each bootstrapped switch holds up to 3.87 V from gate to bulk and from bulk to source, beyond the kit's -1.95 V for Vbs. Both were judged only at an input common mode of 1.0 V and with a 1 us supply ramp.
- Only a 10 MS/s clock with a 50 % duty cycle was run, apart from one hold stretched to 1 us in the settle bench, and only a 1 us supply ramp in the startup row.
- The sign-off corners pair slow process with high resistance and capacitance and fast process with low. Three further crossings were run once outside CI on the resized extracted core (Crossings of the ranges), where the held error (0.054 %) and the gain (62.0 dB) are worst at ff, 1.62 V, 100 C with res and cap low. Fast process at 1.98 V and 100 C was run only in the device-voltage runs.
- The pins are core-level nets. The IP contains no ESD protection and no pad drivers.
