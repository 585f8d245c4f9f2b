# Bootstrap switch layout: kicks on pa and pb

The doubler's plate nodes `pa` and `pb` are driven hard one way and weakly the other, so wiring coupling kicks them past the rails.

In the first layout the `pa` and `pb` met3 trunks ran side by side for about 15 um, and their met2 buses stood next to each other in the gate row: 1.9 fF between them. `pa` falls in 0.1 to 0.2 ns at turn-on while `pb` rests at vss, and on the switch bench the kick took `pb` 54 mV below vss at tt and 70 mV at ff, 1.98 V, 0 C, against 20 and 24 mV on the schematic. A vss trunk now stands between the two trunks, their buses no longer stand next to each other in any row, and the coupling is 0.46 fF.

`pa` also couples to `en`, whose fall at turn-off kicks it below vss once `xdan` lets go. On the stress deck at sf, 1.98 V, 0 C, res and cap low, the flip switches' `pa` went 62 mV below vss in steady clocking with 0.70 fF between `pa` and `en`, and 42 mV with that one capacitor removed from the netlist; the schematic gives 29 mV. In the driver row the `pa` bus now stands next to `en_b`, which rises at that edge, and the coupling is 0.54 fF:

| stress deck at 1.98 V, below vss | schematic (mV) | drawn (mV) |
|---|---|---|
| `pa`, sf, 0 C, res and cap low, flip switch, steady clocking | 29 | 58 |
| `pa` or `pb`, worst of the 20 crossings, first edge after the held clock included | | 68 |

`pa` still goes further below vss than on the schematic, but 68 mV leaves every junction far from conduction, and the stress bench judges the devices on those nodes within the device_voltage limit.
