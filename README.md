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

`ota_core` (the OTA, its bias and the CMFB) is drawn and extracted; the other blocks are simulated from their schematics with estimated wire loads. The figures marked "extracted ota_core" come from one `signoff run signoff/sampler.toml` of this tree at reltol 1e-5, with Magic's netlist of the drawn core and its wiring capacitance (fingers merged, `doc/notes/extracted_sim_time.md`). Beside each, in brackets, is the figure of the schematic sampler from the last sign-off run before the core was drawn. The corners are the specification's: tt (1.8 V, 27 C), ss_hot (1.62 V, 100 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff_cold (1.98 V, 0 C, res and cap low). The noise row runs at 100 C at every corner, so ss_hot and ss_cold give the same figure. The offset is the sigma of 30 fixed-seed mismatch samples at tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function (held error, % of full scale) | at most 1 | 0.123 (0.028) | 0.125 (0.038) | 0.114 (0.029) | 0.137 (0.028) |
| settle_40ns (error 40 ns after the hold edge, %) | at most 0.1 | 0.0022 (0.0013) | 0.0159 (0.0098) | 0.0062 (0.0036) | 0.0008 (0.0004) |
| settle_30ns, stretch (%) | at most 0.1 | 0.046 (0.029) | 0.192, missed (0.134, missed) | 0.107, missed (0.069) | 0.015 (0.009) |
| sfdr (64 samples, 1.1 Vppd, 4.84 MHz, dB) | at least 60 | 101.0 (102.8) | 88.8 (91.1) | 97.0 (98.8) | 105.9 (107.7) |
| noise at 100 C (uV rms) | at most 250 | 228 (230) | 220 (221) | 220 (221) | 238 (241) |
| ota_gain (least over the swing, dB) | at least 60 | 67.5 (67.7) | 63.3 (63.6) | 66.8 (66.9) | 67.8 (68.3) |
| hold_pm (deg) | at least 60 | 82.9 (84.3) | 84.1 (85.6) | 84.6 (86.0) | 81.9 (83.4) |
| cm_overshoot (%) | at most 10 | 0 (1.08) | 0 (1.32) | 0.30 (1.98) | 0.004 (1.08) |
| offset (sigma of 30 samples, mV) | at most 3 | 1.53 (2.16) | | | |
| power (mW) | at most 2.5 | 0.97 (0.97) | | | |
| startup, iref on time / 500 ns late (ns) | at most 1000 | 290 / 790 (190 / 690) | 290 / 790 (290 / 790) | 290 / 790 (290 / 790) | 290 / 690 (190 / 690) |
| model_sfdr (model SFDR against the transistors' on the sfdr record at reltol 1e-6, dB) | at most 3 | 0.95 | 0.60 | 0.35 | 0.97 |
| model_sndr, stretch (model alone, 4096 samples with noise at 100 C, dB) | at least 59 | 64.6 | 64.9 | 64.9 | 64.2 |

The model rows have no schematic figure in brackets: the model was built on the extracted core, and `doc/model.md` gives the transistors' and the model's SFDR behind each difference.

The extracted core adds 2,655 fF of wiring capacitance (pex figure of `signoff run signoff/ota_core.toml`), of which about 23 fF sit on each summing node and 170 fF on each output (summed from Magic's netlist). The held error rises because 1.7 fF between each summing node and its own output stands beside the sampling capacitor in hold (`doc/notes/summing_node_coupling.md`). The SFDR falls by 1.8 to 2.3 dB at every corner, and the cmfb bench's common-mode kick now settles without overshoot at tt and ss_hot. The schematic's offset figure of 2.16 mV read the second of two holds; the bench now reads the fourth (`doc/notes/offset_warmup.md`), and the extracted core's netlist lists its devices in another order, so its 30 samples are other draws of the same mismatch; at one standard error, 30 samples estimate sigma within about 13 %.

`signoff run signoff/ota_core.toml` holds the core alone on its extracted layout, with Magic's per-finger netlist. It passes the kit's KLayout deck and Magic's full rules, the netgen match and the extraction, catches the planted pair fault in lvs, and reads the open-loop gain least over the swing as 67.5 dB at tt, 63.7 at ss_hot, 67.0 at ss_cold and 67.6 at ff_cold (limit 60 dB).

Each bench was also run once at its worst corner with reltol 1e-6 and vntol 1e-8 (`signoff sim` on a copy of the configuration, schematic), and at that corner each figure stayed within 0.1 dB or 0.5 % of the schematic figure above (function at ss_hot 0.0376 %, settle_40ns at ss_hot 0.0098 %). The sfdr bench was then run at every corner with reltol 1e-6 and vntol 1e-7, once outside CI, with `signoff sim` on the schematic. Its figure stays within 0.1 dB only at ss_hot, its worst corner. At the other corners the figure at reltol 1e-5 reads low by the amounts below, and the row holds at either tolerance.

| sfdr at reltol 1e-6, schematic (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| figure | 103.3 | 91.2 | 99.1 | 109.4 |
| rise over reltol 1e-5 | 0.5 | 0.1 | 0.3 | 1.7 |

The noise figure is an estimate, because ngspice has no periodic noise analysis: it adds the .noise of the hold configuration, integrated from 1 kHz to 10 GHz, to the track-phase noise of the charge on the sampling capacitors referred to the output. The rows that are not met are listed in `signoff/pending`.

`doc/datasheet.md` is the reference manual for a user of the IP: pins, operating conditions, every row at every corner, device voltages at 1.98 V, start-up, noise, plots and the limits of use.

## Model

`model/` is a Python model that follows one held sample through tracking with the switch's Ron, charge injection, the static hold with the OTA's open-loop transfer, slewing and linear settling to the read time, and the sampled and OTA noise. Every parameter comes from block simulations at the same corner, which the command bench `model` runs on the extracted core before it runs the sfdr record at reltol 1e-6 and the model on the same record; `model_long` runs the model alone on a 4096-sample record with noise at 100 C. `doc/model.md` gives the steps, the block runs, the transistors' and the model's SFDR at each corner, a check of the static and settling parts on a record with stretched holds, and a comparison at an input that no bench runs.

The planted fault `boost_pfet_bulk` ties the bulk of the bootstrap switch's boost pfet to vdd. The model and the transistors move together on the faulted copy, so model_sfdr cannot catch it, and the transistors' SFDR stays above 60 dB. `make check-switch` catches it: it runs the switch at each corner and holds the model's switch step alone to 72 dB, the switch's share of the SFDR budget.

## Layout

`layout/ota_core.py` draws `ota_core` with gdstk (`make layout`): 36,750 um^2 (lvs figure of `signoff run signoff/ota_core.toml`). The rows of fingers stand in one column, mirrored about the input pair's axis, with the capacitors of each side beside it. `doc/layout.md` gives the floorplan and the matching groups, and `make plots` renders the picture.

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

Devices are sized from the gm/ID tables in `sizing/tables/`, which `sizing/gmid.py` sweeps in ngspice (`make sizing`). Each size carries its reason beside the device. Design failures met on the way and their fixes are in `doc/notes/`, and the design review's findings are in `doc/design_review.rst`.

## Running

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off tool that runs the benches at every corner and judges each figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine these two commands do all the set-up that they need:

```
make sim     # the function bench at the typical corner: held levels and the worst error
make test    # pytest on the measurement code and the model, in a venv under build/
```

`make layout` writes the core's GDS, `make extract` the merged netlist of it that the sampler benches simulate, `make plots` the datasheet's plots and the layout picture from their own runs, `make stress` the device voltages at 1.98 V, and `make check-switch` the model's switch step at each corner. `make signoff` runs the whole sign-off, and `.ci/run` is the CI job (tests, layout and extraction, `signoff run` on each configuration in `signoff/`, and the pending list).
