# Simulation time of the whole converter

The whole converter holds about 2100 MOS, 1458 of them in the synthesized logic, 476 in the DAC drivers, and 108 cap_cmim. Every MOS is a PSP 103 instance, so the cost of a run follows the number of time points closely.

## Timed run

`make timed` runs two fast-range conversions at tt, with 6.89 us simulated (PD release, 1 us of fast idle with the clock stopped, the wake state, two conversions and the slow idle window). It took 722 s of wall time on one thread and 9144 time points, which is 105 s per simulated microsecond. Two codes are too few for the fitted error, so the run ends non-zero after printing the codes and power.

## Design failures

Time step of the long decks. The first powerdown run took 702 s for 2 us and 21083 time points, a 95 ps step on average, although the clock is gated off. ngspice takes the smaller of the print step and a fiftieth of the span as its largest step when none is given, so `.tran 0.1n 2u` never stepped more than 0.1 ns. The shared-level deck had the same fault with 0.2 ns. Both now give a largest step of 5 ns, as the convert deck does, and the steps still shrink at every edge through the truncation-error control.

Reltol. With reltol=1e-3 instead of 1e-4, the first 2.2 us of the convert deck took 80 s instead of 152 s. The sign-off options keep 1e-4. Looser tolerances have been seen to stop SG13G2 MOS runs with 'timestep too small' on these machines, the codes of the 1e-3 run were not compared, and the convert bench fits within its time at 1e-4.

Time step too small in the isolated well. The first shared-level run stopped at 2.0004 us, inside the wake state and 0.4 ns after a rising clock edge, on 'Timestep too small' in the p-well diode of the bootstrap's isolbox (the kit's dinner diode, whose series resistance leaves an inner node with no capacitance). The same deck with a print step of 0.1 ns instead of 0.2 ns ran through, and the failure repeated exactly with 0.2 ns. The slow-range shared-level run at ff_hot then stopped the same way at 48.5 us with the 0.1 ns step, and again at 59.5 us with `.option rshunt=1e12` added. A convert deck at tt with the sine at 3/8 of the sample rate stopped the same way at 3.90 us, twice, and ran through with a 0.07 ns print step. The failing 2.3 us deck also ran through with any one of gmin=1e-11, abstol=1e-11 or rshunt=1e12, which shows how fragile the event is but cures nothing, so none of those options was kept.

Stall at ff_hot. Both convert decks at ff_hot stopped at 1.99405 us, 0.3 ns after a falling clock edge in the wake state, on 'timestep too small' with REFP or REFN named. Under Gear it came at the same instant with print steps of 0.1, 0.07 and 0.13 ns and with gmin=1e-11, abstol=1e-10 or rshunt=1e12. A run with maxord=1 was ended unfinished. Under the trapezoidal rule deck 0 stopped later, at 3.43 us with a 0.1 ns print step, at 3.49 us with 0.13 ns and at 5.93 us with 0.07 ns, each 0.3 ns after a falling clock edge. Deck 1 ran through with the trapezoidal rule and a 0.1 ns print step. The convert rows at ff_hot are therefore not measured, and stay on `signoff/pending`. The cause is not found yet. REFP and REFN are joined by eight 40 um cap_cmim, whose kit model puts 55 mOhm in series with every capacitor, and that is the first place to look.

Integration of the whole-converter decks. The convert and shared-level decks now use `.option method=trap` and a 0.07 ns print step, after the sign-off header's method=gear. At tt this deck gave the same eight codes as Gear with a 0.07 ns print step, an error of 0.6628 LSB against 0.6610 LSB from the sampling instants, in 10894 time points a deck instead of about 14960, and ran in 18 minutes with its two decks side by side on a loaded machine. A deck that stalls fails the run, and convert.py reads any aborted analysis in the log as a failure, which the first version read as a short table.

Operating point at ss_cold. The convert decks at ss_cold stopped in the operating point, after gmin and source stepping had failed, with the isolbox's deep n-well diode named. PD holds the sampling switches open at time zero, so the top plates float, and at -40 C the switches' leakage no longer defines them. The decks now give TOPP and TOPN a start at 0.55 V with .ic, as the sample bench does, and the operating point then converges. The first tracking window overwrites the start.

Quiescent draws. The fast idle draw fell from 15.31 uW to 10.69 uW between the runs before and after the .ic and the trapezoidal rule came in. 10.69 uW matches the preamplifier's eight-unit tail of 8 uA plus the bias current counted at VDD, and which of the two changes moved it was not separated. The slow idle window was taken with the top plates where power-down had pushed them, which cut the preamplifier's tail off (1.28 uW). The slow idle window now follows three clock cycles that take the logic into the wake state, so the sampling switches hold the comparator inputs at the input common mode as in a slow conversion (3.12 uW).
