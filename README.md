# crimsar

crimsar is a 10-bit differential SAR ADC hard macro on IHP SG13G2 for a low-power microcontroller. It converts at 1 MS/s from a 16 MHz clock, or at 62.5 kS/s from a 1 MHz clock when RANGE is high, and PD turns it off. The input is sampled by two gate-bootstrapped switches onto the top plates of two split binary-weighted arrays of 47 cap_cmim units a side. Merged-capacitor switching resolves the first bit without moving a bottom plate, and the middle level comes from charge sharing between the P and N bottom plates, so the macro has no common-mode reference. A resistively loaded preamplifier and a regenerative latch compare, and SAR logic synthesized to sg13g2_stdcell runs the 16-cycle sequence.

## Block diagram

```
 VINP -> [crimsar_bootstrap] -> TOPP --+-- [crimsar_cdac: 2 x 47 units, bottom-plate, share and LTOP switches]
 VINN -> [crimsar_bootstrap] -> TOPN --+                 ^ gate nets
                                       |          [crimsar_dac_driver]
                                       v                 ^ SHARE, PUP, NUP, LTOP controls
 IBIAS -> [crimsar_bias] -> VBN -> [crimsar_comparator] -> DEC -> [crimsar_sar] -> DOUT[9:0], DONE
 RANGE, PD ---------^                  ^ STROBE, SAMPLE            ^ CLK, PD
 REFP, REFN -> about 20 pF of decoupling (8 cap_cmim of 40 um x 40 um) -> arrays
```

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | input | 0.05 to 1.05 V each, 0.55 V common mode, 2 Vpp differential full scale |
| REFP, REFN | input | 1.0 V and 0 V |
| IBIAS | input | 1 uA into the pin, shorted to VSS while PD is high |
| CLK | input | 16 MHz, or 1 MHz in the slow range |
| RANGE | input | 0 fast, 1 slow, changed only while PD is high |
| PD | input | 1 gates the clock, resets the logic, turns every bias current off, holds the bottom plates in the park pattern and clamps the top plates to VSS; may rise in any state |
| DOUT[9:0] | output | offset binary, new when DONE is high |
| DONE | output | high for one clock cycle per conversion |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the schematic (kit models, junction areas and estimated wire loads) with the capacitor arrays and their switches extracted from their layout, and with the logic as stdcell transistors wherever the whole converter runs. signoff labels these rows "schematic", since every other block is. The model rows are the real-number model's, with its parameters from block decks on the same schematic and extracted arrays, and are marked as model figures. Every figure is from `signoff run signoff/crimsar.toml` and `signoff run signoff/cdac.toml` on a clean clone of commit 61af6a0 on the eight-core development machine, whose circuits, benches and RTL are those of this text.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| convert_error_tt, convert_error | 1.5 LSB, 3 LSB max | 0.163 LSB | convert, tt |
| convert_error | 3 LSB max | 0.236 LSB | convert, ss_cold |
| convert_error | 3 LSB max | 0.411 LSB | convert, ff_hot |
| power_fast | 150 uW max | 28.29 uW | convert, tt |
| power_slow | 15 uW max | 3.85 uW | convert, tt |
| switch_sfdr | 68 dB min | 105.84 dB | sample, tt |
| switch_sfdr | 68 dB min | 103.43 dB | sample, ss_cold |
| switch_sfdr | 68 dB min | 92.02 dB | sample, ff_hot |
| comparator_time_fast | 25 ns max | 1.483 ns | comparator, ss_cold |
| comparator_time_slow | 500 ns max | 1.523 ns | comparator, ss_cold |
| comparator_noise | 500 uV max | 202.13 uV | comparator_noise, tt |
| comparator_noise | 500 uV max | 147.44 uV | comparator_noise, ss_cold |
| comparator_noise | 500 uV max | 278.05 uV | comparator_noise, ff_hot |
| powerdown_leakage (stretch) | 1 uA max | 0.671 uA | powerdown, tt at 85 C |
| powerdown_leakage (stretch) | 1 uA max | 0.296 uA | powerdown, ss_cold at 85 C |
| powerdown_leakage (stretch) | 1 uA max | 2.483 uA, not met | powerdown, ff_hot at 85 C |
| cdac_dnl | 0.8 LSB max | 0.133, 0.258, 0.294 LSB | cdac (signoff/cdac.toml), tt, ss_cold, ff_hot, extracted arrays alone |
| model_sndr, model_sndr_stretch | 57 dB min, 59 dB min (stretch) | 60.20 dB, model | model, tt |
| model_sndr, model_sndr_stretch | 57 dB min, 59 dB min (stretch) | 60.20 dB, model | model, ss_cold |
| model_sndr, model_sndr_stretch | 57 dB min, 59 dB min (stretch) | 59.36 dB, model | model, ff_hot |
| model_dnl | 0.8 LSB max, 10 seeds | 0.078 to 0.307 LSB, model | model, tt, seeds 1 to 10 |
| model_levels (the project's own row) | 0.1 LSB max | 0.003, 0.003, 0.019 LSB, model against the measured levels | model, tt, ss_cold, ff_hot |
| model_agreement | 1 LSB max | 1, 0 and 0 LSB, model against transistors | convert, tt, ss_cold, ff_hot |
| logic_bench, logic_reset | 0 failed checks, 0 unknown outputs | 0 and 0, RTL and gates in Icarus | logic (SAR logic below) |
| flow_violations | 0 | 0 | flow, routed block of 15698 um2 (SAR logic below) |
| flow_setup_slack, flow_hold_slack | 0 ns min | 4.083 ns and 0.117 ns, worst of slow and fast with a 5 % derate | flow |

The preamp's input pair is drawn at w=2u l=0.25u. At w=4u l=1u its gate charge, which follows the tail as the held differential steers it, bent the arrays' transfer about mid-scale and cost the model 3.2 dB of SNDR at ff_hot once the model took the measured transition levels (array transfer note). The same charge turned the common-mode step that the switches leave at the hold into a third harmonic, so with the smaller pair the sample bench's SFDR rose from 74.76 to 103.43 dB at ss_cold and from 92.44 to 105.84 dB at tt, and the convert error fell from 0.338 and 0.485 LSB to 0.163 and 0.411 LSB at tt and ff_hot. It rose from 0.096 to 0.236 LSB at ss_cold. The figures before the change are from the clean-clone `.ci/run` of commit 457e321.

The sample bench holds the comparator and the DAC drivers, and the top plates have power-down clamps. The sample bench holds the comparator's preamp short until the held sample is read, because the preamp's swing after the hold belongs to the comparator's decisions and not to the switch (bootstrapped switch note). The power-down note has the clamps, where the leakage goes, and the three attempts on the stretch row.

PD may rise in any state. The logic then drives every bottom-plate pair to the park pattern, group 9 with its P plate at REFN and every other group with its P plate at REFP, whose shift of the top plates from the shared levels is about 1 mV, so a held sample stays where it was and a tracking top plate hardly moves. The same pattern holds the plates in the wake and in states 15 and 0 of every conversion, with the sampling switches off in state 15 and the pairs shared from state 1 (power-down entry note). With VINP at 0.05 V and PD asserted in state 8, in state 15 and in the wake, the top plates stayed above -1.7 mV at ff_hot and -0.7 mV at ss_cold from PD's rising edge to the end of the next wake, and no thin-oxide device on the top plates or the preamp outputs saw more than 1.341 V and 1.094 V, against VDD plus 10 % (1.452 V and 1.188 V). Before the change the same entries took TOPP to -0.708 V at ff_hot (`make pd_entry` at commit cea1400, records, with the input pair at w=4u l=1u and not rerun since). The pattern cost 1.4 uW of fast power at tt by the even-grid average that the convert bench used then, and raised the power-down leakage at ff_hot from 2.317 to 2.528 uA.

The convert bench also prints the aperture delay that its fit finds and the converter's own sampling instant from its held top plates (`sampling_instant_ns`), and the sample bench prints its own from its held samples. All are negative, so the held sample matches the input ahead of SAMPLE's falling crossing.

| Corner | convert, fitted | convert, held top plates | sample, held samples | convert gain |
|---|---|---|---|---|
| tt | -1.304 ns | -1.045 ns | -1.031 ns | 1.042 code per LSB |
| ss_cold | -2.163 ns | -2.237 ns | -2.248 ns | 1.040 code per LSB |
| ff_hot | -1.203 ns | -0.797 ns | -0.778 ns | 1.045 code per LSB |

The sample bench lies within 0.02 ns of the converter's own instant at every corner (design review, finding 22). With the input pair at w=4u l=1u it had been 0.156 ns away at ss_cold, where the preamp's pull after the hold aliased onto the convert bench's eight phases (bootstrapped switch note).

The comparator noise is a .noise estimate of the preamplifier at 0.55 V of input common mode, not a transient noise figure of the clocked comparator. The convert bench converts a -1 dBFS sine at 3/8 of the sample rate, so eight conversions take it at eight phases 45 degrees apart. It runs them in one deck from power-up, with the clock running from PD release as a microcontroller starts the macro. Each code's ideal is the input at the converter's own sampling instant, SAMPLE's falling crossing plus an aperture delay that is fitted together with the offset and gain, as in the three-parameter sine fit of the IEEE Standard for Terminology and Test Methods for Analog-to-Digital Converters. The error is the worst distance of the eight codes from that fit. The fitted gain, 1.040 to 1.045 code per LSB, is the untrimmed gain error expected from the top-plate parasitic, which every DAC step divides by while the input is held unattenuated.

The convert bench takes the fast-range power as the supply and reference currents integrated by the trapezoidal rule on the simulator's own time points over the eight conversions, with the window's ends interpolated, plus the bias current at VDD. The logic draws its current in spikes of about 0.1 ns at each clock edge, which an even grid of 4 ns, as the bench used before, sampled rather than integrated: it signed 24.78 uW for a run whose own points give about 29 uW (design review, finding 23).

Rows and checks not met are on `signoff/pending` with the reason.

## Model

The real-number model (model/, run in Icarus) is the logic's own RTL with the sampling switches, arrays and comparator as equations, whose parameters come from short block decks at the corner and seed of each run: the group weights from the cdac deck and the held charge fitted to the transition levels that the same deck measures with whole plate patterns, the switch's aperture delay and distortion from eight samples of the sample deck, the comparator's noise from its .noise estimate, kT/C from the differential top-plate capacitance, and with a seed the comparator's offset (model note). The model bench converts a -1 dBFS sine of 1931 cycles in 4096 conversions (471 kHz), whose 0.891 V peak sits 64 to 69 mV inside the cdac deck's reach of 0.956 to 0.960 V, and a ramp of 32768 conversions for DNL by code density, with the model's noise off. scripts/adc_metrics.py computes SNDR, ENOB, SFDR, DNL and INL with numpy's FFT and is tested on known answers, among them the ideal 10-bit quantizer's 61.96 dB. The convert bench runs the same decks and the model with its noise off on its own eight inputs, and prints the largest code difference from the transistors as model_lsb. The model figures below are from the sign-off run of commit 61af6a0 named above.

| Figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, -1 dBFS at 471 kHz, 1 MS/s | 60.20 dB | 60.20 dB | 59.36 dB |
| ENOB | 9.71 bits | 9.71 bits | 9.57 bits |
| SFDR | 74.2 dB | 73.7 dB | 71.3 dB |
| worst \|DNL\|, no mismatch | 0.139 LSB | 0.267 LSB | 0.315 LSB |
| worst \|INL\|, end points | 0.296 LSB | 0.358 LSB | 0.471 LSB |
| worst INL of the ten measured transition levels | 0.233 LSB | 0.305 LSB | 0.154 LSB |
| worst INL of the weights at the same codes | 0.213 LSB | 0.297 LSB | 0.129 LSB |
| held charge: bend, its width, cubic term | 0.031 LSB, 114 mV, 0.021 LSB/V^3 | 0.030 LSB, 83 mV, 0.069 LSB/V^3 | 0.038 LSB, 141 mV, 0.020 LSB/V^3 |
| worst distance of a measured level from the held charge (model_levels) | 0.003 LSB | 0.003 LSB | 0.019 LSB |
| comparator noise, .noise estimate | 202.1 uV | 147.4 uV | 278.0 uV |
| kT/C, differential, on 0.662 / 0.723 / 0.600 pF | 79.1 uV | 66.7 uV | 90.8 uV |
| sampling gain and aperture delay from the sample deck | 0.9964, -1.037 ns | 0.9967, -2.255 ns | 0.9961, -0.785 ns |
| codes against the transistors | two differ by 1 | all eight equal | all eight equal |

With mismatch at tt (seeds 1 to 10) the worst |DNL| was 0.078 to 0.307 LSB and the worst |INL| 0.198 to 0.424 LSB. MODEL_RECORDS_SENTENCE The DNL resolution of the ramp is 0.033 LSB (31 hits a code).

Block figures that no row holds. The convert figures are from the same run, integrated on the simulator's own time points; the cdac_share figures are from the schematic arrays, before the layout, and were not rerun.

| Figure | tt | ss_cold | Bench |
|---|---|---|---|
| share time constant, 16-unit pair | 1.21 ns | 2.51 ns | cdac_share |
| share residue after the previous code 0x3FF or 0x000 | below 1e-5 mV | below 1e-5 mV | cdac_share |
| driver delay | 1.10 ns | 1.49 ns | cdac_share |
| break-before-make gap | 0.76 ns | 0.95 ns | cdac_share |
| fast quiescent draw, clock stopped after the last conversion | 12.99 uW | | convert |
| energy per conversion above it | 15.31 pJ | | convert |
| slow quiescent draw, clock stopped in the wake state | 2.90 uW | | convert |
| Walden figure of merit, fast-range power at tt over 2^ENOB x 1 MS/s, ENOB from the model's SNDR | 33.9 fJ a conversion step, 37.3 fJ with the ENOB of ff_hot | | convert and model |
| comparator input-referred offset, fast range, seeds 1 to 10, mean and standard deviation | -3.63 mV, 5.40 mV | -3.10 mV, 5.29 mV | comparator_offset |
| largest offset of those ten | -11.28 mV | -10.94 mV | comparator_offset |

The offset figures are from `make comparator_offset` at tt and ss_cold on commit 61af6a0. With the input pair at w=4u l=1u the same seeds gave -2.23 and -1.68 mV of mean and 2.60 and 2.19 mV of standard deviation; the pair's eighth of the gate area doubles the spread, which stays untrimmed like every error of the macro. The offset bench bisects a DC differential input at 0.55 V of common mode, one strobe a step, down to 5 uV. With a seed, signoff loads the kit's mismatch sections (mos_tt_mismatch and the like), whose MOS and resistor parameters are drawn with agauss and gauss. In a plain ngspice deck with those sections, two equal devices got different delvto under each seed, other values under another seed, and the same values after alterparam and reset. Without a seed the bench gives 0.002 mV at tt and at ss_cold, within the bisection's resolution.

The cdac bench measures the group weights of both arrays with the sampling switches holding and the comparator loading the top plates. Each weight is taken from a move that leaves about 1 LSB on the top plates, where the comparator decides, and scripts/cdac_dnl.py turns the weights into the transition levels of merged-capacitor switching and the worst |DNL| over codes 1 to 1022. The top plates carry the converter's 10 fF route, and the preamp outputs stay shorted so that every read finds them balanced, as at a transition. After the moves, ten whole plate patterns from the same mid-scale hold read the transition levels of ten codes (array transfer note), which go to levels.txt with the weights in weights.txt, and cdac_dnl.py prints their worst INL beside the weights' INL at the same codes. A second sample of -0.95 V then takes code 0's last decision, whose residue gives the reach, and the weights are scaled so that their transition levels clip there (held gain 0.9971, 0.9974 and 0.9971 at tt, ss_cold and ff_hot, the sampling pedestal and the held charge of a large input together; Recorded runs, "Array weights and the converter's gain"). The figures below are on the extracted arrays, from the sign-off run of commit 61af6a0 (row cdac_dnl, at most 0.8 LSB), with the switches, comparator and drivers as schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst \|DNL\|, no mismatch | 0.133 LSB | 0.258 LSB | 0.294 LSB |
| worst INL of the ten measured transition levels, end points | 0.233 LSB | 0.305 LSB | 0.154 LSB |
| worst INL of the weights at the same codes | 0.213 LSB | 0.297 LSB | 0.129 LSB |
| reach, the transition out of code 0 (differential) | 0.958 V | 0.960 V | 0.956 V |
| group 5 (1 unit) | 15.34 LSB | 15.38 LSB | 15.30 LSB |
| group 4 (8 LSB units) | 7.664 LSB | 7.610 LSB | 7.726 LSB |

The coupling capacitor was sized on the extracted LSB top node, which carries 7.4 fF to its own TOP node besides 16 fF to VSS, and the units' parasitics were evened out in a third pass of the layout (layout note). The LSB section then sits within 0.1 % of its weight at tt, 1.0 % light at ss_cold and 1.0 % heavy at ff_hot, where the MIM and the wiring capacitance move apart. With the kit's capacitor and transistor mismatch at tt (`make cdac_mismatch`, seeds 1 to 10, extracted arrays, recorded with the input pair at w=4u l=1u) the worst |DNL| ranged from 0.073 to 0.298 LSB with a median of 0.130 LSB, against the specification's 0.8 LSB for the model. On the schematic arrays, before the layout, the same seeds gave 0.305 to 0.558 LSB.

## Drawn arrays

The arrays and their switches are the only drawn block (layout note, doc/crimsar_cdac.png). `make layout` runs layout/crimsar_cdac.tcl in Magic, which stops on any error of Magic's own DRC, and `signoff run signoff/cdac.toml` judges the GDS: zero errors in the kit's KLayout deck (density rules aside, as for any block short of a finished tile), an LVS match of 151 devices and 63 ports, and capacitance-only extraction, whose netlist every bench that holds crimsar_cdac simulates.

| Figure | Value | Source |
|---|---|---|
| area | 197.2 um x 101.1 um, 20272 um2 | signoff, crimsar_cdac.area_um2 |
| extracted wiring capacitance, whole block | 1094 fF | signoff, crimsar_cdac.wiring_fF |
| TOPP wiring, to VSS | 27.6 fF | extracted netlist |
| TOPP wiring, to its own bottom plates | 30.9 fF (0.94 to 1.05 fF a unit) | extracted netlist |
| LTOPP wiring, to VSS, TOPP and LTOPN | 16.3 fF, 7.4 fF, 3.3 fF | extracted netlist |
| farthest N+ point from a substrate tie (LU.b, 20 um) | 3.2 um | scripts/kit_rules.py |
| smallest space beside a wide line | 0.30 um on Metal5 (0.24 um) | scripts/kit_rules.py |

scripts/kit_rules.py measures two of the kit's rules on the GDS itself, LU.b and the spaces beside wide lines on Metal1 to Metal5 and TopMetal2, and `.ci/run` prints its result. Its tests build small layouts from tests/cases/kit_rules that break each rule by a little and pass it by a little.

## SAR logic

rtl/crimsar_sar.sv is the 16-state sequencer and successive-approximation register, 22 flip-flops, the 10 DOUT latches and the clock gate's latch. scripts/logic.py runs two Icarus benches on it and prints the two logic rows.

benches/crimsar_sar_tb.sv drives the logic through the model's front end (model/crimsar_frontend.sv) with binary weights, no offset and no noise, so the ideal code of every input is known. It converts 80 inputs in the fast range (both ends and beyond reach, mid-scale and its neighbours, every power-of-two transition from both sides at +-0.25 LSB, and 32 seeded inputs a quarter, half or three quarters of an LSB off a transition) and the same set with another seed at 1000 ns a clock after RANGE is changed under PD. It asserts PD a quarter clock into state 8, state 15, wake state 5 and, with the clock low, state 11, and holds the full output vector against the sequence at every state and clock phase. At each PD entry it checks, before any clock edge, that every pair shows the park pattern, that SAMPLE, STROBE, LSHORT and every SHARE are low, and that a charge model of the top plates leaves each within 2 LSB of its last held value. It also checks when DONE comes (the first at the 32nd rising edge after PD falls, then every 16), that DOUT changes only while DONE is high, and that the gated clock stays low in power-down. The zero-width SAMPLE pulse where the wake ends (model note) is allowed only at that edge and is not taken as a hold.

benches/crimsar_sar_reset_tb.sv holds PD high from power-up with CLK unknown for the first 17 ns, then releases it, converts, asserts PD with the clock low, releases it again and converts. It counts every output bit that is x or z at either clock edge or at any output change from the first clock edge on. It runs on the RTL and on the synthesized gate netlist with the kit's cell models (zero delay), and reset_unknowns is the sum of both.

| Row | Limit | Figure | Run |
|---|---|---|---|
| logic_bench | 0 failed checks | 0 failed checks, 169 codes at 5705 check points with 5 power-down entries | `signoff sim signoff/crimsar.toml logic --corner tt`, commit 8ec6688 |
| logic_reset | 0 unknown outputs | 0 on the RTL and 0 on the gates | same run |

The run takes about 1.5 s. The logic's planted faults (next section) were each shown failing a row on a patched copy, and every check of the bench was shown failing on a throw-away patch of the RTL except the bench's cycle limit, which no logic fault can reach and which was shown only by lowering the limit in a copy of the bench.

The kit's stock OpenROAD flow (OpenROAD-flow-scripts in FLOW_HOME, platform ihp-sg13g2, unmodified) takes the same RTL from synthesis to a routed and filled block. scripts/flow.py runs it with the design settings in flow/config.mk on two cores with a fixed seed, so every host routes the same block, and then times the final block with its extracted parasitics by flow/slack.tcl, one corner at a time with only that corner's Liberty loaded. The corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and the SDC (flow/crimsar_sar.sdc) derates every delay by 5 % both ways. CLK is constrained at 62.5 ns, since the 1 MHz clock of the slow range only stretches every path. DEC is launched by CLK's falling edge, because STROBE rises there and the comparator's SR latch holds DEC until the next strobe. Its minimum input delay is the fastest STROBE to DEC decision, 0.225 ns at ff_hot with a full-scale overdrive (slow range, schematic, `make comparator_overdrive`, Recorded runs), and its maximum is the specification's 25 ns decision time plus 2 ns for CLK to STROBE (design review, finding 3). PD is asynchronous and gets a one-period bound with no hold check. The outputs have no output delay, since the analog controls are timed in the convert bench with the logic as transistors and DOUT is read while DONE is high for a whole cycle, and the DOUT latches get no clock, because DONE opens them for all of state 14 while no decision changes. The timing report lists those latch pins and outputs as unconstrained.

| Row or figure | Limit | Figure | Run |
|---|---|---|---|
| flow_violations | 0 | 0 routing DRC violations and 0 antenna violations | `signoff sim signoff/crimsar.toml flow --corner tt`, commit 586715f |
| flow_setup_slack | 0 ns min | 4.083 ns at slow, 4.189 ns at fast | same run |
| flow_hold_slack | 0 ns min | 0.277 ns at slow, 0.117 ns at fast | same run |
| routed block, die | | 15698 um2 | same run |
| routed block, core | | 7804 um2, 30 % utilization target | same run |
| placed cells | | 230 cells, 3084 um2 | same run |

Setup is set by the DEC path, half a clock less the 27 ns input delay. DEC's hold slack is about 31.4 ns, because DEC only changes after a falling edge, and the worst hold path is the release synchronizer's second stage at fast. The flow takes 46 to 94 s on two cores of the development machine. The routed block is not the netlist that the transistor benches simulate. Those use the Yosys netlist of synth/crimsar_sar.tcl at the typical corner, without placement or wires.

## Planted faults

The sign-off plants each fault below in a copy of the project and reruns the row it names at every corner of that row. The logic's faults remake the gate netlist first. The figures of the first three are from the sign-off run of commit 61af6a0.

| Fault | Slip | Row | Caught |
|---|---|---|---|
| bias_diode_width | the bias mirror diode drawn at w=40u in place of w=4u | comparator_noise | yes, 1879, 1879 and 1502 uV at tt, ss_cold and ff_hot |
| boost_bottom_body | XMBOT, the boost capacitor's bottom-plate NMOS, with its body on VSS instead of the isolated well | switch_sfdr | no, 107.99, 103.13 and 92.94 dB against 105.84, 103.43 and 92.02 dB clean; listed as a miss in `signoff/pending` |
| unit_wrong_plate | one unit of group 9 in each array given group 8 in the layout's group map, so its bottom plate lands on the group 8 line beside it | lvs (signoff/cdac.toml) | yes, by the LVS match |
| preamp_tail_units | XMTAIL, the preamp's tail, drawn as one bias unit (w=4u, ng=1) in place of eight | model_sndr | yes at ff_hot, 56.32 dB from 763 uV of comparator noise; 58.44 dB at tt and 59.44 dB at ss_cold (model) |
| late_capture | decision 5 captured in state 9 in place of state 8 | logic_bench | yes, 171 failed checks (scripts/logic.py on a patched copy) |
| early_done | DONE decoded in state 13 in place of state 14 | logic_bench | yes, 338 failed checks (same) |
| awake_reset | the wake flag without its reset from run | logic_reset | yes, 1032 unknown output bits on the RTL (same). Yosys takes the unreset flag for a constant, so the gates show none. |

## Simulator time

The whole converter is about 2100 MOS (1458 of them in the synthesized logic and 476 in the DAC drivers) and 108 cap_cmim, all PSP 103 instances whose evaluation takes 90 % of a run. The convert decks use KLU, the trapezoidal rule at reltol 2e-4, and clock edges written as runs of breakpoints. Against Gear at reltol 1e-4 on the two-conversion deck of the first timeline (four edge segments) these settings gave the same codes and every comparator input within 0.1 mV at each corner, in 60 % of the CPU time. On the deck of one run from power-up (`make integration`, doc/records.rst) they did so at tt and ff_hot, while at ss_cold one decision flipped where the reference's comparator input was 19 uV. On the present deck, rerun at ss_cold only, the codes agreed and every strobe was within 0.072 mV. The simulation-time note in doc/notes has the measured account, the ff_hot stall and its cause (a NaN from the PSP model at a Newton iterate, from which ngspice cannot recover), and the settings that were tried and rejected. In the sign-off run on two cores, the convert bench took 1017 s of simulator CPU time at tt, 1016 s at ss_cold and 904 s at ff_hot, one deck of about 19000 time points each with no stalled run. Another machine of the same kind took 1520 to 1586 s for the same decks, so the bench allows 53 minutes a corner, twice the slowest of these. On the extracted arrays, in the clean-clone run at 20bc5d2 on eight cores, it took 1019 s at tt, 1034 s at ss_cold and 991 s at ff_hot, again with no stalled run. The extracted cdac bench runs on Sparse, because KLU lost its way at the first share on that netlist (simulation-time note), and takes about a minute and a half a corner with its ten level patterns. In the sign-off run of commit 61af6a0 the convert decks did 93674 to 97687 iterations a corner, as before, and the whole sign-off did 5127253049 of simulator work against the budget of 5230137156, in 248 ngspice runs. Its CPU times are not given, because other runs shared the cores.

## Getting started

The EDA tools and the IHP SG13G2 kit must be installed (ngspice 45, Yosys with read_slang, Magic, Icarus Verilog 13 first on PATH, a Python with the klayout module in PYTHON_EXE, and the kit under PDK_ROOT), as must `signoff`, the sign-off command that this project needs. The converter is judged only by `signoff run signoff/crimsar.toml` and the drawn arrays by `signoff run signoff/cdac.toml`, and only a last line of SIGNOFF PASS is signed off. While anything stays on `signoff/pending`, the verdict of the converter is SIGNOFF OPEN.

Synthesize the logic and run the converter at typical, which prints its codes, error and power:

```
make convert
```

Run the tests of the measurement scripts:

```
make test
```

`.ci/run` installs what it needs, builds the logic, the generated netlists and the layout, runs the tests and the kit-rule script, then the whole sign-off of every configuration in signoff/, and prints `signoff/pending`. The sign-off's budget is counted in simulator work, the sum over every ngspice run of its total iterations times its circuit equations, because CPU time differs between hosts. scripts/simulator_work.py sums it from the logs, and the run fails over the budget or for a simulation log without its counts. The CPU time is printed beside it and gates nothing.

## Make targets

| Target | Run |
|---|---|
| synth | Yosys synthesis of rtl/crimsar_sar.sv and its transistor-level SPICE netlist |
| netlists | the array and driver netlists from scripts/cdac_netlist.py, compared with the committed ones by sign-off |
| layout | the arrays' GDS from layout/crimsar_cdac.tcl in Magic |
| kit_rules | LU.b and the wide-line spaces measured on that GDS by scripts/kit_rules.py |
| layout_png | doc/crimsar_cdac.png from the GDS, with the kit's layer colours |
| test | pytest on the measurement scripts and the model |
| model | the real-number model and its Icarus bench, built into build/model |
| logic | the SAR logic's self-checking bench and its reset test |
| flow | the kit's stock OpenROAD flow on the SAR logic, in build/flow |
| datasheet | the tables of doc/datasheet.md from a finished sign-off (LABEL names the run) |
| convert, sample, comparator, comparator_noise, cdac, cdac_share, powerdown, bootstrap_dc | one bench at CORNER (default tt) |
| weight_codes | the SAR codes from a cdac run's weights for a convert run's inputs at their fitted instants, against the transistors' codes (WEIGHTS, CODES) |
| cdac_mismatch | the cdac bench on the extracted arrays at tt with 10 fixed mismatch seeds |
| comparator_offset | the comparator's input-referred offset at CORNER over seeds 1 to 10 |
| timed | two conversions at tt, with the wall time |
| integration | two conversions at CORNER with the chosen integration settings and with the Gear reference, compared by scripts/integration_check.py |
| shared_level, shared_level_slow | the shared bottom-plate level over many conversions, recorded in doc/records.rst |
| ltop, clock_insertion, ramp, zero_crossing, bad_inputs, pd_entry | the recorded sequences of scripts/records.py on the whole converter (slow-range codes with every LSB bit on one side, late flip-flop clocks, the ends of the ramp, +-0.3 LSB, inputs beyond reach with power-down and range changes, PD asserted in state 8, in state 15 and in the wake), recorded in doc/records.rst |
| model_records | the model in the slow range at every corner and at ff_hot with the comparator's noise and the switch's distortion at their rows, recorded in doc/records.rst |
| crossings | each block's shortest bench at the crossings of the specification's supply, temperature and process ranges, recorded in doc/records.rst |
| comparator_overdrive, sample_frequency | the comparator's decision time from 0.05 LSB to full scale at every corner, and the switch's SFDR at five input frequencies at tt and ss_cold, recorded in doc/records.rst |
| model_runs | the model bench at its rows' corners and mismatch seeds, for the plots |
| plots | the datasheet's PNGs in doc/ from the model runs and the two sweeps, by scripts/plots.py in a venv with matplotlib (RUN_COMMIT names the runs' commit) |
| signoff | the whole sign-off of both configurations |

## Documents

- doc/datasheet.md, the pins, timing and every figure with its source
- doc/design_review.rst, the faults found in the plan, their fixes and what covers them
- doc/records.rst, runs too long for CI and their results
- doc/notes/, one note a block or design failure, the drawn arrays among them
