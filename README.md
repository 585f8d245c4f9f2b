# yeldroop-sampler

yeldroop-sampler is a fully differential track-and-hold for SKY130, the front end of a supply-droop telemetry converter. It samples a 1.2 V peak-to-peak differential input on 1 pF of cap_mim_m3_1 per side through bootstrapped switches with bottom-plate sampling, and in hold the same capacitors are flipped around a folded-cascode OTA, so that the held output equals the sampled input. It runs at 10 MS/s from a 1.62 to 1.98 V supply over 0 to 100 C. Every block is hand-written SPICE on the kit's devices. The parts of a second, interleaved channel are built and proved on their own: a two-channel mode of the clock generator, which divides a 20 MHz master clock between the channels, and `ota_cmfb`, the OTA and CMFB without the bias; the two-channel sampler is not yet assembled.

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

  second channel's parts, each on its own:
  clk (20 MHz), run, mode high --[clock_gen]-- channel A's phases, channel B's phases, cha
  vbtail vbp vbpc vbnc vbn vocm from ota_core --[ota_cmfb]-- channel B's OTA and CMFB
```

The bench clock is high in track and low in hold. Its falling edge is the hold edge: `ph1e` opens the top-plate switches first (the sampling instant), `ph1` opens the input switches and the output reset, and `ph2` closes the bootstrapped flip switches and the CMFB refresh. Every figure is read 40 ns after the hold edge.

## Results

The signal path is drawn and extracted: `ota_core` (the OTA, its bias and the CMFB), the bootstrap switch, placed four times, and the sampling network. The clock generator's channel A (`clock_chan`), which the sampler holds, is simulated from its schematic with estimated wire loads. Every figure below comes from one `.ci/run` of this tree on a clean clone, the `signoff run signoff/sampler.toml` in it, at reltol 1e-5, with Magic's netlists of the three drawn cells and their wiring capacitance (fingers merged, `doc/notes/extracted_sim_time.md`). Beside each, in brackets, is the figure from the CI run of the previous landing, with the previous clock generator. The corners are the specification's: tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low). The noise and model_sndr rows run at 100 C, where ss_cold is the same simulation as ss_hot. The offset is the sigma of 30 fixed-seed mismatch samples at tt. The device_voltage row runs at 1.98 V, at 0 C and 100 C.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function; function_margin (held error, % of full scale) | at most 1; at most 0.07 | 0.038 (0.038) | 0.043 (0.043) | 0.035 (0.035) | 0.043 (0.043) |
| settle_40ns (error 40 ns after the hold edge, %) | at most 0.1 | 0.0002 (0.0002) | 0.0035 (0.0035) | 0.0011 (0.0011) | 0.0001 (0.0001) |
| settle_30ns, stretch; settle_30ns_margin (%) | at most 0.1; at most 0.08 | 0.0075 (0.0075) | 0.062 (0.062) | 0.032 (0.032) | 0.0014 (0.0014) |
| sfdr (64 samples, 1.1 Vppd, 4.84 MHz, dB) | at least 60 | 109.0 (108.7) | 93.3 (93.3) | 103.0 (102.7) | 113.0 (113.2) |
| noise; noise_margin, at 100 C (uV rms) | at most 250; at most 225 | 196 (196) | 189 (189) | 189 (189) | 205 (205) |
| ota_gain (least over the swing, dB) | at least 60 | 67.3 (67.3) | 62.8 (62.8) | 66.7 (66.7) | 67.7 (67.7) |
| hold_pm (deg) | at least 60 | 81.9 (81.9) | 83.2 (83.2) | 83.4 (83.4) | 80.7 (80.7) |
| cm_overshoot (%) | at most 10 | 0.98 (0.98) | 0 (0) | 3.61 (3.60) | 0.95 (0.95) |
| offset (sigma of 30 samples, mV) | at most 3 | 2.21 (2.21) | | | |
| power; power_margin (mW) | at most 2.5; at most 1.25 | 1.195 (1.195) | | | |
| startup, iref on time / 500 ns late (ns) | at most 1000 | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) |
| model_sfdr (model SFDR against the transistors' on the sfdr record at reltol 1e-6, dB) | at most 3 | 1.19 (1.19) | 1.45 (1.45) | 0.99 (0.91) | 2.43 (2.40) |
| model_sndr, stretch (model alone, 4096 samples with noise at 100 C, dB) | at least 59 | 65.9 (65.9) | 66.2 (66.2) | | 65.5 (65.5) |
| device_voltage, at 1.98 V, 0 C / 100 C (largest \|Vgs\|, \|Vgd\| or \|Vds\|, V) | at most 2.03 | | | 2.028 / 2.027 (2.028 / 2.027) | 2.019 / 2.016 (2.019 / 2.017) |
| settle_30ns_mismatch (worst of 10 mismatch samples, %) | at most 0.08 | | 0.076 (0.075) | | |
| bootstrap_switch: sfdr (two extracted switches onto 1 pF, dB) | at least 60 | 130.4 (130.4) | 131.4 (131.4) | 125.0 (125.0) | 130.4 (130.4) |
| sampling_network: function (held error, three drawn cells, %) | at most 1 | 0.038 (0.038) | 0.043 (0.043) | 0.035 (0.035) | 0.043 (0.043) |
| ota_core: ota_gain (core alone, bench servo, dB) | at least 60 | 67.4 (67.4) | 63.2 (63.2) | 66.9 (66.9) | 67.5 (67.5) |
| ota_cmfb: ota_gain (cell alone, extracted, on the extracted core's bias, dB) | at least 60 | 67.4 | 63.2 | 66.8 | 67.7 |
| sampler_ilv: skew (two-channel clock generator, schematic, \|interval - master period\|, ps) | at most 33 | 0.03 | 0.03 | 0.02 | 0.06 |
| sampler_ilv: phase_order (schematic, top plate off to the other channel's input switch on, ns) | at least 0.5 | 1.73 | 2.60 | 2.62 | 1.24 |
| sampler_ilv: first_channel, cha, one_channel (schematic, count of faults) | at most 0 | 0 | 0 | 0 | 0 |

Every limit is met. The rows named after a configuration are its own: `signoff/bootstrap_switch.toml`, `signoff/sampling_network.toml`, `signoff/ota_core.toml` and `signoff/ota_cmfb.toml`, each of kind analog, and `signoff/sampler_ilv.toml`, of kind models. Every configuration ends `SIGNOFF PASS` but the network's, which ends `SIGNOFF OPEN`: its function row runs the sampler's function deck, which holds the clock generator, and signoff holds a row on a schematic cell open until that cell is drawn, so the row stands in `signoff/pending`.

The rows after a semicolon are the project's own rows in `signoff/sampler.toml`, held by CI on the same runs as the specification's rows. The sampler's clock generator is now the two-channel generator's channel A (`clock_chan`): its select gate, with its selects tied, stands where the input inverter stood and delays `ph2` by 28 ps at ss_hot, which moved settle_30ns_mismatch from 0.075 to 0.076 %, the sfdr records by up to 0.3 dB and model_sfdr at ss_cold from 0.91 to 0.99 dB, and left the other rows within their last digit. `make stress`, run on this tree, reads 2.028 V at worst over every process with res and cap low and high (`doc/datasheet.md`, section Device voltages at 1.98 V). The OTA keeps the sizes of the margin work, with no bias ratio retuned: the input pair is 144/0.35 (50 um^2), the tail carries 250 uA with the output branches at 1.06 times the half tail, the folding sinks are at l = 1.8 um, and 0.5 pF of the hold load sits in the CMFB's sense capacitors (`doc/notes/hold_noise_sinks.md`). The summing-node lines are shielded in the core, in `ota_cmfb` and in the network (`doc/notes/summing_node_shield.md`).

The second channel's parts are proved on their own. `ota_cmfb` is the core less its bias, drawn by the core's script, and its gain row runs it extracted on the bias lines of an extracted core. The two-channel clock generator (`signoff/sampler_ilv.toml`) divides a 20 MHz `clk` between two matched `clock_chan` cells: its bench holds it alone into capacitors for the sampler's loads, reads the two channels' sampling instants one master period apart within 0.06 ps without mismatch, and catches two planted faults of the divider and the select path (266 to 764 ps of skew). Over 30 fixed-seed mismatch samples (`make ilv-mismatch`, run once on this tree, schematic) the skew's sigma is 3.2 to 8.8 ps, three to nine times the plan's 1 ps, and every sample stays within 33 ps (`doc/notes/clock_gen_skew_mismatch.md`). The switch, function and generator benches were run once at three crossings of the ranges beyond the sign-off corners, outside CI, and every row held (`doc/crossings.md`).

The noise figure is an estimate, because ngspice has no periodic noise analysis: it adds the .noise of the hold configuration, integrated from 1 kHz to 10 GHz, to the track-phase noise of the charge on the sampling capacitors referred to the output.

Before the core was drawn, each bench was run once at its worst corner on the schematic with reltol 1e-6 and vntol 1e-8, and each figure stayed within 0.1 dB or 0.5 % of the figure at reltol 1e-5, except the sfdr record, which reads up to 1.7 dB low at 1e-5 (`doc/datasheet.md`); that check was not repeated on the drawn cells.

`doc/datasheet.md` is the reference manual for a user of the IP: pins, operating conditions, every row at every corner, device voltages at 1.98 V, mismatch, start-up, noise, plots and the limits of use.

## Model

`model/` is a Python model that follows one held sample through tracking with the switch's Ron, charge injection, the static hold with the OTA's open-loop transfer, slewing and linear settling to the read time, and the sampled and OTA noise. Every parameter comes from block simulations at the same corner, which the command bench `model` runs on the extracted core before it runs the sfdr record at reltol 1e-6 and the model on the same record; `model_long` runs the model alone on a 4096-sample record with noise at 100 C. `doc/model.md` gives the steps, the block runs, the transistors' and the model's SFDR at each corner, a check of the static and settling parts on a record with stretched holds, and a comparison at an input that no bench runs.

The planted fault `boost_pfet_bulk` ties the well of the bootstrap switch's boost pfet to vdd, in the schematic and in the layout script alike, so lvs still matches and the fault reaches the extracted switch that the sampler simulates (`build = "make extract"`). The model and the transistors move together on the faulted copy, so model_sfdr cannot catch it, and the switch bench's SFDR stays above 60 dB (74.8 dB at ss_hot on the faulted schematic). `make check-switch` catches it: it runs the extracted switch at each corner and holds the model's switch step alone to 72 dB, the switch's share of the SFDR budget; the faulted switch reads 70.8 dB at ss_hot, the drawn one 129.9 dB at worst.

## Layout

Four cells are drawn with gdstk, by scripts in `layout/` on the shared primitives of `layout/primitives.py` (`make layout`), and extracted by Magic (`make extract`). The areas are the lvs figures of CI's `signoff run`s.

| cell | area (um^2) | extracted wiring (fF) | drawing |
|---|---|---|---|
| `ota_core` | 37,355 | 2,881 | rows of fingers in one column, mirrored about the input pair's axis, the capacitors of each side beside it |
| `ota_cmfb` | 25,359 | 1,952 | the core's rows, trunks and capacitors less the bias rows, the tail diode, the resistor string and the decoupling |
| `bootstrap_switch` | 1,594 | 209 | boost pfet in its own n-well on the boosted node, boosted gate above the main switch's fingers and away from its input and output |
| `sampling_network` | 8,024 | 309 | each 1 pF as four 11 um MIM units, the two sides cross-coupled about one centre inside sixteen dummy units, shielded summing-node lines |

`doc/layout.md` gives the floorplans, the matching groups and the extracted capacitance of each summing node, boosted gate and plate, and `make plots` renders the pictures.

<img src="doc/ota_core_layout.png" width="200" alt="ota_core layout"> <img src="doc/ota_cmfb_layout.png" width="160" alt="ota_cmfb layout"> <img src="doc/bootstrap_switch_layout.png" width="60" alt="bootstrap_switch layout"> <img src="doc/sampling_network_layout.png" width="160" alt="sampling_network layout">

## Ports

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.9 V, 1.2 V peak-to-peak differential full scale |
| `outp`, `outn` | output | held output, common mode vdd/2, each loaded with 1 pF |
| `clk` | input | sampling clock, high in track, hold edge falling |
| `iref` | input | 20 uA reference current into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

The cell `ota_core` also brings out its bias lines (`vbtail vbp vbpc vbnc vbn vcm_in vocm`), so that a second interleaved channel can share them. The clock generator's pins and modes are in `doc/datasheet.md`, section Second channel's parts.

## Blocks

| file | contents |
|---|---|
| `circuits/bootstrap_switch.spice` | NMOS switch whose gate is lifted to the input plus vdd by its own boost capacitor; used for the input and the flip switches |
| `circuits/sampling_network.spice` | sampling capacitors, top-plate switches to `vcm_in` with dummies, output reset |
| `circuits/ota.spice` | folded-cascode OTA with PMOS input pair, folding sinks split into a fixed half and a CMFB half |
| `circuits/bias.spice` | wide-swing cascode current mirrors from `iref`, and `vocm` (vdd/2) and `vcm_in` (vdd/6) from a poly-resistor string |
| `circuits/cmfb.spice` | switched-capacitor CMFB with low-threshold switches |
| `circuits/ota_core.spice` | `ota`, `bias` and `cmfb`, the drawn cell |
| `layout/primitives.py` | the kit's layers and rules and the drawing primitives: finger row, tap ring, MIM plate, straight wire, met3 trunks, port label |
| `layout/ota_core.py`, `layout/bootstrap_switch.py`, `layout/sampling_network.py` | the four drawn cells, shape by shape; `ota_core.py` draws `ota_cmfb` too |
| `layout/merge_fingers.py` | Magic's netlist of a drawn cell with each device's fingers merged, which the sampler benches simulate |
| `circuits/clock_gen.spice` | the two-channel clock generator: divide-by-two with `run` and `mode`, `cha`, and a `clock_chan` for each channel |
| `circuits/clock_chan.spice` | one channel of the generator: its select gate on the master's falling edge and its phase logic; the sampler holds channel A's alone |
| `circuits/clock_phases.spice` | one channel's NOR non-overlap generator and phase drivers |
| `circuits/ota_cmfb.spice` | `ota` and `cmfb` without `bias`, the second channel's drawn cell |
| `circuits/sampler.spice` | top level |

The benches are in `benches/` and their posts in `measure/`; `measure/stress.py` reads every device's terminal voltages from the stress bench. Devices are sized from the gm/ID tables in `sizing/tables/`, which `sizing/gmid.py` sweeps in ngspice (`make sizing`). Each size carries its reason beside the device. Design failures met on the way and their fixes are in `doc/notes/`, and the design review's findings are in `doc/design_review.rst`.

## Running

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine these two commands do all the set-up that they need:

```
make sim     # the function bench at the typical corner: held levels and the worst error
make test    # pytest on the measurement code and the model, in a venv under build/
```

`make layout` writes the four cells' GDS, `make extract` their merged netlists that the sampler benches simulate, `make plots` the datasheet's plots and the layout picture from their own runs, `make stress` the stress bench at 1.98 V over every process with res and cap low and high at 0 C and 100 C (a copy of the configuration with those corners, written by `benches/crossings.py`), `make mismatch` the fixed-seed mismatch runs of the spectrum, the held error and the offset, `make ilv-mismatch` the two-channel clock generator's skew and phase order over 30 fixed-seed mismatch samples at each corner, and `make check-switch` the model's switch step of the extracted switch at each corner. `make stress`, `make mismatch` and `make ilv-mismatch` run outside CI and take about 20, 80 and 60 CPU-minutes; `JOBS=4` runs four ngspice processes at once. `make signoff` runs the whole sign-off, and `.ci/run` is the CI job (tests, layout and extraction, `signoff run` on each configuration in `signoff/`, and the pending list). On a clean clone with an empty HOME on 8 cores, `.ci/run` of this tree took 1,065 s and 6,933 CPU-seconds (user plus sys), 293 yardsticks against the 23.7 CPU-seconds of `yardstick` on the same machine (the same tree before two code-only tidy-ups took 1,069 s and 6,955 CPU-seconds, against a yardstick of 26.0 read after that run, so the yardstick moves by 10 % from one reading to the next); the previous landing took 825 s and 5,414 CPU-seconds, 230 yardsticks against 23.5 CPU-seconds on another day. With the whole two-channel generator in the sampler, CI took 1,786 s and 12,073 CPU-seconds, 444 yardsticks against 27.2 (`doc/notes/clock_gen_ci_cost.md`).
