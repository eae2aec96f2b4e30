# Real-number model

The model is the converter with its logic as the synthesizable RTL (rtl/crimsar_sar.sv, unchanged) and its analog blocks as real-number SystemVerilog (model/crimsar_frontend.sv), run in Icarus. It follows the same sequence as the transistors, clock by clock: SAMPLE, STROBE and every group's SHARE, PUP and NUP come from the logic, and DEC goes back to it. Every parameter is simulated at the corner and seed that the model runs at, by short block decks that the model bench (scripts/model.py) and the convert bench run themselves.

## Equations

At SAMPLE's falling edge the held differential value is

    held = c0 + g (v + (a + d1 v + d2 v^2) dv/dt) + s2 v^2 + s3 v^3 + n_ktc

where v and dv/dt are the differential input and its slope at the nominal sampling instant, g is the sampling gain, a is the aperture delay, and d1, d2, s2 and s3 are the sampling switch's distortion as a signal-dependent delay and a static bend. The held top plates then take

    q(h) = k h/LSB + b tanh(h/wb) + c h^3

of the weights' LSB to reach balance. Its bend b over wb is the gate charge of the preamp's input pair, which steers its tail with the held differential, and c takes the rest of the plates' voltage dependence (array transfer note). After the hold every pair is shared, and group g (9 to 1) then adds nothing while shared, +w(g) LSB with its P plate at REFP and its N plate at REFN, and -w(g) the other way round. The dummy never moves. The comparator decides at each rising edge of STROBE on

    q(held) + sum of the group terms + offset + n_comp >= 0

and holds the decision until the next strobe, as the SR latch does. n_ktc and n_comp are Gaussian draws from one seeded stream. The comparator's is a stand-in sized from its .noise estimate, because ngspice's devices are silent in a transient.

## Parameters

| Term | Block deck | How |
|---|---|---|
| w(9) to w(1) | cdac (benches/cdac.sp) | each group's step near its transition over the held gain, in LSB of the 2 V full scale, so the transitions refer to the input and carry the top-plate parasitic |
| k, b, wb, c | cdac, ten whole plate patterns from the mid-scale hold | least-squares fit of q to the ten transition levels, each level giving the weights' own level of its code, at each of 600 widths wb from 5 mV to 2 V; the worst distance left is charge_misfit_lsb (row model_levels) |
| c0, g, a, d1, d2, s2, s3 | sample (benches/sample.sp) with 8 samples at a six-clock period and 0.3 us of start-up | least-squares fit of the seven terms to the held samples, the delays over the fitted gain |
| n_comp | comparator_noise (benches/comparator_noise.sp) | the .noise estimate, fast range (slow range for the slow-range record) |
| n_ktc | sampling_capacitance (benches/sampling_capacitance.sp) | kT/C on the differential top-plate capacitance at 1 MHz, with the switches off and the comparator on the plates |
| offset | comparator_offset (benches/comparator_offset.sp) | with a seed only |

Without a seed the comparator's two halves are identical, its offset deck gives 0.002 mV (the resolution of its search), and the bench sets the offset to zero without running that deck. With a seed the bench runs the decks that the code-density test uses (cdac, comparator noise and offset, sampling capacitance) and leaves out the sample deck and the sine, so a seeded run prints DNL and INL but no SNDR. The switch's terms act through dv/dt, which is 61 V/s on the ramp.

The transition levels are in LSB of the held top plates and the weights are the deck's steps over its held gain, so the slope k carries the scale between the two, and the sampling gain g (0.996 to 0.997) is kept as fitted. The sampling pedestal is then counted once, in the sampling equation. On the commit that drew the input pair at w=2u l=0.25u, the level of code 1023 over g lay within 0.05 mV of the reach that the deck's second sample finds, at every corner. Without the sample deck, in a seeded run, g is 1, which scales the transfer by 0.3 % and leaves the code density as it is.

The shortened sample deck agrees with the sample bench's 32 coherent samples. On the same tree at tt, ss_cold and ff_hot its fitted aperture was -1.037, -2.202 and -0.782 ns against the bench's -1.032, -2.244 and -0.778 ns, and its third harmonic for a full-scale sine -91.9, -70.1 and -86.2 dBc against SFDR of 92.44, 74.76 and 87.98 dB. The bench's SFDR takes the largest spur, and the fit at ss_cold leaves 33 uV rms with one degree of freedom, so the two differ most there.

## Records of the model bench

- The sine is 4096 conversions of 1931 cycles (471 kHz) at -1 dBFS, a differential peak of 0.891 V. The cdac deck's reach is 0.958 V at tt, so the peak sits 67 mV (34 LSB) inside it. SNDR, ENOB, SFDR and the signal level come from numpy's FFT in scripts/adc_metrics.py, with the stimulus phase checked.
- The code-density test is a ramp of 32768 conversions from -1.0 to +1.0 V, which overdrives both ends and gives about 31 hits a code. The model's noise is off for it. With the noise on, each code's count moves by about 0.06 LSB rms at this length, which put the worst of 1022 codes near 0.3 LSB on an array whose static DNL is 0.13 LSB. That is the test's error, which a longer record averages out, not the converter's.
- The convert bench runs the same decks and the model with its noise off, on its own eight inputs at SAMPLE's falling crossings, and prints model_lsb, the largest code difference.

## Cost

One corner run of the model bench does about 8.4e7 of simulator work (cdac 4.3e7 with its ten level patterns, sample 4.0e7, the rest below 1e6), about 2 CPU-minutes with Icarus on the development machine. A seeded run does about 5.6e7. The level patterns add about 7.4e6 to each of the 22 runs of the cdac deck in a sign-off (model, convert, the planted fault's model runs and signoff/cdac.toml), 1.6e8 in all. The cdac deck's step was held to 3 ns for this (see the deck). The ramp takes about 31 s in Icarus. Most of it goes to the RTL's loops over the groups, which vvp evaluates bit by bit with a variable index; rewritten as vector expressions in a scratch copy the same codes came three times faster, but the RTL was left as it is.

## Choosing the planted fault

The planted fault had to move a model row past its limit at some corner through a block deck that the model bench runs. The candidates were tried on a patched copy with `signoff sim --samples 0` on the model bench. The preamp's load resistors halved and the preamp's bandwidth capacitor made small each brought the comparator noise at ff_hot to about 447 uV, not enough to take the SNDR under 57 dB. The input pair at l=0.13u and at w=0.4u were not enough either. The sampling switch's body tied to VSS gave 59.56 dB at ss_cold. The bootstrap capacitor cut to a tenth left the sampling fit without a solution at ss_cold, so the bench crashed there instead of printing a figure, which is not a catch. The preamp tail of one unit in place of eight gave 757, 285 and 462 uV at ff_hot, ss_cold and tt, and 56.49 dB at ff_hot, and is the planted fault. With the input pair at w=2u l=0.25u and the model on the measured transition levels it gives 482, 305 and 763 uV at tt, ss_cold and ff_hot, and 56.32 dB at ff_hot (sign-off run of commit 61af6a0).

## Found and not mended

- SAMPLE = run & (~awake | track_window) falls and rises again in the same time step at the edge that ends the wake, because awake and the counter change at that edge. In the model that fall holds a sample (with noise on, it takes one kT/C draw from the stream), and the real fall four clocks later replaces it, which a run of the model with a print at each SAMPLE change and each hold showed at 1344750 ps and 1594750 ps. In the gates it is a possible static-1 hazard on SAMPLE at the start of the first tracking window, which the RTL comment about glitch-free windows does not cover.
- The model has no settling residue, no reference droop and no kickback. The agreement run with the transistors is where those would show.
