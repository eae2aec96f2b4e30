Design review
=============

The plan was reviewed against the requirements before design work started, by working concrete
cases through it at the worst corners. It was reviewed a second time later for the conversion
sequence, and a third time after the corners, mismatch and drawn-core work (rows 20 to 22). Row 23
is finding 23 of the later review of the repairs, and row 31 was found by measuring the arrays'
transition levels. That review's findings 24 to 30 concern work not built yet and are not in this
table. Each row below is a case that held, with the fix taken and the test or run that covers it. Runs marked "not run yet" have not been made; they are listed in ``signoff/pending`` where
a row depends on them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - LTOP reset to VSS by an hv NMOS. At ff_hot, codes whose LSB bits all push one side take
       LTOPP near -0.44 V, so the reset switch conducts 0.06 to 0.5 uA and the slow range loses
       2 to 13 LSB on those codes.
     - serious
     - LTOPP and LTOPN are driven to REFP and REFN in cycle 15 and shorted while tracking, so LTOP
       stays between 0.03 and 0.97 V and lv switches suffice.
     - Slow-range conversions at ff_hot aimed at codes 30/31 and 992/993 with LTOP's extremes
       printed (``make ltop``, doc/records.rst): codes 31, 32, 991 and 992, LTOP between 0.009
       and 0.937 V, schematic.
   * - 2
     - The NMOS putting the boost capacitor's bottom plate on VIN has its body at VSS, so at
       ss_cold with VIN near 1.0 V the boosted gate ends 0.1 to 0.3 V short and SFDR falls to
       50 to 55 dB.
     - serious
     - Both NMOS that pass VIN under the boosted gate sit in an isolated p-well that follows VIN
       while the switch is on.
     - ``sample`` bench at every corner (switch_sfdr row), and ``bootstrap_dc`` at tt and ss_cold
       printing VG - VIN at 0.05, 0.55 and 1.05 V with the real array, drivers and comparator. The
       planted fault with XMBOT's body on VSS is not caught by the switch_sfdr row (88.65, 69.23
       and 85.05 dB on the schematic arrays, 91.55, 74.82 and 89.76 dB on the extracted ones, 91.90,
       74.67 and 88.30 dB with the park pattern) and
       stays in the sign-off as a listed miss (bootstrapped switch note).
   * - 3
     - The clock edge that captures a decision also starts the latch reset, leaving 0 +- 100 ps
       of hold margin at ff_hot.
     - serious
     - An SR latch in the comparator holds DEC until the next strobe. The flow gets a minimum input
       delay on DEC.
     - ``convert`` at ff_hot with every flip-flop clock behind a delay cell, 0.337 ns of extra
       insertion (``make clock_insertion``, doc/records.rst): the same eight codes as without it,
       schematic. The flow's hold check in CI with DEC's minimum input delay of 0.225 ns after
       CLK's falling edge, the fastest decision of ``make comparator_overdrive`` (ff_hot,
       full-scale overdrive): DEC's hold slack 31.30 ns at the fast corner, worst hold slack of the
       block 0.117 ns at the fast corner (flow_hold_slack row, routed block). With the earlier
       0.332 ns, the comparator bench's fastest 0.5 LSB decision, DEC's hold slack was about
       31.4 ns.
   * - 4
     - With the bottom pairs floating for bit 9, the top-plate common mode falls to about 0.40 V, so
       an lv NMOS pair either starves its tail or outgrows the parasitic budget.
     - serious
     - Input common mode 0.55 V, pair in weak inversion (W of 6 um or less, L of 1 um or more),
       comparator working from 0.40 to 0.65 V.
     - ``comparator`` bench at 0.40 and 0.65 V of common mode, ``comparator_noise``, and ``convert``
       at ss_cold.
   * - 5
     - Each DAC step divides by C + Cp while the input is held unattenuated, so with 80 to 110 fF of
       Cp the reach falls below a -0.5 dBFS sine at ff_hot.
     - serious
     - Cp budgeted at 75 fF from sized devices, test sines at -1 dBFS, full scale reported as an
       untrimmed gain error.
     - ``cdac`` bench, the arrays held by the sampling switches and loaded by the comparator: a
       reach of 0.950 V differential (1.90 Vpp) at ff_hot and 0.946 V at ss_cold on the
       schematic, and 0.949 V at tt and 0.950 V at ss_cold and ff_hot on the extracted arrays
       (``make cdac CORNER=...``, signoff/cdac.toml). The ends of the full-scale ramp (``make ramp``, doc/records.rst)
       put the clip points at +-0.958 V at tt and +-0.956 V at ss_cold and ff_hot, against a
       -1 dBFS peak of 0.891 V.
   * - 6
     - The preamp output sign at the sampling instant sets 0.7 to 1.3 fC of overlap charge on the
       top plates, a 0.6 to 1.1 LSB step at mid-scale.
     - moderate
     - The preamp outputs are shorted while SAMPLE is high.
     - Two conversions at +-0.3 LSB around zero (``make zero_crossing``, doc/records.rst): codes
       512 and 511 at every corner, with the comparator's first input at +0.578 to +0.582 mV and
       -0.577 to -0.578 mV, the two signs equal within 3.4 uV, schematic.
   * - 7
     - Share switches end with only VDD/2 of gate drive. A small lv NMOS on the 16-unit pair has a
       170 ns time constant at ss_cold, leaving a residue set by the previous code.
     - serious
     - Share switches sized for 25 ns or less at ss_cold.
     - ``cdac_share`` deck at ss_cold with the previous code alternating 0x000 and 0x3FF, run outside
       CI (``make cdac_share CORNER=ss_cold``) with the sampling switches and the comparator on the
       top plates: 2.51 ns, residue below 1e-5 mV, schematic.
   * - 8
     - The preamp loads do not follow RANGE, so slow-range gain falls with the tail while the noise
       bandwidth stays.
     - moderate
     - rhigh loads switched by RANGE.
     - ``comparator_noise`` with RANGE high and model SNDR at 62.5 kS/s (``make model_records``,
       doc/records.rst): 124.2 / 89.7 / 166.7 uV against 190.7 / 129.6 / 282.8 uV in the fast
       range, and 60.62 / 60.46 / 59.96 dB at tt / ss_cold / ff_hot, model.
   * - 9
     - Slow power needs the fast run's own quiescent draw. Subtracting the slow one counts the fast
       tail as switching energy.
     - moderate
     - ``convert`` has a 1 us fast idle window with the clock stopped and prints both quiescent
       draws.
     - ``tests/test_convert.py`` case with known numbers that fails when the two are swapped.
   * - 10
     - The whole-converter run was never timed and could pass signoff's 30 minute limit.
     - serious
     - A timed two-conversion run first, logic within 25 flip-flops, convert sets its own minutes.
     - ``make timed`` at tt: 722 s for 6.89 us simulated, recorded in the README, and the CI log's
       wall time.
   * - 11
     - PD did not gate the clock, so the flip-flops kept switching and leaking in power-down.
     - moderate
     - Latch-based clock gate on PD, every plate at REFN in power-down.
     - ``powerdown`` at 85 C with the clock running, every corner in CI.
   * - 12
     - The noise table used block figures better than the rows allow and had no settling line.
     - moderate
     - Design targets tighter than the rows, a settling residue line and a column at the rows.
     - Model bench at ff_hot with comparator noise and distortion at their limits
       (``make model_records``, doc/records.rst): 57.64 dB with 500 uV of comparator noise and the
       switch's worst harmonic at -68 dBc, model.
   * - 13
     - The bottom-plate pairs share while the tops float, and the tops are sampled while the
       bottoms float, so nothing resets the pairs' common mode. The shared level climbs about
       5 mV a conversion in the fast range, and bottom-switch leakage shifts it up to 0.33 V in
       the slow range at ff_hot.
     - serious
     - The sampling switches turn on in cycle 15 and in the wake state, while every bottom plate
       is driven, and sharing starts in cycle 0, so each share happens with the tops driven.
     - Shared level over 50 fast-range conversions at tt (``make shared_level``) and 20 slow-range
       conversions at ff_hot (``make shared_level_slow``), recorded in ``doc/records.rst``: the
       pair within 4.35 mV of 0.5 V with -0.033 mV of drift in the fast range, and within 0.37 mV
       with +0.044 mV of drift in the slow range, schematic.
   * - 14
     - The convert script took each code's ideal from the input at SAMPLE's falling crossing. The
       top plate lags VIN by the tracking time constant and the switch opens after SAMPLE
       crosses, so the error of that timing offset lies at 90 degrees to the sine, where the
       offset-and-gain fit cannot remove it (about 1.08 LSB a nanosecond at the test input).
     - serious
     - The ideal is the input at SAMPLE's crossing plus an aperture delay fitted together with
       the offset and gain, as in the three-parameter sine fit, held within +-5 ns and printed as
       ``aperture_ns``. The ``sample`` bench prints its own aperture delay from its held samples.
     - ``tests/test_convert.py`` known answers (a record delayed by 1 ns gives back 1 ns and the
       undelayed error, two swapped codes exceed 1.5 LSB, a record a quarter period off fails),
       and ``convert`` at every corner in CI.
   * - 15
     - At ff_hot ngspice stopped the convert deck on 'timestep too small' 0.3 ns into a falling
       clock edge, under either solver and either integration method.
     - serious
     - Cause found: a step of about 0.4 ns inside the clock edge gave a Newton iterate at which
       the PSP model of a flip-flop's clock inverter returns NaN, and ngspice starts every
       shorter retry from that iterate. Each clock edge of the whole-converter decks is now five
       equal segments whose ends are breakpoints, so no step spans more than a fifth of an edge,
       and a deck that stalls all the same is run once more with three segments. The
       simulation-time note has the diagnosis.
     - ``convert`` at ff_hot in CI. With four segments the Gear deck that used to stop at
       1.99405 us runs through that instant, and stopped later at 6.6878 us outside any clock
       edge (recorded in the simulation-time note).
   * - 16
     - The sample bench loaded the top plates with a linear 30 fF where the comparator's input
       pair belongs, and drove the array's gate nets from pulse sources instead of the drivers.
     - moderate
     - The ``sample`` and ``bootstrap_dc`` benches hold crimsar_comparator with crimsar_bias, and
       drive crimsar_cdac through crimsar_dac_driver from logic-level sources. ``cdac_share`` holds
       the sampling switches and the comparator in place of its stand-ins.
     - switch_sfdr at every corner: 89.76, 69.21 and 85.20 dB at tt, ss_cold and ff_hot with the
       comparator's output short held until the read (``signoff sim``, schematic). With the short
       released at SAMPLE, as in the converter, the preamp's swing read as 66.68 dB at tt. That
       charge returns as the top plates come back near balance, so it belongs to the comparator's
       decisions and the convert bench (bootstrapped switch note).
   * - 17
     - LSHORT pulsed high for about one clock-to-Q at the edge from state 3 to state 4, because the
       gated clock rises before Johnson bit 3, and the RTL comment said that no control line
       glitches.
     - moderate
     - The half cycle of state 3 comes from a flip-flop on the falling edge of the gated clock,
       whose output overlaps the end of the decoded window, and the comment is corrected (LSB
       short note).
     - ``convert`` prints the highest LSHORT level from 2 ns after the short opens to 5 ns after
       each sampling instant: below 0.1 mV at ff_hot over eight conversions (schematic). With
       the earlier logic the same figure was 0.1 mV, so on transistors the glitch did not reach
       the net.
   * - 18
     - Power-down leakage 2.64 uA at ff_hot against the 1 uA stretch row, and the powerdown deck's
       operating point failed at ss_cold with the top plates floating.
     - minor (stretch)
     - PD-gated thick-oxide clamps tie the top plates to VSS, so every corner converges. A supply
       switch on the logic met the stretch row in a copy (0.663 uA at ff_hot) but leaves DOUT and
       DONE undriven in power-down and is not in the product (power-down note).
     - ``powerdown`` at 85 C at every corner: 0.652, 0.296 and 2.314 uA at tt, ss_cold and
       ff_hot (``signoff sim``, schematic). The stretch row stays unmet at ff_hot and is listed in
       ``signoff/pending``.
   * - 19
     - Two comments were wrong: the coupling capacitor was said to be resized from an extraction
       that does not exist, and REFP to REFN recovery was given as 1 ns although both 50 Ohm
       sources are in its path (1.9 ns).
     - minor
     - Both comments corrected. The coupling capacitor has since been sized from the extracted
       arrays (layout note).
     - Reading.
   * - 20
     - PD reset ``run`` at once, so every bottom plate fell to REFN while the sampling switches were
       open or opening, and a floating top plate fell with it. With VINP at 0.05 V at ff_hot, PD in
       state 8, state 15 and the wake took TOPP to -0.416, -0.708 and -0.711 V and put up to 1.80 V
       across the preamp's input pair.
     - serious
     - Every pair is driven to one complementary park pattern, whose shift of the top plates from
       the shared levels is about 1 mV, in power-down, the wake and states 15 and 0. The sampling
       switches are off in state 15 and the pairs share in state 1 (power-down entry note). This
       changes the conversion sequence and has had no review apart from the runs named here.
     - ``make pd_entry`` (records, power-down entry): PD in state 8, state 15 and the wake at ff_hot
       and ss_cold, lowest top plate -0.0017 V and -0.0007 V, largest thin-oxide voltage 1.341 V and
       1.094 V against 1.452 V and 1.188 V, schematic. ``powerdown`` and ``convert`` at every corner
       in CI. In CI the logic bench asserts PD in state 8, state 15, the wake and state 11 and checks
       the park pattern, SAMPLE low and a charge model of the top plates before any clock edge
       (logic_bench row, RTL).
   * - 21
     - The cdac bench's weights did not predict the converter's gain: their sum put the clip at
       0.9432 / 0.9444 / 0.9408 V at tt / ss_cold / ff_hot, below the ramp's clip, and a SAR
       computed from them missed convert's codes by up to 5 LSB in a pure gain pattern.
     - serious
     - The bench carries the top level's 10 fF route on each top plate and holds the preamp outputs
       balanced at every read. The two effects nearly cancel (-0.75 % and +0.82 % at tt). The
       remaining gap was on the input side: a second sample near the bottom of the range gives
       code 0's last decision, so the reach and the held gain (0.990 / 0.993 / 0.989) come from
       the held input, and the weights are the steps divided by that gain. The dummy, which never
       moves, left the reach (records, array weights and the converter's gain).
     - ``make ramp`` on the extracted arrays: clip at +-0.9513 / 0.9518 / 0.9476 V against the
       bench's reach of 0.9515 / 0.9517 / 0.9482 V. ``make weight_codes`` on the cdac and convert
       runs of the park logic: every one of convert's eight codes within one LSB at every corner
       (all equal at tt and ff_hot, -1 and +1 at the two largest inputs at ss_cold). cdac_dnl
       0.133 / 0.268 / 0.294 LSB. Tests in ``tests/test_weight_codes.py``.
   * - 22
     - The sample bench's aperture delay was 0.23 to 0.50 ns from convert's fitted one, because the
       bench drove SAMPLE from a 1 ns source and gave the comparator a SAMPLE of its own.
     - moderate
     - SAMPLE comes from the logic's own output cell (now sg13g2_a21oi_1) through the top level's
       15 fF wire and is loaded by both switches and a comparator's SAMPLE pin. convert prints the
       converter's own instant from its held top plates, with the preamp's pull after the hold
       fitted out (``sampling_instant_ns``).
     - sample against convert's held-top-plate instant: -1.031 / -1.045 ns at tt, -2.248 / -2.237 ns
       at ss_cold and -0.778 / -0.797 ns at ff_hot, met, in the sign-off run of 61af6a0. With the
       preamp's input pair at w=4u l=1u ss_cold had been 0.156 ns apart from the preamp's pull on
       eight phases (bootstrapped switch note).
   * - 23
     - Power averaged on a 4 ns grid sampled the logic's 0.1 ns spikes and read low.
     - serious
     - Trapezoidal rule on the simulator's own points, window ends interpolated.
     - Pulse-train tests in ``tests/test_convert.py``; power rows in CI.
   * - 31
     - The input pair's steered gate charge bent the arrays' levels, which the model's straight
       transfer missed (56.29 dB at ff_hot).
     - serious
     - Levels of whole plate patterns in the model, input pair at w=2u l=0.25u.
     - model_levels, model_sndr (array transfer note).
