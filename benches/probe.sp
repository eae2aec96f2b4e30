probe
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
x1 y a vdd 0 sg13g2_inv_1
x2 z y vdd 0 sg13g2_inv_1
c1 z 0 10f
.tran 10p 30n
.meas tran tdel trig v(a) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.end
