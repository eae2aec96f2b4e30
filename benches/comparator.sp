comparator decision time after a full-scale opposite decision, fast and slow range

* One cycle of tracking, then eight decisions. Common mode 0.40 V for decisions 1 to 4 and
* 0.65 V for decisions 5 to 8. The differential input steps at each cycle start, in the order
* -FS, +overdrive, +FS, -overdrive, and STROBE is high in the second half of each decision cycle.
* The overdrive is in LSB (2 V / 1024 differential): 0.5 LSB for the decision-time rows, and
* swept by signoff's --at up to full scale (512 LSB) for the records.
.param overdrive=0.5
.param tfast=62.5n tslow=1u edge=1n
.param cml=0.40 cmh=0.65 full=0.5 half={overdrive/1024}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddfast vddfast 0 {vdd}
Vddslow vddslow 0 {vdd}

* FAST RANGE
Ibiasf vdd ibiasf 1u
Rbiasf vdd ibiasf 10meg
Cbiasf vdd ibiasf 1p
Vrangef rangef_drive 0 0
Rrangef rangef_drive rangef 1k
Vpdf pdf_drive 0 0
Rpdf pdf_drive pdf 1k
Xbiasf ibiasf rangef pdf vbnf vddfast 0 crimsar_bias
Vsamplef samplef_drive 0 pwl(0 {vdd} {tfast-edge/2} {vdd} {tfast+edge/2} 0)
Rsamplef samplef_drive samplef 50
Vstrobef strobef_drive 0 pulse(0 {vdd} {1.5*tfast-edge/2} {edge} {edge} {tfast/2-edge} {tfast})
Rstrobef strobef_drive strobef 50
Vinpf inpf_drive 0 pwl(0 {cml-full}
+ {2*tfast} {cml-full} {2*tfast+edge} {cml+half} {3*tfast} {cml+half} {3*tfast+edge} {cml+full}
+ {4*tfast} {cml+full} {4*tfast+edge} {cml-half} {5*tfast} {cml-half} {5*tfast+edge} {cmh-full}
+ {6*tfast} {cmh-full} {6*tfast+edge} {cmh+half} {7*tfast} {cmh+half} {7*tfast+edge} {cmh+full}
+ {8*tfast} {cmh+full} {8*tfast+edge} {cmh-half})
Vinnf innf_drive 0 pwl(0 {cml+full}
+ {2*tfast} {cml+full} {2*tfast+edge} {cml-half} {3*tfast} {cml-half} {3*tfast+edge} {cml-full}
+ {4*tfast} {cml-full} {4*tfast+edge} {cml+half} {5*tfast} {cml+half} {5*tfast+edge} {cmh+full}
+ {6*tfast} {cmh+full} {6*tfast+edge} {cmh-half} {7*tfast} {cmh-half} {7*tfast+edge} {cmh-full}
+ {8*tfast} {cmh-full} {8*tfast+edge} {cmh+half})
Rinpf inpf_drive inpf 50
Rinnf innf_drive innf 50
Xcomparatorf inpf innf strobef samplef rangef vbnf decf vddfast 0 crimsar_comparator
Xflopf flopf_q 0 decf vdd vdd 0 sg13g2_dfrbpq_1
Cdecf decf 0 20f

* SLOW RANGE
Ibiass vdd ibiass 1u
Rbiass vdd ibiass 10meg
Cbiass vdd ibiass 1p
Vranges ranges_drive 0 {vdd}
Rranges ranges_drive ranges 1k
Vpds pds_drive 0 0
Rpds pds_drive pds 1k
Xbiass ibiass ranges pds vbns vddslow 0 crimsar_bias
Vsamples samples_drive 0 pwl(0 {vdd} {tslow-edge/2} {vdd} {tslow+edge/2} 0)
Rsamples samples_drive samples 50
Vstrobes strobes_drive 0 pulse(0 {vdd} {1.5*tslow-edge/2} {edge} {edge} {tslow/2-edge} {tslow})
Rstrobes strobes_drive strobes 50
Vinps inps_drive 0 pwl(0 {cml-full}
+ {2*tslow} {cml-full} {2*tslow+edge} {cml+half} {3*tslow} {cml+half} {3*tslow+edge} {cml+full}
+ {4*tslow} {cml+full} {4*tslow+edge} {cml-half} {5*tslow} {cml-half} {5*tslow+edge} {cmh-full}
+ {6*tslow} {cmh-full} {6*tslow+edge} {cmh+half} {7*tslow} {cmh+half} {7*tslow+edge} {cmh+full}
+ {8*tslow} {cmh+full} {8*tslow+edge} {cmh-half})
Vinns inns_drive 0 pwl(0 {cml+full}
+ {2*tslow} {cml+full} {2*tslow+edge} {cml-half} {3*tslow} {cml-half} {3*tslow+edge} {cml-full}
+ {4*tslow} {cml-full} {4*tslow+edge} {cml+half} {5*tslow} {cml+half} {5*tslow+edge} {cmh+full}
+ {6*tslow} {cmh+full} {6*tslow+edge} {cmh-half} {7*tslow} {cmh-half} {7*tslow+edge} {cmh-full}
+ {8*tslow} {cmh-full} {8*tslow+edge} {cmh+half})
Rinps inps_drive inps 50
Rinns inns_drive inns 50
Xcomparators inps inns strobes samples ranges vbns decs vddslow 0 crimsar_comparator
Xflops flops_q 0 decs vdd vdd 0 sg13g2_dfrbpq_1
Cdecs decs 0 20f

.save v(strobef) v(decf) v(strobes) v(decs) i(vddfast) i(vddslow)
.tran 0.2n {9*tslow}

* TAIL CURRENT BEFORE THE SECOND STROBE
.meas tran tail_fast_ua avg par('-1e6*i(vddfast)') from={2.1*tfast} to={2.45*tfast}
.meas tran tail_slow_ua avg par('-1e6*i(vddslow)') from={2.1*tslow} to={2.45*tslow}

* DECISIONS, STROBE TO DEC
.meas tran fast_low_up trig v(strobef) val={vdd/2} td={2.5*tfast-2*edge} rise=1 targ v(decf) val={vdd/2} td={2.5*tfast-2*edge} rise=1
.meas tran fast_low_down trig v(strobef) val={vdd/2} td={4.5*tfast-2*edge} rise=1 targ v(decf) val={vdd/2} td={4.5*tfast-2*edge} fall=1
.meas tran fast_high_up trig v(strobef) val={vdd/2} td={6.5*tfast-2*edge} rise=1 targ v(decf) val={vdd/2} td={6.5*tfast-2*edge} rise=1
.meas tran fast_high_down trig v(strobef) val={vdd/2} td={8.5*tfast-2*edge} rise=1 targ v(decf) val={vdd/2} td={8.5*tfast-2*edge} fall=1
.meas tran slow_low_up trig v(strobes) val={vdd/2} td={2.5*tslow-2*edge} rise=1 targ v(decs) val={vdd/2} td={2.5*tslow-2*edge} rise=1
.meas tran slow_low_down trig v(strobes) val={vdd/2} td={4.5*tslow-2*edge} rise=1 targ v(decs) val={vdd/2} td={4.5*tslow-2*edge} fall=1
.meas tran slow_high_up trig v(strobes) val={vdd/2} td={6.5*tslow-2*edge} rise=1 targ v(decs) val={vdd/2} td={6.5*tslow-2*edge} rise=1
.meas tran slow_high_down trig v(strobes) val={vdd/2} td={8.5*tslow-2*edge} rise=1 targ v(decs) val={vdd/2} td={8.5*tslow-2*edge} fall=1
.meas tran decide_fast_ns param='1e9*max(max(fast_low_up, fast_low_down), max(fast_high_up, fast_high_down))'
.meas tran decide_slow_ns param='1e9*max(max(slow_low_up, slow_low_down), max(slow_high_up, slow_high_down))'

* DECISIONS RIGHT
* A wrong decision leaves DEC where it was, and the measure above would then find the next
* cycle's edge, so DEC is read once more just before each following input step. The decision time
* printed for a range with a wrong decision is not one.
.meas tran fast_low_up_dec find v(decf) at={3*tfast-edge}
.meas tran fast_low_down_dec find v(decf) at={5*tfast-edge}
.meas tran fast_high_up_dec find v(decf) at={7*tfast-edge}
.meas tran fast_high_down_dec find v(decf) at={9*tfast-edge}
.meas tran slow_low_up_dec find v(decs) at={3*tslow-edge}
.meas tran slow_low_down_dec find v(decs) at={5*tslow-edge}
.meas tran slow_high_up_dec find v(decs) at={7*tslow-edge}
.meas tran slow_high_down_dec find v(decs) at={9*tslow-edge}
.meas tran wrong_fast param='(fast_low_up_dec < vdd/2) + (fast_low_down_dec > vdd/2) + (fast_high_up_dec < vdd/2) + (fast_high_down_dec > vdd/2)'
.meas tran wrong_slow param='(slow_low_up_dec < vdd/2) + (slow_low_down_dec > vdd/2) + (slow_high_up_dec < vdd/2) + (slow_high_down_dec > vdd/2)'
.end
