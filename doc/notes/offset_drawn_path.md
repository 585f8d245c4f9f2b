# Offset on the drawn signal path

The offset row's sigma over its 30 fixed-seed samples at tt rose from 1.85 mV on the tree before to 2.21 mV with the bootstrap switches and the sampling network drawn (CI runs), against 3 mV. Over 100 fixed-seed samples (`signoff sim ... offset --corner tt --samples 100`, once outside CI) it reads:

| cells drawn | sigma of 100 samples (mV) | least, greatest (mV) |
|---|---|---|
| `ota_core` only (`make mismatch` of the tree before) | 1.74 | -5.14, 4.21 |
| and `sampling_network` | 1.75 | -4.46, 3.32 |
| and `bootstrap_switch` | 1.88 | -4.51, 4.82 |
| all three | 2.08 | -6.96, 3.86 |

A hundred samples estimate a sigma within about 7 % at one standard error, so the network alone changes nothing and the switch alone is within two standard errors; with both drawn the rise is about 20 %. The draws go to different devices when the netlists change (Magic's netlists list the devices in another order and merge the main switch's five fingers), so each line is a different set of samples, and no run has separated a cause. The offset stays within the plan's 2.5 mV target for the offset sigma and within the 3 mV row. `make mismatch` was not run again on the drawn path.
