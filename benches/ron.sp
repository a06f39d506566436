LIRA ron: four-wire DC on-resistance in test mode against the real part of each stack's 1 GHz on-state reflection
* Test mode as the sequencer will set it (until it exists the bench drives lira_core's control
* ports through 50 ohm with 0.1 ns edges): the stack under test on, its tap on, the bias of that
* stack open (HIZ and its TAP), raised 60 ns after ON changed; the other stack off and biased.
* The tester forces 10 mA into FORCE from 100 ns (a current source with 1 Mohm compliance) and reads
* SENSEP - SENSEN with 10 Mohm; R_4wire = the mean over 300 to 400 ns divided by 10 mA. Run 1 tests
* stack A, run 2 stack B; each prints the other stack's X, which must stay at VDDH (second review,
* case 5). Then, in normal mode with both stacks on, a 1 A AC current into X of each stack in turn,
* returned at the stack's bottom source (VSS, the four-wire reading's other Kelvin point), gives
* Z = V(X) - V(VSS) and Gamma = (Z - 50)/(Z + 50) (tools/ron.py: Re Z and ron_err_a_pct,
* ron_err_b_pct). Probed against the board's ground, Z took the 0.1 nH ground bond in series, which
* near 1 GHz resonates with the chip's capacitance from VSS (ss_cold: 1.32 + j0.75 ohm at 1 GHz
* against 0.99 - j0.03 ohm between X and VSS; docs/design-notes.md).
.include benches/board.spice
.include ip/lira_core.spice
.include benches/opstate.spice
.param side=1 ac_mode=0 op_on=0
.csparam vddv={vdd}
Vrf src 0 dc 0
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
* side 1: A under test; side 2: B under test; ac_mode 1: normal mode, both on (held from t = 0,
* so that the operating point for the .ac has them)
.param ona={(side == 1 || ac_mode == 1) ? vddl : 0} onb={(side == 2 || ac_mode == 1) ? vddl : 0}
.param hizv={ac_mode == 1 ? 0 : vddl}
.param tpav={(side == 1 && ac_mode == 0) ? vddl : 0} tpbv={(side == 2 && ac_mode == 0) ? vddl : 0}
.param st={ac_mode}
Vona cona 0 PWL(0 {st*ona} 10n {st*ona} 10.1n {ona})
Vonb conb 0 PWL(0 {st*onb} 10n {st*onb} 10.1n {onb})
Vhiz chiz 0 PWL(0 {st*hizv} 70n {st*hizv} 70.1n {hizv})
Vtpa ctpa 0 PWL(0 {st*tpav} 10n {st*tpav} 10.1n {tpav})
Vtpb ctpb 0 PWL(0 {st*tpbv} 10n {st*tpbv} 10.1n {tpbv})
Rona cona ON_A 50
Ronb conb ON_B 50
Rhiz chiz HIZ 50
Rtpa ctpa TAP_A 50
Rtpb ctpb TAP_B 50
Ifo 0 FORCE PWL(0 0 100n 0 110n {ac_mode == 1 ? 0 : 10m})
Rfo FORCE 0 1meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Iaa VSS LA dc 0 ac 0
Iab VSS LB dc 0 ac 0
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core
.save v(SENSEP) v(SENSEN) v(LA) v(LB) v(VSS) v(VDDH) v(BA) v(BB) v(FORCE) v(xc.gga1) v(xc.ggb1) v(xc.xtpa.a1f)
+ v(xc.xtpa.gn1f) v(xc.xtpb.a1f) v(xc.xtpb.gn1f) i(Vdh)
.control
set wr_singlescale
set wr_vecnames
* ---- run 1: stack A under test
alterparam side=1
alterparam ac_mode=0
reset
tran 0.1n 400n 0 1n
let vs = v(SENSEP) - v(SENSEN)
meas tran vsa avg vs from=300n to=400n
let r4a = vsa/10m
echo "r4_a = $&r4a"
* the force path's levels while the current flows (a force pin above VDDH forward-biases the taps'
* junctions and steals current from the stack)
let vfo = v(FORCE) - v(VSS)
meas tran force_a_v avg vfo from=300n to=400n
let va1 = v(xc.xtpa.a1f) - v(VSS)
meas tran a1f_a_v avg va1 from=300n to=400n
let vgn = v(xc.xtpa.gn1f) - v(VSS)
meas tran gn1f_a_v avg vgn from=300n to=400n
let xbo = v(LB) - v(VSS)
meas tran xb_min min xbo from=100n to=400n
echo "other_x_min_a_v = $&xb_min"
* ---- run 2: stack B under test
alterparam side=2
reset
tran 0.1n 400n 0 1n
let vs = v(SENSEP) - v(SENSEN)
meas tran vsb avg vs from=300n to=400n
let r4b = vsb/10m
echo "r4_b = $&r4b"
let vfo = v(FORCE) - v(VSS)
meas tran force_b_v avg vfo from=300n to=400n
let xao = v(LA) - v(VSS)
meas tran xa_min min xao from=100n to=400n
echo "other_x_min_b_v = $&xa_min"
* ---- normal mode, both on: Z at X of each stack from a 1 A AC probe. The operating point starts
* from the commanded state (both on, benches/opstate.ctl); each ac solves it again from there.
alterparam ac_mode=1
alterparam op_on=1
set want = 1
source benches/opstate.ctl
if $op_good = 1
  alter Iaa ac = 1
  ac lin 1 1e9 1e9
  let gamma_a = (v(LA) - v(VSS) - 50)/(v(LA) - v(VSS) + 50)
  set pa = $curplot
  alter Iaa ac = 0
  alter Iab ac = 1
  ac lin 1 1e9 1e9
  let gamma_b = (v(LB) - v(VSS) - 50)/(v(LB) - v(VSS) + 50)
  let gamma_a = {$pa}.gamma_a
  wrdata ron_ac.txt gamma_a gamma_b
else
  echo "on state not held: no data written"
end
.endc
.end
