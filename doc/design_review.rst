Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and the plan was fixed before the first circuit. A second reading of the plan later found two faults in the benches, a review of its layout section found two more (14 and 15), a review of its model section three (16 to 18), a review of the work after sign-off four on the margin (19 to 22), and reviews of the work orders and of the margin landing eight on CI's cost, device voltages and mismatch (23 to 30) three on the drawn signal path (31 to 33), and four on the second channel's clock and start (34 to 37). The table keeps every finding with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The offset budget gave no share to the folding sinks and PMOS sources, so the pfet pair alone (1.85 mV for 20 um\ :sup:`2`) left the total at 3.4 to 3.6 mV against 3 mV.
     - serious
     - Offset budgeted per device group: pair of 70 um\ :sup:`2` or more, sinks and sources of 100 um\ :sup:`2` or more each. The areas are given beside the devices in ``circuits/ota.spice``.
     - row offset (30 samples)
   * - 2
     - At ss, 1.62 V, 100 C gm/ID drops and saturation voltages rise, so a 62 dB design at 0 C falls to about 58.5 dB at the swing ends.
     - serious
     - Stack devices sized at gm/ID near 15 for about 0.13 V of saturation voltage at ss, 100 C, NMOS sinks and cascodes at L of 1 um or more, and the cascode-bias diodes set so that each stack shares its headroom evenly at the swing end.
     - row ota_gain at ss_hot
   * - 3
     - A transmission gate at vocm is off at ss, 1.62 V, 0 C, because Vtn + \|Vtp\| with body effect exceeds the supply. The flip switches' pole would fall near the loop crossover.
     - serious
     - Flip switches are bootstrapped copies of ``bootstrap_switch`` on ``ph2``. Output reset and CMFB switches are low-threshold devices sized at ss, 0 C.
     - rows hold_pm and cm_overshoot at ss_cold
   * - 4
     - In .op, .ac and .noise the switched-capacitor nodes touch only capacitors, gates and off switches, so the operating point sits at a rail.
     - serious
     - The gain is measured on the clocked sampler. The loop and noise benches give those nodes noiseless DC paths (1 Gohm on the summing nodes and 1 Mohm on the common-mode-only vcmfb, because the off switches leak more than 100 Gohm would hold), and the ota, loop and noise benches fail when the output common mode is more than 20 mV from vocm.
     - benches ota, loop and noise
   * - 5
     - A start-up figure taken at the first good sample passes a sampler that never started, since an unbiased sampler still holds part of its input.
     - serious
     - Ready is the time after which every held sample stays within 1 % of full scale, with an alternating full-scale input and iref on time and 500 ns late.
     - row startup
   * - 6
     - With vcm_in at 0.45 V the tail has 0.08 to 0.12 V at ss, 1.62 V, 0 C, below its saturation voltage.
     - moderate
     - vcm_in at 0.30 V and the pair's n-well tied to its common source.
     - rows function and settle_40ns at ss_cold
   * - 7
     - The sampled noise is 2kT/(beta Cs), not 2kT/Cs, and the sinks' flicker noise had no share.
     - moderate
     - Noise budget restated with both terms. The noise bench refers the track-phase noise at the summing nodes to the output by 1/beta.
     - row noise
   * - 8
     - Thirty offset samples, the model's records and the faults take about 115 CPU-minutes on schematics.
     - moderate
     - Offset samples are four holds from .ic each, read at the fourth once the third and fourth agree. The CI duration is recorded at each landing. With the OTA resized for margin, CI on a clean clone took 567 s and 3,739 CPU-seconds on 8 cores.
     - CI duration
   * - 9
     - A time constant of 4.5 ns needs beta GBW of 35 MHz, not 40 MHz.
     - minor
     - Restated.
     - row settle_40ns
   * - 10
     - A 20 % bound on the bootstrap switch's Ron variation cannot hold at ss, 0 C.
     - minor
     - The variation is held to the switch's SFDR share instead.
     - row sfdr
   * - 11
     - Settling to 0.6 mV, a 0.55 mV spur and 0.17 mV steps at the summing nodes lie below the numerical error of ngspice's default reltol of 1e-3.
     - serious
     - Every bench runs with reltol 1e-5 and vntol 1e-7. Each figure is confirmed once at reltol 1e-6.
     - ``[spice] options`` in ``signoff/sampler.toml``
   * - 12
     - A phase-margin bench that breaks the loop at the summing nodes with a series voltage source reads (1 + k) T + k instead of T, because Cs drives the OTA's input capacitance there. A 50 degree loop reads about 74 degrees.
     - serious
     - The loop bench combines a voltage-injection and a current-injection run (Middlebrook's double injection), which is exact for any loading at the break. The combination is tested on a loop of known 50 degree margin.
     - bench loop, ``tests/test_post.py`` (an ideal deck of 50 degrees read within 1 degree, where a series injection reads 74 degrees)
   * - 13
     - A gain taken between levels 0.17 V apart averages over the swing end. A gain falling from 64 dB to 56 dB over the last 0.17 V reads 60.3 dB.
     - serious
     - The gain at each swing end is taken from a level pair 0.1 V apart centred on -0.6 V and on +0.6 V, and mid-swing from a pair centred on zero.
     - bench ota
   * - 14
     - The pair's n-well also held the tail device ``xmt``, whose bulk is vdd. Magic takes a pfet's bulk from its well, so the match fails, and drawn anyway its p+ source at vdd sits in a well at ``tail``, forward biased by 0.46 V at tt.
     - serious
     - The ``tail`` well holds the pair and its dummies alone; ``xmt`` is drawn in the vdd well beside ``xmtd``.
     - lvs of ``ota_core`` in ``signoff/ota_core.toml`` and ``signoff/sampler.toml``
   * - 15
     - The CI time counted no extracted fingers. About 150 of them, four transistor records at reltol 1e-6 and the model's block runs bring CI to 4,700 to 5,800 CPU-seconds.
     - moderate
     - The sampler benches simulate Magic's netlist with each device's fingers merged (49 transistors, 5 of them dummies, in place of 251 fingers), which keeps every extracted capacitor; the function bench at tt read 0.123129 % on it and 0.123125 % on the per-finger netlist. With the extracted core and before the model, two CI runs on 8 cores took 1,563 s (8,780 CPU-seconds) and 858 s (5,097 CPU-seconds), with identical figures. The CI duration is recorded at each landing. With the OTA resized for margin, CI on a clean clone took 567 s and 3,739 CPU-seconds on 8 cores.
     - CI duration
   * - 16
     - The model took only the static transfer as the source of the spur. Every hold starts from the reset output, so the settling residual 40 ns after the hold edge also depends on the sample's level alone. At ss_hot it is larger than the spur and moves by 2.7 times for 10 % of tau, so a tau taken from the loop crossover misses model_sfdr by 3.4 to 8.4 dB there.
     - serious
     - The model bench runs the hold loop at 13 levels with the holds stretched to 250 ns and fits the static transfer to the reads 240 ns after each edge and the slew rate and tau to the reads at 40 ns, in one run. The split is checked once on a transistor record with stretched holds read at 40 and 440 ns (``doc/notes/model.md``).
     - row model_sfdr at every corner; ``tests/test_model_fit.py`` (fit of known slew rate and tau, and of a settling with the wrong sign)
   * - 17
     - DC sweeps lose the switched-capacitor state: with 100 Gohm on ``vcmfb`` the output common mode lands 301 mV low, and in the bootstrap switch the boost capacitor holds no charge, so Ron at a 1.2 V input is orders of magnitude high.
     - serious
     - Every block run of the model is a clocked transient: Ron is read from the switch clocked on at each level after three warm-up cycles, the injection from the switches and phases with an ideal OTA, the static transfer from the clocked hold loop. The noise bench keeps its aids of 1 Gohm and 1 Mohm. Each run fails when its output common mode lies more than 20 mV from ``vocm``.
     - the model bench's block runs and their common-mode checks
   * - 18
     - A bootstrap fault cannot fail model_sfdr, because the model and the transistors move together on the faulted copy, and model_sndr is a stretch row.
     - moderate
     - The fault ``boost_pfet_bulk`` is caught by an own check, ``make check-switch``, which runs the switch at each corner and holds the model's switch step alone to the switch's share of the SFDR budget, 72 dB. ``doc/model.md`` gives the model's and the transistors' SFDR with and without the fault.
     - the fault's entry in ``signoff/sampler.toml``
   * - 19
     - The margin recipe widened the pair at L = 0.5 um for 1.9 times gm1. The pair's gate then takes Cin from 0.39 to about 0.69 pF and beta from 0.72 to about 0.60, so beta gm1 / CL,eff rises only 1.06 times, and settle_30ns (about 0.13 % at ss_hot) and the noise (about 229 uV) both miss their targets.
     - serious
     - gm1 is raised at a smaller gate area: the pair is 144/0.35 (50 um\ :sup:`2`), twice the old w/l, so its gm/ID holds at 12.3 at 126 uA while beta rises from 0.72 to 0.76 at tt. The size comments of ``circuits/ota.spice`` give beta, CL,eff, gm1, the excess factor and the time constant, each checked against the settle and noise benches.
     - rows settle_30ns and settle_30ns_margin at every corner, noise_margin at 100 C
   * - 20
     - Power with two channels. An OTA at 1.9 times the old current draws about 1.44 mW, and two channels about 3.15 mW against the specification's 2.5 mW.
     - serious
     - One channel is held to 1.25 mW. The OTA's currents rose through its own mirror ratios with ``iref`` at 20 uA, the tail to 250 uA, and the output branches fell from 1.33 to 1.06 times the half tail, so more of the current reaches the pair. The power at tt rose from 0.97 to 1.16 mW. The two-channel power row comes with the two-channel sampler.
     - row power_margin at tt
   * - 21
     - The plan's excess-noise ratios (1.8 and 1.0) disagreed with the sizes (2.6 and 1.3, n about 4.9), and the sinks' gm/ID was named as no lever at ss, 1.62 V, 100 C.
     - minor
     - The per-device noise summary of the hold configuration measured the shares: the sinks gave 64 % of the variance, the sources 12 %, the pair and the NMOS cascodes about 10 % each. The sinks went from L = 1.2 to 1.8 um at their width, which lowers their gm/ID to 12.6 with a saturation voltage of 0.15 V at 100 C, and took the noise at ff_cold from 213 to 208 uV while the ota bench reads 62.8 dB at ss_hot (``doc/notes/hold_noise_sinks.md``).
     - rows noise_margin and ota_gain at ss_hot
   * - 22
     - A held error of 0.05 % cannot be reached by shielding alone, because finite gain already gives 0.028 to 0.038 % and each fF of summing-node coupling about 0.05 %.
     - serious
     - The target is 0.07 %. The summing-node port lines run between two vss lines and the output trunks stay out of the pair rows, which takes the coupling from each summing node to its own output from 1.74 fF to 0.013 fF (``doc/notes/summing_node_shield.md``); gain over the swing is the second lever.
     - row function_margin at every corner
   * - 23
     - CI time. Interleaved records at four corners, a two-channel mismatch run, per-channel benches, the drawn cells' configurations and slower extracted benches would take CI to 42 to 55 minutes.
     - moderate
     - Mismatch runs whose figures are only reported are make targets outside CI: ``make mismatch`` (the sfdr record with 10 samples at ss_hot and tt, the function bench with 10 samples at ss_hot, the offset over 100 samples at tt) and ``make stress`` (the stress bench at 20 crossings). CI runs the stress row at two corners and two temperatures and the settling row with mismatch at ss_hot alone.
     - CI's duration and cost at each landing
   * - 24
     - A device-voltage row of 2.0 V fails on ``xmk`` (2.04 V, ``bot`` kicked below vss), which a mend of ``d1`` alone does not touch, and 20 mV above a 1.98 V supply breaks on any ordinary edge.
     - moderate
     - The row device_voltage allows 2.03 V, the supply plus 50 mV, with the kit's 1.95 V range stated in the datasheet, and runs at ff_cold and ss_cold at 0 C and 100 C. ``xmb3`` holds ``bot`` from the enable edge (``doc/notes/bootstrap_bot_dip.md``).
     - row device_voltage
   * - 25
     - The CI ledger counted CPU-seconds from machines that differ threefold in speed, so a CPU-second bound would pass any growth on a fast machine and fail on a slow one.
     - serious
     - CI's cost is its CPU-seconds over those of the fixed ngspice run ``yardstick`` on the same machine, within 400. The README gives CI's real time, CPU-seconds and yardsticks.
     - CI's cost at each landing
   * - 26
     - The sinks' gm/ID had been dropped as a noise lever with n near 4.9, while ngspice's per-device summary gives n near 7, two thirds of the hold variance in the sinks.
     - minor
     - The datasheet's noise section gives the measured split of the hold variance by device group, and the sinks at l = 1.8 um are that lever (row 21).
     - row noise_margin
   * - 27
     - Mismatch had run only on the offset. Eight fixed-seed samples at ss_hot moved settle_30ns from 0.046 % to as much as 0.059 % and the held error to 0.26 %, most of it the offset.
     - moderate
     - The row settle_30ns_mismatch holds every one of 10 fixed-seed samples at ss_hot to 0.08 %. The function post fits held against sampled levels and prints the offset and the gain error apart from the worst error. ``make mismatch`` records the spread of the spectrum, the held error and the offset in the datasheet.
     - row settle_30ns_mismatch, ``make mismatch``
   * - 28
     - The stress measurement judged steady clocking only. A 1 us supply ramp with ``clk`` held high and the first hold edge 200 ns later overstresses the doubler, because a held clock leaves its capacitors and the boost capacitor empty.
     - serious
     - The stress bench starts with that ramp and held clock and its post judges every instant after the ramp. It found the recharge device ``xmt`` worse than the doubler, 2.53 V against 2.44 V, and ``xmpr`` at 2.19 V at every turn-off at ss, 0 C. Local plate drivers, a diode on ``a`` and ``xmh`` on the gate discharge mend them (``doc/notes/doubler_start.md``, ``gate_discharge_turnoff.md``).
     - row device_voltage, ``make stress``
   * - 29
     - ``ph2`` rises only after ``ph1`` falls, and ``ph1`` comes through ``d1``. Loading ``d1`` until its kick is small delays ``ph2`` by about 1.7 ns at ss_hot and breaks the settle_30ns rows with mismatch; a slower flip-switch turn-on does the same.
     - moderate
     - The ph1 delay and the non-overlap inverters are current-starved with minimum switches on their outputs (``doc/notes/clock_d1_kick.md``). The settle post prints both delays: at ss_hot the hold edge to ``ph2`` went from 1.670 to 1.819 ns and to the flip switches' turn-on from 1.983 to 2.183 ns, of which 0.06 ns is the switch's own mend.
     - rows settle_30ns, settle_30ns_margin and settle_30ns_mismatch at ss_hot
   * - 30
     - ``bot`` dips below vss at turn-on, not at turn-off, and ff is not the worst process at 1.98 V: ``d1`` peaks at fs and ``bot`` dips 101 mV there. A mend aimed at turn-off or judged at ff alone would leave the overstress.
     - moderate
     - The mend acts at turn-on and is sized with 48 fF on ``bot`` for the drawn plate (dip 9.6 mV). ``make stress`` runs tt, ss, sf, fs and ff with res and cap low and high at 0 C and 100 C, and the datasheet records its table.
     - row device_voltage, ``make stress``
   * - 31
     - A drawn cell's own configuration would simulate the other cells from schematics that have lost their wire loads.
     - moderate
     - ``signoff/sampling_network.toml`` runs the sampler's function deck with ``sampling_network``, ``bootstrap_switch`` and ``ota_core`` from their layouts with ``parasitics = "c"``, and only the clock generator, which is not drawn and keeps its wire loads, from its schematic. The switch bench of ``signoff/bootstrap_switch.toml`` holds no other cell.
     - the configurations of ``bootstrap_switch`` and ``sampling_network``
   * - 32
     - Once the switch was drawn, the fault ``boost_pfet_bulk`` would still have patched only the schematic, which then runs bare, and the drawn switch would never have been faulted.
     - moderate
     - The patch makes the slip in the schematic and in ``layout/bootstrap_switch.py`` (``xmp``'s well in a vdd ring), its entry has ``build = "make extract"``, lvs still matches, and ``make check-switch`` runs the model's switch step on the extracted switch.
     - fault ``boost_pfet_bulk``
   * - 33
     - No order ran the new blocks at the crossings of the specification's ranges before the corners close.
     - moderate
     - The switch bench and the network's function bench ran once on the drawn cells at the three crossings of ``doc/crossings.md``, outside CI, and their figures are there.
     - ``doc/crossings.md``
   * - 34
     - A divide-by-two powers up in either state, so on half of the power-ups channel B would take channel A's edges, the converter would read a tracking channel and its offset calibration would land on the wrong channel. ngspice picks the state from .op, which may sit at a latch's metastable point.
     - serious
     - ``clock_gen`` has a ``run`` input: held low, it sets the divider at once to the state before channel A's sample, with channel A tracking and channel B holding; its release passes a latch that is open only while ``clk`` is low, so it takes effect at the next rising edge, and the first falling edge after it is channel A's. A ``cha`` output is high while channel A holds. The generator's bench releases ``run`` as ``clk`` falls, the hardest instant, and prints the first sampling channel. The fault ``run_latch_phase`` opens that latch in the high phase and is caught by the skew row at every corner. Channel B's start-up, hold-loop and common-mode rows belong to the two-channel sampler, which is not built yet.
     - rows first_channel, cha and skew of ``signoff/sampler_ilv.toml``, fault ``run_latch_phase``
   * - 35
     - The plan's skew example put the image of a 9.5 MHz input at 9.5 MHz; a skew image lies at fs/2 - fin, 0.5 MHz for that input.
     - minor
     - Restated in the plan, with the skew that the 60 dB row allows, about 33 ps at 9.69 MHz. Each channel's early phase falls from the master's falling edge through one of two matched select gates, so the interval between the two sampling instants does not depend on the clock's duty cycle; the bench runs a 40 % duty cycle.
     - row skew of ``signoff/sampler_ilv.toml``, fault ``early_phase_from_divider``
   * - 36
     - The two-channel start-up row named no time origin, no release of ``run`` and no late ``iref``.
     - moderate
     - The row is written for the two-channel sampler: time from the end of a 1 us ramp, ``run`` released 200 ns after it, ``iref`` on time and 500 ns late as in the locked row. The two-channel sampler is not built yet, so the row is not yet written.
     - start-up row of the two-channel sampler (not yet built)
   * - 37
     - No order ran the new blocks at the crossings of the specification's ranges, though a divider is the block most likely to fail there.
     - moderate
     - The generator's bench ran once at the three crossings of ``doc/crossings.md``, outside CI, and its figures are there.
     - ``doc/crossings.md``
