# DRC of the first drawn core

The first full drawing of `ota_core` failed both rule decks in five places. Each was a slip in the script, and each fix is a rule value in the script.

| rule | cause | fix |
|---|---|---|
| li.3, li spacing | Every side of a tap ring had its li inset at both ends, which left 0.08 um gaps at the corners. | The vertical sides' li runs the ring's full height. |
| licon.9 with psdm.5a (Magic) | Gate contacts sat 0.20 um above the diffusion; Magic wants 0.235 um from a poly contact to p+ diffusion. | Gate contacts centred 0.325 um above the diffusion. |
| m3.6, met3 area | The met2 and met3 landing pads of stacked vias were 0.46 um squares, 0.21 um^2. | 0.5 um pads. |
| via.4a, met1 around via1 | The resistor string's `vocm` and `vcm_in` stacks sat at the edge of a 1 um jumper. | Jumpers 1.8 um tall. |
| m4.5ab, wide met4 spacing | Lines passed 0.3 um from the 15 um capacitor plates, where met4 wider than 3 um needs 0.4 um. | The met4 line allocator keeps 0.45 um from every line and plate. |
