crimsar cdac: group weights of both arrays, held by the sampling switches and loaded by the comparator

* TIMING
* One fast-range cycle of refresh (state 15) and four of tracking with every pair shared,
* with a mid-scale input, then the hold (state 4). Ten moves follow, each for half a
* cycle with every pair shared again in the other half:
*   moves 0 to 8 group b = 9 - move up and groups b-1 to 1 down
*   move 9       the dummy (group 0) alone up
* Moves 0 to 8 leave about 1 LSB on the top plates, the step between the two codes that
* bit b separates, so every weight is taken where the comparator decides. Steps of whole
* groups from mid-scale would swing the top plates by up to 0.5 V and fold the top-plate
* parasitic's voltage dependence into the weights.
* Ten whole plate patterns then follow from the same hold, half a cycle each, for codes 1023,
* 1, 257, 385, 449, 497, 527, 575, 639 and 767 (every group but the dummy driven as the code's
* last decision drives it). Each pattern comes from the one before by driving or flipping
* groups, never by sharing them again, because a share at ss_cold leaves up to 1 LSB after
* half a cycle. The charge that a pattern moves takes the plates from zero to minus the code's
* transition level, and by the symmetry of the two plates the same charge takes a held level
* to balance in a conversion. So each read is the transition level of the held top plates, with
* the comparator balanced and every charge on the plates that depends on their voltage.
* The same refresh, tracking and hold then take an input of -vend, near the bottom of the
* range, and the last move puts every group, dummy included, up (P plates to REFP and N plates
* to REFN). That is code 0's last decision with the dummy added, so its residue gives the
* input at which the codes clip, with the sampling pedestal and the top-plate parasitic's
* charge over the whole swing, which the mid-scale steps do not see.
.param tcycle=62.5n edge=1n tstep=0.25n
.param tshare={tcycle} tlshort={4.5*tcycle} thold={5*tcycle} tfirst={6*tcycle}
.param tlevels={tfirst+10*tcycle} tlevel={tcycle/2}
.param tsecond={tlevels+10*tlevel} tmove={tcycle/2-edge}
.param vrefp=1.0 vrefn=0 vend=0.95
.csparam tcycle={tcycle} tstep={tstep} tfirst={tfirst} tsecond={tsecond} vrefp={vrefp} vrefn={vrefn}
.csparam tlevels={tlevels} tlevel={tlevel}
.csparam vend={vend}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {vrefp}
RREFP refp_src refp 50
VREFN refn_src 0 {vrefn}
RREFN refn_src refn 50

* INPUT
VINP inp_src 0 pwl(0 0.55 {tsecond} 0.55 {tsecond+edge} {0.55-vend/2})
VINN inn_src 0 pwl(0 0.55 {tsecond} 0.55 {tsecond+edge} {0.55+vend/2})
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

* SAMPLING SWITCHES
* SAMPLE starts low so that the operating point finds the boost capacitor charged.
VSAMPLE sample_src 0 pwl(0 0 {tcycle/2} 0 {tcycle/2+edge} {vdd} {thold} {vdd} {thold+edge} 0
+ {tsecond+tcycle/2} 0 {tsecond+tcycle/2+edge} {vdd} {tsecond+thold} {vdd} {tsecond+thold+edge} 0)
RSAMPLE sample_src sample 50
XCLSAMPLE sample 0 cparasitic c=20f
XBOOTP inp topp sample vdd 0 crimsar_bootstrap
XBOOTN inn topn sample vdd 0 crimsar_bootstrap

* COMPARATOR
* STROBE stays low, so the latch rests in reset and its kickback stays out of the steps.
* The comparator's own SAMPLE stays high, so the preamp outputs stay shorted and balanced at
* every read, as they are at a transition. With the preamp active, the input pair's Miller
* capacitance would load each 1 LSB step by the preamp's gain and read the weights 0.8 % light.
VSTROBE strobe_src 0 0
RSTROBE strobe_src strobe 50
XCLSTROBE strobe 0 cparasitic c=20f
VBALANCE balance_src 0 {vdd}
RBALANCE balance_src balance 50
XCLBALANCE balance 0 cparasitic c=20f
XCOMP topp topn strobe balance range vbn dec vdd 0 crimsar_comparator
XBIAS ibias range pd vbn vdd 0 crimsar_bias
XCLDEC dec 0 cparasitic c=20f

* GROUP CONTROLS
* State 15 drives the park pattern: group 9's P plate to REFN and its N plate to REFP, every
* other P plate and LTOPP to REFP, every other N plate and LTOPN to REFN. Each SHARE line is
* the track step, the second refresh and the last move as steps down, and its own train of
* low pulses in series, one pulse for each move that the group takes part in. Each PUP line
* but group 9's is the two refresh pulses in series with its move up and the last move, and
* group 9's refresh pulses drive its NUP line instead.
VTRACK track_src 0 pwl(0 0 {tshare} 0 {tshare+edge} {vdd})
VALL all_src track_src pwl(0 0 {tsecond} 0 {tsecond+edge} {-vdd} {tsecond+tshare} {-vdd}
+ {tsecond+tshare+edge} 0 {tsecond+tfirst} 0 {tsecond+tfirst+edge} {-vdd})
VREFRESH refresh_src 0 pwl(0 {vdd} {tshare} {vdd} {tshare+edge} 0 {tsecond} 0 {tsecond+edge} {vdd}
+ {tsecond+tshare} {vdd} {tsecond+tshare+edge} 0)
VLOW low_src 0 0

* LEVEL PATTERNS
* Groups 9 to 1 stay driven for all ten patterns. Groups 9 and 3 to 1 switch alike, as do 5 and
* 4. The N lines of group 9 and the P lines of the others chain on the refresh as above.
VLEVELS levels_src all_src pwl(0 0 {tlevels} 0 {tlevels+edge} {-vdd} {tsecond} {-vdd} {tsecond+edge} 0)
VLEVELNA levelna_src 0 pwl(0 0 {tlevels} 0 {tlevels+edge} {vdd} {tlevels+tlevel} {vdd}
+ {tlevels+tlevel+edge} 0 {tlevels+6*tlevel} 0 {tlevels+6*tlevel+edge} {vdd} {tsecond} {vdd} {tsecond+edge} 0)
VLEVELN9 leveln9_src refresh_src pwl(0 0 {tlevels} 0 {tlevels+edge} {vdd} {tlevels+tlevel} {vdd}
+ {tlevels+tlevel+edge} 0 {tlevels+6*tlevel} 0 {tlevels+6*tlevel+edge} {vdd} {tsecond} {vdd} {tsecond+edge} 0)
VLEVELNB levelnb_src 0 pwl(0 0 {tlevels} 0 {tlevels+edge} {vdd} {tlevels+tlevel} {vdd}
+ {tlevels+tlevel+edge} 0 {tlevels+2*tlevel} 0 {tlevels+2*tlevel+edge} {vdd} {tlevels+6*tlevel} {vdd}
+ {tlevels+6*tlevel+edge} 0)
VLEVELNC levelnc_src 0 pwl(0 0 {tlevels} 0 {tlevels+edge} {vdd} {tlevels+tlevel} {vdd}
+ {tlevels+tlevel+edge} 0 {tlevels+3*tlevel} 0 {tlevels+3*tlevel+edge} {vdd} {tlevels+6*tlevel} {vdd}
+ {tlevels+6*tlevel+edge} 0 {tlevels+9*tlevel} 0 {tlevels+9*tlevel+edge} {vdd} {tsecond} {vdd} {tsecond+edge} 0)
VLEVELND levelnd_src 0 pwl(0 0 {tlevels} 0 {tlevels+edge} {vdd} {tlevels+tlevel} {vdd}
+ {tlevels+tlevel+edge} 0 {tlevels+4*tlevel} 0 {tlevels+4*tlevel+edge} {vdd} {tlevels+6*tlevel} {vdd}
+ {tlevels+6*tlevel+edge} 0 {tlevels+8*tlevel} 0 {tlevels+8*tlevel+edge} {vdd} {tsecond} {vdd} {tsecond+edge} 0)
VLEVELNE levelne_src 0 pwl(0 0 {tlevels} 0 {tlevels+edge} {vdd} {tlevels+tlevel} {vdd}
+ {tlevels+tlevel+edge} 0 {tlevels+5*tlevel} 0 {tlevels+5*tlevel+edge} {vdd} {tlevels+6*tlevel} {vdd}
+ {tlevels+6*tlevel+edge} 0 {tlevels+7*tlevel} 0 {tlevels+7*tlevel+edge} {vdd} {tsecond} {vdd} {tsecond+edge} 0)
VLEVELPA levelpa_src refresh_src pwl(0 0 {tlevels+tlevel} 0 {tlevels+tlevel+edge} {vdd}
+ {tlevels+6*tlevel} {vdd} {tlevels+6*tlevel+edge} 0)
VLEVELP9 levelp9_src 0 pwl(0 0 {tlevels+tlevel} 0 {tlevels+tlevel+edge} {vdd}
+ {tlevels+6*tlevel} {vdd} {tlevels+6*tlevel+edge} 0)
VLEVELPB levelpb_src refresh_src pwl(0 0 {tlevels+tlevel} 0 {tlevels+tlevel+edge} {vdd}
+ {tlevels+2*tlevel} {vdd} {tlevels+2*tlevel+edge} 0 {tlevels+6*tlevel} 0 {tlevels+6*tlevel+edge} {vdd}
+ {tsecond} {vdd} {tsecond+edge} 0)
VLEVELPC levelpc_src refresh_src pwl(0 0 {tlevels+tlevel} 0 {tlevels+tlevel+edge} {vdd}
+ {tlevels+3*tlevel} {vdd} {tlevels+3*tlevel+edge} 0 {tlevels+6*tlevel} 0 {tlevels+6*tlevel+edge} {vdd}
+ {tlevels+9*tlevel} {vdd} {tlevels+9*tlevel+edge} 0)
VLEVELPD levelpd_src refresh_src pwl(0 0 {tlevels+tlevel} 0 {tlevels+tlevel+edge} {vdd}
+ {tlevels+4*tlevel} {vdd} {tlevels+4*tlevel+edge} 0 {tlevels+6*tlevel} 0 {tlevels+6*tlevel+edge} {vdd}
+ {tlevels+8*tlevel} {vdd} {tlevels+8*tlevel+edge} 0)
VLEVELPE levelpe_src refresh_src pwl(0 0 {tlevels+tlevel} 0 {tlevels+tlevel+edge} {vdd}
+ {tlevels+5*tlevel} {vdd} {tlevels+5*tlevel+edge} 0 {tlevels+6*tlevel} 0 {tlevels+6*tlevel+edge} {vdd}
+ {tlevels+7*tlevel} {vdd} {tlevels+7*tlevel+edge} 0)

VSHARE9 share9_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 1)
VSHARE8 share8_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 2)
VSHARE7 share7_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 3)
VSHARE6 share6_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 4)
VSHARE5 share5_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 5)
VSHARE4 share4_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 6)
VSHARE3 share3_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 7)
VSHARE2 share2_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 8)
VSHARE1 share1_src levels_src pulse(0 {-vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 9)
VSHARE0 share0_src all_src pulse(0 {-vdd} {tfirst+9*tcycle} {edge} {edge} {tmove} {tcycle} 1)
VPUP9 pup9_src levelp9_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tsecond} 2)
VPUP8 pup8_src levelpb_src pulse(0 {vdd} {tfirst+1*tcycle} {edge} {edge} {tmove} {tsecond-1*tcycle} 2)
VPUP7 pup7_src levelpc_src pulse(0 {vdd} {tfirst+2*tcycle} {edge} {edge} {tmove} {tsecond-2*tcycle} 2)
VPUP6 pup6_src levelpd_src pulse(0 {vdd} {tfirst+3*tcycle} {edge} {edge} {tmove} {tsecond-3*tcycle} 2)
VPUP5 pup5_src levelpe_src pulse(0 {vdd} {tfirst+4*tcycle} {edge} {edge} {tmove} {tsecond-4*tcycle} 2)
VPUP4 pup4_src levelpe_src pulse(0 {vdd} {tfirst+5*tcycle} {edge} {edge} {tmove} {tsecond-5*tcycle} 2)
VPUP3 pup3_src levelpa_src pulse(0 {vdd} {tfirst+6*tcycle} {edge} {edge} {tmove} {tsecond-6*tcycle} 2)
VPUP2 pup2_src levelpa_src pulse(0 {vdd} {tfirst+7*tcycle} {edge} {edge} {tmove} {tsecond-7*tcycle} 2)
VPUP1 pup1_src levelpa_src pulse(0 {vdd} {tfirst+8*tcycle} {edge} {edge} {tmove} {tsecond-8*tcycle} 2)
VPUP0 pup0_src refresh_src pulse(0 {vdd} {tfirst+9*tcycle} {edge} {edge} {tmove} {tsecond-9*tcycle} 2)
VNUP8 nup8_src levelnb_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 1)
VNUP7 nup7_src levelnc_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 2)
VNUP6 nup6_src levelnd_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 3)
VNUP5 nup5_src levelne_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 4)
VNUP4 nup4_src levelne_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 5)
VNUP3 nup3_src levelna_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 6)
VNUP2 nup2_src levelna_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 7)
VNUP1 nup1_src levelna_src pulse(0 {vdd} {tfirst} {edge} {edge} {tmove} {tcycle} 8)
VLSHORT lshort_src 0 pwl(0 0 {tshare} 0 {tshare+edge} {vdd} {tlshort} {vdd} {tlshort+edge} 0
+ {tsecond+tshare} 0 {tsecond+tshare+edge} {vdd} {tsecond+tlshort} {vdd} {tsecond+tlshort+edge} 0)
RSHARE9 share9_src share9 50
RPUP9 pup9_src pup9 50
RNUP9 leveln9_src nup9 50
RSHARE8 share8_src share8 50
RPUP8 pup8_src pup8 50
RNUP8 nup8_src nup8 50
RSHARE7 share7_src share7 50
RPUP7 pup7_src pup7 50
RNUP7 nup7_src nup7 50
RSHARE6 share6_src share6 50
RPUP6 pup6_src pup6 50
RNUP6 nup6_src nup6 50
RSHARE5 share5_src share5 50
RPUP5 pup5_src pup5 50
RNUP5 nup5_src nup5 50
RSHARE4 share4_src share4 50
RPUP4 pup4_src pup4 50
RNUP4 nup4_src nup4 50
RSHARE3 share3_src share3 50
RPUP3 pup3_src pup3 50
RNUP3 nup3_src nup3 50
RSHARE2 share2_src share2 50
RPUP2 pup2_src pup2 50
RNUP2 nup2_src nup2 50
RSHARE1 share1_src share1 50
RPUP1 pup1_src pup1 50
RNUP1 nup1_src nup1 50
RSHARE0 share0_src share0 50
RPUP0 pup0_src pup0 50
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

* ARRAYS AND DRIVERS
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

* TOP-PLATE ROUTE
* The converter's route from the array pins to the switches and the comparator.
XCWTOPP topp 0 cparasitic c=10f
XCWTOPN topn 0 cparasitic c=10f

* The top plates float while SAMPLE is low at the start, which leaves the operating point
* singular, so they start from the input common mode.
.ic v(topp)=0.55 v(topn)=0.55

* Sparse, not KLU. On the extracted arrays KLU reuses its pivots across the first share and
* the step shrinks until the run stops, while Sparse takes about one and a half minutes a corner.
* The step is held to 3 ns, not to the 0.25 ns print step, because every read falls on a settled
* level. At tt that moved no weight by more than 4 ppm and took 40 % fewer iterations.
.save v(topp) v(topn)
.tran {tstep} {tsecond+tfirst+tcycle/2} 0 3n

* WEIGHTS
* Each level is read just before an edge: the base before each move and the moved level
* at the end of its half cycle. Group b's step is move 9 - b's step plus the steps of groups
* b-1 to 1, and the dummy's is its own step. The last move's residue less the dummy's step
* is code 0's last decision, so the codes clip at reach_v, vend plus that difference. Its
* slope against the input is within 1 % of one on a difference of a few mV, so it is taken
* as one. The steps of groups 9 to 1 add up to held_gain times reach_v, because the charge
* that a large input leaves is less than the mid-scale steps see. weights.txt holds each
* step over held_gain, in LSB of the 2 V full scale, so the transition levels clip at
* reach_v. The transition levels are each pattern's read less the base before the first
* pattern, negated, in LSB of the held top plates, and go to levels.txt with their codes.
* settle_lsb is the most that a read moved in the 5 ns before the read.
.control
run
linearize v(topp) v(topn)
let differential = v(topp) - v(topn)
let lsb = 2*(vrefp - vrefn)/1024
let step = vector(11)
let settle = 0
let m = 0
while m < 11
  let start = tfirst + m*tcycle
  if m = 10
    let start = tsecond + tfirst
  end
  let base = differential[floor((start - 0.25n)/tstep + 0.5)]
  let base_early = differential[floor((start - 5n)/tstep + 0.5)]
  let moved = differential[floor((start + 0.5*tcycle - 0.25n)/tstep + 0.5)]
  let moved_early = differential[floor((start + 0.5*tcycle - 5n)/tstep + 0.5)]
  let step[m] = moved - base
  let settle = max(settle, max(abs(moved - moved_early), abs(base - base_early))/lsb)
  let m = m + 1
end
let residue = differential[floor((tsecond + tfirst + 0.5*tcycle - 0.25n)/tstep + 0.5)]
let pattern_codes = vector(10)
compose pattern_codes values 1023 1 257 385 449 497 527 575 639 767
let level = vector(10)
let level_base = differential[floor((tlevels - 0.25n)/tstep + 0.5)]
let p = 0
while p < 10
  let end_time = tlevels + (p + 1)*tlevel
  let read = differential[floor((end_time - 0.25n)/tstep + 0.5)]
  let read_early = differential[floor((end_time - 5n)/tstep + 0.5)]
  let level[p] = (level_base - read)/lsb
  let settle = max(settle, abs(read - read_early)/lsb)
  let p = p + 1
end
let own = vector(10)
let own[0] = step[9]/lsb
let total = 0
let b = 1
while b < 10
  let own[b] = step[9 - b]/lsb + total
  let total = total + own[b]
  let b = b + 1
end
let reach_v = vend + residue - own[0]*lsb
let held_gain = total*lsb/reach_v
let settle_lsb = settle
print reach_v held_gain settle_lsb
set stepplot = $curplot
setplot new
let group = 9 - vector(10)
let weight = vector(10)
let k = 0
while k < 10
  let weight[k] = {$stepplot}.own[9 - k]/{$stepplot}.held_gain
  let k = k + 1
end
setscale group
set wr_singlescale
set wr_vecnames
wrdata weights.txt weight
setplot new
let code = {$stepplot}.pattern_codes
let level = {$stepplot}.level
setscale code
wrdata levels.txt level
rusage all
.endc
.end
