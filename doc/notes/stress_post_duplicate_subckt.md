# Stress post: a subcircuit written twice

With the phase logic in its own file, `circuits/clock_phases.spice`, the stress post refused its first run on the new generator: "clock_phases defined twice". signoff writes the clock generator's schematic with its include into `cells.spice` and keeps the deck's own include chain in `run.sp`, so the same subcircuit stands in both; ngspice took the run. The post now keeps a subcircuit that comes twice only when both copies are the same, and still refuses two different definitions of one name.
