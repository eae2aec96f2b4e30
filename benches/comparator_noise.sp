comparator preamp input-referred noise, fast range (.noise estimate)

* RANGE
* slow=1 puts RANGE high for the slow-range estimate, a record outside the sign-off.
.param slow=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Cbias vdd ibias 1p
Vrange range_drive 0 {slow*vdd}
Rrange range_drive range 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias ibias range pd vbn vdd 0 crimsar_bias

* INPUTS AT 0.55 V
Vinp inp_drive 0 dc 0.55 ac 1
Rinp inp_drive inp 50
Vinn inn_drive 0 dc 0.55
Rinn inn_drive inn 50

* CLOCKS HELD LOW
Vsample sample_drive 0 0
Rsample sample_drive sample 50
Vstrobe strobe_drive 0 0
Rstrobe strobe_drive strobe 50

* COMPARATOR
* The latch rests in reset, so its inputs load the preamp as they do before a strobe.
Xcomparator inp inn strobe sample range vbn dec vdd 0 crimsar_comparator
Cdec dec 0 25f

* The matrix solver is set to Sparse because KLU gives wrong .noise results.
* The output noise is integrated over the preamp band and divided by the low-frequency gain.
.option sparse
.control
ac lin 1 1k 1k
let preamp_gain = mag(v(xcomparator.outp) - v(xcomparator.outn))
set gain_value = $&preamp_gain
print preamp_gain
noise v(xcomparator.outp,xcomparator.outn) vinp dec 20 1k 10g
let noise_uv = onoise_total * 1e6 / $gain_value
print noise_uv
rusage all
.endc
.end
