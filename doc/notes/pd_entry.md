# Power-down entry

A top plate holds its sample only while the bottom plates keep the levels they had when the sampling switch opened, or move in a way that sums to nothing. The first logic reset `run` as soon as PD rose, so every bottom plate fell to REFN from wherever the sequence had left it, with the sampling switches open or opening. A floating top plate then fell with them: to VIN - 0.48 V after the hold, lower with the plates of a partial code, and about VIN - 0.95 V from the wake, where every P plate sits at REFP. With VINP at 0.05 V at ff_hot, PD in state 8, state 15 and the wake took TOPP to -0.416, -0.708 and -0.711 V, forward-biasing the n+ junctions on the top plate and putting up to 1.80 V across the preamp's thin-oxide input pair (records, power-down entry).

Holding the switches on while the plates fall does not help enough. The bottom-plate switches move a plate in well under a nanosecond while the sampling switch and its 50 Ohm source need 0.6 to 1 ns to hold a top plate of 1.3 pF, so the top still dips by about half the step. The same happened in every conversion: the share at the start of tracking, with the last code's plates falling while the switch held the top plate at the input, took TOPP to -0.164 V for an input at the pin's lower limit.

## Fix

The logic now drives every pair to one fixed complementary pattern, the park pattern, whenever the sampling switches may hold a sample the pattern must not disturb: in power-down, in the wake, and in states 15 and 0 of every conversion.

| Group | P plate | N plate |
|---|---|---|
| 9 | REFN | REFP |
| 8 to 1, dummy | REFP | REFN |
| LTOPP, LTOPN | REFP | REFN |

Group 9 has 16 units against 15 for groups 8 to 5 and about one for the LSB section through the coupling capacitor, so moving from the shared levels to the pattern shifts each top plate by about 1 mV. Because of that, the pattern can replace any state at PD's rising edge: from a partial code with the switches open the top plate returns to its sample, and from the shared levels while tracking it hardly moves. PD still resets `run` at once, and the pattern is what reset gives, so PD needs no clock edge to reach it.

The sequence changes in two places. The sampling switches are off in state 15, where the last code gives way to the park pattern with the top plates floating, and turn on in state 0. The pairs share in state 1 instead of state 0, each from one REFP and one REFN plate, so they still reach the middle level with the top plates driven (design review, finding 13). Tracking is four cycles instead of five, and the LTOP short covers states 1 and 2 and half of state 3.

## Cost

- The share in state 1 is not quite balanced in time: the LTOP short and the small groups' share switches act about a nanosecond before group 9's, so a top plate still dips 0.12 V below its input at ff_hot and 0.10 V at ss_cold, against 0.214 V before.
- Every conversion now moves each decided group to the park pattern and back, which draws more charge from REFP.
- In power-down the P plates of groups 8 to 1 sit at REFP instead of REFN, so the REFN switches of those plates hold 1 V off.
