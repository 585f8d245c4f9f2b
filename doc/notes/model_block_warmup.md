# Warm-up of the model's block runs

Three of the model's block runs first read the circuit before the bootstrapped switches had charged their boost capacitors, as the offset bench once did (design note Offset bench warm-up).

- The switch run read Ron in the first on phase, whose boost capacitor had not yet been charged: 18.9 kohm at 0.55 V at tt. With one warm-up cycle the first level still read high at ss_hot, 34.32 ohm at 0.55 V against 33.52 ohm at 0.60 V, which bends the polynomial through the levels. The run now starts with three warm-up cycles, and 0.55 V reads 33.19 ohm there.
- The network run stepped the input common mode by 20 mV in its second track to measure the bottom-plate capacitance from the charge that flows. At ss_cold the input switches do not yet conduct then, and the run read 70.8 fF for a plate of about 1.1 pF. The step now comes in the seventh track.
- The network run's first level after warm-up held 0.4 uV off the line of the others, at whichever end came first: with the inputs swapped the kink moved from -0.6 V to +0.6 V. It is the memory of the previous sample, which for the first level was 0 V and for the others a neighbouring level. The levels now alternate in sign from the ends inwards, as consecutive samples of the sfdr record nearly do, after a lead-in sample at -0.6 V, and the hold run does the same.

All figures are from `signoff sim` of the model bench, and scratch runs of its decks with the same corner header and cells, on the extracted core.
