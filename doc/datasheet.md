# yeldroop-sampler datasheet

yeldroop-sampler is a fully differential track-and-hold for SKY130 at 10 MS/s. It samples a 1.2 V peak-to-peak differential input on 1 pF of cap_mim_m3_1 per side through bootstrapped switches with bottom-plate sampling. In hold the same capacitors are flipped around a folded-cascode OTA, so the held differential output equals the sampled input. The OTA's cascodes and current sources are biased by wide-swing cascode current mirrors from one reference current, a switched-capacitor CMFB sets the output common mode, and a transistor-level clock generator makes the non-overlapping phases from one clock pin. Every block is hand-written SPICE on the kit's devices. The signal path is drawn and extracted: the OTA core (`ota_core`: the OTA, its bias and the CMFB), the bootstrap switch (placed four times) and the sampling network. The clock generator is a schematic. For a second, interleaved channel, the clock generator also has a two-channel mode, and `ota_cmfb`, the OTA and CMFB without the bias, is drawn; the two-channel sampler itself is not yet assembled (section Second channel's parts).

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
  clk --500--[clock_chan]-- ph1 ph1e ph2 and their complements
               channel A of clock_gen, selects tied as mode low ties them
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

The drawn cell `ota_core` also brings out its bias lines (`vbtail`, `vbp`, `vbpc`, `vbnc`, `vbn`, `vcm_in`, `vocm`), so that a second interleaved channel can share them; `ota_cmfb` takes all of them but `vcm_in`, which goes to the second channel's sampling network.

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

The figures are from one `signoff run signoff/sampler.toml` of this tree in CI, with reltol 1e-5 and vntol 1e-7, and reltol 1e-6 in the model's record and block runs. Every sampler bench simulates `ota_core`, the four bootstrap switches and the sampling network from their extracted layouts (Magic's netlists with their wiring capacitance and each device's fingers merged), and the clock generator's channel A (`clock_chan`) from its schematic with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low). Stretch rows are printed and gate nothing. The rows named after a semicolon are the project's own margin rows, which CI holds on the same runs. In brackets is the figure from the CI run of the previous release, with the previous clock generator. The device_voltage row runs at 1.98 V and at 0 C and 100 C, and settle_30ns_mismatch at ss_hot alone, each for CI's budget.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt, function; function_margin | held error, worst of nine levels from -0.6 to +0.6 V in both orders (% of full scale) | at most 1; at most 0.07 | 0.038 (0.038) | 0.043 (0.043) | 0.035 (0.035) | 0.043 (0.043) |
| settle_40ns | full-scale step, error 40 ns after the hold edge (% of final value) | at most 0.1 | 0.0002 (0.0002) | 0.0035 (0.0035) | 0.0011 (0.0011) | 0.0001 (0.0001) |
| settle_30ns, stretch; settle_30ns_margin | the same, 30 ns after the hold edge (%) | at most 0.1; at most 0.08 | 0.0075 (0.0075) | 0.062 (0.062) | 0.032 (0.032) | 0.0014 (0.0014) |
| sfdr | 64-sample coherent record at 4.84 MHz, 1.1 V peak-to-peak differential (dB) | at least 60 | 109.0 (108.7) | 93.3 (93.3) | 103.0 (102.7) | 113.0 (113.2) |
| noise; noise_margin | total differential output noise at 100 C (uV rms) | at most 250; at most 225 | 196 (196) | 189 (189) | 189 (189) | 205 (205) |
| ota_gain | OTA open-loop gain, least over the output swing, in the clocked sampler (dB) | at least 60 | 67.3 (67.3) | 62.8 (62.8) | 66.7 (66.7) | 67.7 (67.7) |
| hold_pm | phase margin of the hold loop (deg) | at least 60 | 81.9 (81.9) | 83.2 (83.2) | 83.4 (83.4) | 80.7 (80.7) |
| cm_overshoot | output common-mode step, overshoot (%) | at most 10 | 0.98 (0.98) | 0 (0) | 3.61 (3.60) | 0.95 (0.95) |
| offset | input-referred offset with charge injection, sigma of 30 fixed-seed mismatch samples (mV) | at most 3 | 2.21 (2.21) | | | |
| power; power_margin | supply power with the reference current (mW) | at most 2.5; at most 1.25 | 1.195 (1.195) | | | |
| startup | ready time after the supply ramp, `iref` on time / 500 ns late (ns) | at most 1000 | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) |
| model_sfdr | model SFDR against the transistors' on the sfdr record at reltol 1e-6 (dB) | at most 3 | 1.19 (1.19) | 1.45 (1.45) | 0.99 (0.91) | 2.43 (2.40) |
| model_sndr, stretch | model SNDR of a 4096-sample record with noise at 100 C (dB) | at least 59 | 65.9 (65.9) | 66.2 (66.2) | | 65.5 (65.5) |
| device_voltage | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any MOS device after a 1 us supply ramp with the clock held, at 1.98 V, 0 C / 100 C (V) | at most 2.03 | | | 2.028 / 2.027 (2.028 / 2.027) | 2.019 / 2.016 (2.019 / 2.017) |
| settle_30ns_mismatch | the same as settle_30ns, worst of 10 fixed-seed mismatch samples (%) | at most 0.08 | | 0.076 (0.075) | | |

The function and function_tt rows read the same bench, and function_tt is judged at tt alone. The noise rows run at 100 C at every corner, so ss_hot and ss_cold differ only in name there, and model_sndr runs at 100 C at tt, ss_hot and ff_cold only. Offset and power are judged at tt only. The noise figure is an estimate (see Noise). The open-loop gain of `ota_core` alone on its extracted layout, held by a bench servo at each output level, is the row ota_gain of `signoff run signoff/ota_core.toml`: 67.4 dB at tt, 63.2 at ss_hot, 66.9 at ss_cold and 67.5 at ff_cold, against the same 60 dB.

The other drawn cells are held on their own by their configurations, from the same CI run (`ota_cmfb` in section Second channel's parts):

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
| transistors, sfdr record at reltol 1e-6 | 108.50 | 93.22 | 102.97 | 113.54 |
| model, same record | 109.69 | 94.67 | 103.96 | 111.11 |

At ff_cold the drawn switches and network of the previous release raised the transistors' SFDR from 111.04 to 113.50 dB while the model's moved from 111.38 to 111.11 dB, so model_sfdr there rose from 0.34 to 2.40 dB, and it reads 2.43 dB on this tree, within the 3 dB row. The third harmonic there is about 1.2 uV, and the model's fits leave residuals of the same size (static rest 0.36 uV rms and a settling fit of 0.33 uV rms at ff_cold), so at that level the model resolves the spur only to about 2 to 3 dB (`doc/notes/model_sfdr_drawn_path.md`).

## Power

The power row is the average power at tt (1.8 V, 27 C) drawn from the supply and the reference current together, with a full-scale 1.09 MHz sine at the input, read over the ten clock cycles that follow two warm-up cycles.

## Device voltages at 1.98 V

The stress bench ramps the supply from 0 to 1.98 V in 1 us with `clk` held high and `iref` off, turns `iref` on at the end of the ramp, releases the clock 200 ns later and then clocks a full-scale 4.84 MHz sine at an input common mode of 1.0 V (each input 0.7 to 1.3 V) for 2 us. Its post (`measure/stress.py`) flattens the sampler, with the three drawn cells extracted and the clock generator from its schematic, names each extracted device by its schematic name, and reads every MOS device's largest |Vgs|, |Vgd| and |Vds| at every instant after the ramp. The kit holds its 1.8 V device models to 1.95 V between terminals, below the specification's own 1.98 V supply, so the project's row device_voltage allows the supply plus 50 mV, 2.03 V. The row runs at ff_cold and ss_cold, each at 0 C and 100 C. `make stress` runs the same bench at tt, ss, sf, fs and ff, each with res and cap low and with them high, at 0 C and 100 C; it was run once on this tree, and in brackets is the run of the previous release:

| process | res and cap | worst at 0 C (V) | worst at 100 C (V) | device at 0 C | device at 100 C |
|---|---|---|---|---|---|
| tt | low | 2.023 (2.021) | 2.019 (2.019) | `xclk.xsn2` \|Vgd\| | `xclk.xsn2` \|Vgd\| |
| tt | high | 2.023 (2.021) | 2.025 (2.025) | `xclk.xsn2` \|Vgd\| | `xmb1` of `xswin` \|Vgd\| |
| ss | low | 2.028 (2.028) | 2.023 (2.022) | `xclk.xsn2` \|Vgd\| | `xclk.xsn2` \|Vgd\| |
| ss | high | 2.028 (2.028) | 2.028 (2.027) | `xclk.xsn2` \|Vgd\| | `xmb1` of `xswin` \|Vgd\| |
| sf | low | 2.023 (2.022) | 2.022 (2.022) | `xclk.xsn2` \|Vgd\| | `xmb1` of `xswin` \|Vgd\| |
| sf | high | 2.023 (2.022) | 2.028 (2.028) | `xclk.xsn2` \|Vgd\| | `xmb1` of `xswin` \|Vgd\| |
| fs | low | 2.026 (2.026) | 2.022 (2.022) | `xclk.xph.xb1n` \|Vds\| | `xclk.xph.xb1n` \|Vds\| |
| fs | high | 2.026 (2.026) | 2.022 (2.022) | `xclk.xph.xb1n` \|Vds\| | `xclk.xph.xb1n` \|Vds\| |
| ff | low | 2.019 (2.019) | 2.016 (2.017) | `xclk.xph.xb1n` \|Vds\| | `xclk.xph.xp2b` \|Vgs\| |
| ff | high | 2.019 (2.019) | 2.023 (2.023) | `xclk.xph.xb1n` \|Vds\| | `xmb1` of `xswin` \|Vgd\| |

Every figure is the largest over the whole run after the ramp, and the largest of all is 2.028 V, 2 mV within the row. `xclk` is the clock generator's channel A (`clock_chan`): `xsn2` is an nfet of its select gate, whose |Vgd| is the overshoot of `clk_b`, and `xph` its phase logic. The first two-channel generator put up to 2.19 V on channel B's idle phase logic and on the stack nodes of the select gates before they were mended (`doc/notes/clock_gen_select_kicks.md`). What remains above the supply at 0 C is the overshoot of the clock phases and their drivers' outputs by 30 to 50 mV, which the gates of the switches that they drive kick past the rails. At 100 C the largest is |Vgd| of `xmb1` in an input switch at turn-off, with `en_b` high and the bottom plate `bot` pulled below vss through the boost capacitor; the drawn switch holds it with a vss plate under `bot` (`doc/notes/bootstrap_layout_turnoff_undershoot.md`). The first drawing of the sampling network ran `ph1e` beside `ph1e_b` and put 2.056 V across the `ph1e` driver (`doc/notes/network_phase_lines.md`).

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

## Second channel's parts

A second channel B is to sample while channel A holds, so that the pair gives 20 MS/s from one input. Its two new parts are built and proved on their own: the two-channel mode of `clock_gen` and the cell `ota_cmfb`. The two-channel sampler that joins them is not built yet, so no row of this datasheet runs two channels.

### Clock generator

`clock_gen` divides a master clock on `clk` by two at transistor level. A master-slave divider clocked from `clk` through four gates changes its select outputs `q` and `qb` at each rising edge, half a period before the falling edge that they select, and its master latch's output `mq` at each falling edge, after the edge has passed. Each channel's `clk_b` comes from one of two matched select gates, !(mq & (clk | qb)) for channel A and !(mqb & (clk | q)) for channel B, and feeds its own copy of the single-channel phase logic (`circuits/clock_phases.spice`), the two together a `clock_chan` cell. So each channel's early phase falls from the master's falling edge through the same gates, and the two sampling instants are one master period apart whatever the duty cycle of `clk`.

| pin | direction | function |
|---|---|---|
| `clk` | input | master clock; one channel: 10 MHz, high in track; two channels: 20 MHz, a sampling instant at each falling edge |
| `mode` | input | low: channel A alone from a 10 MHz clk, with the single-channel sampler's phases; high: two channels |
| `run` | input | two channels: low holds the divider with channel A tracking and channel B holding; its release takes effect at the next rising edge of `clk` after a low phase, and the first falling edge after that is channel A's sampling instant |
| `cha` | output | two channels: high while channel A holds; low with `mode` low |
| `ph1 ph1_b ph1e ph1e_b ph2 ph2_b` | output | channel A's phases |
| `bph1 bph1_b bph1e bph1e_b bph2 bph2_b` | output | channel B's phases, held in hold with `mode` low |
| `vdd`, `vss` | supply | |

Each channel is one `clock_chan` cell: its select gate and its copy of the phase logic. With `mode` low the divider's clock is held and the forces set `mq` high and `qb` low, so channel A's select gate acts as an input inverter and channel A runs alone from a 10 MHz `clk`; the bench `clkgen_one` checks that mode at every corner. The single-channel `sampler` holds channel A's `clock_chan` alone, its selects tied to vdd and vss as `mode` low sets them, and not the whole generator: the divider and channel B's `clock_chan` add 126 MOS devices to the sampler's 175, and with them in every sampler bench the settle bench at ss_hot took 67 CPU-seconds against 38 with the previous release's generator, and CI took 444 yardsticks, past its bound of 400 (`doc/notes/clock_gen_ci_cost.md`). From the hold edge to `ph2` at ss_hot the sampler now takes 1.930 ns, 28 ps more than with the input inverter of the previous release (the settle post, `signoff sim signoff/sampler.toml settle --corner ss_hot`, once on this tree).

In two-channel mode each falling edge of `clk` is one channel's sampling instant and the other channel's start of track. The sampling channel's top-plate enable must fall before the other channel's input enable rises, because the other channel's capacitors still hold its last output and would kick the shared input through 50 ohm. A `run` release is taken in a latch that is open only while `clk` is low, so it cannot reach the divider while the slave latch is open.

The generator's bench (`benches/clkgen.sp`, row set `signoff/sampler_ilv.toml`) holds `clock_gen` alone in two-channel mode, with each channel's phases loaded by capacitors equal to the charge over swing of the sampler's phases at ss_hot: `ph1` 155 fF (its rising edge), `ph1_b` 150 fF, `ph1e` 56 fF (its falling edge), `ph1e_b` 39 fF, `ph2` 110 fF, `ph2_b` 135 fF, and 20 fF on `cha`. `clk` runs at 20 MHz with a 40 % duty cycle through 500 ohm, and `run` is released as `clk` falls, before the divider's clock follows it. The post reads each channel's sampling instants as the falls of `ph1e` and `bph1e` through vdd/2; the skew is the worst of |interval - master period| over consecutive instants, and the phase-order margin the least time from the sampling channel's top-plate enable falling through 10 % of vdd to the other channel's input enable rising through it.

| row of `signoff/sampler_ilv.toml` | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| skew, worst \|interval - period\| (ps) | at most 33 | 0.03 | 0.03 | 0.02 | 0.06 |
| phase_order, least margin (ns) | at least 0.5 | 1.73 | 2.60 | 2.62 | 1.24 |
| first_channel (0 for channel A) | at most 0 | 0 | 0 | 0 | 0 |
| cha, instants after which `cha` is wrong | at most 0 | 0 | 0 | 0 | 0 |
| one_channel, `mode` low at 10 MHz: falls of `clk` without one fall of `ph1e` within 2 ns, other falls, and held lines that move | at most 0 | 0 | 0 | 0 | 0 |

The figures are from the CI run of `signoff run signoff/sampler_ilv.toml`. Without mismatch the skew lies at the bench's numerical floor: the same bench at reltol 1e-6 read 0.016 ps at ss_hot and 0.004 ps at ff_cold (`signoff sim` once, outside CI, before the generator's channels became `clock_chan` cells of the same devices), and the phase-order margin did not move. The margin is the smaller one, channel A's input enable after channel B's top plate; the other is 0.13 to 0.34 ns larger. Two planted faults are caught by the skew row at every corner: `run_latch_phase` (the run latch open while `clk` is high, 266 to 764 ps) and `early_phase_from_divider` (channel A's select gate on the divider's clock, 274 to 548 ps).

`make ilv-mismatch` runs the same bench over 30 fixed-seed mismatch samples at each corner through `signoff sim`, outside CI; it was run once on this tree. The skew of a sample is set by its channels' mismatch: the mean interval from channel A's instant to channel B's less one master period is the sample's skew, and the worst |interval - period| is what the row reads.

| corner | skew A to B, sigma (ps) | worst \|interval - period\|, greatest of 30 (ps) | phase_order, least of 30 (ns) | phase_order, sigma (ns) |
|---|---|---|---|---|
| tt | 4.93 | 11.11 | 1.689 | 0.032 |
| ss_hot | 8.79 | 19.61 | 2.521 | 0.063 |
| ss_cold | 8.56 | 19.36 | 2.529 | 0.064 |
| ff_cold | 3.15 | 6.80 | 1.215 | 0.019 |

Every sample met the skew row's 33 ps and the phase-order row, and started on channel A with `cha` right. The sigma is three to nine times the plan's estimate of about 1 ps: each channel's early phase passes four gates of minimum-length devices after the master's edge (the select gate, the phase-1 NOR, the `ph1e` predriver and driver), each adding a few picoseconds of random delay at ss (`doc/notes/clock_gen_skew_mismatch.md`). At the 8.8 ps sigma of ss_hot the 33 ps that the 60 dB row allows is 3.8 sigma.

At the three crossings of the document Crossings of the ranges the bench reads the same as at the sign-off corners of the same process, supply and temperature, since the generator holds no resistor or MIM capacitor. In two-channel mode no device-voltage row runs yet; a copy of the generator's bench that writes every node, run once at ss and ff, 1.98 V, 0 and 100 C, before the generator's channels became `clock_chan` cells of the same devices, kept every node within 47 mV of the rails.

### ota_cmfb

`ota_cmfb` is `ota_core` without `bias`: the OTA and its CMFB, with the ports `sump sumn outp outn ph1 ph1_b ph2 ph2_b vbtail vbp vbpc vbnc vbn vocm vdd vss`. It is drawn by the core's script, which leaves out the bias rows, the tail diode, the resistor string and the decoupling capacitors, and keeps every other row, trunk and capacitor in place (document Layout). Its own configuration, `signoff/ota_cmfb.toml`, holds the locked row ota_gain on the cell alone, extracted, biased by an extracted `ota_core` from 20 uA; the bench is the core's gain bench with a second servo that holds the core's own OTA at its operating point. The figures are from the CI run; the core alone reads 67.36, 63.18, 66.93 and 67.45 dB in its own configuration.

| row of `signoff/ota_cmfb.toml` | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ota_gain, least over the output swing (dB) | at least 60 | 67.36 | 63.20 | 66.82 | 67.68 |

The tail device of `ota_cmfb` mirrors the tail diode inside the core that supplies `vbtail`, so its current carries the mismatch and any gradient between the two cells, which the gain row, run without mismatch, does not see.

## Plots

![settling](settle.png)

Full-scale step settling of both signs at ss_hot, the three drawn cells extracted, from `make plots` (`signoff sim signoff/sampler.toml settle --corner ss_hot --samples 0`).

![spectrum](spectrum.png)

Spectrum of the 64-sample held record at ss_hot, transistors with the three drawn cells extracted against the model, from `make plots` (`signoff sim signoff/sampler.toml model --corner ss_hot`).

![gain](gain.png)

Open-loop gain of `ota_core` alone against the differential output level at the four corners, extracted layout, from `make plots` (`signoff sim signoff/ota_core.toml gain`).

![noise](noise.png)

Differential output noise density of the hold configuration at tt and 100 C, the three drawn cells extracted, from `make plots` (`signoff sim signoff/sampler.toml noise --corner tt`).

<img src="ota_core_layout.png" width="200" alt="ota_core layout"> <img src="ota_cmfb_layout.png" width="160" alt="ota_cmfb layout"> <img src="bootstrap_switch_layout.png" width="60" alt="bootstrap_switch layout"> <img src="sampling_network_layout.png" width="160" alt="sampling_network layout">

The layouts of `ota_core`, `ota_cmfb`, `bootstrap_switch` and `sampling_network`, drawn by `make layout`, roughly to one scale. Their areas, from the lvs figures of the same CI run, are 37,355, 25,359, 1,594 and 8,024 um^2, and the document Layout gives their floorplans, matching and extracted capacitances.

## Limits of use

- Every performance row runs at an input common mode of 0.9 V. The upper end of the ±0.1 V range was run only in the stress bench at 1.98 V, which judges no accuracy, and the lower end only in the device-voltage runs of the previous release.
- The signal path (`ota_core`, the four bootstrap switches and the sampling network) is drawn and extracted with its wiring capacitance, but each cell is extracted alone, so the wiring between the cells in the sampler, and the coupling between cells placed side by side, are in no run. The clock generator is simulated from its schematic with estimated wire loads; its phases cross the whole sampler, and the function row of `signoff/sampling_network.toml` waits on the pending list for its layout.
- The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
- Mismatch enters the offset row (30 samples at tt) and the settle_30ns_mismatch row (10 samples at ss_hot) in CI, and the spectrum, the held error and the offset in `make mismatch` (see Mismatch). At one standard error 10 samples estimate a sigma within about 24 % and 30 within about 13 %. The other rows are without mismatch.
- `signoff/pending` lists no unmet limit. It lists the network's function row, which waits for the clock generator's layout.
- The model leaves out the static offset, memory between samples and even-order settling errors, and its sampling instant differed from the transistors' by 46 to 69 ps on the core before its resizing (document Model of the sampler, section What the model leaves out).
- Every MOS device stays within 2.03 V between its terminals at 1.98 V, the supply plus 50 mV, which is 80 mV beyond the kit's documented 1.95 V range for its 1.8 V devices (see Device voltages at 1.98 V). The doubler of each bootstrapped switch holds up to 3.69 V from gate to bulk and from bulk to a diffusion, beyond the kit's -1.95 V for Vbs. Both were judged only at an input common mode of 1.0 V and with a 1 us supply ramp.
- Only a 10 MS/s clock with a 50 % duty cycle was run, apart from one hold stretched to 1 us in the settle bench, and only a 1 us supply ramp in the startup row.
- The sampler's rows run on the clock generator's channel A (`clock_chan`) alone; `clock_gen` with `mode` low is held to the same phases only by its own bench into capacitors. The two-channel mode of the clock generator was run only alone, into capacitors that stand for the sampler's loads, at 20 MHz with a 40 % duty cycle, with one release of `run` as `clk` falls. A release of `run` just before a rising edge of `clk`, where its latch closes, was not run. Its device voltages were judged only by the node excursions of one run (section Second channel's parts), not by the stress post.
- The sign-off corners pair slow process with high resistance and capacitance and fast process with low. Three further crossings were run once outside CI on the resized extracted core (Crossings of the ranges), where the held error (0.054 %) and the gain (62.0 dB) are worst at ff, 1.62 V, 100 C with res and cap low; on the drawn signal path only the switch and function benches were run there again. Fast process at 1.98 V and 100 C was run only in the device-voltage runs.
- The pins are core-level nets. The IP contains no ESD protection and no pad drivers.
