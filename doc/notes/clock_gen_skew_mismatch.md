# Two-channel clock generator: skew from mismatch

The plan put the random skew between the two channels' sampling instants near 1 ps sigma. `make ilv-mismatch`, 30 fixed-seed mismatch samples of `clock_gen` alone at each corner, reads a sigma of the interval from channel A's instant to channel B's, less one master period, of 4.93 ps at tt, 8.79 ps at ss_hot, 8.56 ps at ss_cold and 3.15 ps at ff_cold; the worst sample reads 19.6 ps at ss_hot, within the 33 ps row. Each channel's instant is the fall of its `ph1e`, four gates after the master's falling edge: its select gate (pfet 3/0.15 um), the phase-1 NOR (nfet 1/0.15 um), the `ph1e` predriver and the driver. Every one of them is a minimum-length device of a few um^2 or less, whose threshold mismatch of 9 to 15 mV moves a stage delay of 100 to 150 ps at ss, 1.62 V by a few percent; four such stages a channel, and two channels, give the measured sigma. The bench runs without mismatch, so its skew rows read only the systematic part, under 0.06 ps in CI.

The phase logic after the select gate is the single-channel sampler's and sets its hold edge, so it was not resized. The levers, for the two-channel sampler's rows, are wider devices on the path from `clk_b` to `ph1e` at the same length, which cut both the threshold mismatch and the stage delays, or a last stage that takes the falling edge of `ph1e` from the master clock itself, so that only one matched stage stands between `clk` and each sampling instant.
