crimsar power-down leakage with the clock running
.include $ROOT/spice/crimsar.spice

* SUPPLIES AND REFERENCES
VVDD vdd 0 {vdd}
VREFP refp_source 0 1.0
RREFP refp_source refp 50
VREFN refn_source 0 0
RREFN refn_source refn 50

* BIAS
IIBIAS 0 ibias 1u
RIBIAS ibias 0 10meg
CIBIAS ibias 0 1p

* INPUTS AT MID-SCALE
VINP inp_source 0 0.55
RINP inp_source vinp 50
VINN inn_source 0 0.55
RINN inn_source vinn 50

* CONTROLS
VCLK clk_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
RCLK clk_source clk 50
VPD pd_source 0 {vdd}
RPD pd_source pd 1k
VRANGE range_source 0 0
RRANGE range_source range 1k

* CONVERTER
XADC vinp vinn refp refn ibias clk range pd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 done vdd 0 crimsar
CDOUT9 dout9 0 20f
CDOUT8 dout8 0 20f
CDOUT7 dout7 0 20f
CDOUT6 dout6 0 20f
CDOUT5 dout5 0 20f
CDOUT4 dout4 0 20f
CDOUT3 dout3 0 20f
CDOUT2 dout2 0 20f
CDOUT1 dout1 0 20f
CDOUT0 dout0 0 20f
CDONE done 0 20f

* The first half microsecond lets the power-down state settle; the average is taken over the
* next eight clock cycles, so every clock edge's charge is counted.
.tran 0.1n 1u 0 5n
.meas tran supply_ua avg par('-i(vvdd)*1e6') from=0.5u to=1u
.meas tran reference_ua avg par('-i(vrefp)*1e6') from=0.5u to=1u
.meas tran leakage_ua param='supply_ua + reference_ua'
.end
