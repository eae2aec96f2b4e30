comparator input-referred offset, fast range, 0.55 V common mode

.param differential=0
.param common=0.55
.param tclock=62.5n edge=1n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Cbias vdd ibias 1p
Vrange range_drive 0 0
Rrange range_drive range 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xbias ibias range pd vbn vdd 0 crimsar_bias

* INPUTS
Vinp inp_drive 0 {common+differential/2}
Vinn inn_drive 0 {common-differential/2}
Rinp inp_drive inp 50
Rinn inn_drive inn 50

* CLOCKS
* SAMPLE falls at a clock edge and the one strobe comes half a clock later, as for bit 9.
Vsample sample_drive 0 pwl(0 {vdd} {tclock/4} {vdd} {tclock/4+edge} 0)
Rsample sample_drive sample 50
Vstrobe strobe_drive 0 pulse(0 {vdd} {0.75*tclock} {edge} {edge} {tclock/2-edge} {tclock})
Rstrobe strobe_drive strobe 50

* COMPARATOR
Xcomparator inp inn strobe sample range vbn dec vdd 0 crimsar_comparator
Xflop flop_q 0 dec vdd vdd 0 sg13g2_dfrbpq_1
XCWSAMPLE sample 0 cparasitic c=15f
XCWSTROBE strobe 0 cparasitic c=10f
XCWDEC dec 0 cparasitic c=10f
XCWVBN vbn 0 cparasitic c=10f

.option klu
.save v(dec)

* BISECTION
* offset_mv is the input, INP minus INN, at which DEC changes. Each step is one strobe at a
* fixed differential input. The bounds must decide low and high in that order, otherwise
* offset_mv is left unprinted and the run fails.
.csparam vdd={vdd} tstop={1.2*tclock}
.control
setplot new
set search = $curplot
let low = -40m
let high = 40m
let bounds = 0

alterparam differential = -40m
reset
tran 0.1n $&tstop
rusage all
let decided = v(dec)[length(v(dec)) - 1]
set result = $curplot
setplot $search
let outcome = {$result}.decided
if outcome < vdd/2
  let bounds = bounds + 1
end

alterparam differential = 40m
reset
tran 0.1n $&tstop
rusage all
let decided = v(dec)[length(v(dec)) - 1]
set result = $curplot
setplot $search
let outcome = {$result}.decided
if outcome > vdd/2
  let bounds = bounds + 1
end

if bounds = 2
  let step = 0
  while step < 14
    let middle = (low + high)/2
    alterparam differential = $&middle
    reset
    tran 0.1n $&tstop
    rusage all
    let decided = v(dec)[length(v(dec)) - 1]
    set result = $curplot
    setplot $search
    let outcome = {$result}.decided
    if outcome > vdd/2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offset_mv = 1e3*(low + high)/2
  print offset_mv
else
  echo comparator_offset: the decisions at -40 mV and +40 mV are not low and high
end
.endc
.end
