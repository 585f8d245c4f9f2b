# model_sfdr on the drawn signal path

With the bootstrap switches and the sampling network drawn and extracted, the row model_sfdr at ff_cold rose from 0.34 to 2.40 dB against its 3 dB limit (CI runs of the tree before and of the drawn tree). The transistors' record at reltol 1e-6 read 113.50 dB where it read 111.04 dB, and the model on the same record 111.11 dB where it read 111.38 dB. At the other corners the delta moved by 0.5 dB or less (tt 1.21 to 1.19, ss_hot 0.94 to 1.45, ss_cold 0.44 to 0.91 dB).

The spur at ff_cold is the aliased third harmonic at about 1.2 uV of a 0.55 V fundamental. The model's block fits leave residuals of the same size there: the static transfer 0.36 uV rms and the settling fit 0.33 uV rms, and its record differs from the transistors' by 0.46 uV rms without DC and the fundamental. A change of the layout that moves the transistors' third harmonic by a few tenths of a microvolt therefore moves the delta by dB at ff_cold, and by little at ss_hot, where the spur is 12 uV. No parameter of the model was changed. The row still holds; a tighter agreement at ff_cold would need block fits with residuals well below 0.3 uV.
