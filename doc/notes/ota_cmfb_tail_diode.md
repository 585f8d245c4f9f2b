# ota_cmfb layout: the tail diode in the tail row

The first drawing of `ota_cmfb` left out the four bias rows and kept every OTA row of `ota_core`. lvs found 8 pfets in the layout against 7 in the schematic, the extra one on `vbtail` and vdd: the bias's tail diode `xmtd` (w = 15 um in two fingers) is drawn in the OTA's tail row, between the two halves of `xmt`, not in a bias row. The core's script now leaves that island out of the tail row for `ota_cmfb`, whose two halves of `xmt` then stand 2.45 um nearer the axis, still symmetric, and lvs matches. The tail of `ota_cmfb` so mirrors a diode in another cell, and its current carries the mismatch and any gradient between the two cells.
