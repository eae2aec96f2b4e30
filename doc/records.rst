Recorded runs
=============

Runs too long for CI are make targets on ``records/crimsar_records.toml``, which includes the
sign-off configuration and adds its own benches. Their results are kept here, failures too. Every figure
comes from the schematic with the logic as stdcell transistors. The recorded sequences below are
written by ``scripts/records.py``: DC inputs that step in the state before tracking, PD released
at 0.2 us with the clock running from there, and power-down events on the same clock grid. Each
table's ideal code is floor(Vin/LSB + 512) with no gain or offset taken out. The convert bench fits
a gain of 1.0438 code per LSB and an offset of 511.5 codes at tt and at ff_hot, so codes away from
mid-scale sit further out than that ideal (the untrimmed gain error of top-plate sampling). The
column "with the fitted gain" gives floor(1.0438 Vin/LSB + 512), the transfer curve of that fit,
since a least-squares line through floored codes runs half a code below it.

The runs were made on commit 4d517e2 and its successors up to the one that adds this text, with the
logic that retimes the LSB short, on the 8-core machine with other runs beside them, so their CPU
times are inflated by sharing the cores.

The records made before the arrays were drawn (commit 32643aa) ran on the schematic arrays, with
their estimated wire loads. Since then the make targets simulate the extracted arrays. The
records made after it are the ends of the full-scale ramp, the power-down entry with the park
pattern, the model in the slow range and at the rows, and the two sweeps at the end of this page.
Of the earlier records only the array weights with mismatch were rerun on the extracted arrays.

The preamp's input pair was redrawn from w=4u l=1u to w=2u l=0.25u at commit 49be770 (array transfer
note). The records made before it simulated the larger pair. Of them, the model in the slow range
and at the rows and the two sweeps at the end of this page were rerun after it, and the transition
levels below show both.

Slow-range codes with every LSB bit on one side
-----------------------------------------------

``make ltop`` runs four slow-range conversions (1 MHz clock, RANGE high) at ff_hot, with the inputs
aimed by the fitted gain at codes 30, 31, 992 and 993, and prints the extremes of LTOPP and LTOPN
from state 4 to state 13 of every conversion (design review, finding 1).

.. list-table::
   :header-rows: 1

   * - Input
     - Code
     - With the fitted gain
   * - -901.002 mV
     - 31
     - 30
   * - -899.131 mV
     - 32
     - 31
   * - +899.131 mV
     - 991
     - 992
   * - +901.002 mV
     - 992
     - 993

The codes landed one code inside the aim at both ends, so the run converted 31 and 32 (LSB bits
11111 and 00000) and 991 and 992 (11111 and 00000), the cases that push LTOP furthest. LTOP stayed
between 0.0089 V and 0.9368 V, inside the rails, where the first plan's reset NMOS to VSS would
have taken LTOPP to -0.44 V. Adjacent inputs 1 LSB apart gave adjacent codes. The run took 925 s
of simulator time for 83 us. A first run with the inputs at the unfitted code centres converted
codes 10, 11, 1012 and 1013, with LTOP between 0.0333 and 0.7203 V.

Clock insertion on the flip-flops
---------------------------------

``make clock_insertion`` runs the convert bench's eight conversions at ff_hot with every
flip-flop's clock pin moved behind one sg13g2_dlygate4sd3_1 (a copy of the netlist written in the
run folder), so the flip-flops see their clock later than the comparator's STROBE logic does
(design review, finding 3). The measured insertion, from the clock net to the delayed net at
half swing, was 0.337 ns at the rising edges. The eight codes were the same as in the convert
bench at ff_hot (254, 410, 912, 46, 769, 613, 111, 977), with an error of 0.2141 LSB after the
fitted offset, gain and aperture delay. The fitted aperture delay moved from -0.537 ns to
-0.830 ns, because SAMPLE now falls 0.3 ns later after the clock. The DEC latch holds the decision
until the next strobe, so the late capture takes the right level. Simulator time 1701 s.

Inputs beyond reach, power-down during a conversion, and a range change
-----------------------------------------------------------------------

``make bad_inputs`` runs two sequences at tt and ff_hot. ``limits_and_abort`` converts +1.0 V and
-1.0 V differential (1.05 V and 0.05 V on the pins, beyond the reach), then +0.3 V and -0.45 V,
starts a conversion of +0.2 V and asserts PD a quarter cycle into its state 8, holds PD for eight
clock cycles with the clock running, releases it, and converts +0.2 V and -0.2 V after the wake.
``range_change`` converts +0.25 V in the fast range, asserts PD, changes RANGE and the clock to
1 MHz halfway through eight clock cycles of power-down, releases PD and converts -0.25 V in the
slow range.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Input
     - Code at tt
     - Code at ff_hot
     - With the fitted gain
   * - limits_and_abort
     - +1000 mV
     - 1023
     - 1023
     - 1023 (clipped)
   * -
     - -1000 mV
     - 0
     - 0
     - 0 (clipped)
   * -
     - +300 mV
     - 672
     - 672
     - 672
   * -
     - -450 mV
     - 271
     - 271
     - 271
   * -
     - +200 mV, PD asserted in state 8
     - no DONE
     - no DONE
     -
   * -
     - +200 mV after the wake
     - 619
     - 619
     - 618
   * -
     - -200 mV
     - 404
     - 404
     - 405
   * - range_change
     - +250 mV, fast range
     - 645
     - 645
     - 645
   * -
     - -250 mV, slow range after the change
     - 378
     - 378
     - 378

At both corners the codes saturated at 1023 and 0 and the next in-range conversion was within one
code of the fitted line. The conversion cut by PD gave no DONE pulse, DOUT read 0 in the middle of
every power-down window (``code_in_power_down_max = 0``), and the first conversion after the wake
was right. After the range change the slow conversion was right. DONE pulsed exactly once for each
finished conversion (6 of the 7 started in ``limits_and_abort``, 2 of 2 in ``range_change``).
Simulator time 947 s and 960 s for ``limits_and_abort``, 675 s and 660 s for ``range_change``, at
tt and ff_hot.



Power-down entry
----------------

``make pd_entry`` runs three sequences at ff_hot and ss_cold with VINP at 0.05 V and VINN at
1.05 V (-1.0 V differential, beyond the reach, so every code is 0). ``pd_state8`` converts once,
starts a second conversion and asserts PD a quarter cycle into its state 8. ``pd_state15`` does the
same in state 15, after DONE, while the sampling switches of the older logic were already tracking.
``pd_wake`` asserts PD a quarter cycle into the eighth cycle of the wake. Each then holds PD for
eight clock cycles with the clock running, releases it and converts once more after the wake. The
run prints, from PD's rising edge to the start of the conversion after the wake, the lowest level
of TOPP or TOPN and the largest voltage across any two terminals of a thin-oxide device with a
terminal on the top plates or the preamp outputs (the preamp's input pair and output short, the
latch's input pair). The limits are -0.1 V and the corner's VDD plus 10 %, and the run prints
``pd_entries_inside = yes`` when every entry holds both. That line was added after the runs below
and was applied to their saved tables, where it reads yes for all six. It also prints both
figures over the whole run, conversions included.

Before the fix, on commit 7da8c1d's logic, at ff_hot only
(``signoff sim records/crimsar_records.toml pd_state8 pd_state15 pd_wake --corner ff_hot``):

.. list-table::
   :header-rows: 1

   * - Sequence
     - Lowest top plate after PD
     - Largest thin-oxide voltage after PD
   * - pd_state8
     - -0.416 V
     - 1.672 V (preamp XMINP)
   * - pd_state15
     - -0.708 V
     - 1.792 V (preamp XMINP)
   * - pd_wake
     - -0.711 V
     - 1.804 V (preamp XMINP)

In the same runs the conversions alone took TOPP to -0.164 V at the start of tracking, where the
code-0 plates shared while the switch held the top plate at 0.05 V, and TOPN to 1.314 V.

With the park pattern (commit cea1400, ``make pd_entry``):

.. list-table::
   :header-rows: 1

   * - Sequence, corner
     - Lowest top plate after PD
     - Largest thin-oxide voltage after PD
     - Limit
     - Lowest top plate, whole run
     - Largest thin-oxide voltage, whole run
   * - pd_state8, ff_hot
     - -0.0017 V
     - 1.341 V
     - 1.452 V
     - -0.067 V
     - 1.403 V
   * - pd_state15, ff_hot
     - -0.0017 V
     - 1.341 V
     - 1.452 V
     - -0.067 V
     - 1.403 V
   * - pd_wake, ff_hot
     - -0.0017 V
     - 1.341 V
     - 1.452 V
     - -0.067 V
     - 1.403 V
   * - pd_state8, ss_cold
     - -0.0007 V
     - 1.094 V
     - 1.188 V
     - -0.047 V
     - 1.177 V
   * - pd_state15, ss_cold
     - -0.0007 V
     - 1.094 V
     - 1.188 V
     - -0.047 V
     - 1.177 V
   * - pd_wake, ss_cold
     - -0.0007 V
     - 1.094 V
     - 1.188 V
     - -0.047 V
     - 1.176 V

Every PD entry stays inside the rails. The lowest level after PD and the largest voltage after PD
both come two cycles after PD's release, when SAMPLE rises for the wake: the switch's turn-on
charge takes a top plate a millivolt or two below VSS, and SAMPLE overshoots VDD by about 20 mV on
the output short's gate at ff_hot. Inside power-down the preamp outputs sit at VDD over top plates
clamped to VSS, so the input pair sees VDD from drain to gate. Over the whole run the lowest top plate is now the
share in state 1 with the switch on: the LTOP short and the small groups' share switches act about
a nanosecond before group 9's, so TOPP dips 0.12 V below its input at ff_hot (0.10 V at ss_cold)
before it returns. TOPN rises by as much, to 1.18 V at ff_hot and 1.18 V at ss_cold, where VDD is
1.08 V. The codes after the wake were 0, as before the entry, and no code was read while PD was
high. Simulator time 598 to 681 s for the state 8 and state 15 runs and 364 to 376 s for the wake
runs, with up to twelve simulations sharing the eight cores.

Two conversions around zero
---------------------------

``make zero_crossing`` converts +0.3 LSB and -0.3 LSB (+-0.586 mV differential) at every corner
and prints the comparator's input difference at the first strobe of each conversion (design review,
finding 6). The preamp outputs are shorted while SAMPLE is high, so the sign of the input leaves
no charge of its own on the top plates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - First strobe, +0.3 LSB
     - First strobe, -0.3 LSB
     - Simulator time
   * - tt
     - 512, 511
     - +0.5790 mV
     - -0.5777 mV
     - 303 s
   * - ss_cold
     - 512, 511
     - +0.5784 mV
     - -0.5766 mV
     - 339 s
   * - ff_hot
     - 512, 511
     - +0.5818 mV
     - -0.5784 mV
     - 348 s

The two signs differ by at most 3.4 uV at the first strobe, against the 0.6 to 1.1 LSB step that
the first plan would have had.

Ends of the full-scale ramp
---------------------------

``make ramp`` converts eight inputs from 0.86 V to 1.00 V differential in steps of 20 mV
(``ramp_top``) and the same below zero (``ramp_bottom``) at every corner, and draws a straight line
through the codes that are not clipped to find where it reaches code 1023 and leaves code 0
(design review, finding 5). The whole ramp is not converted, because each conversion costs about
two minutes of simulator time. The ``cdac`` bench's reach, read from code 0's last decision on a
sample of -0.95 V, gives the same end from the other side (next section).

The runs below are on the extracted arrays, from ``make ramp JOBS=2`` on commit 7da8c1d, whose
converter the commits up to this text leave unchanged. The reach is from
``signoff sim signoff/cdac.toml cdac`` on commit 06d49e5. The bench has no offset, so its reach is
set against half the span between the two clips, which takes the converter's offset out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes, +0.86 to +1.00 V
     - Codes, -0.86 to -1.00 V
     - Clip, top
     - Clip, bottom
     - Half the span
     - Reach from the cdac bench
   * - tt
     - 973 984 995 1006 1016 1023 1023 1023
     - 50 39 28 17 7 0 0 0
     - +0.9513 V
     - -0.9513 V
     - 0.9513 V
     - 0.9515 V
   * - ss_cold
     - 972 983 994 1005 1016 1023 1023 1023
     - 51 40 29 18 7 0 0 0
     - +0.9518 V
     - -0.9518 V
     - 0.9518 V
     - 0.9518 V
   * - ff_hot
     - 975 986 997 1008 1018 1023 1023 1023
     - 48 37 26 15 5 0 0 0
     - +0.9476 V
     - -0.9476 V
     - 0.9476 V
     - 0.9482 V

The reach lies 0.2, 0.0 and 0.6 mV outside half the span at tt, ss_cold and ff_hot, within the
1 LSB (2 mV) that the design review asks of it. The two clips mirror each other to the printed
0.1 mV at every corner, so either one alone gives the same result.

The codes clip at about +-0.95 V, 1.90 Vpp, at every corner, above the -1 dBFS test peak of
0.891 V that the convert bench and the model use, so neither sees a clipped code. The review's
estimate of 1.83 to 1.87 Vpp at ff_hot was pessimistic. Simulator time was 1090 to 1438 s a deck,
with the machine shared.

On the schematic arrays, before the layout, the same runs clipped at +-0.9578 V, +-0.9555 V and
+-0.9563 V at tt, ss_cold and ff_hot. The bench then gave 0.9474, 0.9462 and 0.9503 V from one move
of every group at mid-scale. The next section traces the same gap on the extracted arrays.

Array weights and the converter's gain
--------------------------------------

The design review (finding 21) found that the ``cdac`` bench's weights did not predict the
converter's gain. On the extracted arrays they implied 1.060, 1.059 and 1.063 code per LSB at tt,
ss_cold and ff_hot against the 1.049, 1.047 and 1.053 that the convert bench fits, and a SAR
computed from them missed convert's eight codes by up to 5.

Each cause was measured at tt on a copy of the deck that signoff wrote for commit 7da8c1d, run by
hand with ngspice in a scratch folder, with one change at a time (extracted arrays, switches,
comparator and drivers as schematic). The sum of the weights is what ``cdac_dnl.py`` then printed
as reach_sum_v, and the move of every group is the bench's old reach_v.

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Sum of the ten weights
     - One move of every group from mid-scale
   * - none
     - 0.9432 V
     - 0.9494 V
   * - the converter's 10 fF route on each top plate
     - 0.9361 V
     - 0.9424 V
   * - preamp outputs shorted at every read
     - 0.9509 V
     - 0.9571 V
   * - both
     - 0.9438 V
     - 0.9499 V

- The route takes 0.75 % off every weight, as 10 fF against about 1.3 pF on each top plate should.
- With the preamp active, a 1 LSB step drives its outputs apart and the input pair's Miller
  capacitance loads the step. With the outputs held balanced, as at a transition, the weights
  are 0.82 % heavier.
- The two causes that the review named cancel to within 0.6 mV. The rest of the gap is on the
  input side, which steps taken about mid-scale cannot see.
- Sampling pedestal. With both changes, a held input of +0.2 V and -0.2 V reads +0.19935 V and
  -0.19930 V across the top plates, a gain of 0.9966.
- The top-plate parasitic away from mid-scale. With both changes and an input of -0.95 V (held at
  -0.9467 V), a move of every group up left +3.35 mV, so the held charge of that input is worth
  0.9934 of its held voltage in mid-scale steps. Steps read about the held -0.95 V were 0.60 %
  heavier than about mid-scale, so the top-plate parasitic is smaller there. Which device carries
  the difference was not traced.
- ``cdac_dnl.py`` counted the dummy in the reach. The dummy never moves, so the codes clip at the
  sum of groups 9 to 1, 0.94 LSB (1.8 mV) inside the sum of all ten.

The bench now carries the route, holds the comparator's SAMPLE high so that the preamp outputs stay
shorted at every read, and after the ten mid-scale moves samples -0.95 V with the same refresh,
tracking and hold. Every group, dummy included, then moves up, which is code 0's last decision with
the dummy added. The reach (reach_v) is 0.95 V plus that residue less the dummy's step, and
held_gain is the sum of the steps of groups 9 to 1 over the reach. ``weights.txt`` holds each step
over held_gain, so the weights' transition levels clip at the reach, and ``cdac_dnl.py`` prints
that level as clip_v. DNL takes ratios only, so the scale leaves it as it was. The runs below are
``signoff sim signoff/cdac.toml cdac --corner CORNER`` on commit 06d49e5, with the machine shared.

.. list-table::
   :header-rows: 1

   * - Corner
     - reach_v
     - held_gain
     - Gain from the weights
     - Gain fitted by convert
     - Worst \|DNL\|
     - settle_lsb
     - CPU time
   * - tt
     - 0.95153 V
     - 0.98993
     - 1.0489 code per LSB
     - 1.0486 code per LSB
     - 0.1328 LSB
     - 0.0002 LSB
     - 81 s
   * - ss_cold
     - 0.95175 V
     - 0.99345
     - 1.0486 code per LSB
     - 1.0469 code per LSB
     - 0.2679 LSB
     - 0.035 LSB
     - 98 s
   * - ff_hot
     - 0.94819 V
     - 0.98875
     - 1.0526 code per LSB
     - 1.0534 code per LSB
     - 0.2936 LSB
     - 0.003 LSB
     - 82 s

The gain from the weights is 1022 LSB, the ideal span from T(1) to T(1023), over twice the reach.
The old bench took 78 s at tt on a quieter machine.

``make weight_codes`` (``scripts/weight_codes.py``) runs a SAR on the weights of a cdac run for the
inputs of a convert run at their fitted instants, and prints each code beside the transistors'.
The convert runs at tt and ff_hot are from a sign-off run of commit 7da8c1d. That run's convert at
ss_cold ran out of its 34 minutes on the shared machine, so ss_cold is
``signoff sim signoff/crimsar.toml convert --corner ss_cold`` on commit 97248ce, whose converter is
the same (1317 s of simulator CPU time, error 0.096 LSB, gain 1.0469 code per LSB).

.. list-table::
   :header-rows: 1

   * - Corner
     - Differences of the eight codes, weights less transistors
     - Worst
   * - tt
     - 0 0 0 0 0 0 0 0
     - 0
   * - ss_cold
     - 0 0 0 -1 0 0 0 +1
     - 1 code
   * - ff_hot
     - 0 0 0 0 0 0 0 0
     - 0

Every code is within the 1 LSB that the design review asks for. At tt and ff_hot every input lies
at least 0.17 and 0.11 of a code from the nearest transition level of the weights, so the
agreement has margin. At ss_cold the weights put the two largest inputs, -870.49 mV and
+870.49 mV, at 44.75 and 979.25, a quarter of a code short of the levels past which the transistors
put them (codes 45 and 978). There convert fits 1.0469 code per LSB, 0.16 % less than the weights'
1.0486, while the reach agrees with the ramp's clip to the printed 0.1 mV. One set of weights
cannot meet both, and the difference was not traced further. With the weights of commit 7da8c1d's
bench the same script gives -3 -1 +5 -5 +3 +1 -5 +5 at tt, the design review's figures.

Transition levels of the arrays
-------------------------------

The cdac deck drives ten whole plate patterns from its mid-scale hold and reads each code's
transition level, in LSB of the held top plates (array transfer note). The model bench prints the
worst end-point INL of those levels beside the INL that the weights give at the same ten codes,
fits the model's held charge to them, and runs the model on that transfer. The runs are
``signoff sim signoff/crimsar.toml model --corner CORNER --samples 0``, on commit 6f5e928 with the
preamp's input pair at w=4u l=1u, and on a copy of that tree with the pair at w=2u l=0.25u, the
circuit of commit 49be770. Extracted arrays, the rest schematic.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, w=4u l=1u
     - ss_cold
     - ff_hot
     - tt, w=2u l=0.25u
     - ss_cold
     - ff_hot
   * - 1
     - -485.438
     - -485.745
     - -483.509
     - -488.794
     - -489.887
     - -487.366
   * - 257
     - -241.824
     - -242.568
     - -240.786
     - -243.727
     - -244.245
     - -243.066
   * - 385
     - -120.052
     - -120.455
     - -119.495
     - -121.257
     - -121.460
     - -120.987
   * - 449
     - -59.312
     - -59.460
     - -59.100
     - -60.080
     - -60.116
     - -60.013
   * - 497
     - -14.040
     - -14.112
     - -13.929
     - -14.244
     - -14.298
     - -14.161
   * - 527
     - 14.044
     - 14.115
     - 13.963
     - 14.248
     - 14.302
     - 14.196
   * - 575
     - 59.312
     - 59.457
     - 59.127
     - 60.085
     - 60.119
     - 60.045
   * - 639
     - 120.043
     - 120.443
     - 119.505
     - 121.261
     - 121.463
     - 121.010
   * - 767
     - 241.812
     - 242.545
     - 240.783
     - 243.730
     - 244.243
     - 243.079
   * - 1023
     - 485.409
     - 485.666
     - 483.486
     - 488.796
     - 489.888
     - 487.363
   * - worst INL of the levels
     - 0.638 LSB
     - 0.485 LSB
     - 0.720 LSB
     - 0.233 LSB
     - 0.305 LSB
     - 0.154 LSB
   * - worst INL of the weights, same codes
     - 0.213 LSB
     - 0.297 LSB
     - 0.129 LSB
     - 0.213 LSB
     - 0.297 LSB
     - 0.129 LSB
   * - held charge: slope, bend, width, cubic
     - 1.0020, 0.614 LSB, 115.6 mV, 0.215 LSB/V^3
     - 0.9983, 0.565 LSB, 105.7 mV, 2.155 LSB/V^3
     - 1.0016, 0.935 LSB, 151.5 mV, 0.292 LSB/V^3
     - 1.0034, 0.031 LSB, 114.5 mV, 0.021 LSB/V^3
     - 1.0030, 0.030 LSB, 83.1 mV, 0.069 LSB/V^3
     - 1.0039, 0.038 LSB, 141.2 mV, 0.020 LSB/V^3
   * - worst distance of a level from the held charge
     - 0.015 LSB
     - 0.040 LSB
     - 0.025 LSB
     - 0.003 LSB
     - 0.003 LSB
     - 0.019 LSB
   * - model SNDR, -1 dBFS at 471 kHz
     - 58.13 dB
     - 58.43 dB
     - 56.29 dB
     - 60.20 dB
     - 60.20 dB
     - 59.36 dB
   * - model SFDR
     - 64.2 dB
     - 66.2 dB
     - 60.8 dB
     - 74.2 dB
     - 73.7 dB
     - 71.3 dB

On the same circuit the model with the weights alone, as it was before commit 6f5e928, had
signed 60.35, 60.29 and 59.49 dB (clean-clone ``.ci/run`` of 5aee914, as of 457e321). On the
levels it missed model_sndr at ff_hot by 0.71 dB. The bend was 0.6 to 0.9 LSB over about 0.1 V of
held differential, the steering range of the input pair, and fell to 0.03 to 0.04 LSB with the
pair at an eighth of its gate area.

Array weights and comparator offset with mismatch
-------------------------------------------------

With a seed, signoff loads the kit's mismatch sections (cap_typ_mismatch, mos_tt_mismatch and
res_typ_mismatch at tt), in which every cap_cmim draws its own factor of 1 % over the square root
of its area in um2 (0.2 % for a unit) and every MOS and resistor its own parameters. The runs below
use seeds 1 to 10 at tt.

On the schematic arrays, ``signoff sim signoff/crimsar.toml cdac --corner tt --samples 10`` measured
the group weights of both arrays, held by the sampling switches and loaded by the comparator, and
the worst \|DNL\| over codes 1 to 1022 that they give under merged-capacitor switching.

.. list-table::
   :header-rows: 1

   * - Seed
     - Worst \|DNL\|
     - At code
     - Reach
   * - 1
     - 0.3745 LSB
     - 511
     - 0.9471 V
   * - 2
     - 0.3519 LSB
     - 127
     - 0.9467 V
   * - 3
     - 0.3057 LSB
     - 31
     - 0.9475 V
   * - 4
     - 0.5579 LSB
     - 255
     - 0.9476 V
   * - 5
     - 0.4453 LSB
     - 511
     - 0.9472 V
   * - 6
     - 0.3662 LSB
     - 511
     - 0.9480 V
   * - 7
     - 0.3045 LSB
     - 255
     - 0.9462 V
   * - 8
     - 0.3503 LSB
     - 63
     - 0.9478 V
   * - 9
     - 0.3209 LSB
     - 127
     - 0.9462 V
   * - 10
     - 0.3250 LSB
     - 127
     - 0.9474 V

The median is 0.351 LSB and the worst seed 0.558 LSB. The design review estimated a median of
0.40 LSB and a worst seed of 0.66 LSB from 0.2 % unit mismatch, most of it from the parasitic on
the LSB top nodes that the 16/15 coupling capacitor leaves out. Without mismatch the same bench gives
0.282 LSB at tt, 0.277 LSB at ss_cold and 0.296 LSB at ff_hot, all at transitions of bit 5 and
above, where the LSB section's weights fall 1.9 % short of group 5's. The estimate holds as a
slightly pessimistic bound. Each run took about 55 s of CPU time.

On the extracted arrays, as drawn at the third step of the layout note, the same command on
signoff/cdac.toml (``make cdac_mismatch``) gave the table below. The median is 0.130 LSB and the
worst seed 0.298 LSB. Without mismatch this bench gives 0.133, 0.268 and 0.294 LSB at tt, ss_cold
and ff_hot. Each run took about 65 s of CPU time, on Sparse. At the layout's second step the same
seeds had given 0.252 to 0.563 LSB, with a median of 0.317 LSB.

.. list-table::
   :header-rows: 1

   * - Seed
     - Worst \|DNL\|
     - At code
     - Reach
   * - 1
     - 0.1307 LSB
     - 511
     - 0.9491 V
   * - 2
     - 0.0729 LSB
     - 127
     - 0.9487 V
   * - 3
     - 0.1134 LSB
     - 128
     - 0.9494 V
   * - 4
     - 0.2127 LSB
     - 511
     - 0.9496 V
   * - 5
     - 0.2085 LSB
     - 511
     - 0.9491 V
   * - 6
     - 0.2976 LSB
     - 255
     - 0.9500 V
   * - 7
     - 0.1301 LSB
     - 511
     - 0.9482 V
   * - 8
     - 0.2598 LSB
     - 255
     - 0.9498 V
   * - 9
     - 0.1009 LSB
     - 255
     - 0.9482 V
   * - 10
     - 0.1252 LSB
     - 255
     - 0.9494 V

``make comparator_offset CORNER=tt`` and ``CORNER=ss_cold`` bisect the DC differential input at
which the comparator's decision changes, in the fast range at 0.55 V of common mode, down to 5 uV.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - tt, mV
     - 0.442
     - 2.297
     - -4.397
     - -5.046
     - -4.163
     - 0.374
     - -4.622
     - -0.818
     - -3.728
     - -2.649
   * - ss_cold, mV
     - 1.389
     - 1.829
     - -3.147
     - -2.644
     - -3.928
     - -0.256
     - -4.211
     - -0.222
     - -3.118
     - -2.463

At tt the mean is -2.23 mV with a standard deviation of 2.60 mV, at ss_cold -1.68 mV and 2.19 mV.
The offset is untrimmed and adds to the converter's offset, which the convert bench fits out.
Without a seed the bench gives 0.002 mV at both corners.

Shared bottom-plate level
-------------------------

``scripts/shared_level.py`` runs the whole converter on the convert bench's -1 dBFS sine at 3/8 of
the sample rate and reads, at every falling edge of SAMPLE, the common level of the bit-9
bottom-plate pair (BP9 and BN9) and of the LSB top nodes (LTOPP and LTOPN). The first sample
follows the wake state and is left out. The middle level is 0.5 V. These runs were made with the
earlier sequence, in which the pairs shared in state 0 after a cycle of tracking with the last code.
Since the park pattern the pairs share in state 1, again with the top plates driven, and the shared
levels have not been recorded again.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples counted
     - First
     - Last
     - Worst from 0.5 V
     - Drift, last 10 against first 10
     - LTOP worst from 0.5 V
     - Simulator time
   * - ``make shared_level``, 50 conversions, fast range, tt
     - 49
     - 0.50375 V
     - 0.50375 V
     - 4.35 mV
     - -0.033 mV
     - 175.9 mV
     - 6499 s
   * - ``make shared_level_slow``, 20 conversions, slow range, ff_hot
     - 19
     - 0.49975 V
     - 0.50018 V
     - 0.37 mV
     - +0.044 mV
     - 153.9 mV
     - 3271 s

Both runs went through every conversion with no stall, with the clock edges cut in five segments
(simulation-time note). They show the fix of review finding 13 holding: the pair's level repeats
with the eight-conversion pattern of the input and does not drift, where the review's case had it
climbing about 5 mV a conversion. In the fast range it sits 3.6 to 4.4 mV above the middle, and
in the slow range at ff_hot within 0.37 mV of it. An earlier fast-range run on a sine at 11/23 of
the sample rate, before the LSB short was retimed and the clamps were added, stopped in ngspice
after 13 conversions and had the pair within 1.02 mV of the middle. The 3 mV between the two was
not traced. A common shift of the pair moves both top plates alike, so the comparator sees it only
as common mode.

LTOP's common level at the sampling instants repeats with the input between 0.32 and 0.52 V in the
fast range and between 0.35 and 0.39 V in the slow range at ff_hot, and does not drift. It stays
well inside the rails, so no switch on LTOP turns on.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` runs each block's shortest bench once at the crossings that the specification's
ranges allow, through ``records/crimsar_crossings.toml``, which adds the two corners of passives
against transistors: slow and cold at the high supply (ss_cold at 1.32 V), fast and hot at the low
supply (ff_hot at 1.08 V), ss MOS with bcs resistors, capacitors and bipolars, ff MOS with wcs ones,
and tt at -40 C and at 85 C. The powerdown bench holds its row's 85 C except at the two tt
crossings. The bootstrapped switch is judged by the sample bench, the arrays and drivers by the
cdac and cdac_share benches, the comparator and the bias by the comparator and comparator_noise
benches, and the whole converter with its logic by two conversions (``two_codes``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - sample: SFDR (dB, 68 min)
     - comparator: fast / slow decision (ns, 25 / 500 max)
     - comparator_noise (uV, 500 max)
     - cdac: worst DNL (LSB)
     - cdac: reach (V)
     - cdac_share: share time constant (ns)
     - powerdown at 85 C (uA)
     - two_codes: codes of +0.5 V and -0.25 V
   * - ss, -40 C, 1.32 V
     - 97.99
     - 0.649 / 0.669
     - 126.5
     - 0.273
     - 0.949
     - 0.95
     - 0.426
     - 778, 378
   * - ff, 85 C, 1.08 V
     - 76.29
     - 0.607 / 0.627
     - 284.9
     - 0.297
     - 0.946
     - 1.46
     - 1.753 (stretch, over)
     - 779, 377
   * - ss MOS, bcs passives, -40 C, 1.08 V
     - 91.42
     - 1.277 / 1.224
     - 176.2
     - 0.296
     - 0.949
     - 2.10
     - 0.296
     - 779, 378
   * - ff MOS, wcs passives, 85 C, 1.32 V
     - 82.59
     - 0.436 / 0.496
     - 200.7
     - 0.275
     - 0.946
     - 1.10
     - 2.314 (stretch, over)
     - 778, 378
   * - tt, -40 C, 1.2 V
     - 87.41
     - 0.655 / 0.683
     - 141.7
     - 0.281
     - 0.947
     - 0.99
     - 0.321
     - 778, 378
   * - tt, 85 C, 1.2 V
     - 89.83
     - 0.629 / 0.651
     - 241.7
     - 0.283
     - 0.948
     - 1.43
     - 0.652
     - 779, 378

Every row of the specification that these benches print was met at every crossing, except the
stretch row of power-down leakage, which is also missed at ff_hot and stays listed in
``signoff/pending``. The two conversions gave 778 or 779 and 377 or 378 at every crossing,
against 779 and 378 from the fitted gain of the convert bench (floor(1.0438 Vin/LSB + 512)). The
share residue stayed below 1e-7 mV. LTOP dipped to -17 mV at ss_cold and 1.32 V during the two
conversions, and to -3 mV at tt and -40 C, too little to forward-bias a junction. The runs were
made on commit 131e15e and the tree just before it, on the 8-core machine with other runs beside
them.

Integration against the reference
---------------------------------

``make integration CORNER=...`` runs the two-conversion convert deck twice, with the chosen
integration settings (trapezoidal, reltol 2e-4) and with the reference (Gear, reltol 1e-4), and
compares the codes and the comparator input difference at each of the 20 strobes. The acceptance
rule is the same codes and every strobe within 0.1 mV. The first three runs below were made with
the same decks and commands outside sign-off, before the LSB short was retimed and the top plates
got their clamps, on the 8-core machine with the sign-off running beside them, five clock-edge
segments and one deck from power-up. The last was made with ``make integration CORNER=ss_cold``
on commit 8af9f4c, whose decks no longer set the top plates with .ic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Worst strobe difference
     - CPU, chosen against reference
   * - tt
     - same (255, 410)
     - 0.013 mV
     - 378 s against 1042 s (the reference deck stalled at 4.6878 us and ran through on its
       rerun with three segments)
   * - ss_cold
     - one code moved, 410 against 409
     - 0.045 mV over the first 19 strobes, then 3.58 mV
     - 338 s against 536 s
   * - ff_hot
     - same (254, 410)
     - 0.021 mV
     - 319 s against 486 s
   * - ss_cold, 8af9f4c
     - same (255, 410)
     - 0.072 mV
     - 356 s against 586 s

In the earlier ss_cold run the reference's comparator input at the 19th strobe, bit 1 of the
second conversion, was -19 uV, and the chosen settings gave +10 uV, so that decision and the
code's last bit flipped. Every strobe up to it agreed within 0.045 mV. On the present deck the
same comparison met the acceptance rule, so the case is no longer listed in ``signoff/pending``.
A decision this close to the comparator's threshold can flip again on another deck; the rule is
held by rerunning this target, not by a row of the sign-off. tt and ff_hot were not rerun on the
present deck.

Model in the slow range and at the rows
---------------------------------------

``make model_records`` runs the model bench (scripts/model.py) with its block decks at each
corner on the extracted arrays, in the slow range and once at ff_hot with two blocks forced to
their rows (design review, findings 8 and 12). Every figure here is the model's, with its block
parameters from the schematic and the extracted arrays, its held charge fitted to the cdac deck's
transition levels, and the preamp's input pair at w=2u l=0.25u. The runs were made on commit
61af6a0.

In the slow range the comparator's noise is its .noise estimate with RANGE high, and the model
runs its 1 MHz clock on the same -1 dBFS sine of 1931 cycles in 4096 conversions, now at 29.5 kHz.
The switch's terms are those of the fast-range sample deck, whose 250 ns of tracking is shorter
than the slow range's 4 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator noise, slow range (.noise estimate)
     - Fast range
     - Model SNDR at 62.5 kS/s
     - At 1 MS/s
   * - tt
     - 137.8 uV
     - 202.1 uV
     - 60.43 dB
     - 60.20 dB
   * - ss_cold
     - 103.1 uV
     - 147.4 uV
     - 60.32 dB
     - 60.20 dB
   * - ff_hot
     - 176.3 uV
     - 278.0 uV
     - 59.80 dB
     - 59.36 dB

The RANGE-switched loads keep the slow range's noise below the fast range's at every corner, so
the slow range loses no SNDR.

At ff_hot with the comparator's noise set to its row (500 uV) and the switch's nonlinear terms
scaled by 12.24 so that their worst harmonic for a full-scale sine at 15/32 of 1 MS/s is -68.0 dBc
(the switch_sfdr row), the model gives 57.49 dB of SNDR (ENOB 9.26) and 65.4 dB of SFDR for the
-1 dBFS sine, against 57.7 dB in the plan's noise table. model_sndr still holds with both blocks at
their rows, by 0.49 dB.

The same records before the model took the transition levels, with the input pair at w=4u l=1u
(commit 34cc9fb), gave 60.62, 60.46 and 59.96 dB in the slow range and 57.64 dB at the rows.

Comparator decision time against overdrive
------------------------------------------

``make comparator_overdrive`` runs the sign-off's comparator bench with its overdrive set by
signoff's --at, at tt, ss_cold and ff_hot, one run for each of 13 overdrives from 0.05 LSB to full
scale (512 LSB, 1 LSB = 1.953 mV differential). Both ranges run
side by side, each with its own bias and a kit flip-flop on DEC: one cycle of tracking, then eight
decisions, at 0.40 V of common mode for the first four and 0.65 V for the last four, with the
input stepping to the other sign of full scale before each small one. Each range's figure is the
slowest of its four small-input decisions, STROBE to DEC at half VDD. DEC is read again just
before the next input step, and a decision that went the wrong way is counted, since the timing
measure would then find a later edge. Schematic comparator and bias. The runs were made on
commit e5c5134, with the preamp's input pair at w=2u l=0.25u, 39 runs of 151 s of simulator time
on average with the machine shared, and the table holds the figures that ``make plots`` prints
from them (the datasheet's decision-time plot). signoff also holds every run to the
comparator_time rows, so the target ends with an error: the three runs with wrong decisions read
63.2 to 63.3 ns in the fast range, the next cycle's edge. The rows are set at 0.5 LSB.

The sweep before the input pair was redrawn (commit b9b2bf9, pair at w=4u l=1u) went wrong at
0.05 and 0.1 LSB only, and its figures at 0.5 LSB and ss_cold were 1.466 ns and 1.806 ns. Its
fastest single decision was the same 0.225 ns.

.. list-table::
   :header-rows: 1

   * - Overdrive
     - tt, fast
     - tt, slow
     - ss_cold, fast
     - ss_cold, slow
     - ff_hot, fast
     - ff_hot, slow
   * - 0.05 LSB
     - 0.718 ns
     - 0.762 ns
     - wrong
     - 1.896 ns
     - 0.434 ns
     - 0.463 ns
   * - 0.1 LSB
     - 0.694 ns
     - 0.729 ns
     - wrong
     - 1.815 ns
     - 0.429 ns
     - 0.429 ns
   * - 0.2 LSB
     - 0.667 ns
     - 0.696 ns
     - wrong
     - 1.679 ns
     - 0.418 ns
     - 0.433 ns
   * - 0.5 LSB
     - 0.632 ns
     - 0.648 ns
     - 1.483 ns
     - 1.523 ns
     - 0.403 ns
     - 0.407 ns
   * - 1 LSB
     - 0.605 ns
     - 0.617 ns
     - 1.284 ns
     - 1.396 ns
     - 0.390 ns
     - 0.388 ns
   * - 2 LSB
     - 0.581 ns
     - 0.586 ns
     - 1.164 ns
     - 1.283 ns
     - 0.377 ns
     - 0.373 ns
   * - 5 LSB
     - 0.545 ns
     - 0.548 ns
     - 1.030 ns
     - 1.135 ns
     - 0.356 ns
     - 0.354 ns
   * - 10 LSB
     - 0.520 ns
     - 0.520 ns
     - 0.962 ns
     - 1.018 ns
     - 0.342 ns
     - 0.338 ns
   * - 20 LSB
     - 0.502 ns
     - 0.500 ns
     - 0.908 ns
     - 0.916 ns
     - 0.328 ns
     - 0.320 ns
   * - 50 LSB
     - 0.481 ns
     - 0.479 ns
     - 0.849 ns
     - 0.849 ns
     - 0.312 ns
     - 0.304 ns
   * - 100 LSB
     - 0.476 ns
     - 0.476 ns
     - 0.840 ns
     - 0.842 ns
     - 0.306 ns
     - 0.298 ns
   * - 200 LSB
     - 0.476 ns
     - 0.476 ns
     - 0.841 ns
     - 0.841 ns
     - 0.303 ns
     - 0.296 ns
   * - 512 LSB
     - 0.473 ns
     - 0.475 ns
     - 0.840 ns
     - 0.841 ns
     - 0.298 ns
     - 0.293 ns

At ss_cold in the fast range both decisions at 0.40 V of common mode went the wrong way at 0.05,
0.1 and 0.2 LSB (0.1 to 0.4 mV), each after a full-scale decision of the other sign, and were
right at 0.5 LSB. The comparator there carries between 0.2 and 0.5 LSB of its last decision into
the next one, more than the 0.1 to 0.2 LSB of the longer pair, because its tail runs starved at
that common mode and cold (2.07 uA of supply against 5.43 uA, array transfer note). Every other
decision of the sweep was right, at 0.65 V of common mode, in the slow range and at tt and ff_hot.
The model has no such memory, and its effect on the codes was not simulated beyond the convert
bench's eight conversions. At 0.5 LSB and ss_cold the sweep gives 1.483 ns and 1.523 ns, far
inside the 25 ns and 500 ns of the comparator_time rows. Below about
20 LSB the decision time grows by a roughly constant step for each halving of the overdrive, as a
regenerative latch's does, and above about 50 LSB it flattens at the latch's and the SR stage's
fixed delay. The fastest single decision of the sweep, 0.225 ns from STROBE to DEC in the slow range at
ff_hot with a full-scale overdrive, is the flow's minimum input delay on DEC (design review,
finding 3); the comparator bench's fastest at 0.5 LSB is 0.332 ns.

Switch SFDR against input frequency
-----------------------------------

``make sample_frequency`` runs the sign-off's sample bench (the bootstrapped switches on the extracted array
top plates, 32 held samples of a 2 V differential peak-to-peak sine at 1 MS/s, with the
comparator and the drivers) at tt and ss_cold with the input at 1, 3, 7, 11 and 15 thirty-seconds
of 1 MS/s, and ``scripts/sfdr.py`` takes the SFDR of the held samples. The runs were made on commit
e5c5134, with the preamp's input pair at w=2u l=0.25u, 430 s to 690 s of simulator time each with
the machine shared. The sweep before the pair was redrawn (commit b9b2bf9, w=4u l=1u) gave 92.16 to
92.45 dB at tt and 74.62 to 74.76 dB at ss_cold, with the aperture delays within 0.02 ns of these.

.. list-table::
   :header-rows: 1

   * - Input frequency
     - SFDR at tt
     - At ss_cold
     - Aperture delay at tt
     - At ss_cold
   * - 31.25 kHz
     - 114.41 dB
     - 103.86 dB
     - -1.047 ns
     - -2.261 ns
   * - 93.75 kHz
     - 118.79 dB
     - 103.61 dB
     - -1.046 ns
     - -2.260 ns
   * - 218.75 kHz
     - 111.19 dB
     - 104.88 dB
     - -1.042 ns
     - -2.257 ns
   * - 343.75 kHz
     - 108.28 dB
     - 104.58 dB
     - -1.037 ns
     - -2.252 ns
   * - 468.75 kHz
     - 105.84 dB
     - 103.43 dB
     - -1.031 ns
     - -2.248 ns

The SFDR stays above 103 dB at ss_cold and 105 dB at tt from 31 kHz to 469 kHz. Only the input
pair changed between the two sweeps, so its gate charge, steered by the input through tracking
and the hold, set the earlier 74.8 dB at ss_cold at every frequency. The spread between
frequencies here was not traced.
