# Array transfer

A transition level of the converter is the held input at which the charge that a code's plate pattern moves equals the charge that takes the held top plates to balance. The first charge is linear in the group weights, which the cdac bench measures near balance. The second is the charge of the top-plate node between the held input and balance, and it holds every device on the plates whose charge depends on their voltage. The model carries both: the weights, and a held charge q(h) fitted to transition levels measured on the transistors (model note).

## The fault

The cdac bench used to take each weight from a move that leaves about 1 LSB on the plates, on the reasoning that the transition levels never see the plates' voltage dependence. They do, because a conversion starts from the held input. The model summed those weights against the held input as if the node were linear, so its transfer was straighter than the converter's.

With the preamp's input pair at w=4u l=1u the measured levels bent about mid-scale. Their end-point INL at the ten codes below was 0.638, 0.485 and 0.720 LSB at tt, ss_cold and ff_hot, against 0.213, 0.297 and 0.129 LSB from the weights at the same codes. The model with that transfer gave 58.13, 58.43 and 56.29 dB of SNDR, so model_sndr was missed at ff_hot, where the straight transfer had signed 59.49 dB.

## Measuring the levels

After its ten weight moves the cdac deck drives ten whole plate patterns from the same mid-scale hold, for codes 1023, 1, 257, 385, 449, 497, 527, 575, 639 and 767. Each is the pattern of that code's last decision, and each is reached from the one before by driving or flipping groups, never by sharing them again. A share at ss_cold leaves up to 1 LSB on the plates after half a cycle, which a first sequence with a share between patterns showed. The charge that a pattern moves takes the plates from zero to minus the code's level, and by the symmetry of the two plates the same charge takes a held level to balance in a conversion, so each read is a transition level of the held plates with the comparator balanced. The levels add about 2700 iterations, 7.4e6 of simulator work, to each run of the deck.

Two scratch decks, run by hand at tt and ff_hot on the tree before the input pair changed, checked the method. Patterns with a share between each, at 74 codes, lay within 0.020 LSB at tt and 0.026 LSB at ff_hot of the held charge that the model fits to the deck's ten codes. A sample taken near each of 22 levels, with the code's pattern applied as the switches opened, put every level on a straight line through the pattern levels to within 0.02 LSB (a gain of 1/0.9962 and an offset of -0.06 LSB at tt, 1/0.9957 and -0.10 LSB at ff_hot, the sampling pedestal), so the held input's side of the switch adds no bend that the patterns miss.

## Cause

The bend spans about 0.1 V of held differential, the range over which the preamp's input pair in weak inversion steers its tail. The pair's gate charge follows the steering, so the node's charge is not linear in the held differential. In a copy of the deck with the pair at a quarter of its gate area the bend at tt fell from 0.52 to 0.11 LSB. The cubic part that the fit needs at ss_cold (2.15 LSB/V^3) fell with the pair as well.

## Fix

The input pair is now w=2u l=0.25u, an eighth of its former gate area, still in weak inversion at 4 uA. Each attempt was run with `signoff sim signoff/crimsar.toml BENCH --corner C` on a copy of the tree with the new model.

| Input pair | Model SNDR, tt / ss_cold / ff_hot | Bend at ff_hot | Comparator noise (.noise estimate) | Decision time at ss_cold, fast / slow |
|---|---|---|---|---|
| w=4u l=1u, before | 58.13 / 58.43 / 56.29 dB | 0.935 LSB | 190.7 / 129.6 / 282.8 uV | 1.466 / 1.806 ns |
| w=2u l=0.5u, attempt 1 | 59.86 / 60.21 / 58.70 dB | 0.202 LSB | 211.5 / 147.9 / 305.0 uV | 1.420 / 1.629 ns |
| w=2u l=0.25u, attempt 2, taken | 60.20 / 60.20 / 59.36 dB | 0.038 LSB | 202.1 / 147.4 / 278.0 uV | 1.483 / 1.523 ns |

Attempt 2 meets model_sndr_stretch at every corner as well. The short channel costs headroom at low common mode. At 0.40 V of input common mode and ss_cold the comparator bench's fast-range supply current falls to 2.07 uA, against 5.43 uA before and 3.66 uA in attempt 1, and the .noise estimate at that common mode is 205 uV against 136 uV before (a copy of the noise deck with its inputs at 0.40 V). The noise row is judged at 0.55 V, and decisions at 0.40 V stay correct and fast. The smaller gate also raises the pair's mismatch: over seeds 1 to 10 the offset's standard deviation is 5.40 and 5.29 mV at tt and ss_cold, against 2.60 and 2.19 mV before (`make comparator_offset`), an untrimmed offset like every other error of the macro. The planted fault preamp_tail_units is still caught, at 762.8 uV and 56.32 dB at ff_hot.
