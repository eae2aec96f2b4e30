crimsar sample: bootstrapped switches on the array top plates, SFDR of 32 held samples

* TIMING
* Clock states as in a conversion: SAMPLE high in states 0 to 3, a state per clock. The
* waveforms start at tfirst in state 15 and the hold comes thold later.
.param fsample=1meg
* A shorter period or fewer samples give a record that is no longer coherent, which the model
* bench fits instead of transforming.
.param samples=32
.param period={1/fsample}
.param tclock={1/(16*fsample)}
.param fin={15/32*fsample}
.param thold={5*tclock}
.param tfirst=0.7u
.param tsettle=10n
.param tstep=0.5n
.csparam samples={samples} period={period} thold={thold} tfirst={tfirst} tsettle={tsettle} tstep={tstep} half={vdd/2}

* SUPPLY
vvdd vdd 0 {vdd}

* INPUT
vinp sourcep 0 sin(0.55 0.5 {fin} 0 0 20)
vinn sourcen 0 sin(0.55 -0.5 {fin} 0 0 20)
rinp sourcep vinp 50
rinn sourcen vinn 50

* REFERENCES
vrefp refp_source 0 1.0
vrefn refn_source 0 0
rrefp refp_source refp 50
rrefn refn_source refn 50
XCREF0 refp refn cap_cmim w=40u l=40u
XCREF1 refp refn cap_cmim w=40u l=40u
XCREF2 refp refn cap_cmim w=40u l=40u
XCREF3 refp refn cap_cmim w=40u l=40u
XCREF4 refp refn cap_cmim w=40u l=40u
XCREF5 refp refn cap_cmim w=40u l=40u
XCREF6 refp refn cap_cmim w=40u l=40u
XCREF7 refp refn cap_cmim w=40u l=40u

* BIAS
ibias vdd ibias 1u
rbias vdd ibias 10meg
cbias vdd ibias 1p
vrange range_source 0 0
rrange range_source range 1k
vpd pd_source 0 0
rpd pd_source pd 1k
xbias ibias range pd vbn vdd 0 crimsar_bias

* SAMPLE AND STROBE
* SAMPLE comes from the logic's own output cell, which falls from its B1 input at the hold as in
* a conversion, with its A1 input low as in states 0 to 3. STROBE rests low. The first strobe of
* a conversion comes half a clock after SAMPLE falls, later than the held sample is read, so
* strobing would only lengthen the run.
vtrack track_source 0 pulse({vdd} 0 {tfirst+tclock} 1n 1n {thold-tclock-1n} {period})
rtrack track_source track_b 50
xsamplecell sample 0 vdd track_b vdd 0 sg13g2_a21oi_1 ; the cell on SAMPLE in build/sar/crimsar_sar.spice
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50

* LOGIC LEVELS
* The sources start in state 15 with SAMPLE still low, so every bottom plate and LTOP node is
* driven at the operating point. Groups 9 to 1 share in states 1 to 4 and are otherwise held in
* the park pattern, group 9's P plate at REFN and N plate at REFP, the other P plates at REFP and
* N plates at REFN. A conversion keeps groups 8 to 1 shared a state longer each, which falls
* after the held sample is read. The dummy pair and LTOP are held in the park pattern in states
* 15 and 0, and the LTOP short runs from state 1 to half a clock before SAMPLE falls.
vshare share_source 0 pulse(0 {vdd} {tfirst+2*tclock} 1n 1n {4*tclock-1n} {period})
vpup pup_source 0 pulse({vdd} 0 {tfirst+2*tclock} 1n 1n {4*tclock-1n} {period})
vdummy dummy_source 0 pulse(0 {vdd} {tfirst+2*tclock} 1n 1n {period-2*tclock-1n} {period})
vrefresh refresh_source 0 pulse({vdd} 0 {tfirst+2*tclock} 1n 1n {period-2*tclock-1n} {period})
vlshort lshort_source 0 pulse(0 {vdd} {tfirst+2*tclock} 1n 1n {2.5*tclock-1n} {period})
vlow low_source 0 0
rshare9 share_source share9 50
rpup9 low_source pup9 50
rnup9 pup_source nup9 50
rshare8 share_source share8 50
rpup8 pup_source pup8 50
rnup8 low_source nup8 50
rshare7 share_source share7 50
rpup7 pup_source pup7 50
rnup7 low_source nup7 50
rshare6 share_source share6 50
rpup6 pup_source pup6 50
rnup6 low_source nup6 50
rshare5 share_source share5 50
rpup5 pup_source pup5 50
rnup5 low_source nup5 50
rshare4 share_source share4 50
rpup4 pup_source pup4 50
rnup4 low_source nup4 50
rshare3 share_source share3 50
rpup3 pup_source pup3 50
rnup3 low_source nup3 50
rshare2 share_source share2 50
rpup2 pup_source pup2 50
rnup2 low_source nup2 50
rshare1 share_source share1 50
rpup1 pup_source pup1 50
rnup1 low_source nup1 50
rshare0 dummy_source share0 50
rpup0 refresh_source pup0 50
rnup0 low_source nup0 50
rlshort lshort_source lshort 50
rlpup refresh_source lpup 50
rlpdn low_source lpdn 50
rlndn refresh_source lndn 50
XCLSHARE9 share9 0 cparasitic c=20f
XCLPUP9 pup9 0 cparasitic c=20f
XCLNUP9 nup9 0 cparasitic c=20f
XCLSHARE8 share8 0 cparasitic c=20f
XCLPUP8 pup8 0 cparasitic c=20f
XCLNUP8 nup8 0 cparasitic c=20f
XCLSHARE7 share7 0 cparasitic c=20f
XCLPUP7 pup7 0 cparasitic c=20f
XCLNUP7 nup7 0 cparasitic c=20f
XCLSHARE6 share6 0 cparasitic c=20f
XCLPUP6 pup6 0 cparasitic c=20f
XCLNUP6 nup6 0 cparasitic c=20f
XCLSHARE5 share5 0 cparasitic c=20f
XCLPUP5 pup5 0 cparasitic c=20f
XCLNUP5 nup5 0 cparasitic c=20f
XCLSHARE4 share4 0 cparasitic c=20f
XCLPUP4 pup4 0 cparasitic c=20f
XCLNUP4 nup4 0 cparasitic c=20f
XCLSHARE3 share3 0 cparasitic c=20f
XCLPUP3 pup3 0 cparasitic c=20f
XCLNUP3 nup3 0 cparasitic c=20f
XCLSHARE2 share2 0 cparasitic c=20f
XCLPUP2 pup2 0 cparasitic c=20f
XCLNUP2 nup2 0 cparasitic c=20f
XCLSHARE1 share1 0 cparasitic c=20f
XCLPUP1 pup1 0 cparasitic c=20f
XCLNUP1 nup1 0 cparasitic c=20f
XCLSHARE0 share0 0 cparasitic c=20f
XCLPUP0 pup0 0 cparasitic c=20f
XCLNUP0 nup0 0 cparasitic c=20f
XCLLSHORT lshort 0 cparasitic c=20f
XCLLPUP lpup 0 cparasitic c=20f
XCLLPDN lpdn 0 cparasitic c=20f
XCLLNDN lndn 0 cparasitic c=20f

* SWITCHES
xswitchp vinp topp sample vdd 0 crimsar_bootstrap
xswitchn vinn topn sample vdd 0 crimsar_bootstrap

* ARRAYS AND DRIVERS
xdriver share9 pup9 nup9 share8 pup8 nup8 share7 pup7 nup7 share6 pup6 nup6 share5 pup5 nup5
+ share4 pup4 nup4 share3 pup3 nup3 share2 pup2 nup2 share1 pup1 nup1 share0 pup0 nup0 lshort
+ lpup lpdn lndn ph_b9 pl9 nh_b9 nl9 sh9 ph_b8 pl8 nh_b8 nl8 sh8 ph_b7 pl7 nh_b7 nl7 sh7 ph_b6
+ pl6 nh_b6 nl6 sh6 ph_b5 pl5 nh_b5 nl5 sh5 ph_b4 pl4 nh_b4 nl4 sh4 ph_b3 pl3 nh_b3 nl3 sh3
+ ph_b2 pl2 nh_b2 nl2 sh2 ph_b1 pl1 nh_b1 nl1 sh1 ph_b0 pl0 nh_b0 nl0 sh0 lph_b lpl lnl lsh
+ lsh_b vdd 0 crimsar_dac_driver
xcdac topp topn ltopp ltopn ph_b9 pl9 nh_b9 nl9 sh9 ph_b8 pl8 nh_b8 nl8 sh8 ph_b7 pl7 nh_b7 nl7
+ sh7 ph_b6 pl6 nh_b6 nl6 sh6 ph_b5 pl5 nh_b5 nl5 sh5 ph_b4 pl4 nh_b4 nl4 sh4 ph_b3 pl3 nh_b3
+ nl3 sh3 ph_b2 pl2 nh_b2 nl2 sh2 ph_b1 pl1 nh_b1 nl1 sh1 ph_b0 pl0 nh_b0 nl0 sh0 lph_b lpl lnl
+ lsh lsh_b refp refn vdd 0 crimsar_cdac

* COMPARATOR
* The preamp's output short is held until after the read. Released at the hold, the preamp
* swings its outputs by up to 0.7 V and the charge on its input gates moves the held top plates
* against the input by up to 5 mV, which reads as a third harmonic near 64 dBc at tt. A
* conversion takes that charge back as the top plates return to balance, so the swing belongs to
* the comparator's decisions (convert bench), while the input pair's signal-dependent gate load
* stays on the top plates here through tracking and the hold. The comparator's own pin therefore
* has its own drive, and a second comparator with its inputs at the common mode puts the load of
* a SAMPLE pin on SAMPLE.
vcomparator_sample comparator_sample_source 0 pulse(0 {vdd} {tfirst+tclock} 1n 1n {thold-tclock+tsettle+4n} {period})
rcomparator_sample comparator_sample_source comparator_sample 50
xcomparator topp topn strobe comparator_sample range vbn dec vdd 0 crimsar_comparator
xflop flop_q 0 dec vdd vdd 0 sg13g2_dfrbpq_1
vcommon common_source 0 0.55
rcommon common_source common 50
xcomparator_load common common strobe sample range vbn dec_load vdd 0 crimsar_comparator

* WIRE LOADS
XCWREFP refp 0 cparasitic c=60f
XCWREFN refn 0 cparasitic c=60f
XCWSAMPLE sample 0 cparasitic c=15f
XCWCOMPARATORSAMPLE comparator_sample 0 cparasitic c=5f
XCWSTROBE strobe 0 cparasitic c=10f
XCWDEC dec 0 cparasitic c=10f
XCWVBN vbn 0 cparasitic c=10f

* The top plates float while holding, and the 55 mOhm series resistors of their units
* leave the operating point singular, so they start from the common mode.
.ic v(topp)=0.55 v(topn)=0.55

* The run is bound by the driver's stdcells, evaluated at every iteration, so it uses the
* trapezoidal rule and a 10 ns step limit. On a four-conversion cut at tt these moved the held
* samples by less than 10 uV against Gear with a 2 ns limit, and took 40 % less time.
.option klu method=trap
.save v(topp) v(topn) v(sourcep) v(sourcen) v(sample)
.tran {tstep} {tfirst+samples*period} 0 10n

* HELD SAMPLES
* The nominal instants are SAMPLE's half-swing crossings, found on the simulator's own time
* points before the record is linearized. Each sample is taken tsettle after its crossing, once
* the well and the boost bottom plate are parked, so their coupling into the top plate is
* included. instants.txt holds the differential source at the nominal instants for the post
* script's aperture delay. A crossing not found leaves both files unwritten.
.control
run
set rawplot = $curplot
let sine = @vinp[sin]
let falls = vector(samples)
let missing = 0
let k = 0
while k < samples
  let start = tfirst + thold + k*period
  let crossing = 0
  meas tran crossing when v(sample)=$&half fall=1 td=$&start > /dev/null
  if crossing lt start or crossing gt start + 5n
    echo "sample: no falling crossing of SAMPLE within 5 ns of $&start s"
    let missing = missing + 1
  end
  let falls[k] = crossing
  let k = k + 1
end
linearize v(topp) v(topn) v(sourcep) v(sourcen)
let held = vector(samples)
let nominal = vector(samples)
let differential = vector(samples)
let frequency = vector(samples)
let k = 0
while k < samples
  let nominal[k] = {$rawplot}.falls[k]
  let index = floor((nominal[k] + tsettle)/tstep + 0.5)
  let held[k] = v(topp)[index] - v(topn)[index]
  let below = floor(nominal[k]/tstep)
  let above = below + 1
  let fraction = nominal[k]/tstep - below
  let lower = v(sourcep)[below] - v(sourcen)[below]
  let upper = v(sourcep)[above] - v(sourcen)[above]
  let differential[k] = lower + fraction*(upper - lower)
  let frequency[k] = {$rawplot}.sine[2]
  let k = k + 1
end
set heldplot = $curplot
setplot new
let number = vector(samples)
let sample = {$heldplot}.held
let instant = {$heldplot}.nominal
let input = {$heldplot}.differential
let frequency = {$heldplot}.frequency
setscale number
let unfound = {$rawplot}.missing
if unfound eq 0
  set wr_singlescale
  wrdata samples.txt sample
  set wr_vecnames
  wrdata instants.txt instant input frequency
end
rusage all
.endc
.end
