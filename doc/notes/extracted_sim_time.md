# Simulation time of the extracted core

Magic's netlist of the drawn core has one device per finger: 315 at first, 251 once the cascodes, pair and NMOS cascodes had wider fingers. On that netlist the function bench took 3.5 CPU-minutes at tt against 1.5 for the same bench on the merged netlist below, and in the first whole sign-off run on the extracted core the four sfdr records had not finished after ngspice's 30-minute limit, with the machine loaded by other runs.

The sampler configuration now simulates Magic's netlist with each device's parallel fingers merged into one instance (`layout/merge_fingers.py`): the same gate, bulk and source/drain pair, w the sum of the fingers' widths, nf their count, and the junction areas and perimeters summed on each side. Every extracted capacitor is kept, and a dummy whose four terminals are one rail is dropped. The merged netlist matched the schematic in netgen and gave the same figure: the function bench at tt read 0.123125 % on the per-finger netlist and 0.123129 % on the merged one, from the same layout (`signoff sim`, extracted core). In ngspice at tt, four 17.5 um pfet instances in parallel and one instance of w=70 nf=4 carry the same drain current, 1.261744 mA at 1.5 V of gate drive. The mismatch draw of a merged device has the sigma of its whole area, as the schematic's has. The sfdr bench's run limit is 60 minutes, because four of its records run beside the other benches in CI.
