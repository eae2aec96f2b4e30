crimsar bootstrap_dc: boosted gate drive and tracking time constant at DC inputs

* TIMING
* Two conversions on a 16 MHz clock, SAMPLE high in states 15 and 0 to 3. This is the sequence
* before the park pattern, which the logic has since replaced, and the bench was not rerun on it.
.param tclock=62.5n
.param tperiod={16*tclock}
.param tfirst=0.7u
.param tsecond={tfirst+tperiod}

* SUPPLY
vvdd vdd 0 {vdd}

* INPUTS
* The full-scale array takes 1.05 V on its P side and 0.05 V on its N side, the middle array
* 0.55 V on both.
vlow source_low 0 0.05
vmid source_mid 0 0.55
vhigh source_high 0 1.05
rlow source_low in_low 50
rmid source_mid in_mid 50
rmidn source_mid in_midn 50
rhigh source_high in_high 50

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
ibiasfull vdd ibiasfull 1u
rbiasfull vdd ibiasfull 10meg
cbiasfull vdd ibiasfull 1p
ibiasmid vdd ibiasmid 1u
rbiasmid vdd ibiasmid 10meg
cbiasmid vdd ibiasmid 1p
vrange range_source 0 0
rrange range_source range 1k
vpd pd_source 0 0
rpd pd_source pd 1k
xbiasfull ibiasfull range pd vbnfull vdd 0 crimsar_bias
xbiasmid ibiasmid range pd vbnmid vdd 0 crimsar_bias

* SAMPLE AND STROBE
* STROBE rests low, since nothing is measured after SAMPLE falls.
vsample sample_source 0 pulse(0 {vdd} {tfirst} 1n 1n {5*tclock-1n} {tperiod})
rsample sample_source sample 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50

* LOGIC LEVELS
* The sources start in state 15 with SAMPLE still low. Groups 9 to 1 share in states 0 to 4
* and otherwise hold the code that each array's input gives, 0x3FF on the full-scale array
* and 0x200 on the middle one. A conversion keeps groups 8 to 1 shared a state longer each, and
* every group is driven again before state 15. The dummy pair and LTOP are refreshed in state 15,
* and the LTOP short opens half a clock before SAMPLE falls.
vshare share_source 0 pulse(0 {vdd} {tfirst+tclock} 1n 1n {5*tclock-1n} {tperiod})
vhold hold_source 0 pulse({vdd} 0 {tfirst+tclock} 1n 1n {5*tclock-1n} {tperiod})
vdummy dummy_source 0 pulse(0 {vdd} {tfirst+tclock} 1n 1n {tperiod-tclock-1n} {tperiod})
vrefresh refresh_source 0 pulse({vdd} 0 {tfirst+tclock} 1n 1n {tperiod-tclock-1n} {tperiod})
vlshort lshort_source 0 pulse(0 {vdd} {tfirst+tclock} 1n 1n {3.5*tclock-1n} {tperiod})
vlogiclow logic_low_source 0 0

* FULL-SCALE ARRAY CONTROL
rfshare9 share_source fshare9 50
rfpup9 logic_low_source fpup9 50
rfnup9 hold_source fnup9 50
rfshare8 share_source fshare8 50
rfpup8 logic_low_source fpup8 50
rfnup8 hold_source fnup8 50
rfshare7 share_source fshare7 50
rfpup7 logic_low_source fpup7 50
rfnup7 hold_source fnup7 50
rfshare6 share_source fshare6 50
rfpup6 logic_low_source fpup6 50
rfnup6 hold_source fnup6 50
rfshare5 share_source fshare5 50
rfpup5 logic_low_source fpup5 50
rfnup5 hold_source fnup5 50
rfshare4 share_source fshare4 50
rfpup4 logic_low_source fpup4 50
rfnup4 hold_source fnup4 50
rfshare3 share_source fshare3 50
rfpup3 logic_low_source fpup3 50
rfnup3 hold_source fnup3 50
rfshare2 share_source fshare2 50
rfpup2 logic_low_source fpup2 50
rfnup2 hold_source fnup2 50
rfshare1 share_source fshare1 50
rfpup1 logic_low_source fpup1 50
rfnup1 hold_source fnup1 50
rfshare0 dummy_source fshare0 50
rfpup0 refresh_source fpup0 50
rfnup0 logic_low_source fnup0 50
rflshort lshort_source flshort 50
rflpup refresh_source flpup 50
rflpdn logic_low_source flpdn 50
rflndn refresh_source flndn 50
XCFSHARE9 fshare9 0 cparasitic c=20f
XCFPUP9 fpup9 0 cparasitic c=20f
XCFNUP9 fnup9 0 cparasitic c=20f
XCFSHARE8 fshare8 0 cparasitic c=20f
XCFPUP8 fpup8 0 cparasitic c=20f
XCFNUP8 fnup8 0 cparasitic c=20f
XCFSHARE7 fshare7 0 cparasitic c=20f
XCFPUP7 fpup7 0 cparasitic c=20f
XCFNUP7 fnup7 0 cparasitic c=20f
XCFSHARE6 fshare6 0 cparasitic c=20f
XCFPUP6 fpup6 0 cparasitic c=20f
XCFNUP6 fnup6 0 cparasitic c=20f
XCFSHARE5 fshare5 0 cparasitic c=20f
XCFPUP5 fpup5 0 cparasitic c=20f
XCFNUP5 fnup5 0 cparasitic c=20f
XCFSHARE4 fshare4 0 cparasitic c=20f
XCFPUP4 fpup4 0 cparasitic c=20f
XCFNUP4 fnup4 0 cparasitic c=20f
XCFSHARE3 fshare3 0 cparasitic c=20f
XCFPUP3 fpup3 0 cparasitic c=20f
XCFNUP3 fnup3 0 cparasitic c=20f
XCFSHARE2 fshare2 0 cparasitic c=20f
XCFPUP2 fpup2 0 cparasitic c=20f
XCFNUP2 fnup2 0 cparasitic c=20f
XCFSHARE1 fshare1 0 cparasitic c=20f
XCFPUP1 fpup1 0 cparasitic c=20f
XCFNUP1 fnup1 0 cparasitic c=20f
XCFSHARE0 fshare0 0 cparasitic c=20f
XCFPUP0 fpup0 0 cparasitic c=20f
XCFNUP0 fnup0 0 cparasitic c=20f
XCFLSHORT flshort 0 cparasitic c=20f
XCFLPUP flpup 0 cparasitic c=20f
XCFLPDN flpdn 0 cparasitic c=20f
XCFLNDN flndn 0 cparasitic c=20f

* MIDDLE ARRAY CONTROL
rmshare9 share_source mshare9 50
rmpup9 logic_low_source mpup9 50
rmnup9 hold_source mnup9 50
rmshare8 share_source mshare8 50
rmpup8 hold_source mpup8 50
rmnup8 logic_low_source mnup8 50
rmshare7 share_source mshare7 50
rmpup7 hold_source mpup7 50
rmnup7 logic_low_source mnup7 50
rmshare6 share_source mshare6 50
rmpup6 hold_source mpup6 50
rmnup6 logic_low_source mnup6 50
rmshare5 share_source mshare5 50
rmpup5 hold_source mpup5 50
rmnup5 logic_low_source mnup5 50
rmshare4 share_source mshare4 50
rmpup4 hold_source mpup4 50
rmnup4 logic_low_source mnup4 50
rmshare3 share_source mshare3 50
rmpup3 hold_source mpup3 50
rmnup3 logic_low_source mnup3 50
rmshare2 share_source mshare2 50
rmpup2 hold_source mpup2 50
rmnup2 logic_low_source mnup2 50
rmshare1 share_source mshare1 50
rmpup1 hold_source mpup1 50
rmnup1 logic_low_source mnup1 50
rmshare0 dummy_source mshare0 50
rmpup0 refresh_source mpup0 50
rmnup0 logic_low_source mnup0 50
rmlshort lshort_source mlshort 50
rmlpup refresh_source mlpup 50
rmlpdn logic_low_source mlpdn 50
rmlndn refresh_source mlndn 50
XCMSHARE9 mshare9 0 cparasitic c=20f
XCMPUP9 mpup9 0 cparasitic c=20f
XCMNUP9 mnup9 0 cparasitic c=20f
XCMSHARE8 mshare8 0 cparasitic c=20f
XCMPUP8 mpup8 0 cparasitic c=20f
XCMNUP8 mnup8 0 cparasitic c=20f
XCMSHARE7 mshare7 0 cparasitic c=20f
XCMPUP7 mpup7 0 cparasitic c=20f
XCMNUP7 mnup7 0 cparasitic c=20f
XCMSHARE6 mshare6 0 cparasitic c=20f
XCMPUP6 mpup6 0 cparasitic c=20f
XCMNUP6 mnup6 0 cparasitic c=20f
XCMSHARE5 mshare5 0 cparasitic c=20f
XCMPUP5 mpup5 0 cparasitic c=20f
XCMNUP5 mnup5 0 cparasitic c=20f
XCMSHARE4 mshare4 0 cparasitic c=20f
XCMPUP4 mpup4 0 cparasitic c=20f
XCMNUP4 mnup4 0 cparasitic c=20f
XCMSHARE3 mshare3 0 cparasitic c=20f
XCMPUP3 mpup3 0 cparasitic c=20f
XCMNUP3 mnup3 0 cparasitic c=20f
XCMSHARE2 mshare2 0 cparasitic c=20f
XCMPUP2 mpup2 0 cparasitic c=20f
XCMNUP2 mnup2 0 cparasitic c=20f
XCMSHARE1 mshare1 0 cparasitic c=20f
XCMPUP1 mpup1 0 cparasitic c=20f
XCMNUP1 mnup1 0 cparasitic c=20f
XCMSHARE0 mshare0 0 cparasitic c=20f
XCMPUP0 mpup0 0 cparasitic c=20f
XCMNUP0 mnup0 0 cparasitic c=20f
XCMLSHORT mlshort 0 cparasitic c=20f
XCMLPUP mlpup 0 cparasitic c=20f
XCMLPDN mlpdn 0 cparasitic c=20f
XCMLNDN mlndn 0 cparasitic c=20f

* SWITCHES
xhigh in_high out_high sample vdd 0 crimsar_bootstrap
xlow in_low out_low sample vdd 0 crimsar_bootstrap
xmid in_mid out_mid sample vdd 0 crimsar_bootstrap
xmidn in_midn out_midn sample vdd 0 crimsar_bootstrap

* FULL-SCALE ARRAY
xdriverfull fshare9 fpup9 fnup9 fshare8 fpup8 fnup8 fshare7 fpup7 fnup7 fshare6 fpup6 fnup6
+ fshare5 fpup5 fnup5 fshare4 fpup4 fnup4 fshare3 fpup3 fnup3 fshare2 fpup2 fnup2 fshare1 fpup1
+ fnup1 fshare0 fpup0 fnup0 flshort flpup flpdn flndn fph_b9 fpl9 fnh_b9 fnl9 fsh9 fph_b8 fpl8
+ fnh_b8 fnl8 fsh8 fph_b7 fpl7 fnh_b7 fnl7 fsh7 fph_b6 fpl6 fnh_b6 fnl6 fsh6 fph_b5 fpl5 fnh_b5
+ fnl5 fsh5 fph_b4 fpl4 fnh_b4 fnl4 fsh4 fph_b3 fpl3 fnh_b3 fnl3 fsh3 fph_b2 fpl2 fnh_b2 fnl2 fsh2
+ fph_b1 fpl1 fnh_b1 fnl1 fsh1 fph_b0 fpl0 fnh_b0 fnl0 fsh0 flph_b flpl flnl flsh flsh_b vdd 0
+ crimsar_dac_driver
xcdacfull out_high out_low ltoppfull ltopnfull fph_b9 fpl9 fnh_b9 fnl9 fsh9 fph_b8 fpl8 fnh_b8
+ fnl8 fsh8 fph_b7 fpl7 fnh_b7 fnl7 fsh7 fph_b6 fpl6 fnh_b6 fnl6 fsh6 fph_b5 fpl5 fnh_b5 fnl5 fsh5
+ fph_b4 fpl4 fnh_b4 fnl4 fsh4 fph_b3 fpl3 fnh_b3 fnl3 fsh3 fph_b2 fpl2 fnh_b2 fnl2 fsh2 fph_b1
+ fpl1 fnh_b1 fnl1 fsh1 fph_b0 fpl0 fnh_b0 fnl0 fsh0 flph_b flpl flnl flsh flsh_b refp refn vdd 0
+ crimsar_cdac
xcomparatorfull out_high out_low strobe sample range vbnfull decfull vdd 0 crimsar_comparator
xflopfull flopfull_q 0 decfull vdd vdd 0 sg13g2_dfrbpq_1

* MIDDLE ARRAY
xdrivermid mshare9 mpup9 mnup9 mshare8 mpup8 mnup8 mshare7 mpup7 mnup7 mshare6 mpup6 mnup6
+ mshare5 mpup5 mnup5 mshare4 mpup4 mnup4 mshare3 mpup3 mnup3 mshare2 mpup2 mnup2 mshare1 mpup1
+ mnup1 mshare0 mpup0 mnup0 mlshort mlpup mlpdn mlndn mph_b9 mpl9 mnh_b9 mnl9 msh9 mph_b8 mpl8
+ mnh_b8 mnl8 msh8 mph_b7 mpl7 mnh_b7 mnl7 msh7 mph_b6 mpl6 mnh_b6 mnl6 msh6 mph_b5 mpl5 mnh_b5
+ mnl5 msh5 mph_b4 mpl4 mnh_b4 mnl4 msh4 mph_b3 mpl3 mnh_b3 mnl3 msh3 mph_b2 mpl2 mnh_b2 mnl2 msh2
+ mph_b1 mpl1 mnh_b1 mnl1 msh1 mph_b0 mpl0 mnh_b0 mnl0 msh0 mlph_b mlpl mlnl mlsh mlsh_b vdd 0
+ crimsar_dac_driver
xcdacmid out_mid out_midn ltoppmid ltopnmid mph_b9 mpl9 mnh_b9 mnl9 msh9 mph_b8 mpl8 mnh_b8
+ mnl8 msh8 mph_b7 mpl7 mnh_b7 mnl7 msh7 mph_b6 mpl6 mnh_b6 mnl6 msh6 mph_b5 mpl5 mnh_b5 mnl5 msh5
+ mph_b4 mpl4 mnh_b4 mnl4 msh4 mph_b3 mpl3 mnh_b3 mnl3 msh3 mph_b2 mpl2 mnh_b2 mnl2 msh2 mph_b1
+ mpl1 mnh_b1 mnl1 msh1 mph_b0 mpl0 mnh_b0 mnl0 msh0 mlph_b mlpl mlnl mlsh mlsh_b refp refn vdd 0
+ crimsar_cdac
xcomparatormid out_mid out_midn strobe sample range vbnmid decmid vdd 0 crimsar_comparator
xflopmid flopmid_q 0 decmid vdd vdd 0 sg13g2_dfrbpq_1

* WIRE LOADS
XCWREFP refp 0 cparasitic c=60f
XCWREFN refn 0 cparasitic c=60f
XCWSAMPLE sample 0 cparasitic c=30f ; two converters' worth of switches and comparators
XCWSTROBE strobe 0 cparasitic c=20f
XCWDECFULL decfull 0 cparasitic c=10f
XCWDECMID decmid 0 cparasitic c=10f
XCWVBNFULL vbnfull 0 cparasitic c=10f
XCWVBNMID vbnmid 0 cparasitic c=10f

* The top plates float while holding, so they start from their inputs.
.ic v(out_low)=0.05 v(out_mid)=0.55 v(out_midn)=0.55 v(out_high)=1.05

.option klu
.save v(in_low) v(in_mid) v(in_high) v(out_high) v(xlow.gate) v(xmid.gate) v(xhigh.gate)
.tran 0.1n {tsecond+5*tclock+20n}

* GATE DRIVE AT THE END OF TRACKING
.meas tran vgs_low find par('v(xlow.gate)-v(in_low)') at={tsecond+5*tclock-5n}
.meas tran vgs_mid find par('v(xmid.gate)-v(in_mid)') at={tsecond+5*tclock-5n}
.meas tran vgs_high find par('v(xhigh.gate)-v(in_high)') at={tsecond+5*tclock-5n}
.meas tran boost_fraction param='min(min(vgs_low,vgs_mid),vgs_high)/vdd'

* SETTLING AT 1.05 V
* The full-scale code leaves the P top plate about 0.49 V below its input, and it settles back
* in state 15. LTOPP is refreshed and the bottom plates recover through their drivers at the
* same time, so tau_ns is the loaded array's settling, slower than the switch's own RC.
.meas tran settle_10mv when v(out_high)=1.04 rise=1 from={tsecond}
.meas tran settle_1mv when v(out_high)=1.049 rise=1 from={tsecond}
.meas tran tau_ns param='(settle_1mv-settle_10mv)/2.302585*1e9'
.end
