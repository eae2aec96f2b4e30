# LSB short timing

LSHORT shorts LTOPP to LTOPN while the converter tracks, so the LSB top nodes start every conversion at the same level. The short must open before the sampling switches do, because its release charge would otherwise land on the held sample. The logic opens it at the falling clock edge inside state 3, half a cycle before SAMPLE falls at the edge that ends state 3.

## The glitch

The first logic decoded the short as states 0 to 2, or state 3 while the gated clock is high. At the rising edge from state 3 to state 4 the gated clock rises before Johnson bit 3 does, so for one clock-to-Q the second term was true again and LSHORT pulsed high, right at the sampling instant. The RTL comment claimed that no control line glitches, which held for the state windows but not for a window gated by the clock.

## Fix

The half cycle of state 3 now comes from a flip-flop on the falling edge of the gated clock, which copies the states 0 to 2 window. Its output is high from the falling edge inside state 2 to the one inside state 3, so it overlaps the end of the decoded window and LSHORT is the OR of two signals that never change together. The synthesized logic has 22 flip-flops, within the budget of 25. The gate that forms LSHORT is a NOR of two NORs, in which a held input fixes the output, so no hazard is left at gate level either.

## Runs

The convert bench prints `short_after_opening_v`, the highest LSHORT level from 2 ns after the short opens until 5 ns after each sampling instant, over every conversion. Both runs below are schematic, with the logic as stdcell transistors.

| Logic | Run | Conversions | short_after_opening_v |
|---|---|---|---|
| window gated by the clock | `signoff sim records/crimsar_records.toml convert_two --corner ff_hot`, in a copy of the tree with the earlier RTL | 2 | 0.1 mV |
| falling-edge flip-flop | `signoff sim signoff/crimsar.toml convert --corner ff_hot` | 8 | below 0.1 mV |

On transistors the earlier glitch did not reach the LSHORT net at ff_hot: the pulse was shorter than the gates that form LSHORT could pass. It was still a fault of the logic, since nothing bounded its width, and the flow's timing would not have seen it. With the new logic the convert bench at ff_hot gave an error of 0.214 LSB after the fitted offset, gain and aperture delay, the same figure as the last sign-off run before the change.

Since the power-down entry fix, the short starts with the share in state 1, so the decoded window is states 1 and 2 and the flip-flop copies it from the falling edge inside state 1. The opening edge is unchanged.
