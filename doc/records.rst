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



Shared bottom-plate level
-------------------------

``scripts/shared_level.py`` runs the whole converter on a -1 dBFS sine and reads, at every falling
edge of SAMPLE, the common level of the bit-9 bottom-plate pair (BP9 and BN9) and of the LSB top
nodes (LTOPP and LTOPN). The first sample follows the wake state and is left out. The middle
level is 0.5 V.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples counted
     - First
     - Last
     - Worst from 0.5 V
     - Drift, last 10 against first 10
     - LTOP worst from 0.5 V
   * - ``make shared_level``, fast range, tt, stopped at 14.84 us (see below)
     - 12
     - 0.49985 V
     - 0.49939 V
     - 1.02 mV
     - +0.04 mV
     - 46.9 mV

The fast-range run was asked for 50 conversions of a sine at 11/23 of the sample rate. ngspice
stopped it at 14.84 us on 'timestep too small' at a falling clock edge, the Gear stall described
in the simulation-time note. The 13 samples up to that
point were read from the table that ngspice wrote when it stopped, so the figures above cover
12 conversions after the first, not 50. They show the fix of review finding 13 holding: the pair
sits within 1.02 mV of the middle level at every sampling instant, with no trend, where the
review's case had the level climbing about 5 mV a conversion. The first sample sits at 0.4584 V
and is left out, as the script does in every run, since it follows the wake state and not a
conversion.

The slow-range run at ff_hot has no result. ngspice stopped it on 'timestep too small' at 48.5 us,
and again at 59.5 us with another setting, in the second and the third slow conversion. A third start
was ended before it finished, to free the machine for the sign-off run. Both records stay on
``signoff/pending`` until they run through.

LTOP's common level sits 42 to 47 mV above the middle at the sampling instants and does not drift
(+0.6 mV over the run). It stays well inside the rails, so no switch on LTOP turns on.

Integration against the reference
---------------------------------

``make integration CORNER=...`` runs the two-conversion convert deck twice, with the chosen
integration settings (trapezoidal, reltol 2e-4) and with the reference (Gear, reltol 1e-4), and
compares the codes and the comparator input difference at each of the 20 strobes. The runs
below were made with the same decks and commands outside sign-off, on the 8-core machine with
the sign-off running beside them, five clock-edge segments and one deck from power-up.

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

At ss_cold the reference's comparator input at the 19th strobe, bit 1 of the second conversion,
was -19 uV, and the chosen settings gave +10 uV, so that decision and the code's last bit
flipped. Every strobe up to it agreed within 0.045 mV. The chosen settings therefore do not
meet the acceptance rule (same codes, every strobe within 0.1 mV) on this deck at ss_cold, and
the case is listed in ``signoff/pending``.

Runs not made yet
-----------------

These records are listed in ``signoff/pending`` and have no result yet:

- slow-range conversions at ff_hot on codes 30/31 and 992/993 with LTOP's extremes
- convert at ff_hot with 0.3 ns of extra clock insertion on the flip-flops
- a full-scale ramp that finds where the codes clip, and the loaded cdac step run at ff_hot
- two conversions at +-0.3 LSB around zero
- slow-range comparator noise and the model's SNDR at 62.5 kS/s
- the model at ff_hot with comparator noise and distortion at their rows
- each block's shortest bench at the crossings of the specification's ranges
