# crimsar datasheet

crimsar is a 10-bit differential SAR ADC hard macro on IHP SG13G2 for a low-power microcontroller. It converts at 1 MS/s from a 16 MHz clock, or at 62.5 kS/s from a 1 MHz clock with RANGE high, and PD turns it off. Two gate-bootstrapped switches sample the input onto the top plates of two split binary-weighted arrays of 47 cap_cmim units a side, a 5-bit MSB section and a 4-bit LSB section joined by a fractional coupling capacitor. Merged-capacitor switching takes the first bit without moving a bottom plate, and the middle level comes from charge sharing between each P and N bottom plate, so the macro needs no common-mode reference. A resistively loaded preamplifier and a regenerative latch compare, an SR latch holds each decision until the next strobe, and SAR logic synthesized to sg13g2_stdcell runs a 16-cycle sequence. There is no trim, so every error below is untrimmed.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog input | 0.05 to 1.05 V each, 0.55 V common mode, 2 Vpp differential full scale |
| REFP, REFN | analog input | 1.0 V and 0 V, with about 20 pF of decoupling inside the macro |
| IBIAS | analog input | 1 uA into the pin, shorted to VSS while PD is high |
| CLK | input | 16 MHz in the fast range, 1 MHz in the slow range |
| RANGE | input | 0 fast, 1 slow, changed only while PD is high |
| PD | input | 1 powers down, may rise in any state |
| DOUT[9:0] | output | offset binary, 512 at zero differential input |
| DONE | output | high for one clock cycle when DOUT takes a new code |
| VDD, VSS | supply | one supply for the analog blocks and the logic |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| REFP |  | 1.0 |  | V |
| REFN |  | 0 |  | V |
| Input, each pin | 0.05 |  | 1.05 | V |
| Input common mode |  | 0.55 |  | V |
| IBIAS |  | 1 |  | uA |
| CLK, fast range |  | 16 |  | MHz |
| CLK, slow range |  | 1 |  | MHz |

The figures below were simulated at three corners: tt (typical devices, 1.2 V, 27 C), ss_cold (slow devices, worst-case resistors and capacitors, 1.08 V, -40 C) and ff_hot (fast devices, best-case resistors and capacitors, 1.32 V, 85 C). Every bench drives the inputs, REFP and REFN through 50 Ohm, CLK from 50 Ohm with 1 ns edges, IBIAS from 1 uA with 10 MOhm and 1 pF beside it, and RANGE and PD through 1 kOhm, and it loads every logic output with 20 fF.

## Conversion

A conversion takes 16 clock cycles, one state each. The rising edge of CLK starts a state.

| State | Action |
|---|---|
| 15 | The sampling switches are off while every pair goes from the last code to the park pattern. DOUT holds the code of state 14. |
| 0 | The sampling switches turn on. The plates stay in the park pattern. |
| 1 to 3 | Tracking. Every pair and the LSB top nodes are shorted, which sets each pair to the middle level. The LSB short opens at the falling edge in state 3. The sampling switches open at the rising edge that ends state 3. |
| 4 to 13 | One bit a state. The comparator is strobed at the falling edge, and the rising edge that ends state 13 - g captures bit g. Bit 9 needs no plate move. Each later decision opens its group's share switch and drives its plates to REFP and REFN. |
| 14 | DONE is high and the DOUT latches are open, so DOUT takes the new code. |

In the park pattern group 9 has its P plate at REFN and its N plate at REFP, and groups 8 to 1, the dummy and the LSB top nodes have their P side at REFP and their N side at REFN. Against the shared levels this pattern moves each top plate by about 1 mV, so the logic can enter it from any state without pushing a floating top plate past a rail.

```
state     15  0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0
CLK       --__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__--__
SAMPLE    ____----------------________________________________________________----
LSHORT    ________----------______________________________________________________
SHARE[9]  ________----------------________________________________________________
SHARE[1]  ________------------------------------------------------________________
SHARE[0]  ________--------------------------------------------------------________
STROBE    ______________________--__--__--__--__--__--__--__--__--__--____________
bit taken                        9   8   7   6   5   4   3   2   1   0
DONE      ____________________________________________________________----________
DOUT      ==========================================================XX============
plates    park----share---------bits by group---------------------------park------
```

A decision is captured in one flip-flop per bit, which drives both the result bit and its group's plates, so a late comparator decision can only choose between two neighbouring codes. The flip-flops capture DEC at a rising edge, half a cycle after the strobe. The microcontroller reads DOUT at DONE's falling edge or at any time in the 15 cycles after it.

## Power-up and wake

PD must be high at power-up. While PD is high, CLK may run or stop. After PD falls, the clock gate opens at the next low phase of CLK. Two cycles release the logic's reset, and then the logic holds a wake state for 16 cycles while the bias settles. In the wake the sampling switches track and every pair sits in the park pattern, so the first share gives the middle level on every pair. The first conversion follows directly, and the first DONE, at the 32nd rising edge after the clock gate opens, marks the first valid code. DOUT reads 0 until then.

```
edge          1   2   3   4   ... 17  18  19  20  21  22  23  ... 31  32  33
PD        --__________________... ____________________________... ____________
CLK       --__--__--__--__--__... --__--__--__--__--__--__--__... --__--__--__
gated CLK ____--__--__--__--__... --__--__--__--__--__--__--__... --__--__--__
reset     --------____________... ____________________________... ____________
SAMPLE    ________------------------------------------________________________
DONE      ____________________... ____________________________... ____----____
DOUT      000000000000000000000000000000000000000000000000000000000000XXXX====
phase         sync wake, 16 cycles    conversion 1, states 0 to 14
```

SAMPLE is high from edge 2 to edge 22, which ends state 3 of the first conversion. At edge 18, where the wake ends, the counter and the wake flag change together, and the RTL's SAMPLE has a fall and rise of zero width there. In the gates this can be a short glitch on SAMPLE. The plates stay in the park pattern through that edge, and the switches track again for four cycles before the real hold, so such a glitch would be tracked out before the first sample is held. The convert bench starts every run at PD release and takes its first code through that edge on transistors, and the model holds a sample at the zero-width fall which the real fall replaces (model note). No gate-level simulation has looked for the glitch itself.

## Power-down

PD may rise in any state. It resets the logic at once, with no clock edge, and the clock gate closes at the next low phase of CLK. At PD's rising edge every control takes its power-down level: SAMPLE, STROBE, LSHORT, DONE and every SHARE go low, every pair and the LSB top nodes go to the park pattern, DOUT goes to 0, the bias branches are cut, IBIAS is shorted to VSS and both top plates are clamped to VSS. RANGE may change only while PD is high, and every release of PD is followed by the wake.

```
state     6   7   8
CLK       --__--__--__--__--__--__--__
PD        _________-------------------
gated CLK --__--__--__________________
reset     _________-------------------
STROBE    __--__--____________________
SAMPLE    ____________________________
plates    codecodec|pkparkparkparkpark
DOUT      =========0000000000000000000
```

With the sampling switches open, the move from a partial code to the park pattern returns each top plate to its held sample, and from tracking it hardly moves it. With VINP at 0.05 V and PD asserted in state 8, in state 15 and in the wake, the top plates stayed above -1.7 mV at ff_hot and -0.7 mV at ss_cold, and no thin-oxide device on the top plates or the preamp outputs saw more than 1.341 V and 1.094 V against VDD plus 10 % (1.452 V and 1.188 V). These are schematic figures from `make pd_entry` (Recorded runs, "Power-down entry"), made with the preamp's input pair at w=4u l=1u and not rerun since it was redrawn.

## Performance

The table is generated by scripts/datasheet.py (`make datasheet`) from the spec/table.md and spec/values.csv that signoff left in the runs named below it, and from the limits files of the specification and the project's own row in signoff/crimsar.toml. The circuits, benches and RTL that the runs simulated are those of this datasheet. Each figure's source says what it was simulated on. signoff's status column reads "on the schematic" for every converter row because only the arrays are drawn. The converter's benches simulate the extracted arrays with every other block as schematic. The fast-range power is the supply and reference currents integrated on the simulator's own time points, plus the bias current at VDD. The comparator noise is a .noise estimate of the preamplifier at 0.55 V of input common mode, not a transient noise figure of the clocked comparator.

<!-- BEGIN TABLES: generated by scripts/datasheet.py, edit the generator and not these lines -->
| Row | Limit | Figures | Source | Status | Run |
|---|---|---|---|---|---|
| convert_error_tt: Transistors, extracted arrays: 8 fast-range conversions of a sine, error after fitted offset and gain, typical | at most 1.5 LSB | 0.1626 LSB at tt | schematic, extracted arrays, logic as stdcell transistors | met on the schematic | 1 |
| convert_error: Transistors, extracted arrays: 8 fast-range conversions of a sine, error after fitted offset and gain, every corner | at most 3 LSB | 0.1626 LSB at tt; 0.2362 LSB at ss_cold; 0.4107 LSB at ff_hot | schematic, extracted arrays, logic as stdcell transistors | met on the schematic | 1 |
| model_agreement: Model codes against transistor codes on the fast-range run | at most 1 LSB | 1 LSB at tt; 0 LSB at ss_cold; 0 LSB at ff_hot | model against the schematic converter with extracted arrays | met on the schematic | 1 |
| power_fast: Transistors with logic: fast-range power at 1 MS/s | at most 150 uW | 28.29 uW at tt | schematic, extracted arrays, logic as stdcell transistors | met on the schematic | 1 |
| power_slow: Transistors with logic: slow-range quiescent draw plus fast-run energy per conversion above quiescent, at 62.5 kS/s | at most 15 uW | 3.854 uW at tt | schematic, extracted arrays, logic as stdcell transistors | met on the schematic | 1 |
| switch_sfdr: Transistors: bootstrapped switch loaded by the array, near-Nyquist full-scale sine at 1 MS/s | at least 68 dB | 105.8 dB at tt; 103.4 dB at ss_cold; 92.02 dB at ff_hot | schematic switches, comparator and drivers, extracted arrays | met on the schematic | 1 |
| comparator_time_fast: Schematic: decision time for a 0.5 LSB overdrive, fast range | at most 25 ns | 1.483 ns at ss_cold | schematic | met on the schematic | 1 |
| comparator_time_slow: Schematic: decision time for a 0.5 LSB overdrive, slow range | at most 500 ns | 1.523 ns at ss_cold | schematic | met on the schematic | 1 |
| comparator_noise: Schematic: fast-range input-referred noise, a .noise estimate | at most 500 uV | 202.1 uV at tt; 147.4 uV at ss_cold; 278 uV at ff_hot | schematic, a .noise estimate | met on the schematic | 1 |
| model_sndr: Model: SNDR at 1 MS/s, near-Nyquist input | at least 57 dB | 60.2 dB at tt; 60.2 dB at ss_cold; 59.36 dB at ff_hot | model, parameters from schematic decks with the extracted arrays | met on the schematic | 1 |
| model_sndr_stretch: Model: SNDR at 1 MS/s, near-Nyquist input (stretch) | at least 59 dB | 60.2 dB at tt; 60.2 dB at ss_cold; 59.36 dB at ff_hot | model, parameters from schematic decks with the extracted arrays | met on the schematic (stretch) | 1 |
| model_dnl: Model, fixed-seed mismatch: \|DNL\| | at most 0.8 LSB | 0.07816 to 0.3068 LSB at tt, seeds 1 to 10 | model, parameters from schematic decks with the extracted arrays, fixed-seed mismatch | met on the schematic | 1 |
| powerdown_leakage: Power-down leakage at 85 C (stretch) | at most 1 uA | 0.6708 uA at tt, 85 C; 0.2965 uA at ss_cold, 85 C; 2.483 uA at ff_hot, 85 C | schematic, extracted arrays, logic as stdcell transistors | missed on the schematic (stretch) | 1 |
| logic_bench: SAR logic self-checking bench: failed checks | at most 0 | 0 | RTL with the real-number front end, Icarus | met | 1 |
| logic_reset: SAR logic reset test in Icarus: outputs unknown after reset | at most 0 | 0 | RTL and synthesized gates, Icarus | met | 1 |
| flow_violations: SAR logic through the kit's OpenROAD flow: routing and antenna violations | at most 0 | 0 | routed block, stock OpenROAD flow | met | 1 |
| flow_setup_slack: SAR logic: worst setup slack over the slow and fast corners, 5% derate | at least 0 ns | 4.083 ns | routed block, stock OpenROAD flow, slow and fast Liberty | met | 1 |
| flow_hold_slack: SAR logic: worst hold slack over the slow and fast corners, 5% derate | at least 0 ns | 0.1174 ns | routed block, stock OpenROAD flow, slow and fast Liberty | met | 1 |
| model_levels: Model: its held charge against the arrays' transition levels from whole plate patterns, worst distance | at most 0.1 LSB | 0.003427 LSB at tt; 0.003269 LSB at ss_cold; 0.01859 LSB at ff_hot | model against the transition levels of the extracted arrays, schematic switches and comparator | met on the schematic | 1 |
| cdac_dnl: Extracted arrays alone: worst \|DNL\| of the codes from the group weights measured on the extracted netlist, no mismatch | at most 0.8 LSB | 0.1333 LSB at tt; 0.2579 LSB at ss_cold; 0.2935 LSB at ff_hot | extracted arrays, schematic switches and comparator | met | 2 |

Runs:

1. signoff run on a clean clone of commit 61af6a0
2. signoff run on a clean clone of commit 61af6a0, signoff/cdac.toml

Figure of merit, from the fast-range power at tt and the model's SNDR:

| SNDR (model) | ENOB | Power (tt) | Sample rate | Walden figure of merit |
|---|---|---|---|---|
| 60.20 dB at tt | 9.71 bits | 28.29 uW | 1 MS/s | 33.9 fJ a conversion step |
| 59.36 dB at ff_hot | 9.57 bits | 28.29 uW | 1 MS/s | 37.3 fJ a conversion step |
<!-- END TABLES -->

The figure of merit is P / (2^ENOB x fs) with ENOB = (SNDR - 1.76 dB) / 6.02 dB, the fast-range power at tt and 1 MS/s, and the model's SNDR of a -1 dBFS near-Nyquist sine. The power is that of the transistors, the SNDR that of the model.

## Full scale and gain

Top-plate sampling holds the input unattenuated while every DAC step is divided by the whole top-plate capacitance, parasitic included, so the codes clip before the nominal 2 Vpp. The cdac bench's reach is the input at which code 0's last decision flips, from a sample of -0.95 V (sign-off run 1, schematic with extracted arrays).

| Corner | Codes clip at | Full scale | Untrimmed gain error |
|---|---|---|---|
| tt | +-0.9581 V | 1.916 Vpp | +4.4 % |
| ss_cold | +-0.9599 V | 1.920 Vpp | +4.2 % |
| ff_hot | +-0.9557 V | 1.911 Vpp | +4.6 % |

The gain error is 2 Vpp over the full scale, less one. The convert bench's fitted gain, 1.042, 1.040 and 1.045 codes per LSB at tt, ss_cold and ff_hot, agrees with it. The full-scale ramp record clipped at +-0.9513, +-0.9518 and +-0.9476 V (Recorded runs, "Ends of the full-scale ramp", commit 7da8c1d), with the preamp's input pair at w=4u l=1u, whose larger gate charge on the top plates cost about 0.7 % of full scale. The test sines of the convert and model benches are at -1 dBFS (0.891 V peak), inside the clip at every corner.

## Recorded figures

Runs too long for CI are make targets whose results are kept in Recorded runs, failures too. These are their main figures. "Schematic arrays" marks the records made before the arrays were drawn, which have not been rerun on the extracted arrays.

| Figure | Value | Corner | Source | Record |
|---|---|---|---|---|
| arrays' transition levels from whole plate patterns, worst INL at ten codes, against the weights' at the same codes | 0.233, 0.305 and 0.154 LSB against 0.213, 0.297 and 0.129 LSB; 0.638, 0.485 and 0.720 LSB with the input pair at w=4u l=1u | tt, ss_cold, ff_hot | schematic, extracted arrays | "Transition levels of the arrays", commits 6f5e928 and 49be770 |
| model SNDR in the slow range, 62.5 kS/s | 60.43 dB, 60.32 dB, 59.80 dB | tt, ss_cold, ff_hot | model | "Model in the slow range and at the rows", commit 61af6a0 |
| model SNDR with the comparator noise at 500 uV and the switch's worst harmonic at -68 dBc | 57.49 dB | ff_hot | model | same |
| array \|DNL\| with the kit's mismatch, seeds 1 to 10 | 0.073 to 0.298 LSB, median 0.130 LSB | tt | extracted arrays, input pair at w=4u l=1u | "Array weights and comparator offset with mismatch" |
| comparator offset, fast range, seeds 1 to 10, mean and standard deviation | -3.63 mV and 5.40 mV, -3.10 mV and 5.29 mV | tt, ss_cold | schematic | `make comparator_offset` at commit 61af6a0 (README, Model) |
| where the codes clip | +-0.9513 V, +-0.9518 V, +-0.9476 V | tt, ss_cold, ff_hot | schematic, extracted arrays, input pair at w=4u l=1u | "Ends of the full-scale ramp", commit 7da8c1d |
| lowest top plate and largest thin-oxide voltage from PD entry in state 8, state 15 and the wake, VINP at 0.05 V | -1.7 mV and 1.341 V, -0.7 mV and 1.094 V | ff_hot, ss_cold | schematic, extracted arrays, input pair at w=4u l=1u | "Power-down entry", commit cea1400 |
| comparator input at the first strobe, +0.3 LSB against -0.3 LSB | 3.4 uV apart at most | every corner | schematic arrays | "Two conversions around zero" |
| codes with every flip-flop clock 0.337 ns late | the same eight codes as without | ff_hot | schematic arrays | "Clock insertion on the flip-flops" |
| LTOP range in slow-range conversions with every LSB bit on one side | 0.0089 to 0.9368 V | ff_hot | schematic arrays | "Slow-range codes with every LSB bit on one side" |
| inputs beyond reach, PD in state 8, RANGE changed under PD | codes saturate at 0 and 1023, no DONE for the cut conversion, DOUT 0 in power-down, first codes after each wake right | tt, ff_hot | schematic arrays | "Inputs beyond reach, power-down during a conversion, and a range change" |
| bit-9 pair's shared level above the middle | 3.6 to 4.4 mV fast range, within 0.37 mV slow range | tt, ff_hot | schematic arrays, earlier sequence | "Shared bottom-plate level" |
| two conversions at the crossings of supply, temperature and passives | 778 or 779 and 377 or 378 against 779 and 378, every row met but the power-down stretch row | crossings | schematic arrays, commit 131e15e | "Crossings of the specification's ranges" |
| comparator decision time from 0.05 LSB to full scale, both ranges | 0.473 to 0.762 ns, 0.840 to 1.896 ns, 0.293 to 0.463 ns; at ss_cold both fast-range decisions at 0.40 V of common mode wrong at 0.05, 0.1 and 0.2 LSB | tt, ss_cold, ff_hot | schematic | "Comparator decision time against overdrive", commit e5c5134 |
| switch SFDR from 31.25 to 468.75 kHz | 105.84 to 118.79 dB, 103.43 to 104.88 dB | tt, ss_cold | schematic switches, extracted arrays | "Switch SFDR against input frequency", commit e5c5134 |

## Plots

The plots below are generated by scripts/plots.py (`make plots`), and the note under each names its run. The model's runs are those of the model bench in sign-off run 1 above (`signoff run signoff/crimsar.toml` on commit 61af6a0), so they are the model_sndr and model_dnl figures of the table. The sweeps are recorded in Recorded runs ("Comparator decision time against overdrive" and "Switch SFDR against input frequency").

![Model output spectrum at ff_hot](model_spectrum.png)

The model's spectrum at ff_hot, the corner of the lowest SNDR: 4096 conversions of a 471.4 kHz sine at -1 dBFS of 2 Vpp, with no window. SNDR 59.36 dB, SFDR 71.31 dB, ENOB 9.57 bits. The largest spur is the aliased third harmonic at -71.9 dBFS. The signal reads -0.62 dBFS because the codes clip at 1.911 Vpp at ff_hot (Full scale and gain). Model, with its block parameters from schematic decks with the extracted arrays and its held charge fitted to the arrays' transition levels.

![Model DNL and INL](model_linearity.png)

DNL and end-point INL by code density of a 32768-conversion ramp, at the run of largest |DNL| among the three corners and the ten mismatch seeds at tt: ff_hot with no mismatch, with |DNL| 0.315 LSB at code 511 and |INL| 0.471 LSB at code 286, no missing codes. The largest step sits at mid-scale, where group 9 meets groups 8 to 1, and smaller steps recur every 32 codes. Model, with its block parameters from schematic decks with the extracted arrays.

![Comparator decision time against overdrive](comparator_overdrive.png)

Decision time of the comparator, STROBE to DEC at half VDD, from 0.05 LSB to full scale, each decision after a full-scale decision of the other sign, the slower of two common modes (0.40 V and 0.65 V) and of both signs. At ss_cold in the fast range the decisions at 0.40 V of common mode went the wrong way at 0.05, 0.1 and 0.2 LSB (crosses), so the comparator carries between 0.2 and 0.5 LSB of its last decision there. At the rows' 0.5 LSB and ss_cold it takes 1.483 ns and 1.523 ns. Schematic, `make comparator_overdrive` on commit e5c5134.

![Switch SFDR against input frequency](switch_sfdr.png)

SFDR of 32 held samples of a 2 Vpp differential sine at odd multiples of 1/32 of 1 MS/s, at tt and ss_cold: 105.84 to 118.79 dB and 103.43 to 104.88 dB. The dotted line is the switch_sfdr limit, which holds at 15/32 of 1 MS/s. Schematic switches on the extracted arrays, `make sample_frequency` on commit e5c5134.

![Drawn arrays and their switches](crimsar_cdac.png)

The drawn core: both arrays and their switches as drawn in Magic, from the GDS that `make layout` writes (`make layout_png`). Only the arrays are drawn; every other block is a schematic.

## SAR logic

The logic is 22 flip-flops, the 10 DOUT latches and the clock gate's latch. It is simulated as the kit's stdcell transistors in every converter bench, and judged on its own by three runs in the sign-off.

| Check | Result | Source |
|---|---|---|
| self-checking bench: 169 codes in both ranges against the ideal, DONE's timing, PD entry in state 8, state 15, the wake and state 11, RANGE changed under PD | 0 failed checks | RTL with the model's front end, Icarus |
| reset test from PD at power-up, every output at every clock edge and output change | 0 unknown bits | RTL and synthesized gates, Icarus |
| the kit's stock OpenROAD flow with the slow and fast Liberty and a 5 % derate | 0 routing and antenna violations, setup slack 4.083 ns, hold slack 0.117 ns | routed block |
| routed block | 15698 um2 die, 7804 um2 core, 230 cells | routed block |

DEC is constrained as launched by CLK's falling edge, with a minimum delay of 0.225 ns, the fastest STROBE to DEC decision at ff_hot on the schematic (full-scale overdrive, Recorded runs, "Comparator decision time against overdrive"; the same with the input pair before and after it was redrawn), and a maximum of 27 ns. DEC's own hold slack at the fast corner is 31.30 ns (report_checks from DEC on the routed block of commit 42d5b62). The routed block is not the netlist that the converter benches simulate, which is the Yosys netlist at the typical corner.

## Not met

| Item | Best figure | Limit | Reason |
|---|---|---|---|
| powerdown_leakage (stretch) | 2.483 uA at ff_hot, 85 C (0.671 uA at tt and 0.296 uA at ss_cold, 85 C) | 1 uA | The DAC drivers and the logic leak at ff and 85 C, and the logic alone leaks about 1 uA there. A supply switch on the logic met the row in two copies: in the first (0.663 uA) DOUT and DONE were undriven in power-down, and in the second (0.915 uA, every logic output held from VDD) the convert bench stopped at ss_cold 2 ns into the power-up. Neither is in the product (power-down note). |
| planted fault boost_bottom_body | switch_sfdr moves by at most 0.54 dB | caught by switch_sfdr | The 4 um device and the large boost capacitor still bring the bottom plate to VIN within tracking, so the row does not see the slip. It stays in the sign-off as a listed miss. |
