# Simulation time of the whole converter

The whole converter holds about 2100 MOS, 1458 of them in the synthesized logic, 476 in the DAC drivers, and 108 cap_cmim. Every MOS is a PSP 103 instance, so the cost of a run follows the number of time points closely.

## Timed run

`make timed` runs two fast-range conversions at tt, with 6.89 us simulated (PD release, 1 us of fast idle with the clock stopped, the wake state, two conversions and the slow idle window). It took 722 s of wall time on one thread and 9144 time points, which is 105 s per simulated microsecond. Two codes are too few for the fitted error, so the run ends non-zero after printing the codes and power.

## Design failures

Time step of the long decks. The first powerdown run took 702 s for 2 us and 21083 time points, a 95 ps step on average, although the clock is gated off. ngspice takes the smaller of the print step and a fiftieth of the span as its largest step when none is given, so `.tran 0.1n 2u` never stepped more than 0.1 ns. The shared-level deck had the same fault with 0.2 ns. Both now give a largest step of 5 ns, as the convert deck does, and the steps still shrink at every edge through the truncation-error control.

Reltol. With reltol=1e-3 instead of 1e-4, the first 2.2 us of the convert deck took 80 s instead of 152 s. The sign-off options keep 1e-4. Looser tolerances have been seen to stop SG13G2 MOS runs with 'timestep too small' on these machines, the codes of the 1e-3 run were not compared, and the convert bench fits within its time at 1e-4.

Time step too small in the isolated well. The first shared-level run stopped at 2.0004 us, inside the wake state and 0.4 ns after a rising clock edge, on 'Timestep too small' in the p-well diode of the bootstrap's isolbox (the kit's dinner diode, whose series resistance leaves an inner node with no capacitance). The same deck with a print step of 0.1 ns instead of 0.2 ns ran through, and the failure repeated exactly with 0.2 ns, so it is numerical and not a fault of the circuit. The slow-range shared-level run at ff_hot then stopped the same way at 48.5 us with the 0.1 ns step, and again at 59.5 us with `.option rshunt=1e12` added. Each stall came within 0.5 ns of a clock edge. The failing 2.3 us deck ran through with any one of gmin=1e-11, abstol=1e-11 or rshunt=1e12, which shows how fragile the event is but cures nothing, so no option was kept.

Stall at ff_hot. Both convert decks at ff_hot stopped at 1.99405 us, 0.3 ns after a falling clock edge in the wake state, on 'timestep too small' with REFP or REFN named. Unlike the isolbox stall, it came at the same instant with print steps of 0.1, 0.07 and 0.13 ns and with gmin=1e-11, abstol=1e-10 or rshunt=1e12. With method=trap the same deck ran past it to 2.1 us, also when `.option method=trap` follows the sign-off header's method=gear.

Under method=trap the ff_hot deck stalled later, at 3.43 us with a 0.1 ns print step and at 3.49 us with 0.13 ns, each 0.3 ns after a falling clock edge, and ran to 4 us with 0.07 ns. convert.py therefore runs a deck that stalls again with method=trap, then method=trap and a 0.07 ns print step, then Gear and a 0.07 ns print step. It keeps each stalled log beside the new one, prints the retry, and fails the run after the fourth stall. It also fails a run whose log shows any other aborted analysis, which the first version read as a short table. shared_level.py runs its decks the same way.

Operating point at ss_cold. The convert decks at ss_cold stopped in the operating point, after gmin and source stepping had failed, with the isolbox's deep n-well diode named. PD holds the sampling switches open at time zero, so the top plates float, and at -40 C the switches' leakage no longer defines them. The decks now give TOPP and TOPN a start at 0.55 V with .ic, as the sample bench does, and the operating point then converges. The first tracking window overwrites the start.
