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
| PD | input | 1 gates the clock, resets the logic and turns every bias current off |
| DOUT[9:0] | output | offset binary, new when DONE is high |
| DONE | output | high for one clock cycle per conversion |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the schematic (kit models, junction areas and estimated wire loads), with the logic as stdcell transistors wherever the whole converter runs. No layout is drawn yet and the real-number model is not built, so no figure comes from an extracted layout or from the model. Each was printed by `signoff sim signoff/crimsar.toml BENCH --corner CORNER` for the bench and corner named, except the convert and powerdown figures at ss_cold and ff_hot, which come from the CI run of `signoff run signoff/crimsar.toml` (3601 s of sign-off). That run gave the same figures as the table for every other row.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| convert_error_tt, convert_error | 1.5 LSB, 3 LSB max | 0.663 LSB | convert, tt |
| convert_error | 3 LSB max | not measured, the run had not finished after 60 minutes | convert, ss_cold |
| convert_error | 3 LSB max | not measured, ngspice stops (see below) | convert, ff_hot |
| power_fast | 150 uW max | 23.58 uW | convert, tt |
| power_slow | 15 uW max | 3.93 uW | convert, tt |
| switch_sfdr | 68 dB min | 110.65 dB | sample, tt |
| switch_sfdr | 68 dB min | 110.70 dB | sample, ss_cold |
| switch_sfdr | 68 dB min | 92.96 dB | sample, ff_hot |
| comparator_time_fast | 25 ns max | 1.465 ns | comparator, ss_cold |
| comparator_time_slow | 500 ns max | 1.803 ns | comparator, ss_cold |
| comparator_noise | 500 uV max | 190.67 uV | comparator_noise, tt |
| comparator_noise | 500 uV max | 129.64 uV | comparator_noise, ss_cold |
| comparator_noise | 500 uV max | 282.75 uV | comparator_noise, ff_hot |
| powerdown_leakage (stretch) | 1 uA max | 0.773 uA | powerdown, tt at 85 C |
| powerdown_leakage (stretch) | 1 uA max | 2.64 uA, not met | powerdown, ff_hot at 85 C |
| powerdown_leakage (stretch) | 1 uA max | not measured, the operating point fails | powerdown, ss_cold at 85 C |

The comparator noise is a .noise estimate of the preamplifier at 0.55 V of input common mode, not a transient noise figure of the clocked comparator. The convert bench converts a -1 dBFS sine at 3/8 of the sample rate, so eight conversions take it at eight phases 45 degrees apart. It runs them as two decks of four conversions side by side, each from its own power-up, with the sine of the second deck advanced by four conversions. The error is the worst distance of the eight codes from a straight line fitted to them, so offset and gain are removed. The fitted gain at tt is 1.042 code per LSB. It is the untrimmed gain error, as expected from the top-plate parasitic, which every DAC step divides by while the input is held unattenuated.

Rows not met, not measured or not built are on `signoff/pending` with the reason, among them every row of the model, the logic bench and the flow.

Block figures that no row holds, from the schematic:

| Figure | tt | ss_cold | Bench |
|---|---|---|---|
| share time constant, 16-unit pair | 1.18 ns | 2.30 ns | cdac_share |
| share residue after the previous code 0x3FF or 0x000 | below 1e-5 mV | below 1e-5 mV | cdac_share |
| driver delay | 1.10 ns | 1.49 ns | cdac_share |
| break-before-make gap | 0.76 ns | 0.95 ns | cdac_share |
| fast quiescent draw, clock stopped | 10.69 uW | | convert |
| energy per conversion above it | 12.89 pJ | | convert |
| slow quiescent draw, clock stopped in the wake state | 3.12 uW | | convert |

## Simulator time

The whole converter is about 2100 MOS (1458 of them in the synthesized logic and 476 in the DAC drivers) and 108 cap_cmim. The timed run (`make timed`, two fast-range conversions, 6.89 us simulated at tt) took 722 s of wall time on one thread, 105 s per simulated microsecond, with Gear integration before the decks moved to the trapezoidal rule. The eight-conversion convert run at tt, with the trapezoidal rule that the decks now use, took 18 minutes of wall time with its two decks side by side on a machine shared with other runs, so the convert bench allows 60 minutes a corner. The simulation-time note in doc/notes has the time steps and the stalls that ngspice meets in the whole converter. At ff_hot, ngspice stops one of the two convert decks on 'timestep too small' just after a falling clock edge with every integration setting tried, so the convert rows at ff_hot are not measured yet.

## Getting started

The EDA tools and the IHP SG13G2 kit must be installed (ngspice 45, Yosys with read_slang, and the kit under PDK_ROOT), as must `signoff`, the sign-off command that this project needs. The converter is judged only by `signoff run signoff/crimsar.toml`, and only a last line of SIGNOFF PASS is signed off. While anything stays on `signoff/pending`, the verdict is SIGNOFF OPEN.

Synthesize the logic and run the converter at typical, which prints its codes, error and power:

```
make convert
```

Run the tests of the measurement scripts:

```
python3 -m pip install pytest numpy && make test
```

`.ci/run` installs what it needs, builds the logic and the generated netlists, runs the tests and then the whole sign-off, and prints `signoff/pending`.

## Make targets

| Target | Run |
|---|---|
| synth | Yosys synthesis of rtl/crimsar_sar.sv and its transistor-level SPICE netlist |
| netlists | the array and driver netlists from scripts/cdac_netlist.py, compared with the committed ones by sign-off |
| test | pytest on the measurement scripts |
| convert, sample, comparator, comparator_noise, cdac_share, powerdown | one bench at CORNER (default tt) |
| timed | two conversions at tt, with the wall time |
| shared_level, shared_level_slow | the shared bottom-plate level over many conversions, recorded in doc/records.rst |
| signoff | the whole sign-off |

## Documents

- doc/design_review.rst, the faults found in the plan, their fixes and what covers them
- doc/records.rst, runs too long for CI and their results
- doc/notes/, one note a block or design failure
