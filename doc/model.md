# Model of the sampler

`model/` is a Python model of the sampler's errors and noise. It follows one held sample through the circuit, one function a step in `model/sampler.py`, and takes every parameter from block simulations at the same corner, which `model/bench.py` runs and `model/fit.py` reads. The parameters go through one JSON file (`params.json` in the run folder), which `model/params.py` checks key by key before the model reads it.

## Steps

All voltages are differential except where a step works per side.

| step | equation | parameters |
|---|---|---|
| track, per side | vb = vin(ts) - tau(vin) dvin/dt, tau(v) = (Rs + Ron(v)) C, first order in tau | Ron(v) from the switch run, C and the sampling instant ts from the network run, Rs from the record's deck |
| sample | q/Cs = vb + inj(vb) | inj(v) from the network run |
| hold, static | vout - vsum(vout)/beta = g q/Cs | vsum(vout) and the charge gain g from the hold run, beta from the noise bench |
| hold, dynamic | from 0 V, slewing at SR until the rest is SR tau, then linear settling with tau, read 40 ns after the hold edge less the delay to `ph2` | SR, tau and the delay from the hold run |
| noise | a Gaussian of numpy's `default_rng(seed)` | its rms, the noise bench's total of hold and track |

Ron(v), inj(v) and vsum(vout) are least-squares polynomials through the measured levels (degree 4, 5 and 5), and the model refuses a level outside the measured range. The charge gain g = Cs/(Cs + Cc) holds the coupling Cc of each summing node to its own output in the extracted core, fitted to the hold run. Cc was about 1.7 fF when the model was built and is 0.013 fF in Magic's netlist since the summing-node lines were shielded (design notes Summing-node coupling in the extracted core, Summing-node shield, and Model gain and sampling instant).

## Block runs

`python3 -m model.bench model` is the command bench `model` of `signoff/sampler.toml`. It lists the cells `bootstrap_switch`, `sampling_network`, `ota_core` and `clock_chan` (the clock generator's channel A), and runs each deck below through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the corner, so that `ota_core`, `bootstrap_switch` and `sampling_network` are their extracted layouts and `clock_chan` its schematic. Each deck is a plain ngspice deck in `model/decks/` or `benches/`, whose circuit includes the bench replaces with the corner's header and cells.

| run | deck | what the model takes from it |
|---|---|---|
| switch | `model/decks/switch.sp`: `bootstrap_switch` alone, clocked, 10 mV across it at 15 levels from 0.55 to 1.25 V after three warm-up cycles | Ron at each level, 45 ns into the on phase |
| network | `model/decks/network.sp`: the four bootstrapped switches, `sampling_network` and `clock_chan` with an ideal OTA (gain 1e7), 13 levels from -0.6 to +0.6 V alternating in sign, a ramp through the last hold edge and a 20 mV common-mode step in track | inj(v) as held minus input, the sampling instant from the ramp, C from the charge of the step |
| hold | `model/decks/hold.sp`: the whole sampler, 13 levels alternating in sign, each hold stretched to 250 ns | vout and vsum 240 ns after each edge, SR and tau fitted to the reads at 40 ns, the delay to `ph2` |
| noise | `benches/noise.sp` | beta and the total noise |
| record | `benches/sfdr.sp` at reltol 1e-6: 64 samples at bin 31, 1.1 V peak-to-peak differential | the transistors' held samples, 40 ns after each edge |

The network, hold and record runs use reltol 1e-6, because the spur at ff_cold is 2 uV. The record runs beside the block runs, two ngspice runs of one thread each. The bench fails when a run fails or prints an error, and when the network or hold run holds its output common mode more than 20 mV from `vocm` (the noise bench checks its own). It prints `sfdr_transistor_db`, `sfdr_model_db` and `sfdr_delta_db`, the row model_sfdr, and writes `record.txt` with both sets of held samples. `python3 -m model.bench model_long`, the command bench `model_long`, runs the same block runs at 100 C and the model alone on 4096 samples at bin 1987 (4.851 MHz) with noise seed 1, and prints `sndr_db`, the stretch row model_sndr.

## Results

The figures are from CI's `signoff run signoff/sampler.toml` of this tree, benches `model` and `model_long`, with the three drawn cells extracted. In brackets are those of the previous release, with the switches and the network from their schematics.

| figure (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| transistors' SFDR, sfdr record at reltol 1e-6 | 108.50 (106.04) | 93.24 (93.00) | 103.04 (102.68) | 113.50 (111.04) |
| model's SFDR, same record | 109.69 (107.25) | 94.69 (93.94) | 103.95 (103.12) | 111.11 (111.38) |
| model_sfdr, difference (at most 3) | 1.19 (1.21) | 1.45 (0.94) | 0.91 (0.44) | 2.40 (0.34) |
| model_sndr, 4096 samples with noise at 100 C (stretch, at least 59) | 65.9 (65.8) | 66.2 (66.2) | | 65.5 (65.4) |

At ff_cold the drawn cells raised the transistors' SFDR by 2.5 dB and left the model's, so the difference there rose to 2.40 dB; the spur is about 1.2 uV, the size of the model's fit residuals there (`doc/notes/model_sfdr_drawn_path.md`). At ff_cold on this tree the model's record lies 0.46 uV rms from the transistors' apart from DC and the fundamental, the settling fit leaves 0.33 uV rms and the static fit 0.36 uV rms (bench log of the CI run).

model_sndr runs at tt, ss_hot and ff_cold only, because at 100 C ss_cold is the same simulation as ss_hot. The misses that follow were read on the previous release, before the clock generator and the bootstrap switch were mended for device voltages, and were not read again. Apart from DC and the fundamental, the model's held samples lie 0.15 uV rms (ff_cold) to 1.65 uV rms (ss_cold) from the transistors'. The fitted settling misses the hold run's reads at 40 ns by 0.07 to 0.37 uV rms, and the static step its settled levels by 0.08 to 1.46 uV rms.

## Split of the static and the settling parts

The settling residual 40 ns after the hold edge depends on the sample's level alone, because every hold starts from the reset output, so it adds to the third harmonic of the static transfer. `model/decks/split.sp` is the sfdr record with every hold stretched to 450 ns and the input at 0.96875 MHz, so that consecutive samples still advance by 31/64 of a cycle. `python3 -m model.bench split` runs it at reltol 1e-6 with the block runs and reads both records at 40 ns and at 440 ns. It was run once, outside CI, at ss_hot, where the residual is largest, with `signoff sim` on a copy of `signoff/sampler.toml` whose `model` bench runs that command (extracted core, resized), on the previous release before the device-voltage mends, and not run again.

| SFDR at ss_hot (dB) | transistors | model |
|---|---|---|
| read at 440 ns, static part | 94.39 | 95.21 |
| read at 40 ns, static and settling | 93.25 | 93.78 |

The settling residual costs the transistors 1.1 dB and the model 1.4 dB, and each part lies within 0.9 dB of the transistors. Before the resizing, whose time constant at ss_hot was 4.0 ns in place of 3.3 ns, the residual cost 5.4 and 6.1 dB.

## Comparison at another input

`tests/cases/model_compare.sp` is the sfdr record at an input that no bench runs: bin 13 of 64 (2.03125 MHz) at 1.0 V peak-to-peak differential. `python3 -m model.bench compare tests/cases/model_compare.sp` runs it at reltol 1e-6 beside the block runs and the model on the same record. It was run once, outside CI, at ss_hot with `signoff sim` on a copy of `signoff/sampler.toml` whose `model` bench runs that command (extracted core, resized), on the previous release before the device-voltage mends, and not run again. The case stays listed whether or not it meets the 3 dB of model_sfdr.

| SFDR at ss_hot, bin 13, 1.0 Vppd (dB) | figure |
|---|---|
| transistors | 95.76 |
| model | 96.49 |
| difference, met against 3 dB | 0.73 |

## Planted fault

The fault `boost_pfet_bulk` of `signoff/sampler.toml` (`tests/faults/boost_pfet_bulk.patch`) ties the bulk of the boost pfet `xmp` in `bootstrap_switch` to vdd, the usual tie of a pfet, where it must follow the boost capacitor's top plate. In the on phase the top plate rises to about vin + 0.9 vdd, the pfet's junctions to its well are forward biased, and the boost charge leaks into vdd, so the gate drive falls as the input rises. All four bootstrapped switches carry it, the flip switches too.

The model and the transistors move together on the faulted copy, so model_sfdr is not meant to catch it, and the transistors' SFDR stays above the sfdr row's 60 dB. `make check-switch` (`model/check_switch.py`) catches it. It runs the switch run at each corner of the specification with the kit's models, puts the Ron it reads into the model's track step with every other step ideal (1.05 pF on each plate), and holds the SFDR of that step alone on the sfdr record to 72 dB, the switch's share of the SFDR budget. The fault's entry runs it on the faulted copy, where it fails.

| figure at ss_hot (dB) | without the fault | with it |
|---|---|---|
| Ron over 0.55 to 1.25 V (ohm), switch run | 33.4 to 37.8 | 33.6 to 371.6 |
| switch step alone, `make check-switch` | 129.9 | 70.6 |
| transistors' SFDR, sfdr record at reltol 1e-6 | 93.00 | 79.70 |
| model's SFDR, same record | 93.94 | 68.77 |

At the other corners the switch step reads 131.5, 141.0 and 129.6 dB without the fault (tt, ss_cold, ff_cold), from `make check-switch` of this tree. The switch step with the fault, 70.6 dB, is from `make check-switch` in a patched copy of this tree. The other figures with the fault, the faulted Ron and the two SFDRs of the table, and 89.3, 81.5 and 110.3 dB for the switch step at tt, ss_cold and ff_cold, are from `signoff sim` of the model bench and `make check-switch` in a patched copy of the previous release, before the switch was mended for device voltages, and were not run again. On the faulted copy the model misses the transistors by 10.9 dB, and its fits no longer describe the hold run: the settled levels lie 55 uV rms off the static step and the reads at 40 ns 93 uV rms off the settling fit. The leak acts over time, so the run's 250 ns holds most likely no longer stand for the record's 50 ns holds; no run has checked that.

## What the model leaves out

- The static offset of the hold run, about 2 uV, which sets no spur.
- The OTA's input capacitance in the network run, whose ideal OTA has none. In the sampler the pair's gates also load each top plate, and their current through the top-plate switch adds an estimated Ron Cin of about 40 ps to the lag, so that the plates hold the input of an earlier instant. On the 64-sample record of the core before its resizing the transistors held the input 46 ps earlier than the model at tt and 69 ps earlier at ss_hot; this was not measured again on the resized core, and no run has checked the cause. A phase shift of the whole record sets no spur.
- Memory from one sample to the next. The network and hold runs alternate the sign of their levels as consecutive samples of the record nearly do, so that the memory enters their curves as it enters the record.
- Even-order errors of the settling: the model's slewing and settling are odd in the level.
- Noise in the record that model_sfdr compares: the transistor transient has none, so the model adds none there.
