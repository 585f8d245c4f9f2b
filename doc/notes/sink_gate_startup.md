# Sink gate area, common-mode error and start-up

With the folding sinks at 130/2.4 each half, the CMFB halves put 3.4 pF of gate on `vcmfb`. Against the 0.5 pF sense capacitors that divider cut the common-mode loop gain, and the ota bench's common-mode check read 15 mV at ff_cold (20 mV fails the bench). Moving 0.5 pF from the output capacitors to the sense capacitors (1 pF each, 0.5 pF output capacitors) keeps the hold load and brought it to 12.7 mV.

The same gate charge slowed the start-up with `iref` 500 ns late: after the bias came up the output common mode rose to 1.5 V at 1.62 V supply and fell by about 65 mV a cycle, and the startup row read 990 ns at ss_hot against 1000 ns, with either capacitor split. Halving the CMFB half's gate (65/1.2) restored 790 ns but its current no longer matched the fixed half at `vbn`, and the noise bench's common-mode check read 21.6 mV.

The sinks are now 127.68/1.8, with the replica `xmnr` at the same length, and every startup run reads 790 ns with `iref` late. The width was trimmed from 130 um so that the two halves carry the branch current at `vcmfb` equal to `vbn`, which took the ota bench's common-mode error from 14.1 to 11.0 mV at ff_cold. Refresh capacitors of 0.8 pF were also tried and left a refresh-switch doublet in the hold loop (settle_30ns 0.19 % at ss_hot).

The cmfb bench's kick of 0.8 V through 0.2 pF fell to 49.9 mV on the larger hold load, below the 50 mV that its post asks for, so it kicks through 0.25 pF now and reads 66 to 76 mV (CI run of the resized core).
