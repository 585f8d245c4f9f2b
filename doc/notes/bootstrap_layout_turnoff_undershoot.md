# Bootstrap switch layout: bottom plate undershoot at turn-off

With the first drawing, the stress bench at the device_voltage corners put 2.034 V across `xmb1` at ss, 1.98 V, 100 C, above the row's 2.03 V. The voltage is |Vgd| at turn-off, with `en_b` high and `bot` below vss. The drawn bottom plate of `xcb` has 12.6 fF to the substrate, where the schematic carried 40 fF. A met2 vss plate under the bottom plate, tied to the rings beside it, gives `bot` 42.6 fF to vss and brought the figure to 2.031 V.

On a copy of the stress deck that saves `bot` and `en_b`, `bot` still fell 65.8 mV below vss, against 54.8 mV on the schematic with its wire loads. Removing elements from the extracted netlist showed the cause:

| extracted netlist with the plate, ss, 1.98 V, 100 C | largest `en_b` - `bot` (V) |
|---|---|
| as extracted | 2.0310 |
| without the 36 fF that Magic counts between the plates of `xcb` | 2.0301 |
| without every capacitor on `n` | 2.0177 |
| without `n` to `g` alone | 2.0245 |

The `n` trunk ran beside the `g` trunk for about 20 um, 2.0 fF between them. `g` falls at turn-off and holds `n` back, so `xmp` stays on longer while `xmb1` clamps `bot`; `top` drains through `xmp`, and through `xcb` it pulls `bot` below vss. The `top` trunk now stands between the `g` and `n` trunks, which leaves 0.8 fF between them, and the stress bench reads:

| corner at 1.98 V | 0 C (V) | 100 C (V) |
|---|---|---|
| ff, res and cap low | 2.024 | 2.019 |
| ss, res and cap high | 2.028 | 2.028 |
| sf, res and cap high | | 2.029 |

The worst at 100 C is still |Vgd| of `xmb1` at turn-off. The datasheet gives 2.022 V for the same device on the schematic.
