# Bootstrap switch layout: doubler links

The met4 links from the doubler row's `top`, `vdd` and vss trunks to the left column were once drawn with the helper that ties a line into a capacitor plate. That helper stops each line 0.5 um inside the plate's edge, so each link ended 0.5 um short of its doubler trunk. The via3 there had no met4 over it (m4.3 in KLayout's deck), Magic found the via's own met4 0.15 um from the line's end (met4.2), and lvs found the doubler's `top` and vdd open. The links are now plain lines from trunk to trunk.
