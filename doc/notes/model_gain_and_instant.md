# Model gain and sampling instant

The first model met model_sfdr at tt (0.8 dB) but its held samples lay 2.37 mV rms from the transistors'. Two linear errors made it up, and neither moved the SFDR.

- Gain: the model's fundamental was 0.19 % larger. On the extracted core each summing node couples to its own output by about 1.7 fF (design note Summing-node coupling in the extracted core), which adds Cc (vsum - vout) to the charge balance in hold, so that vout (Cs + Cc) = Cs vb + (Cs + Cp + Cc) vsum. The static step is now vout - vsum(vout)/beta = gain q/Cs, with the charge gain Cs/(Cs + Cc) fitted to the hold run's settled levels together with the sampled charge from the network run (0.9983 at ss_cold, 0.9979 at ff_cold). The fit also takes an offset of about 2 uV, which the model leaves out because it sets no spur.
- Instant: the transistors sampled 190 ps earlier than the model, which placed the sampling instant at the crossing of `ph1e` (0.307 ns after the hold edge at tt) less the lag (Rs + Ron) C of 77 ps. The lag also holds the top-plate switch's resistance to `vcm_in`, and the switch opens before `ph1e` crosses half the supply. The network run now samples a ramp of the record's steepest slope through its last hold edge, and the model takes the instant from it, 86 ps after the edge at tt, and adds the lag's level dependence itself.

The first figures are from `signoff sim` of the model bench at tt on the extracted core; the fixed model's figures are in the model's document.
