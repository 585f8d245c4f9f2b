# Summing-node shield

In `ota_core` each summing node leaves on a met4 port line from the input pair to the cell's edge. Its coupling to its own output came from three places: the output's met4 port line, 3.5 um beside it over 54 um; the output capacitor's met4 plate, 3 um above it; and the output's met3 trunk, which ran up through the pair rows and under the line. The line now runs between two vss met4 lines 1.5 um clear of it, the output trunks stand at 15 um from the axis, outside the pair rows, and where they pass under the summing-node lines they drop to met2 below a met3 patch tied to both vss lines.

| from Magic's netlist of the core before its resizing, fF | before | after |
|---|---|---|
| `sump`–`outp`, `sumn`–`outn` | 1.74 | 0.013 |
| of it, the output port line | 1.26 | |
| of it, the output capacitor plate | 0.38 | |
| of it, the trunk under the line | 0.11 | |
| `sump`–`outn`, `sumn`–`outp` | 0.004 | none |
| `sump`, `sumn` total, each | 23.4 | 25.6 |
| `outp` total | 172.6 | 158.3 |
| `outn` total | 174.1 | 161.5 |

The vss lines add 2.2 fF to each summing node; drawn 0.5 um from it they added 6.4 fF.

After the resizing of `doc/notes/hold_noise_sinks.md` the coupling from each summing node to its own output is still 0.013 fF, and there is none to the other output.
