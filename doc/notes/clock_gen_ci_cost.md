# Two-channel clock generator in the one-channel sampler: CI cost

The first two-channel `clock_gen` served the one-channel `sampler` as a whole, with `mode` tied low and `run` high, as the plan has it. Its divider, forces and channel B's select gate and phase logic stand idle there but are still evaluated at every time step: the generator went from 54 to 186 MOS devices, and the sampler from 169 to 301. The settle bench at ss_hot took 67 CPU-seconds against 38 with the previous generator (`signoff sim` of each tree, one after the other on an idle machine), and the whole of `.ci/run` took 1,786 s and 12,073 CPU-seconds on 8 cores, 444 yardsticks against the 27.2 CPU-seconds of `yardstick` on the same machine: past the bound of 400, and 30 s short of 30 minutes. The sampler's configuration, whose every bench holds the sampler, is most of CI.

The generator is now built of two `clock_chan` cells, each a select gate with its copy of the phase logic, beside the divider. The one-channel sampler holds channel A's `clock_chan` alone, its selects tied to vdd and vss as `mode` low sets them inside `clock_gen`, so its channel path is the generator's channel A path device for device, and the bench `clkgen_one` holds the whole generator to the same phases with `mode` low. The sampler has 175 MOS devices, and its settle bench at ss_hot reads as with the whole generator (0.062093 against 0.062103 %).
