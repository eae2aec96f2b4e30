# Power-down

With PD high the clock is gated, the logic is held in reset, the bias branches are cut, the sampling switches are open, every bottom-plate pair and LTOP are held in the park pattern (the P plates of groups 8 to 0 and LTOPP at REFP, every other plate and LTOPN at REFN), and both top plates are clamped to VSS. The power-down entry note explains the pattern, which replaced every plate at REFN. The figures below up to the attempts were taken with every plate at REFN, before that change. Every figure below is a schematic figure with the logic as stdcell transistors, from the powerdown bench (PD high, clock running, current into VDD and REFP averaged from 1 us to 2 us) unless the text says otherwise. The bench now averages from 0.5 us to 1 us, eight clock cycles, to halve its run time; at tt and ff_hot that read 0.653 and 2.317 uA against 0.652 and 2.314 uA over the longer window, both runs on the extracted arrays.

## Top-level devices

| Device | Size | Function in power-down | Cost in operation |
|---|---|---|---|
| XMCLAMPP, XMCLAMPN | sg13_hv_nmos 0.3/1 um | TOPP and TOPN to VSS | 0.43 pA and 0.2 fF a side at ff_hot |

## Operating point

The powerdown deck stopped in its operating point at ss_cold. ngspice went through dynamic and true gmin stepping, source stepping and the transient operating point, ended with every node at NaN, and named the deep n-well diode of XBOOTP's isolbox. That diode is only where the iteration broke down. The cause is the top plates, which have no DC path while the sampling switches are off:
- In an `op` of the same netlist at tt and 85 C, which converged after dynamic gmin stepping, TOPP and TOPN sat at 1.370 V, above VDD. Nothing drives them, so Newton stops wherever their residual current is below abstol.
- At ss and -40 C the `op` failed gmin and source stepping as well, and we stopped its transient operating point after 9 CPU minutes.
- With the two top-plate clamps added, the `op` converged after dynamic gmin stepping at tt 85 C, ss 85 C, ss -40 C and ff 85 C, with TOPP and TOPN at 0.25 uV.

To look for other weak nodes we compared the ss -40 C `op` with and without `rshunt=1e11`. Beyond the top plates, only stdcell stack nodes, the internal nodes of the tie cells and the latch tail (0.94 V against 0.85 V) moved by more than 10 mV. These stay inside the rails and are defined in every other deck, so they were left alone. The boost nodes of crimsar_bootstrap, LTOP and the latch outputs are driven in power-down and did not move.

The clamps are thick-oxide NMOS of 0.3/1 um on PD. Off, at ff and 85 C, each leaks 0.37 pA at 0.2 V and 0.43 pA at 1.05 V on its drain, against 16 pA for the sampling switch itself with VIN at 0.05 V and its drain at 1.1 V. Over a 0.75 us hold on 1.2 pF that is 0.27 uV, and over the 11 us hold of the slow range about 4 uV, both far inside 0.1 LSB (0.2 mV). The drain adds 0.23 fF at 0 V and 0.20 fF at 1.05 V, against a 75 fF top-plate parasitic budget. These figures come from a single-device deck with `op` and a 1 MHz `ac` analysis at ff, tt and ss. The lv NMOS was rejected because at ff and 85 C it leaks 0.48 nA (0.15/0.13 um) or 5.8 nA (0.15/1 um) at 1.1 V.

After the clamps, the powerdown bench ran at every corner:

| Corner, temperature | leakage_ua | Command |
|---|---|---|
| tt, 85 C | 0.652 | `signoff sim signoff/crimsar.toml powerdown --corner tt,ss_cold,ff_hot` |
| ss_cold, 85 C | 0.296 | same |
| ff_hot, 85 C | 2.314 | same |
| tt, 27 C | 0.373 | `signoff sim signoff/crimsar.toml powerdown --corner tt --at temp=27` |
| ss_cold, -40 C | operating point converged, transient stopped after 15 CPU minutes | `signoff sim signoff/crimsar.toml powerdown --corner ss_cold --at temp=-40` |

Before the clamps the same bench gave 0.773 uA at tt and 85 C, and the sign-off before this change had 2.64 uA at ff_hot. We did not split the fall by block.

## With the park pattern

With every pair held in the park pattern, the same bench (`signoff sim signoff/crimsar.toml powerdown --corner tt,ss_cold,ff_hot`, commit cea1400, extracted arrays, 85 C) gave:

| Corner | Into VDD | Into REFP | leakage_ua |
|---|---|---|---|
| tt | 0.663 uA | 0.024 uA | 0.687 |
| ss_cold | 0.297 uA | 0.004 uA | 0.302 |
| ff_hot | 2.423 uA | 0.106 uA | 2.528 |

With the preamp's input pair at w=2u l=0.25u (array transfer note), the sign-off run of commit 61af6a0 gave 0.646 + 0.024 = 0.671 uA at tt, 0.292 + 0.004 = 0.296 uA at ss_cold and 2.378 + 0.106 = 2.483 uA at ff_hot, into VDD and REFP.

The REFP current is new. Nine P plates and LTOPP now sit at REFP, so their off REFN switches hold 1 V and leak from REFP to REFN. At ff_hot that is 0.106 uA, and the draw into VDD rose by about 0.1 uA as well, which we did not split by block. The stretch row was already missed at ff_hot and is missed by more (2.53 uA against 1 uA). Any complementary pattern has one plate of every pair at REFP, so this cost comes with the fix. The tables below were taken with every plate at REFN.

## Where the current goes

We gave every block, and every stdcell type in the logic and the drivers, its own VDD ammeter in a copy of the ff_hot powerdown deck with the clamps (KLU, same stimulus, run outside sign-off). The clock gate's three cells (the CLK inverter, the gating latch and the AND gate) are counted apart from the rest of the logic.

| Part | ff_hot, 85 C (uA) |
|---|---|
| logic, clock gate cells | 0.673 |
| logic, 21 flip-flops | 0.417 |
| logic, 10 DOUT latches | 0.172 |
| logic, all other cells | 0.434 |
| DAC drivers | 0.497 |
| comparator | 0.094 |
| bootstraps, both | 0.019 |
| bias and arrays | 0.005 |
| total into VDD | 2.311 |

The clock gate cells do not leak. They switch at 16 MHz, because CLK reaches them ahead of the gate, so a third of the figure is switching current. At ss_cold and 85 C this share is most of the 0.296 uA (attempt 1 below).

## Attempts on the stretch row

Every attempt was simulated as a copy of the project with the changed top-level netlist, with `signoff sim signoff/crimsar.toml powerdown --corner tt,ss_cold,ff_hot`, all at 85 C.

| Attempt | tt | ss_cold | ff_hot | In the product |
|---|---|---|---|---|
| clamps only | 0.652 | 0.296 | 2.314 | yes |
| 1, clock stopped at the input | 0.274 | 0.035 | 1.678 | no |
| 2, header on the logic, first version | 0.133 | 0.022 | 0.692 | no |
| 2, header on the logic, final | 0.127 | 0.020 | 0.663 | no, see below |
| 3, header on the logic with its outputs held on VDD, park pattern | 0.168 | 0.026 | 0.915 | no, see below |

Attempt 1 put a NAND of CLK and PD (with an inverter after it) in front of the logic's CLK pin, so that the internal clock sits low in power-down and the gating latch stays transparent. It costs 8 MOS and two gate delays in the clock path, which we did not measure. It missed the row at ff_hot and was taken out.

Attempt 2 runs the logic from a switched rail (VDDL) behind a PMOS header (sg13_lv_pmos 40/0.25 um in 8 fingers, about 100 Ohm at ss_cold) that PD turns off, decoupled by a 40 um cap_cmim, with an NMOS that discharges VDDL and two that pull SAMPLE and STROBE to VSS in power-down. The DAC drivers stay on VDD, because their outputs must keep the plates at REFN. The logic's PD pin is driven by a NAND of pd_b and VDDL, so the logic stays in reset until VDDL is up and every flip-flop starts from reset. The NAND's VDDL input has the stronger PMOS and a weak NMOS stack, which moves its threshold toward VDD. With VDDL off, the logic's outputs fall to VSS. The drivers then hold every plate at REFN and the share and LTOP short switches open on their own, but LPDN and LNDN are lost, so LTOPP and LTOPN get the same clamp as the top plates. The first version had no VDDL discharge and no SAMPLE and STROBE pull-downs, and its operating point failed at ss_cold and -40 C with the whole logic floating. With the three added NMOS, the `op` at ss -40 C converged after dynamic gmin stepping, with VDDL at 0.2 uV and SAMPLE at 28 nV. In the ff 85 C `op` every logic output was below 20 mV.

We checked the release with a scratch deck, not kept in the project: the powerdown bench with PD falling from 0.300 us to 0.301 us, run to 2.6 us with trap, reltol 2e-4 and KLU, at mid-scale input. Each corner ran at its own temperature. The clock edges were cut in three segments as in the convert decks, because with plain edges the deck stopped on 'timestep too small' in the isolbox diodes at every corner, with and without the header. The tt run with the clamps only had plain edges.

| Corner | Netlist | pd_logic falls | VDDL in power-down | VDDL average | VDDL lowest | SAMPLE rises | DONE rises | Bit-9 input | First code |
|---|---|---|---|---|---|---|---|---|---|
| tt | header | 0.3020 us | 4 uV | 1.1991 V | 1.1251 V | 0.38684 us | 2.2615 us | | 511 |
| tt | clamps only | | | | | 0.38681 us | 2.2615 us | | 511 |
| ss_cold | header | 0.3024 us | 3 uV | 1.0792 V | 1.0305 V | 0.38769 us | 2.2622 us | -0.74 uV | 512 |
| ss_cold | clamps only | | | | | 0.38763 us | 2.2622 us | -0.37 uV | 511 |
| ff_hot | header | 0.3019 us | 53 uV | 1.3187 V | 1.2129 V | 0.38645 us | 2.2612 us | | 511 |
| ff_hot | clamps only | | | | | 0.38641 us | 2.2612 us | | 511 |

With both inputs at 0.55 V, bit 9 decides on less than a microvolt, so 511 and 512 are both correct first codes. The two ss_cold runs held samples 0.4 uV apart and the comparator took opposite sides.

The header drops VDDL by about 1 mV on average. At the worst clock edge VDDL dips by 49 mV at ss_cold, 75 mV at tt and 107 mV at ff_hot, and the decoupling recovers through the header. The flow's timing was not rerun with this supply. The header and its decoupling take about 1700 um2, most of it the 40 um cap_cmim.

Costs of attempt 2 that the row does not show:
- DOUT and DONE are not driven in power-down. They sit near VSS only through the off devices of the unpowered logic.
- The logic's outputs now reach the drivers from VDDL, and its clock-edge current comes through the header, so the convert bench must be rerun at every corner.

Attempt 2 is not in the product. It leaves DOUT and DONE undriven in power-down, where a microcontroller's inputs expect a level, and it loses the park pattern, which came after it, since with VDDL off every driver input falls to VSS. It also changes the logic's supply and reset path under every conversion, so the convert bench at every corner, the recorded sequences of the records page and the flow's timing would all have to be made again on it.

## Figures of attempt 2

| Corner, temperature | leakage_ua | Command |
|---|---|---|
| tt, 85 C | 0.127 | `signoff sim signoff/crimsar.toml powerdown --corner tt,ss_cold,ff_hot` |
| ss_cold, 85 C | 0.020 | same |
| ff_hot, 85 C | 0.663 | same |
| tt, 27 C | 0.019 | `signoff sim signoff/crimsar.toml powerdown --corner tt --at temp=27` |

The powerdown bench was not run at ss_cold and -40 C with the final netlist. Its operating point there is the one that the release deck above started from.

## Attempt 3

Attempt 3 kept attempt 2's header, decoupling, VDDL discharge (sg13_lv_nmos 0.3/1 um on PD) and skewed NAND, and held every output of the logic at its power-down level from VDD, so that DOUT and DONE are driven and the plates stay in the park pattern with VDDL off. The NAND's output goes through two sg13g2_inv_1 to PD_LOGIC, which drives the logic's PD pin and 47 isolation devices:
- the 35 outputs that are low in power-down (SAMPLE, STROBE, every SHARE, PUP9, NUP8 to NUP0, LSHORT, LPDN, DOUT and DONE) each have an sg13_lv_nmos of 0.3/0.13 um to VSS on PD_LOGIC, which holds no voltage in power-down and leaks about 1 nA at ff_hot while an output is high;
- the 12 that are high (PUP8 to PUP0, NUP9, LPUP and LNDN) go through an sg13g2_or2_1 on VDD with PD_LOGIC, whose input from the unpowered logic is only a gate.

The isolation takes PD_LOGIC rather than PD, so that on release it lets go only once VDDL is up and the logic has its reset values, which are the same levels. The first version drove PD_LOGIC with an sg13g2_inv_4, which the convert bench's netlist does not hold, and gave 0.169, 0.026 and 0.919 uA. The final version, with an sg13g2_inv_1, gave the figures in the table above (`signoff sim signoff/crimsar.toml powerdown --corner tt,ss_cold,ff_hot`, a copy of commit a0285c8, extracted arrays, 85 C): 0.143 uA into VDD and 0.024 uA into REFP at tt, 0.021 and 0.004 uA at ss_cold, 0.809 and 0.106 uA at ff_hot.

The same copy ran the convert bench at tt (`signoff sim signoff/crimsar.toml convert --corner tt`): every row was met, with an error of 0.3374 LSB, the same codes as the model, 26.21 uW in the fast range and 3.80 uW in the slow range, against 0.3381 LSB, 24.78 uW and 3.70 uW for the product in the clean-clone run of commit 457e321. At ss_cold (`--corner ss_cold`) the bench stopped on 'timestep too small' in the deep n-well diode of XBOOTP's isolbox, 2.0 ns after PD began to fall with five clock-edge segments and 2.7 ns after it on the retry with three, so none of its rows was measured. The header charges VDDL and the logic's decoupling within a few nanoseconds of PD's fall, and that step is the likely cause, but the cause was not traced. ff_hot was not run. An operating point of the powerdown deck at ss and -40 C, run by hand outside sign-off, failed gmin and source stepping and was stopped in its transient operating point after 15 minutes for this copy and for the product alike, so it did not tell them apart; the convert bench's own deck gets through that point for the product.

Attempt 3 is not in the product: the converter's benches could not run through its power-up at ss_cold. A slower turn-on of the header would be the next step, with the whole convert bench and the records of the power-down sequences made again on it. The stretch row stays unmet in the product at ff_hot (2.528 uA with the park pattern), after three recorded attempts.
