# yeldroop-sampler

yeldroop-sampler is a fully differential track-and-hold for SKY130, the front end of a supply-droop telemetry converter. It samples a 1.2 V peak-to-peak differential input on 1 pF of cap_mim_m3_1 per side through bootstrapped switches with bottom-plate sampling, and in hold the same capacitors are flipped around a folded-cascode OTA, so that the held output equals the sampled input. It runs at 10 MS/s from a 1.62 to 1.98 V supply over 0 to 100 C. Every block is hand-written SPICE on the kit's devices.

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

The bench clock is high in track and low in hold. Its falling edge is the hold edge: `ph1e` opens the top-plate switches first (the sampling instant), `ph1` opens the input switches and the output reset, and `ph2` closes the bootstrapped flip switches and the CMFB refresh. Every figure is read 40 ns after the hold edge.

## Results

`ota_core` (the OTA, its bias and the CMFB) is drawn and extracted; the other blocks are simulated from their schematics with estimated wire loads. Every figure below comes from one `.ci/run` of this tree on a clean clone, the `signoff run signoff/sampler.toml` in it, at reltol 1e-5, with Magic's netlist of the drawn core and its wiring capacitance (fingers merged, `doc/notes/extracted_sim_time.md`). Beside each, in brackets, is the figure from the CI run of the previous landing, before the clock generator and the bootstrap switch were mended for device voltages. The corners are the specification's: tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low). The noise and model_sndr rows run at 100 C, where ss_cold is the same simulation as ss_hot. The offset is the sigma of 30 fixed-seed mismatch samples at tt. The device_voltage row runs at 1.98 V, at 0 C and 100 C.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function; function_margin (held error, % of full scale) | at most 1; at most 0.07 | 0.034 (0.034) | 0.041 (0.041) | 0.032 (0.032) | 0.036 (0.036) |
| settle_40ns (error 40 ns after the hold edge, %) | at most 0.1 | 0.0001 (0.0003) | 0.0029 (0.0027) | 0.0008 (0.0008) | 0.0001 (0.0002) |
| settle_30ns, stretch; settle_30ns_margin (%) | at most 0.1; at most 0.08 | 0.0061 (0.0056) | 0.052 (0.046) | 0.026 (0.022) | 0.0011 (0.0013) |
| sfdr (64 samples, 1.1 Vppd, 4.84 MHz, dB) | at least 60 | 105.9 (105.0) | 93.0 (93.0) | 102.7 (102.3) | 110.7 (109.7) |
| noise; noise_margin, at 100 C (uV rms) | at most 250; at most 225 | 198 (198) | 191 (191) | 191 (191) | 208 (208) |
| ota_gain (least over the swing, dB) | at least 60 | 67.3 (67.3) | 62.8 (62.8) | 66.7 (66.7) | 67.7 (67.7) |
| hold_pm (deg) | at least 60 | 81.8 (81.8) | 83.2 (83.1) | 83.4 (83.3) | 80.6 (80.5) |
| cm_overshoot (%) | at most 10 | 0.98 (0.96) | 0 (0) | 3.53 (3.17) | 0.97 (0.93) |
| offset (sigma of 30 samples, mV) | at most 3 | 1.85 (1.82) | | | |
| power; power_margin (mW) | at most 2.5; at most 1.25 | 1.179 (1.163) | | | |
| startup, iref on time / 500 ns late (ns) | at most 1000 | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) |
| model_sfdr (model SFDR against the transistors' on the sfdr record at reltol 1e-6, dB) | at most 3 | 1.21 (0.91) | 0.94 (0.85) | 0.44 (0.01) | 0.34 (0.89) |
| model_sndr, stretch (model alone, 4096 samples with noise at 100 C, dB) | at least 59 | 65.8 (65.8) | 66.2 (66.1) | | 65.4 (65.4) |
| device_voltage, at 1.98 V, 0 C / 100 C (largest \|Vgs\|, \|Vgd\| or \|Vds\|, V) | at most 2.03 | | | 2.028 / 2.023 | 2.024 / 2.019 |
| settle_30ns_mismatch (worst of 10 mismatch samples, %) | at most 0.08 | | 0.074 | | |

Every row is met. The project's row device_voltage holds every MOS device within 2.03 V between its terminals after a 1 us supply ramp with the clock held, where the same bench on the circuits before their mends read 2.37 to 2.47 V at the same corners (the recharge device `xmt` at the first hold edge) and up to 2.27 V in steady clocking (the clock generator's delay node `d1`), from `signoff sim` of the stress row; `make stress` holds it at every process with res and cap low and high, 2.029 V at worst (`doc/datasheet.md`, section Device voltages at 1.98 V). The mends lengthen the delay from the hold edge to `ph2` at ss_hot from 1.670 to 1.819 ns and to the flip switches' turn-on from 1.983 to 2.183 ns, so settle_30ns at ss_hot rose from 0.046 to 0.052 %, and to 0.074 % at the worst of the 10 mismatch samples of settle_30ns_mismatch. The rows after a semicolon are the project's own rows in `signoff/sampler.toml`, held by CI on the same runs as the specification's rows, with margin for the summing-node capacitance that the drawn signal path will add. The OTA was resized for them: the input pair is 144/0.35 (50 um^2) for a larger feedback factor (0.76 at tt in place of 0.72), the tail carries 250 uA with the output branches at 1.06 times the half tail, the folding sinks are at l = 1.8 um, and 0.5 pF of the hold load moved from the output capacitors to the CMFB's sense capacitors (`doc/notes/hold_noise_sinks.md`, `doc/notes/sink_gate_startup.md`). The summing-node lines are shielded, which takes the coupling from each summing node to its own output from 1.74 fF to 0.013 fF (`doc/notes/summing_node_shield.md`) and the held error from 0.137 % to 0.041 % at worst. The offset over 100 fixed-seed samples at tt, from `make mismatch` outside CI, is 1.74 mV; the datasheet gives that run's spread of the spectrum and the held error, whose offset and gain error the function post prints apart. Three crossings of the ranges beyond the sign-off corners were run once outside CI on the resized core, and every row held (`doc/crossings.md`).

The extracted core carries 2,881 fF of wiring capacitance (pex figure of `signoff run signoff/ota_core.toml`), of which 22.7 fF sit on each summing node and 194 to 197 fF on each output (summed from Magic's netlist). The noise figure is an estimate, because ngspice has no periodic noise analysis: it adds the .noise of the hold configuration, integrated from 1 kHz to 10 GHz, to the track-phase noise of the charge on the sampling capacitors referred to the output.

`signoff run signoff/ota_core.toml` holds the core alone on its extracted layout, with Magic's per-finger netlist. It passes the kit's KLayout deck and Magic's full rules, the netgen match and the extraction, catches the planted pair fault in lvs, and reads the open-loop gain least over the swing as 67.4 dB at tt, 63.2 at ss_hot, 66.9 at ss_cold and 67.5 at ff_cold (limit 60 dB).

Before the core was drawn, each bench was run once at its worst corner on the schematic with reltol 1e-6 and vntol 1e-8, and each figure stayed within 0.1 dB or 0.5 % of the figure at reltol 1e-5, except the sfdr record, which reads up to 1.7 dB low at 1e-5 (`doc/datasheet.md`); that check was not repeated on the resized core. `signoff/pending` lists the cells that are not built yet.

`doc/datasheet.md` is the reference manual for a user of the IP: pins, operating conditions, every row at every corner, device voltages at 1.98 V, start-up, noise, plots and the limits of use.

## Model

`model/` is a Python model that follows one held sample through tracking with the switch's Ron, charge injection, the static hold with the OTA's open-loop transfer, slewing and linear settling to the read time, and the sampled and OTA noise. Every parameter comes from block simulations at the same corner, which the command bench `model` runs on the extracted core before it runs the sfdr record at reltol 1e-6 and the model on the same record; `model_long` runs the model alone on a 4096-sample record with noise at 100 C. `doc/model.md` gives the steps, the block runs, the transistors' and the model's SFDR at each corner, a check of the static and settling parts on a record with stretched holds, and a comparison at an input that no bench runs.

The planted fault `boost_pfet_bulk` ties the bulk of the bootstrap switch's boost pfet to vdd. The model and the transistors move together on the faulted copy, so model_sfdr cannot catch it, and the transistors' SFDR stays above 60 dB. `make check-switch` catches it: it runs the switch at each corner and holds the model's switch step alone to 72 dB, the switch's share of the SFDR budget.

## Layout

`layout/ota_core.py` draws `ota_core` with gdstk (`make layout`): 37,355 um^2 (area figure of `signoff run signoff/ota_core.toml`). The rows of fingers stand in one column, mirrored about the input pair's axis, with the capacitors of each side beside it. `doc/layout.md` gives the floorplan and the matching groups, and `make plots` renders the picture.

<img src="doc/ota_core_layout.png" width="200" alt="ota_core layout">

## Ports

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.9 V, 1.2 V peak-to-peak differential full scale |
| `outp`, `outn` | output | held output, common mode vdd/2, each loaded with 1 pF |
| `clk` | input | sampling clock, high in track, hold edge falling |
| `iref` | input | 20 uA reference current into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

The cell `ota_core` also brings out its bias lines (`vbtail vbp vbpc vbnc vbn vcm_in vocm`), so that a second interleaved channel can share them.

## Blocks

| file | contents |
|---|---|
| `circuits/bootstrap_switch.spice` | NMOS switch whose gate is lifted to the input plus vdd by its own boost capacitor; used for the input and the flip switches |
| `circuits/sampling_network.spice` | sampling capacitors, top-plate switches to `vcm_in` with dummies, output reset |
| `circuits/ota.spice` | folded-cascode OTA with PMOS input pair, folding sinks split into a fixed half and a CMFB half |
| `circuits/bias.spice` | wide-swing cascode current mirrors from `iref`, and `vocm` (vdd/2) and `vcm_in` (vdd/6) from a poly-resistor string |
| `circuits/cmfb.spice` | switched-capacitor CMFB with low-threshold switches |
| `circuits/ota_core.spice` | `ota`, `bias` and `cmfb`, the drawn cell |
| `layout/ota_core.py` | the layout of `ota_core`, drawn shape by shape from the kit's layers and rules |
| `layout/merge_fingers.py` | Magic's netlist of the core with each device's fingers merged, which the sampler benches simulate |
| `circuits/clock_gen.spice` | input buffer, NOR non-overlap generator and phase drivers |
| `circuits/sampler.spice` | top level |

The benches are in `benches/` and their posts in `measure/`; `measure/stress.py` reads every device's terminal voltages from the stress bench. Devices are sized from the gm/ID tables in `sizing/tables/`, which `sizing/gmid.py` sweeps in ngspice (`make sizing`). Each size carries its reason beside the device. Design failures met on the way and their fixes are in `doc/notes/`, and the design review's findings are in `doc/design_review.rst`.

## Running

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine these two commands do all the set-up that they need:

```
make sim     # the function bench at the typical corner: held levels and the worst error
make test    # pytest on the measurement code and the model, in a venv under build/
```

`make layout` writes the core's GDS, `make extract` the merged netlist of it that the sampler benches simulate, `make plots` the datasheet's plots and the layout picture from their own runs, `make stress` the stress bench at 1.98 V over every process with res and cap low and high at 0 C and 100 C (a copy of the configuration with those corners, written by `benches/crossings.py`), `make mismatch` the fixed-seed mismatch runs of the spectrum, the held error and the offset, and `make check-switch` the model's switch step at each corner. `make stress` and `make mismatch` run outside CI and take about 20 and 80 CPU-minutes; `JOBS=4` runs four ngspice processes at once. `make signoff` runs the whole sign-off, and `.ci/run` is the CI job (tests, layout and extraction, `signoff run` on each configuration in `signoff/`, and the pending list). On a clean clone with an empty HOME on 8 cores, `.ci/run` of this tree took 762 s and 5,299 CPU-seconds (user plus sys), 245 yardsticks against the 21.6 CPU-seconds of `yardstick` on the same machine.
