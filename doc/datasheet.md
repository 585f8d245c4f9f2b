# yeldroop-sampler datasheet

yeldroop-sampler is a fully differential track-and-hold for SKY130 at 10 MS/s. It samples a 1.2 V peak-to-peak differential input on 1 pF of cap_mim_m3_1 per side through bootstrapped switches with bottom-plate sampling. In hold the same capacitors are flipped around a folded-cascode OTA, so the held differential output equals the sampled input. The OTA's cascodes and current sources are biased by wide-swing cascode current mirrors from one reference current, a switched-capacitor CMFB sets the output common mode, and a transistor-level clock generator makes the non-overlapping phases from one clock pin. Every block is hand-written SPICE on the kit's devices. The signal path is drawn and extracted: the OTA core (`ota_core`: the OTA, its bias and the CMFB), the bootstrap switch (placed four times) and the sampling network. The clock generator is a schematic.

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

The figures are from one `signoff run signoff/sampler.toml` of this tree in CI, with reltol 1e-5 and vntol 1e-7, and reltol 1e-6 in the model's record and block runs. Every sampler bench simulates `ota_core`, the four bootstrap switches and the sampling network from their extracted layouts (Magic's netlists with their wiring capacitance and each device's fingers merged), and the clock generator from its schematic with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low). Stretch rows are printed and gate nothing. The rows named after a semicolon are the project's own margin rows, which CI holds on the same runs. In brackets is the figure from the CI run of the previous release, on the extracted core with the switches and the network from their schematics. The device_voltage row runs at 1.98 V and at 0 C and 100 C, and settle_30ns_mismatch at ss_hot alone, each for CI's budget.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt, function; function_margin | held error, worst of nine levels from -0.6 to +0.6 V in both orders (% of full scale) | at most 1; at most 0.07 | 0.038 (0.034) | 0.043 (0.041) | 0.035 (0.032) | 0.043 (0.036) |
| settle_40ns | full-scale step, error 40 ns after the hold edge (% of final value) | at most 0.1 | 0.0002 (0.0001) | 0.0035 (0.0029) | 0.0011 (0.0008) | 0.0001 (0.0001) |
| settle_30ns, stretch; settle_30ns_margin | the same, 30 ns after the hold edge (%) | at most 0.1; at most 0.08 | 0.0075 (0.0061) | 0.062 (0.052) | 0.032 (0.026) | 0.0014 (0.0011) |
| sfdr | 64-sample coherent record at 4.84 MHz, 1.1 V peak-to-peak differential (dB) | at least 60 | 108.7 (105.9) | 93.3 (93.0) | 102.7 (102.7) | 113.2 (110.7) |
| noise; noise_margin | total differential output noise at 100 C (uV rms) | at most 250; at most 225 | 196 (198) | 189 (191) | 189 (191) | 205 (208) |
| ota_gain | OTA open-loop gain, least over the output swing, in the clocked sampler (dB) | at least 60 | 67.3 (67.3) | 62.8 (62.8) | 66.7 (66.7) | 67.7 (67.7) |
| hold_pm | phase margin of the hold loop (deg) | at least 60 | 81.9 (81.8) | 83.2 (83.2) | 83.4 (83.4) | 80.7 (80.6) |
| cm_overshoot | output common-mode step, overshoot (%) | at most 10 | 0.98 (0.98) | 0 (0) | 3.60 (3.53) | 0.95 (0.97) |
| offset | input-referred offset with charge injection, sigma of 30 fixed-seed mismatch samples (mV) | at most 3 | 2.21 (1.85) | | | |
| power; power_margin | supply power with the reference current (mW) | at most 2.5; at most 1.25 | 1.195 (1.179) | | | |
| startup | ready time after the supply ramp, `iref` on time / 500 ns late (ns) | at most 1000 | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) |
| model_sfdr | model SFDR against the transistors' on the sfdr record at reltol 1e-6 (dB) | at most 3 | 1.19 (1.21) | 1.45 (0.94) | 0.91 (0.44) | 2.40 (0.34) |
| model_sndr, stretch | model SNDR of a 4096-sample record with noise at 100 C (dB) | at least 59 | 65.9 (65.8) | 66.2 (66.2) | | 65.5 (65.4) |
| device_voltage | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any MOS device after a 1 us supply ramp with the clock held, at 1.98 V, 0 C / 100 C (V) | at most 2.03 | | | 2.028 / 2.027 (2.028 / 2.023) | 2.019 / 2.017 (2.024 / 2.019) |
| settle_30ns_mismatch | the same as settle_30ns, worst of 10 fixed-seed mismatch samples (%) | at most 0.08 | | 0.075 (0.074) | | |

The function and function_tt rows read the same bench, and function_tt is judged at tt alone. The noise rows run at 100 C at every corner, so ss_hot and ss_cold differ only in name there, and model_sndr runs at 100 C at tt, ss_hot and ff_cold only. Offset and power are judged at tt only. The noise figure is an estimate (see Noise). The open-loop gain of `ota_core` alone on its extracted layout, held by a bench servo at each output level, is the row ota_gain of `signoff run signoff/ota_core.toml`: 67.4 dB at tt, 63.2 at ss_hot, 66.9 at ss_cold and 67.5 at ff_cold, against the same 60 dB.

The two other drawn cells are held on their own by their configurations, from the same CI run:

| configuration, row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| `signoff/bootstrap_switch.toml`, sfdr | two extracted switches, each sampling the sfdr record's input onto 1 pF, read at the sampling instant (dB) | at least 60 | 130.4 | 131.4 | 125.0 | 130.4 |
| `signoff/sampling_network.toml`, function | the sampler's held error with the three drawn cells extracted (% of full scale) | at most 1 | 0.038 | 0.043 | 0.035 | 0.043 |

The switch bench drives each switch's enables from sources through 300 and 200 ohm with the clock generator's edges at tt into the sampler's loads, and reads each capacitor at the fall of a `ph1e` source 0.46 ns ahead of the enable's fall, as the sampler's bottom-plate sampling freezes the charge there. The function row of the network's configuration is met at every corner but stays on the pending list: its deck holds the clock generator, which is not drawn yet, so `signoff run signoff/sampling_network.toml` ends `SIGNOFF OPEN`, not `SIGNOFF PASS`.

The sfdr row runs at reltol 1e-5. The same record on the schematic at reltol 1e-6 (`signoff sim` at each corner, once outside CI) reads between 0.1 dB (ss_hot) and 1.7 dB (ff_cold) higher, so the record against which the model is compared runs at reltol 1e-6.

### Model against transistors

The Python model (document Model of the sampler) follows one held sample through the track, the sample, the static and dynamic hold and the noise, with its parameters from block simulations at the same corner. The command bench `model` of the same run simulates the blocks and the sampler's sfdr record at reltol 1e-6 on the drawn cells, and runs the model on that record; the row model_sfdr is the difference of the two SFDRs. `model_long` runs the model alone on 4096 samples with noise at 100 C.

| SFDR (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| transistors, sfdr record at reltol 1e-6 | 108.50 | 93.24 | 103.04 | 113.50 |
| model, same record | 109.69 | 94.69 | 103.95 | 111.11 |

At ff_cold the drawn switches and network raised the transistors' SFDR from 111.04 to 113.50 dB while the model's moved from 111.38 to 111.11 dB, so model_sfdr there rose from 0.34 to 2.40 dB, within the 3 dB row. The third harmonic there is about 1.2 uV, and the model's fits leave residuals of the same size (static rest 0.36 uV rms and a settling fit of 0.33 uV rms at ff_cold), so at that level the model resolves the spur only to about 2 to 3 dB (`doc/notes/model_sfdr_drawn_path.md`).

## Power

The power row is the average power at tt (1.8 V, 27 C) drawn from the supply and the reference current together, with a full-scale 1.09 MHz sine at the input, read over the ten clock cycles that follow two warm-up cycles.

## Device voltages at 1.98 V

The stress bench ramps the supply from 0 to 1.98 V in 1 us with `clk` held high and `iref` off, turns `iref` on at the end of the ramp, releases the clock 200 ns later and then clocks a full-scale 4.84 MHz sine at an input common mode of 1.0 V (each input 0.7 to 1.3 V) for 2 us. Its post (`measure/stress.py`) flattens the sampler, with the three drawn cells extracted and the clock generator from its schematic, names each extracted device by its schematic name, and reads every MOS device's largest |Vgs|, |Vgd| and |Vds| at every instant after the ramp. The kit holds its 1.8 V device models to 1.95 V between terminals, below the specification's own 1.98 V supply, so the project's row device_voltage allows the supply plus 50 mV, 2.03 V. The row runs at ff_cold and ss_cold, each at 0 C and 100 C. `make stress` runs the same bench at tt, ss, sf, fs and ff, each with res and cap low and with them high, at 0 C and 100 C; it was run once on this tree, and in brackets is the run of the previous release:

| process | res and cap | worst at 0 C (V) | worst at 100 C (V) | device at 0 C | device at 100 C |
|---|---|---|---|---|---|
| tt | low | 2.021 (2.027) | 2.019 (2.021) | `xclk.xp1a` \|Vgs\| | `xclk.xb1n` \|Vds\| |
| tt | high | 2.021 (2.027) | 2.025 (2.021) | `xclk.xp1a` \|Vgs\| | `xmb1` of `xswin` \|Vgd\| |
| ss | low | 2.028 (2.028) | 2.022 (2.023) | `xclk.xbufn` \|Vds\| | `xclk.xbufn` \|Vds\| |
| ss | high | 2.028 (2.028) | 2.027 (2.023) | `xclk.xbufn` \|Vds\| | `xmb1` of `xswin` \|Vgd\| |
| sf | low | 2.022 (2.025) | 2.022 (2.020) | `xclk.xd2p` \|Vgs\| | `xmb1` of `xswin` \|Vgd\| |
| sf | high | 2.022 (2.025) | 2.028 (2.022) | `xclk.xd2p` \|Vgs\| | `xmb1` of `xswin` \|Vgd\| |
| fs | low | 2.026 (2.029) | 2.022 (2.023) | `xclk.xbufn` \|Vds\| | `xclk.xb1n` \|Vds\| |
| fs | high | 2.026 (2.029) | 2.022 (2.023) | `xclk.xbufn` \|Vds\| | `xclk.xb1n` \|Vds\| |
| ff | low | 2.019 (2.024) | 2.017 (2.019) | `xclk.xp2b` \|Vgs\| | `xclk.xp2b` \|Vgs\| |
| ff | high | 2.019 (2.024) | 2.023 (2.019) | `xclk.xp2b` \|Vgs\| | `xmb1` of `xswin` \|Vgd\| |

Every figure is the largest over the whole run after the ramp, and the largest of all is 2.028 V, 2 mV within the row. What remains above the supply at 0 C is the overshoot of the clock phases and their drivers' outputs by 30 to 50 mV, which the gates of the switches that they drive kick past the rails. At 100 C the largest is |Vgd| of `xmb1` in an input switch at turn-off, with `en_b` high and the bottom plate `bot` pulled below vss through the boost capacitor; the drawn switch holds it with a vss plate under `bot` (`doc/notes/bootstrap_layout_turnoff_undershoot.md`). The first drawing of the sampling network ran `ph1e` beside `ph1e_b` and put 2.056 V across the `ph1e` driver (`doc/notes/network_phase_lines.md`).

The voltage doubler of each bootstrapped switch (`xmq1`, `xmq2`) pumps its nodes to about twice vdd, so its devices carry up to 3.69 V from gate to bulk and from bulk to a diffusion (3.87 V in the previous release, on the schematic), against the kit's -1.95 V for Vbs; between their own terminals they stay within the row. Magic lists the two diffusions of a device in either order, so the post now reads the bulk against both, not only against the one listed as source; the figures of this paragraph come from that post run again on the stored `make stress` runs. The MIM capacitors carry 2.004 V at most, and no poly resistor more than 0.54 V.

Before the device-voltage mends of the previous release the same `make stress` read 2.311 to 2.532 V, worst at sf, 100 C, res and cap high: |Vgs| of the recharge device `xmt` of an input switch at the first hold edge after the held clock. In steady clocking the worst was 2.285 V across `xclk.xd1n` and `xclk.xd2n` at fs, 0 C. The causes and the mends are in the notes on the clock generator's nodes, the bootstrap switch's bottom plate, its doubler at start-up and its gate discharge (`doc/notes/clock_d1_kick.md`, `bootstrap_bot_dip.md`, `doubler_start.md`, `gate_discharge_turnoff.md`).

## Mismatch

`make mismatch` runs three benches through `signoff sim` on `signoff/sampler.toml` with fixed-seed mismatch samples, outside CI. The table is from its run on the previous release, on the extracted `ota_core` and the other blocks' schematics; it was not run again on the drawn signal path, apart from the offset over 100 samples, whose run on this tree is the last line (`signoff sim` once; `doc/notes/offset_drawn_path.md`). The held error, offset and gain error come from the function bench, whose post fits a straight line to the held against the sampled levels: held = (1 + gain error) sampled + offset, both differential. The offset is that of the output, which equals the input-referred offset at the sampler's unity gain.

| bench, corner | samples | figure | without mismatch | least | greatest | sigma |
|---|---|---|---|---|---|---|
| sfdr, ss_hot | 10 | SFDR (dB) | 92.99 | 91.86 | 94.10 | 0.64 |
| sfdr, tt | 10 | SFDR (dB) | 105.95 | 105.01 | 106.61 | 0.45 |
| function, ss_hot | 10 | held error, worst level (% of full scale) | 0.041 | 0.083 | 0.371 | 0.087 |
| function, ss_hot | 10 | offset (mV) | 0.002 | -1.22 | 3.96 | 1.58 |
| function, ss_hot | 10 | gain error (%) | -0.077 | -0.082 | -0.074 | 0.002 |
| offset, tt | 100 | offset with charge injection (mV) | | -5.14 | 4.21 | 1.74 |
| offset, tt, drawn signal path | 100 | offset with charge injection (mV) | | -6.96 | 3.86 | 2.08 |

The held error with mismatch is almost all offset: at the worst sample, 0.371 % of full scale, the offset is 3.96 mV (0.33 %). The converter behind the sampler calibrates the offset, and the gain error moves by 0.002 % (sigma) from sample to sample. The row settle_30ns_mismatch holds every one of 10 samples at ss_hot to 0.08 % in CI (see Performance).

## Start-up

The startup row ramps the supply from 0 to vdd in 1 us with the clock running and a full-scale input that alternates in sign every sample, and turns `iref` on at the end of the ramp or 500 ns later. Its figure is the time from the end of the ramp after which every held sample stays within 1 % of full scale. The bias is set by `iref` through plain mirrors and has no start-up circuit of its own.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise row is an estimate. It adds, as root sum of squares, two .noise analyses integrated from 1 kHz to 10 GHz. The first holds the clock low and takes the differential output in hold. The second holds the clock high and takes the charge on the sampling capacitors in track (bottom plate less summing node over the feedback factor), which holds the sampled kT/C referred to the held output. Both run at 100 C, and the switched-capacitor nodes get noiseless DC paths to the levels that the clocked circuit sets there. At ff_cold and 100 C the hold term is 172.6 uV and the track term 111.4 uV (`signoff sim` of the noise bench on this tree, the three drawn cells extracted). ngspice's per-device summary of the hold analysis there gave 63 % of the hold variance to the four folding-sink halves, 12 % to the PMOS sources, 12 % to the input pair and 8 % to the NMOS cascodes, on the previous release with the core alone extracted, and was not read again.

## Plots

![settling](settle.png)

Full-scale step settling of both signs at ss_hot, the three drawn cells extracted, from `make plots` (`signoff sim signoff/sampler.toml settle --corner ss_hot --samples 0`).

![spectrum](spectrum.png)

Spectrum of the 64-sample held record at ss_hot, transistors with the three drawn cells extracted against the model, from `make plots` (`signoff sim signoff/sampler.toml model --corner ss_hot`).

![gain](gain.png)

Open-loop gain of `ota_core` alone against the differential output level at the four corners, extracted layout, from `make plots` (`signoff sim signoff/ota_core.toml gain`).

![noise](noise.png)

Differential output noise density of the hold configuration at tt and 100 C, the three drawn cells extracted, from `make plots` (`signoff sim signoff/sampler.toml noise --corner tt`).

<img src="ota_core_layout.png" width="200" alt="ota_core layout"> <img src="bootstrap_switch_layout.png" width="60" alt="bootstrap_switch layout"> <img src="sampling_network_layout.png" width="160" alt="sampling_network layout">

The layouts of `ota_core`, `bootstrap_switch` and `sampling_network`, drawn by `make layout`, roughly to one scale. Their areas, from the lvs figures of the same CI run, are 37,355, 1,594 and 8,024 um^2, and the document Layout gives their floorplans, matching and extracted capacitances.

## Limits of use

- Every performance row runs at an input common mode of 0.9 V. The upper end of the ±0.1 V range was run only in the stress bench at 1.98 V, which judges no accuracy, and the lower end only in the device-voltage runs of the previous release.
- The signal path (`ota_core`, the four bootstrap switches and the sampling network) is drawn and extracted with its wiring capacitance, but each cell is extracted alone, so the wiring between the cells in the sampler, and the coupling between cells placed side by side, are in no run. The clock generator is simulated from its schematic with estimated wire loads; its phases cross the whole sampler, and the function row of `signoff/sampling_network.toml` waits on the pending list for its layout.
- The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
- Mismatch enters the offset row (30 samples at tt) and the settle_30ns_mismatch row (10 samples at ss_hot) in CI, and the spectrum, the held error and the offset in `make mismatch` (see Mismatch). At one standard error 10 samples estimate a sigma within about 24 % and 30 within about 13 %. The other rows are without mismatch.
- `signoff/pending` lists no unmet limit. It lists the network's function row, which waits for the clock generator's layout, and the OTA without bias of a second channel, which is not built yet.
- The model leaves out the static offset, memory between samples and even-order settling errors, and its sampling instant differed from the transistors' by 46 to 69 ps on the core before its resizing (document Model of the sampler, section What the model leaves out).
- Every MOS device stays within 2.03 V between its terminals at 1.98 V, the supply plus 50 mV, which is 80 mV beyond the kit's documented 1.95 V range for its 1.8 V devices (see Device voltages at 1.98 V). The doubler of each bootstrapped switch holds up to 3.69 V from gate to bulk and from bulk to a diffusion, beyond the kit's -1.95 V for Vbs. Both were judged only at an input common mode of 1.0 V and with a 1 us supply ramp.
- Only a 10 MS/s clock with a 50 % duty cycle was run, apart from one hold stretched to 1 us in the settle bench, and only a 1 us supply ramp in the startup row.
- The sign-off corners pair slow process with high resistance and capacitance and fast process with low. Three further crossings were run once outside CI on the resized extracted core (Crossings of the ranges), where the held error (0.054 %) and the gain (62.0 dB) are worst at ff, 1.62 V, 100 C with res and cap low; on the drawn signal path only the switch and function benches were run there again. Fast process at 1.98 V and 100 C was run only in the device-voltage runs.
- The pins are core-level nets. The IP contains no ESD protection and no pad drivers.
