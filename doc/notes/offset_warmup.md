# Offset bench warm-up

The offset bench starts from initial conditions and read the differential output 40 ns into the second of two holds. At ss, 1.62 V, 0 C the sigma of the 30 fixed-seed samples missed the 3 mV limit, both at the sign-off corner ss_cold and at the crossing ss_cold_rclow, although the offset row is judged at tt only.

The miss came from the bench. The operating point at the start leaves the boost capacitors of the bootstrapped switches nearly empty: at ss_cold_rclow, 0.38 V across those of the input switches and 0.01 V across those of the flip switches. The input switches recharge theirs only while off, in hold, and the first recharge at ss 0 C reaches only 0.7 V, so through the first two track phases the input switches do not conduct. The bottom plates of the sampling capacitors keep what the operating point left on them, which differs from sample to sample with the mismatch, and the second hold samples that instead of the zero input. In the worst sample at ss_cold_rclow the bottom plates stay 10 mV apart, and the second hold reads -11.20 mV against -1.51 mV in the third and fourth. From the third track on the switches are fully boosted.

The bench now runs four holds (400 ns) and reads the fourth. Its post fails a sample whose third and fourth holds differ by more than 0.05 mV, which lies between the few microvolts by which a settled hold moves and the millivolts of an unsettled one, and is a sixtieth of the 3 mV limit. Three holds would not do: the second hold is unsettled by up to 9.7 mV at ss 0 C and still by 0.11 mV at tt, so the check would fail at tt already. One tt sample now takes 33 s of ngspice CPU time against 15 s, on a machine loaded by other runs.

All figures are from the schematic, with `signoff sim` of the offset bench at each corner, the crossings added to a copy of the configuration. The two-hold figure at tt is from a run of the former bench, the others from earlier runs of it; each equals, to three digits, the sigma of the second hold in the four-hold run at the same corner.

| corner | sigma, second of two holds (mV) | sigma, fourth of four holds (mV) | largest change, third to fourth hold (mV) |
|---|---|---|---|
| tt | 2.16 | 2.15 | 0.0005 |
| ss_cold | 5.03 | 2.11 | 0.0033 |
| ss_cold_rclow | 5.08 | 2.25 | 0.0036 |
| ff_hot_low | 2.19 | 2.19 | 0.0026 |
| ff_cold_rchigh | 2.09 | 2.08 | 0.0004 |
