# Simulation time of the whole converter

The whole converter holds about 2100 MOS, 1458 of them in the synthesized logic and 476 in the DAC drivers, and 108 cap_cmim. Every MOS is a PSP 103 instance, and device evaluation takes 90 % of a run's CPU time at every corner, so the cost of a run follows its Newton iterations closely. Every figure below is from the schematic, one ngspice thread a run, with KLU and with the logic as stdcell transistors.

## Cost account

We measured a two-conversion deck (6.89 us: PD release, 1.2 us of fast idle with the clock stopped, 18 cycles of synchronizer and wake, two conversions, then the slow-range release and idle window) at each corner, with `rusage all` after the transient. CPU time is from GNU time. The runs were made outside sign-off with the decks that `scripts/convert.py` writes, on the 8-core machine with other runs beside them, so CPU times carry about 10 % of load.

| Corner | Integration | Clock edges | Accepted | Rejected | Iterations | CPU s |
|---|---|---|---|---|---|---|
| tt | Gear, reltol 1e-4 | one segment | 9522 | 3335 | 52150 | 574 |
| ss_cold | Gear, reltol 1e-4 | one segment | 9709 | 3461 | 54724 | 608 |
| ff_hot | Gear, reltol 1e-4, largest step 1 ns | one segment | 14642 | 3427 | 63337 | 693 |
| tt | trapezoidal, reltol 1e-4 | one segment | 6897 | 2035 | 38852 | 426 |
| ss_cold | trapezoidal, reltol 1e-4 | one segment | 6943 | 2160 | 40551 | 447 |
| ff_hot | trapezoidal, reltol 1e-4 | one segment | stopped at 3.49405 us | | | |
| tt | Gear, reltol 1e-4 (reference) | four segments | 10425 | 2929 | 50484 | 598 |
| ss_cold | Gear, reltol 1e-4 (reference) | four segments | 10518 | 2947 | 51951 | 606 |
| ff_hot | Gear, reltol 1e-4 (reference) | four segments | 10447 | 3013 | 50490 | 594 |
| tt | trapezoidal, reltol 2e-4 (chosen) | four segments | 6613 | 991 | 30537 | 362 |
| ss_cold | trapezoidal, reltol 2e-4 (chosen) | four segments | 7059 | 1342 | 34638 | 406 |
| ff_hot | trapezoidal, reltol 2e-4 (chosen) | four segments | 6711 | 1190 | 31283 | 367 |

The accepted time points of the trapezoidal tt deck with one segment go to the phases as follows. A conversion cycle takes about 127 points and a wake cycle about 86, while the windows with the clock stopped are cheap.

| Phase | Span | Accepted points |
|---|---|---|
| power-down | 0.2 us | 53 |
| fast idle, clock stopped | 1.2 us | 268 |
| synchronizer and wake, 18 cycles | 1.12 us | 1555 |
| two conversions, 32 cycles | 2.0 us | 4072 |
| slow-range release, 3 cycles and idle | 2.36 us | 949 |

With the chosen settings the same phases take 53, 260, 1616, 3767 and 917 points.

## Changes, one at a time

Each change was accepted only where the codes of the two-conversion deck stayed those of the Gear reference at reltol 1e-4 and the comparator's input difference at every strobe (20 in all) stayed within 0.1 mV of it. The reference has the same deck, clock edges included.

- KLU in the transient decks. These figures come from a 3.2 us cut of the earlier convert deck, measured before the runs above and not repeated here. With the default Sparse 1.3 solver, LU factorization took 80 % of a run at ss_cold and about 70 ms a factorization, against 1.8 ms at tt. KLU made ss_cold cost what tt costs, with the same time points at tt. KLU breaks .noise, so it stays out of the noise deck.
- reltol 1e-3 (trapezoidal, one segment). 202 s at tt, but the codes moved by 7 LSB (564/809 became 557/816) and a strobe by 28 mV. Rejected.
- trtol 20 and 40. trtol 20 held tt (0.019 mV) but moved a code at ss_cold (7.2 mV at one strobe), and trtol 40 moved codes at tt and stopped at ss_cold at 2.089 us. Rejected.
- reltol 3e-4 with trtol 10. A systematic 0.15 mV on every strobe and a moved code. Rejected.
- reltol 5e-4. Stopped at tt at 2.745 us, moved a code at ss_cold. Rejected.
- reltol 3e-4. Held tt (0.047 mV) and ss_cold (0.046 mV) with one segment, but stopped at ff_hot at 2.36905 us, 0.3 ns into a falling clock edge. With four segments it held tt (0.063 mV) and ff_hot (0.075 mV), and at ss_cold a bit decision of the first conversion flipped (563 instead of 564), where the reference's comparator input was 22 uV. Rejected.
- Clock edges as runs of breakpoints (below). Two, four and ten segments all ran the two-conversion ff_hot deck through. Four segments cost about what two do, with half the largest step inside an edge, so four were taken first.
- reltol 2e-4 with four segments. Same codes at every corner, worst strobe difference 0.042 mV at tt, 0.089 mV at ss_cold and 0.028 mV at ff_hot, in 60 % of the reference's CPU time. Taken.
- Idle and slow-range windows only at the typical process. The power rows hold at tt alone, so at ss_cold and ff_hot the convert bench runs no idle windows. This saves about 1200 points a deck there.
- One deck instead of two. The eight conversions first ran as two decks of four side by side, each from its own power-up, so the synchronizer and wake cycles were simulated twice. One deck of eight saved 13 % of the CPU time at ff_hot (942 s against 1090 s for the whole bench, both with four segments and on a loaded machine). The clock runs from PD release, as a microcontroller starts the macro, and at tt the fast idle window follows the last conversion with the clock stopped. The split is fixed, so no code depends on the number of cores. The fast quiescent draw, taken now with the clock stopped in the tracking state after the last conversion, reads 13.46 uW against 10.69 uW before the clock first started, and the slow quiescent draw 3.86 uW against 3.03 uW. The cause of that difference was not traced. The slow-range power row uses the new figures (4.44 uW against the 15 uW limit).
- Five segments, with a retry at three. With four segments the eight-conversion deck stopped at ss_cold at 8.921 us, 1.25 ns after the end of a falling edge, with print steps of 0.05, 0.06 and 0.07 ns alike, because every step after an edge's breakpoints is the same whatever the print step. The same deck ran through with three, five and six segments. Five segments ran through at all three corners (1113 s at tt, 1108 s at ss_cold and 1049 s at ff_hot, on a loaded machine), so the bench uses five, and reruns a stalled deck once with three.

The integration comparison above was made on the two-conversion deck of the first timeline (clock started after the fast idle window) with four segments. `make integration CORNER=...` repeats it on the present deck, Gear at reltol 1e-4 against the chosen settings, and its results are recorded in the records document.

The DAC driver's twenty dlygate4sd3 cells (160 MOS, 8 % of the devices) were not replaced, so the device count is unchanged.

## Whole bench

The sign-off run on two cores (`taskset -c 0,1`, 59 CPU-minutes and 1929 s of wall time for the whole sign-off) gave these convert runs, each one deck of eight conversions with no stalled run.

| Corner | Accepted | Rejected | Iterations | Simulator CPU s |
|---|---|---|---|---|
| tt (with the idle windows) | 19837 | 3379 | 92175 | 1017 |
| ss_cold | 18807 | 3143 | 93013 | 1016 |
| ff_hot | 18263 | 3530 | 86932 | 904 |

ss_cold costs 1.0 times tt. The bench's limit was 34 minutes, twice the worst of these. It is now 53 minutes, twice the slowest corner of the same commit on another machine of the same kind (1586 s at ss_cold), and the sign-off's budget is counted in simulator work rather than CPU time (tool notes). A clean-clone run of `.ci/run` on eight cores gave the same codes with 923 s, 928 s and 876 s of simulator CPU time, 931 s of sign-off wall time and 55.7 CPU-minutes in all.

## The ff_hot stall

The convert deck at ff_hot stopped on 'timestep too small', with refp named, 0.3 ns into a falling clock edge, at 1.99405 us in the wake state under Gear and at 3.49405 us under the trapezoidal rule. We found the cause in three steps.

1. With `set ngdebug`, ngspice reports that every node of the failing solution is NaN. refp is named only because it is the first node in the matrix. The solution was NaN at every retry, down to a step of 6e-21 s.
2. Changes to the isolbox diodes (the reverse-leakage diodes removed, or the high-injection knee removed) moved the step sequence from 1.47 us on, but the deck still stopped at exactly 1.99405 us. The diodes are not the cause.
3. We ran the failing deck under gdb with invalid floating-point operations trapped from 85 s of CPU time on, just before the failure. The first trapped operation was a square root of a negative number inside the PSP model's evaluation (psp103.osdi), for the instance `xadc.xsar.x115.xp3`, the PMOS of the internal clock inverter of a Johnson-counter flip-flop (sg13g2_dfrbpq_1) whose clock is the gated clock.

The steps before the failure were 0.1 ns and 0.2 ns after the edge's breakpoint, and ngspice then tried a longer step across the rest of the edge. Its first Newton iterate drove that flip-flop's clock inverter to a bias where the model returns NaN. ngspice begins each retry at a shorter step from the last iterate of the failed one, so the NaN stays in every retry and no step size can succeed. That is why the failure kept its instant under every step limit, solver and method that left the steps up to that edge alone, and moved whenever the steps there changed.

The fix keeps the kit's devices and the 1 ns edges. Each clock edge of the whole-converter decks is written as equal segments whose ends are breakpoints, so no step spans more than a fraction of an edge. With four segments the deck that stopped at 1.99405 us under Gear runs through that instant, and the trapezoidal convert decks ran through at every corner with two decks of four conversions. That Gear deck then stopped at 6.6878 us, 6.5 ns after another falling edge, outside the edge itself.

The hazard is not confined to clock edges. The single eight-conversion deck with four segments stopped at ss_cold at 8.921 us, during the comparator's decision 1.25 ns after a falling edge. Trapped the same way under gdb, the first invalid operation was again a square root of a negative number in the PSP model, for `xadc.xcomp.xhold.xmqbp2`, a PMOS of the NOR latch that holds DEC. The bench therefore cuts each edge in five, which ran through at every corner, and reruns a deck that stalls all the same once with three segments, which moves every step after the first edge and ran the ss_cold deck through. Method and tolerances are the same in both runs, and the bench prints the number of such reruns as `stalled_runs`. No setting here removes the hazard itself: any step whose first iterate reaches such a bias stops the run.

## Earlier failures

Time step of the long decks. The first powerdown run took 702 s for 2 us and 21083 time points, a 95 ps step on average, although the clock is gated off. ngspice takes the smaller of the print step and a fiftieth of the span as its largest step when none is given, so `.tran 0.1n 2u` never stepped more than 0.1 ns. The powerdown, shared-level and convert decks now give a largest step of 5 ns (80 ns in the slow range).

Time step too small in the isolated well. The first shared-level run stopped at 2.0004 us on 'Timestep too small' in the p-well diode of the bootstrap's isolbox, and ran through with another print step. The shared-level deck now comes from the convert deck writer, with its clock edges and integration settings.

Operating point at ss_cold. The convert decks at ss_cold stopped in the operating point, with the isolbox's deep n-well diode named. PD holds the sampling switches open at time zero, so the top plates float. The decks first gave TOPP and TOPN a start at 0.55 V with .ic. PD-gated clamps now hold both top plates at VSS in power-down (power-down note), which gives them a DC path, so the operating point of the powerdown deck converges at every corner and the whole-converter decks no longer carry the .ic.

Quiescent draws. The slow idle window follows three clock cycles that take the logic into the wake state, so the sampling switches hold the comparator inputs at the input common mode, as in a slow conversion.

KLU on the extracted arrays. With the arrays extracted, the cdac bench under KLU failed its operating point at tt, and with a deck that found one, the step shrank at the first share (64 ns, 40 iterations a point) until the run stopped on a driver node. The same deck with the schematic arrays, whose devices and capacitors are identical but listed in another order, ran in 8 s, and with Sparse the extracted deck ran in 63 s with every level as expected. KLU with pivrel=0.1 in place of 1e-3 took it past the share, so the cause is KLU reusing pivots that the share makes poor, not the circuit. The cdac bench (three corners in the sign-off) now runs on Sparse. The convert and sample decks keep KLU.
