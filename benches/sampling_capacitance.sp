crimsar sampling capacitance: differential top-plate capacitance at the hold

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp refp_source 0 1.0
vrefn refn_source 0 0
rrefp refp_source refp 50
rrefn refn_source refn 50

* INPUT AT THE COMMON MODE
vinp sourcep 0 0.55
vinn sourcen 0 0.55
rinp sourcep vinp 50
rinn sourcen vinn 50

* BIAS
ibias vdd ibias 1u
rbias vdd ibias 10meg
cbias vdd ibias 1p
vrange range_source 0 0
rrange range_source range 1k
vpd pd_source 0 0
rpd pd_source pd 1k
xbias ibias range pd vbn vdd 0 crimsar_bias

* LOGIC LEVELS
* SAMPLE, STROBE and every SHARE line low, the plates in the park pattern. Each pair is then
* driven complementary, which for a differential test current is the same as a shared pair.
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source high 50
rlow low_source low 50

* SWITCHES
xswitchp vinp topp low vdd 0 crimsar_bootstrap
xswitchn vinn topn low vdd 0 crimsar_bootstrap

* ARRAYS AND DRIVERS
xdriver low low high low high low low high low low high low low high low
+ low high low low high low low high low low high low low high low
+ low high low high ph_b9 pl9 nh_b9 nl9 sh9 ph_b8 pl8 nh_b8 nl8 sh8 ph_b7 pl7 nh_b7 nl7 sh7 ph_b6
+ pl6 nh_b6 nl6 sh6 ph_b5 pl5 nh_b5 nl5 sh5 ph_b4 pl4 nh_b4 nl4 sh4 ph_b3 pl3 nh_b3 nl3 sh3
+ ph_b2 pl2 nh_b2 nl2 sh2 ph_b1 pl1 nh_b1 nl1 sh1 ph_b0 pl0 nh_b0 nl0 sh0 lph_b lpl lnl lsh
+ lsh_b vdd 0 crimsar_dac_driver
xcdac topp topn ltopp ltopn ph_b9 pl9 nh_b9 nl9 sh9 ph_b8 pl8 nh_b8 nl8 sh8 ph_b7 pl7 nh_b7 nl7
+ sh7 ph_b6 pl6 nh_b6 nl6 sh6 ph_b5 pl5 nh_b5 nl5 sh5 ph_b4 pl4 nh_b4 nl4 sh4 ph_b3 pl3 nh_b3
+ nl3 sh3 ph_b2 pl2 nh_b2 nl2 sh2 ph_b1 pl1 nh_b1 nl1 sh1 ph_b0 pl0 nh_b0 nl0 sh0 lph_b lpl lnl
+ lsh lsh_b refp refn vdd 0 crimsar_cdac
XCWTOPP topp 0 cparasitic c=10f
XCWTOPN topn 0 cparasitic c=10f

* COMPARATOR
xcomparator topp topn low low range vbn dec vdd 0 crimsar_comparator
XCWDEC dec 0 cparasitic c=10f

* TEST CURRENT
* The top plates float at DC, so 1 GOhm to the common mode sets their operating point. At
* 1 MHz it is about 4000 times the top plates' own impedance.
vcommon common_source 0 0.55
rbiasp common_source topp 1g
rbiasn common_source topn 1g
itest topp topn dc 0 ac 1

* The matrix solver is Sparse, as in the .noise deck of the comparator.
.option sparse
.control
ac lin 1 1meg 1meg
let impedance = mag(v(topp) - v(topn))
let capacitance_pf = 1e12/(2*pi*1e6*impedance)
print capacitance_pf
rusage all
.endc
.end
