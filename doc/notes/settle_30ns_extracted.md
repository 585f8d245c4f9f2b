# Stretch row settle_30ns on the extracted core

On the schematic the stretch row settle_30ns was missed at ss_hot only (0.134 % against 0.1 %). With the extracted core it reads 0.192 % at ss_hot and 0.107 % at ss_cold (CI run, extracted ota_core). The same runs put settle_40ns at 0.0159 % and 0.0062 %, up from 0.0098 % and 0.0036 %. So the extracted core settles more slowly, and the 30 ns read sees more of the tail. The core carries about 170 fF of wiring on each output and 96 fF on each folding node, where the schematic's estimated loads were 15 fF and 10 fF.

No fix was made. Lowering the output capacitance would cost the noise row, which reads 238 uV against 250 uV at ff_cold, and the stretch row gates nothing. It stays in `signoff/pending` with these figures.

The resized core of `doc/notes/hold_noise_sinks.md` meets the row with margin: 0.046 % at ss_hot, with 208 uV of noise at ff_cold (`signoff sim` of the settle and noise benches on the extracted core). The output capacitance stayed, and the pair, the current split and the sinks carry the change.
