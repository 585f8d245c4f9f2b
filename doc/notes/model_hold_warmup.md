# Model hold run warm-up after the CMFB change

The first CI run of the resized core left the stretch row model_sndr unmeasured at ff_cold: the model's hold run at ff, 1.98 V, 100 C stopped on its common-mode check, 21.2 mV from `vocm` against 20 mV. The run starts the CMFB from a fixed `.ic` on `vcmfb` and gave it six plain cycles before the first counted hold. With the 1 pF sense capacitors the refresh takes back a smaller part of a common-mode error each cycle (0.29 in place of 0.44 by the capacitor ratio), and the common mode was still 72 mV off at the first plain hold and 19 mV off at the first counted one. It settles to about 7 mV later in the run.

The hold run now has twelve plain cycles, and its largest common-mode error over the four corners of the model bench and the model_long runs at tt and ff_cold is 12.0 mV (`signoff sim` of both benches). The circuit was left as it is: with 0.5 pF sense capacitors and 1 pF output capacitors the warm-up read 14.4 mV, but the ota bench's common-mode error rose from 10.7 to 12.0 mV at ff_cold and the startup row with `iref` late from 790 to 890 ns at ss_hot.

The ota bench has the same start from `.ic`. At the crossing ff_hot_low (ff, 1.62 V, 100 C, res and cap low) its six warm-up holds left the common mode 19.4 mV off at the first read, against the bench's own 20 mV check, so it too has twelve now and reads 7.0 mV there; at the sign-off corners it reads 5.9 to 12.0 mV.
