# Bootstrapped sampling switch

crimsar_bootstrap is a gate-bootstrapped NMOS switch with one boost capacitor, one per side. It connects VIN to the array top plate (VOUT) while SAMPLE is high. While holding, the boost capacitor is charged to VDD with its bottom plate at VSS. When SAMPLE rises, the capacitor is placed between VIN and the switch gate, so the gate sits about 0.93 VDD above the input over the whole input range.

Every device that the boosted gate, the boost node or the PMOS gate node reaches is sg13_hv. The only lv devices are the SAMPLE inverter, the two delay inverters and the two parking NMOS, which never see more than VDD.

## Ports

| Port | Function |
|---|---|
| VIN | input, 0.05 to 1.05 V |
| VOUT | array top plate |
| SAMPLE | high = track, stdcell logic level |
| VDD, VSS | supply |

## Devices

| Instance | Device | Size | Function |
|---|---|---|---|
| XMSW | hv NMOS | 10 um / 0.45 um, 2 fingers | main switch, drain shared on VOUT |
| XMBOT | hv NMOS | 4 um / 0.45 um | puts the boost bottom plate on VIN |
| XMWIN | hv NMOS | 1 um / 0.45 um | ties the isolated well to VIN while tracking |
| XISO | isolbox | 16 um x 10 um | p-well of the three devices above, NWell at VDD |
| XCB | cap_cmim | 28 um x 28 um, 1.18 pF | boost capacitor |
| XMCHG | hv PMOS | 2 um / 0.4 um | recharges the boost capacitor from VDD |
| XMGP, XMPGUP, XMPGDN | hv PMOS, PMOS, NMOS | 3, 1, 2 um | connect the boost node to the gate while tracking |
| XMGOFF | hv NMOS | 4 um / 0.45 um | pulls the gate to VSS |
| XMCB, XMWOFF | lv NMOS | 2 um, 1 um | park the boost bottom plate and the well at VSS |

The well and the boost bottom plate are parked only after the gate has fallen. An hv inverter with a low trip point senses the gate, and two lv inverters delay its output (park). If either were parked while the switches still conduct, the parking NMOS would pull current from VIN through the 50 Ohm source right at the sampling instant. In simulation, park rises about 1 ns after the gate has reached VSS.

The well follows VIN through XMWIN while the gate is high, so the main switch and XMBOT have no body effect and their threshold does not depend on the input. The drain junction of XMSW on VOUT sees the well return to VSS after the sample is taken. That junction is kept small (shared drain of two fingers) because the charge it couples into the top plate depends on the held voltage.

## Results

All figures come from the schematic (kit models, estimated wire loads). The sample testbench drives both switches with a 2 Vpp differential sine at 15/32 of 1 MS/s through 50 Ohm per side. The switches load onto crimsar_cdac, which crimsar_dac_driver drives from logic-level sources (50 Ohm, 1 ns edges, 20 fF) in the order of a conversion. SAMPLE is high in states 0 to 3, the groups share in states 1 to 4 and are otherwise held in the park pattern (power-down entry note), the dummy pair and LTOP are held in that pattern in states 15 and 0, and the LTOP short runs from state 1 to half a clock before SAMPLE falls. Before the park pattern, SAMPLE was high in states 15 and 0 to 3, the groups shared from state 0 and were otherwise driven with P plates at REFP and N plates at REFN, and the tables above up to this section were taken so. The top plates also carry crimsar_comparator, biased by crimsar_bias from 1 uA, with STROBE held low. The held differential top-plate voltage is read 10 ns after SAMPLE falls, and scripts/sfdr.py computes the SFDR of the 32 samples and the aperture delay.

The comparator's own SAMPLE pin, which shorts the preamp outputs, falls 14 ns after SAMPLE, once the sample has been read. With that pin on SAMPLE, as in the converter, the preamp outputs swing to about +-0.72 V differential within the 10 ns before the read, and their gate-drain charge moves the floating top plates with the sign of the input. In the 64-sample version of the testbench at 31/64 of the sample rate this read as a third harmonic, and the tt deck read at other instants gave:

| Read instant, from the start of SAMPLE's fall | SFDR at tt, preamp released with SAMPLE |
|---|---|
| 1 ns before (still tracking) | 106.75 dB |
| 3 ns after | 73.25 dB |
| 11 ns after (the testbench's instant) | 66.68 dB |
| 51 ns after | 63.79 dB |

That charge depends on the preamp's output, not on the history of the held sample, so it returns as the DAC brings the top plates back near balance for the later decisions. It belongs to the comparator and to the convert bench, which holds the whole converter, and not to the switch. The input pair's gate load, steered by the input through tracking, stays on the top plates in the testbench. Figures from `signoff sim signoff/crimsar.toml sample --corner CORNER`:

| Corner | sfdr_db, 30 fF stand-in | sfdr_db, preamp released with SAMPLE, 64 samples | sfdr_db | Largest spur | aperture_ns | CPU |
|---|---|---|---|---|---|---|
| tt | 110.65 | 66.68 | 89.76 | bin 11 | -0.939 | 206 s |
| ss_cold | 110.70 | 74.34 | 69.21 | bin 13 (third harmonic) | -2.048 | 210 s |
| ff_hot | 92.96 | 72.48 | 85.20 | bin 13 (third harmonic) | -0.710 | 207 s |

At ss_cold the row is met by 1.2 dB. The third harmonic there is 69 dB below a full-scale sine, about 0.3 mV or 0.16 LSB, which the convert bench's error of 0.16 LSB at ss_cold does not contradict. The deck is bound by the evaluation of the driver's 476 stdcell MOS at every iteration, so it uses the trapezoidal rule and a 10 ns step limit. On a four-conversion cut at tt these moved the held samples by less than 10 uV against Gear with a 2 ns limit, and took 40 % less time. The record was cut from 64 to 32 samples to keep the testbench near 3.5 CPU-minutes a corner.

The bootstrap_dc testbench holds the inputs at DC and prints VG - VIN at the end of the second tracking window. Each switch pair loads a crimsar_cdac with its own crimsar_dac_driver and crimsar_comparator, as in the sample testbench. The full-scale array has 1.05 V on its P side and 0.05 V on its N side and holds the code 0x3FF, and the middle array has 0.55 V on both sides and holds 0x200. The settling time constant is taken at 1.05 V between 10 mV and 1 mV of error, in state 15 after the full-scale code has left the P top plate about 0.49 V below its input. LTOPP is refreshed and the bottom plates recover through their drivers over the same nanoseconds, so this is the loaded array's settling. The earlier testbench used a 32-unit stand-in array whose bottom plates stepped by 0.1 V, and its time constant was the switch's own.

| Corner | VG - VIN at 0.05 V | at 0.55 V | at 1.05 V | Lowest (VG - VIN)/VDD | Time constant | Run time |
|---|---|---|---|---|---|---|
| tt | 1.147 V | 1.137 V | 1.127 V | 0.939 | 1.60 ns | 324 s |
| ss_cold | 1.042 V | 1.032 V | 1.022 V | 0.946 | 2.03 ns | 295 s |

With the earlier testbench the same gate drives were within 1 mV of these (tt 1.148, 1.137 and 1.126 V, ss_cold 1.043, 1.032 and 1.021 V), and the time constants were 0.83 ns at tt, 1.16 ns at ss_cold and 0.69 ns at ff_hot. At ff_hot the earlier testbench gave 1.250, 1.238 and 1.226 V, a lowest ratio of 0.928, so the boost capacitor is at least 12.9 times the boosted load, including the charge lost to it while the gate rises. The new testbench has not been run at ff_hot.

## Sampling instant

In the converter one output cell of the synthesized logic drives SAMPLE through the 15 fF wire of the top level to both switches and the comparator. The figures above came from a SAMPLE source of 50 Ohm with 1 ns edges, and the sample testbench now drives SAMPLE as the converter does. The cell's C input, which falls at the hold in a conversion, comes from a 50 Ohm source with 1 ns edges, and SAMPLE carries the 15 fF wire, both switches and the SAMPLE pin of a second crimsar_comparator whose inputs sit at the common mode. The testbench's own comparator keeps its separate drive, so its preamp short still opens after the read. The nominal instants are SAMPLE's half-swing crossings in the run, as the convert bench takes them. That cell was sg13g2_and3_1, whose C input fell at the hold, until the park pattern changed the logic. It is now sg13g2_a21oi_1, whose B1 input rises at the hold with A1 low, and the testbench drives that cell the same way. With the and3 cell, SAMPLE's fall matched the converter's within 8 ps; with the a21oi cell this was not measured again:

| Corner | 80 % and 20 % points about the crossing, testbench | convert run |
|---|---|---|
| tt | -58, +83 ps | -56, +82 ps |
| ss_cold | -86, +117 ps | -79, +120 ps |
| ff_hot | -52, +69 ps | -44, +67 ps |

The convert bench prints `sampling_instant_ns`, the converter's own instant from its held top plates. The differential top-plate voltage is read 10 ns after each SAMPLE crossing, as the testbench reads it, and the eight values are fitted by the differential source at the crossings plus one delay, with a gain and an offset. Charge injection and the parking of the well and the boost bottom plate move each held value as a function of that value alone, so they go into the gain, the offset and the harmonics, and leave the delay.

The preamp is different. It is released as SAMPLE falls and pulls the held plates against the input, by about 1 mV at mid-scale and 4 to 5 mV near full scale 10 ns later, with a time constant of 2 to 8 ns. The pull is much steeper near full scale, and on eight phases 45 degrees apart its high harmonics alias onto the fundamental. Read as they stand at 10 ns, the held plates of the tt run put the instant 0.12 ns later than with the pull removed. The script therefore fits each conversion's top plates from 3 to 15 ns after the crossing by a held value plus a step of its own that settles to first order from the crossing, with one time constant for all conversions, and subtracts the step's part at 10 ns. A conversion that misses that settling by more than LSB/20 rms fails the run.

That removal is exact only for a pull that starts at the crossing with a single time constant. We checked it on two copies of the testbench that take the convert bench's own sine (-1 dBFS at 375 kHz, the same eight phases at the same amplitude). One has the comparator's SAMPLE pin on SAMPLE, as in the converter, and the other holds it as the testbench does and gives the instant without the pull. Errors are against that instant:

| Corner | Instant without the pull | Pulled, read at 10 ns | Pulled, with the removal |
|---|---|---|---|
| tt | -1.047 ns | +0.143 ns | -0.037 ns |
| ss_cold | -2.212 ns | +0.098 ns | +0.216 ns |
| ff_hot | -0.795 ns | +0.071 ns | +0.035 ns |

At ss_cold the pull at the two largest inputs starts before the switches have opened (0.45 to 0.6 mV at the crossing), so no fit after the hold recovers it. On 32 phases the same pull moves the testbench's instant by 14 ps or less (-1.055, -2.209 and -0.796 ns against -1.041, -2.195 and -0.791 ns), so the error belongs to the eight phases and not to the converter. The convert bench's phases sit where the aliased harmonics land on the delay. On the testbench's eight-phase sets placed symmetrically about the zero crossings, the pulled instant stayed within 18 ps of the testbench's own at every corner, read at 10 ns or with the removal, so a convert sine placed that way would let the convert run judge the instant on its own. We tried that phase in scripts/convert.py, but the code fit's known-answer tests then failed: an ideal undelayed record gave 0.07 ns of fitted delay against the 0.01 ns they allow, and the record with two codes swapped drove the aperture search to its bound. On a symmetric set of phases quantization pins the code fit's delay less well, so the phase stayed as it was and no convert run was made with it.

| Corner | sample testbench, aperture_ns | convert, sampling_instant_ns | convert, less the copy's error | convert, fitted aperture_ns |
|---|---|---|---|---|
| tt | -1.041 | -1.065 | -1.028 | -1.195 |
| ss_cold | -2.195 | -2.041 | -2.257 | -2.295 |
| ff_hot | -0.791 | -0.788 | -0.823 | -1.236 |

These were taken before the park pattern. With it (commit 1f11619 for the testbench, `signoff sim signoff/crimsar.toml sample --corner tt,ss_cold,ff_hot`; commit cea1400 for the convert runs, `signoff sim signoff/crimsar.toml convert`, with scripts/convert.py --table of commit 1f11619 on their tables), extracted arrays:

| Corner | sample testbench, aperture_ns | convert, sampling_instant_ns | Apart | convert, fitted aperture_ns | sfdr_db |
|---|---|---|---|---|---|
| tt | -1.032 | -1.077 | 0.045 ns | -1.184 | 92.44 |
| ss_cold | -2.244 | -2.088 | 0.156 ns | -2.281 | 74.76 |
| ff_hot | -0.778 | -0.794 | 0.016 ns | -1.226 | 87.98 |

The testbench lay within 0.1 ns of the converter's instant at tt and ff_hot and missed it by 0.156 ns at ss_cold, which was listed in `signoff/pending` until the preamp's input pair was redrawn (below). Three attempts on the convert side are recorded here:

1. The pull fitted from 3 to 15 ns after the crossing and removed (the script as it stands): 0.156 ns apart at ss_cold.
2. A cubic term in the held value added to the delay, gain and offset fit, on the same tables: every instant moved by less than 1 ps.
3. The convert sine's phase moved 10.3 degrees so that the eight instants sit symmetrically about the zero crossings: the code fit's known-answer tests failed, as described below, and no run was made. The copies below that show the removal reading 0.2 ns late at ss_cold were run with the earlier sequence and were not repeated.

Before the park pattern, the testbench lay within 0.03 ns of the convert run's figure at tt and ff_hot, and within 0.07 ns of that figure less the copy's error at every corner. At ss_cold the figure itself is 0.15 ns from the testbench, about the removal's error above, and the held plates read at 10 ns less their own error (-2.069 ns less 0.098 ns) give -2.167 ns. Before this change the testbench gave -0.971, -2.071 and -0.743 ns. Its SFDR with the new drive is 91.88, 74.80 and 88.64 dB (largest spur in bins 11, 13 and 13), against 91.98, 74.78 and 89.80 dB before.

The testbench figures come from `signoff sim signoff/crimsar.toml sample --corner CORNER` at 8e8ab9f. The convert figures are scripts/convert.py --table on the tt and ff_hot tables of the sign-off run at 7da8c1d. Its ss_cold deck stopped at the 34-minute limit, so the same deck was run to the end with ngspice outside signoff (1307 s, 96805 iterations). The two copies are edited copies of the generated testbench decks, run with ngspice on the extracted arrays, eight samples each.

## SFDR at ss_cold on the extracted arrays

The third harmonic that sets switch_sfdr at ss_cold forms at the hold. On the top plates 1 ns before the crossing it is below -100 dBc, and it is in phase with the signal, so it follows the held value rather than its slope. We reran the testbench as it stood at 7da8c1d with ngspice at ss_cold on four array netlists and fitted each held sample's error against the source by a cubic in the input plus a slope term:

| Arrays | sfdr_db | Third harmonic | Cubic term | Common-mode step at the hold |
|---|---|---|---|---|
| schematic at 7da8c1d, no wire loads | 64.31 | 0.606 mV | 2.42 mV/V3 | -117.2 mV |
| same, 30 fF from each top plate to VSS | 67.32 | 0.428 mV | 1.71 mV/V3 | -78.8 mV |
| schematic at 131e15e, with the estimated wire loads (the 69.21 dB run) | 69.21 | 0.344 mV | 1.38 mV/V3 | -62.5 mV |
| extracted (the 74.78 dB run) | 74.78 | 0.181 mV | 0.72 mV/V3 | -32.9 mV |

The third harmonic is 0.52 to 0.55 % of the common-mode step in all four, so it scales with that step. While the groups share, their bottom plates float, and the top plates have little capacitance to VSS in common mode, so the charge the switches leave at the hold moves both plates far. From the first two rows, the step is about 7.2 fC on 62 fF of common-mode capacitance without wire loads. The same charge gives 116 fF with the estimated wire loads and 220 fF on the extracted arrays. TOPP's 27.6 fF to VSS alone would leave about -80 mV, so most of the extracted common-mode capacitance comes from the other parasitics of the drawn arrays, which we did not split further. The SFDR at ss_cold rose with the extraction because the common-mode step at the hold halved.

## With the input pair redrawn

The preamp's input pair is now w=2u l=0.25u, an eighth of its former gate area (array transfer note). Its gate charge, steered by the held differential, had turned the common-mode step at the hold into the third harmonic above, and its pull on the plates after the hold had moved the convert bench's instant at ss_cold. In the sign-off run of commit 61af6a0 on a clean clone:

| Corner | sample testbench, aperture_ns | convert, sampling_instant_ns | Apart | sfdr_db |
|---|---|---|---|---|
| tt | -1.031 | -1.045 | 0.014 ns | 105.84 |
| ss_cold | -2.248 | -2.237 | 0.011 ns | 103.43 |
| ff_hot | -0.778 | -0.797 | 0.019 ns | 92.02 |

The testbench now lies within 0.02 ns of the converter's instant at every corner, and switch_sfdr is held with more than 24 dB to spare. The planted fault with XMBOT's body on VSS gives 107.99, 103.13 and 92.94 dB in the same run, still far from the row, so it stays a listed miss.

## Design failures

Operating point of the sample testbench. The first run stopped in the operating point with every node at NaN. The top plates float while the switch is open, and each unit's 55 mOhm series resistor ties its internal node to the floating plate, so the matrix is singular. The top plates start at the common mode with .ic, which only sets the state before the first tracking window.

Boost ratio at ff_hot. With a 24 um x 24 um boost capacitor the lowest (VG - VIN)/VDD was 0.905 at ff_hot, which is below the 10/11 that a tenfold boost capacitor gives. The bcs capacitors are 10 % smaller, and more charge is lost at 85 C. The capacitor was enlarged to 28 um x 28 um, which gives 0.928.

## Body tie check

To see that the testbench detects the distortion that the isolated well removes, the earlier testbench was run at ss_cold with plain ngspice on a copy of the netlist, with the bodies tied to VSS.

| Change | sample.sfdr_db at ss_cold, earlier testbench |
|---|---|
| none | 110.70 |
| XMBOT body at VSS | 110.38 |
| XMSW and XMBOT bodies at VSS | 67.30 |

The planted fault tests/faults/boost_bottom_body.patch puts XMBOT's body on VSS. On a patched copy of the project, `signoff sim signoff/crimsar.toml sample` gave:

| Corner | sfdr_db, clean | sfdr_db, XMBOT body at VSS |
|---|---|---|
| tt | 89.76 | 88.65 |
| ss_cold | 69.21 | 69.23 |
| ff_hot | 85.20 | 85.05 |

Those runs held the schematic arrays. With the arrays extracted, the sign-off's own fault run in the clean-clone run at 20bc5d2 gave 91.55, 74.82 and 89.76 dB against 91.98, 74.78 and 89.80 dB clean at tt, ss_cold and ff_hot. With the park pattern and the sample testbench's SAMPLE from the logic's cell, the clean-clone run at 6116f4d gave 91.90, 74.67 and 88.30 dB against 92.44, 74.76 and 87.98 dB clean.

XMBOT alone at VSS costs little in this design, because its 4 um width and the large boost capacitor still bring the bottom plate to VIN within the tracking window. The fault is therefore not caught by the switch_sfdr row, and it stays in the sign-off as a listed miss. On the 64-sample testbench with the preamp released at SAMPLE, the main switch with its body on VSS gave 67.04 dB at ss_cold, a failure of the row by 1 dB, and was not run at the other corners.
