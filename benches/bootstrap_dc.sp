crimsar bootstrap_dc: boosted gate drive and tracking time constant at DC inputs

* SUPPLY AND SAMPLE CLOCK
vvdd vdd 0 {vdd}
vsample sample_source 0 pulse(0 {vdd} 0.7u 1n 1n 279n 1u)
rsample sample_source sample 50

* INPUTS
vlow source_low 0 0.05
vmid source_mid 0 0.55
vhigh source_high 0 1.05
rlow source_low in_low 50
rmid source_mid in_mid 50
rhigh source_high in_high 50

* SWITCHES
xlow in_low out_low sample vdd 0 crimsar_bootstrap
xmid in_mid out_mid sample vdd 0 crimsar_bootstrap
xhigh in_high out_high sample vdd 0 crimsar_bootstrap

* ARRAY STAND-IN
.subckt sample_array TOP MID
XU0 TOP BOTTOM cap_cmim w=5u l=5u
XU1 TOP BOTTOM cap_cmim w=5u l=5u
XU2 TOP BOTTOM cap_cmim w=5u l=5u
XU3 TOP BOTTOM cap_cmim w=5u l=5u
XU4 TOP BOTTOM cap_cmim w=5u l=5u
XU5 TOP BOTTOM cap_cmim w=5u l=5u
XU6 TOP BOTTOM cap_cmim w=5u l=5u
XU7 TOP BOTTOM cap_cmim w=5u l=5u
XU8 TOP BOTTOM cap_cmim w=5u l=5u
XU9 TOP BOTTOM cap_cmim w=5u l=5u
XU10 TOP BOTTOM cap_cmim w=5u l=5u
XU11 TOP BOTTOM cap_cmim w=5u l=5u
XU12 TOP BOTTOM cap_cmim w=5u l=5u
XU13 TOP BOTTOM cap_cmim w=5u l=5u
XU14 TOP BOTTOM cap_cmim w=5u l=5u
XU15 TOP BOTTOM cap_cmim w=5u l=5u
XU16 TOP BOTTOM cap_cmim w=5u l=5u
XU17 TOP BOTTOM cap_cmim w=5u l=5u
XU18 TOP BOTTOM cap_cmim w=5u l=5u
XU19 TOP BOTTOM cap_cmim w=5u l=5u
XU20 TOP BOTTOM cap_cmim w=5u l=5u
XU21 TOP BOTTOM cap_cmim w=5u l=5u
XU22 TOP BOTTOM cap_cmim w=5u l=5u
XU23 TOP BOTTOM cap_cmim w=5u l=5u
XU24 TOP BOTTOM cap_cmim w=5u l=5u
XU25 TOP BOTTOM cap_cmim w=5u l=5u
XU26 TOP BOTTOM cap_cmim w=5u l=5u
XU27 TOP BOTTOM cap_cmim w=5u l=5u
XU28 TOP BOTTOM cap_cmim w=5u l=5u
XU29 TOP BOTTOM cap_cmim w=5u l=5u
XU30 TOP BOTTOM cap_cmim w=5u l=5u
XU31 TOP BOTTOM cap_cmim w=5u l=5u
XRSHARE BOTTOM MID 0 rsil w=1u l=5u
.ends sample_array

* The high input's array bottom plates step down 0.1 V while holding, so the
* second tracking window starts about 97 mV away and shows the time constant.
vshare share_source 0 0.5
vstep step_source 0 pwl(0 0.5 1.3u 0.5 1.301u 0.4)
rshare share_source share 50
rstep step_source share_step 50
xarray_low out_low share sample_array
xarray_mid out_mid share sample_array
xarray_high out_high share_step sample_array
XCCOMPL out_low 0 cparasitic c=30f
XCCOMPM out_mid 0 cparasitic c=30f
XCCOMPH out_high 0 cparasitic c=30f

.ic v(out_low)=0.05 v(out_mid)=0.55 v(out_high)=1.05
.save v(in_low) v(in_mid) v(in_high) v(out_high) v(xlow.gate) v(xmid.gate) v(xhigh.gate)
.tran 0.1n 2u

* GATE DRIVE AT THE END OF TRACKING
.meas tran vgs_low find par('v(xlow.gate)-v(in_low)') at=1.975u
.meas tran vgs_mid find par('v(xmid.gate)-v(in_mid)') at=1.975u
.meas tran vgs_high find par('v(xhigh.gate)-v(in_high)') at=1.975u
.meas tran boost_fraction param='min(min(vgs_low,vgs_mid),vgs_high)/vdd'

* TRACKING TIME CONSTANT AT 1.05 V
.meas tran settle_10mv when v(out_high)=1.04 rise=1 from=1.7u
.meas tran settle_1mv when v(out_high)=1.049 rise=1 from=1.7u
.meas tran tau_ns param='(settle_1mv-settle_10mv)/2.302585*1e9'
.end
