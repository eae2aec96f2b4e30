cdac_share: bottom-plate share residue of the arrays with their drivers

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 1.0
RREFP refp_src refp 50
VREFN refn_src 0 0
RREFN refn_src refn 50

* INPUT
VINP inp_src 0 0.55
VINN inn_src 0 0.55
RINP inp_src inp 50
RINN inn_src inn 50

* BIAS
IBIAS vdd ibias 1u
RBIAS vdd ibias 10meg
CBIAS vdd ibias 1p
VRANGE range_src 0 0
RRANGE range_src range 1k
VPD pd_src 0 0
RPD pd_src pd 1k

* SAMPLING SWITCHES AND COMPARATOR
* The switches track from the middle of the first refresh on. SAMPLE starts low so that
* the operating point finds the boost capacitors charged. STROBE stays low.
VSAMPLE sample_src 0 pwl(0 0 31.25n 0 32.25n {vdd})
RSAMPLE sample_src sample 50
XCLSAMPLE sample 0 cparasitic c=20f
VSTROBE strobe_src 0 0
RSTROBE strobe_src strobe 50
XCLSTROBE strobe 0 cparasitic c=20f
XBOOTP inp topp sample vdd 0 crimsar_bootstrap
XBOOTN inn topn sample vdd 0 crimsar_bootstrap
XCOMP topp topn strobe sample range vbn dec vdd 0 crimsar_comparator
XBIAS ibias range pd vbn vdd 0 crimsar_bias
XCLDEC dec 0 cparasitic c=20f

* LOGIC
* Refresh state for 62.5 ns, then 250 ns of share, with the previous code alternating
* between 0x3FF and 0x000. The LTOP short opens half a cycle before the share ends.
VSHARE share_src 0 pulse(0 {vdd} 62.5n 1n 1n 249n 312.5n)
VREFRESH refresh_src 0 pulse({vdd} 0 62.5n 1n 1n 249n 312.5n)
VLSHORT lshort_src 0 pulse(0 {vdd} 62.5n 1n 1n 217.75n 312.5n)
VPUP pup_src 0 pulse(0 {vdd} 312.5n 1n 1n 311.5n 625n)
VNUP nup_src 0 pulse({vdd} 0 312.5n 1n 1n 311.5n 625n)
VHIGH high_src 0 {vdd}
VLOW low_src 0 0
RSHARE9 share_src share9 50
RPUP9 pup_src pup9 50
RNUP9 nup_src nup9 50
RSHARE8 share_src share8 50
RPUP8 pup_src pup8 50
RNUP8 nup_src nup8 50
RSHARE7 share_src share7 50
RPUP7 pup_src pup7 50
RNUP7 nup_src nup7 50
RSHARE6 share_src share6 50
RPUP6 pup_src pup6 50
RNUP6 nup_src nup6 50
RSHARE5 share_src share5 50
RPUP5 pup_src pup5 50
RNUP5 nup_src nup5 50
RSHARE4 share_src share4 50
RPUP4 pup_src pup4 50
RNUP4 nup_src nup4 50
RSHARE3 share_src share3 50
RPUP3 pup_src pup3 50
RNUP3 nup_src nup3 50
RSHARE2 share_src share2 50
RPUP2 pup_src pup2 50
RNUP2 nup_src nup2 50
RSHARE1 share_src share1 50
RPUP1 pup_src pup1 50
RNUP1 nup_src nup1 50
RSHARE0 share_src share0 50
RPUP0 high_src pup0 50
RNUP0 low_src nup0 50
RLSHORT lshort_src lshort 50
RLPUP refresh_src lpup 50
RLPDN low_src lpdn 50
RLNDN refresh_src lndn 50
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

* DEVICE UNDER TEST
XDRV share9 pup9 nup9 share8 pup8 nup8 share7 pup7 nup7 share6 pup6 nup6 share5 pup5 nup5 share4
+ pup4 nup4 share3 pup3 nup3 share2 pup2 nup2 share1 pup1 nup1 share0 pup0 nup0 lshort lpup lpdn
+ lndn ph_b9 pl9 nh_b9 nl9 sh9 ph_b8 pl8 nh_b8 nl8 sh8 ph_b7 pl7 nh_b7 nl7 sh7 ph_b6 pl6 nh_b6 nl6
+ sh6 ph_b5 pl5 nh_b5 nl5 sh5 ph_b4 pl4 nh_b4 nl4 sh4 ph_b3 pl3 nh_b3 nl3 sh3 ph_b2 pl2 nh_b2 nl2
+ sh2 ph_b1 pl1 nh_b1 nl1 sh1 ph_b0 pl0 nh_b0 nl0 sh0 lph_b lpl lnl lsh lsh_b vdd 0
+ crimsar_dac_driver
XDAC topp topn ltopp ltopn ph_b9 pl9 nh_b9 nl9 sh9 ph_b8 pl8 nh_b8 nl8 sh8 ph_b7 pl7 nh_b7 nl7 sh7
+ ph_b6 pl6 nh_b6 nl6 sh6 ph_b5 pl5 nh_b5 nl5 sh5 ph_b4 pl4 nh_b4 nl4 sh4 ph_b3 pl3 nh_b3 nl3 sh3
+ ph_b2 pl2 nh_b2 nl2 sh2 ph_b1 pl1 nh_b1 nl1 sh1 ph_b0 pl0 nh_b0 nl0 sh0 lph_b lpl lnl lsh lsh_b
+ refp refn vdd 0 crimsar_cdac

* ANALYSIS
* The top plates float until SAMPLE rises, which leaves the operating point singular, so
* they start from the input common mode.
.ic v(topp)=0.55 v(topn)=0.55
.save v(xdac.bp9) v(xdac.bn9) v(refp) v(refn) v(ltopp) v(ltopn) v(share9) v(sh9) v(ph_b9) v(pl9)
.tran 0.1n 1251n

* MEASURES
* Residue and shared level of the 16-unit pair at the end of each share
.meas tran diff1 find par('abs(v(xdac.bp9)-v(xdac.bn9))') at=312.5n
.meas tran level1 find par('abs(v(xdac.bp9)+v(xdac.bn9)-v(refp)-v(refn))/2') at=312.5n
.meas tran diff2 find par('abs(v(xdac.bp9)-v(xdac.bn9))') at=625n
.meas tran level2 find par('abs(v(xdac.bp9)+v(xdac.bn9)-v(refp)-v(refn))/2') at=625n
.meas tran diff3 find par('abs(v(xdac.bp9)-v(xdac.bn9))') at=937.5n
.meas tran level3 find par('abs(v(xdac.bp9)+v(xdac.bn9)-v(refp)-v(refn))/2') at=937.5n
.meas tran diff4 find par('abs(v(xdac.bp9)-v(xdac.bn9))') at=1250n
.meas tran level4 find par('abs(v(xdac.bp9)+v(xdac.bn9)-v(refp)-v(refn))/2') at=1250n
.meas tran residue_mv param='1000*max(max(abs(diff1),abs(diff2)),max(abs(diff3),abs(diff4)))'
.meas tran shared_offset_mv param='1000*max(max(level1,level2),max(level3,level4))'

* LTOP difference when the short opens
.meas tran ltop1 find par('abs(v(ltopp)-v(ltopn))') at=281.25n
.meas tran ltop2 find par('abs(v(ltopp)-v(ltopn))') at=593.75n
.meas tran ltop3 find par('abs(v(ltopp)-v(ltopn))') at=906.25n
.meas tran ltop4 find par('abs(v(ltopp)-v(ltopn))') at=1218.75n
.meas tran ltop_residue_mv param='1000*max(max(abs(ltop1),abs(ltop2)),max(abs(ltop3),abs(ltop4)))'

* Time constant of the 16-unit pair near mid level, from 10 mV to 10/e mV
.meas tran share_tau trig par('v(xdac.bp9)-v(xdac.bn9)') val=10m fall=1 td=375n targ par('v(xdac.bp9)-v(xdac.bn9)') val=3.679m fall=1 td=375n
.meas tran share_tau_ns param='1e9*share_tau'

* Drive settling, 4 ns of driver and 20 ns of settling after the refresh edge
.meas tran settle1 find par('max(abs(v(xdac.bp9)-v(refp)),abs(v(xdac.bn9)-v(refn)))') at=336.5n
.meas tran settle2 find par('max(abs(v(xdac.bn9)-v(refp)),abs(v(xdac.bp9)-v(refn)))') at=649n
.meas tran settle3 find par('max(abs(v(xdac.bp9)-v(refp)),abs(v(xdac.bn9)-v(refn)))') at=961.5n
.meas tran drive_error_mv param='1000*max(max(abs(settle1),abs(settle2)),abs(settle3))'

* Driver delay and break-before-make gaps of group 9
.meas tran delay_pmos trig v(share9) val={vdd/2} fall=1 targ v(ph_b9) val={vdd/2} fall=1
.meas tran delay_nmos trig v(share9) val={vdd/2} fall=2 targ v(pl9) val={vdd/2} rise=1
.meas tran delay_share trig v(share9) val={vdd/2} rise=2 targ v(sh9) val={vdd/2} rise=2
.meas tran driver_delay_ns param='1e9*max(max(delay_pmos,delay_nmos),delay_share)'
.meas tran gap_share trig v(ph_b9) val={vdd/2} rise=1 targ v(sh9) val={vdd/2} rise=2
.meas tran gap_drive trig v(sh9) val={vdd/2} fall=2 targ v(pl9) val={vdd/2} rise=1
.meas tran bbm_ns param='1e9*min(gap_share,gap_drive)'
.end
