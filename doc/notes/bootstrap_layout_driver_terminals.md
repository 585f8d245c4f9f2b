# Bootstrap switch layout: driver pfet terminals

The first drawing of `bootstrap_switch` failed lvs at the pfets `xdap` and `xdbp`. They were drawn as inverter halves, with the gate on `en_b` or `en` and the source on vss, but in the schematic each has its gate on vss and its source on `en_b` (`xdap`) or `en` (`xdbp`): an always-on pfet that lets `pa` and `pb` rise slowly from the enables. netgen named the three ports whose pfet gates and sources were exchanged. Each strip now has the enable and the `pa` or `pb` columns, with the gate on vss.
