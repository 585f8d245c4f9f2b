# Generator bench: the instant of the run release

The first generator bench released `run` inside a low phase of `clk`, 17 ns before a rising edge. With the run latch opened on the wrong phase (the planted fault `run_latch_phase`), the release then still reached the divider before that rising edge, and the skew row caught the fault only where the faulted path was slow: 117.7 ps at ss_hot, 0.31 ps at ff_cold. The bench now releases `run` as `clk` falls, before the divider's clock follows it. The faulted latch is still open then and passes the release at once, `q` changes after the falling edge, and channel A's first instant follows `q`: the skew row reads 266 to 764 ps at the four corners. The sound generator waits for the low phase and starts at the next rising edge, and reads 0.02 to 0.06 ps in CI.
