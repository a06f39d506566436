LIRA ron: test mode through the sequencer; four-wire DC on-resistance against each stack's 1 GHz on-state real part
* The top cell lira (ip/lira.spice: the sequencer's gate netlist drives lira_core), every input from
* the tester through 50 ohm with 0.5 ns edges: CHIP a 20 MHz clock (rising at 25 ns + k*50 ns), RST_N
* high (normal mode after reset at t = 0, benches/opstate_lira.spice), TEST raised at 13.7 ns and STEP
* pulsed high for 100 ns at 363.3 and 683.3 ns (odd phases of CHIP, asynchronous to it). The
* sequencer enters test mode (HIZ already low; both stacks off from 150 ns, A on with its tap at
* 175 ns, HIZ high at 275 ns, two periods after ON) and each STEP moves the ring a period after its
* second synchronising edge: A off (HIZ low at 475, ON_A low at 525, HIZ high at 625 ns), then B on
* (825, 875, 975 ns).
* B off, the ring's fourth state, would take a third STEP and about 400 ns more of a run already over
* its time budget, so B's leakage is not read here.
* The tester (an SMU on FORCE, a behavioural source: the bench's, outside the IP) forces 10 mA with
* stack A on (280 to 370 ns) and B on (980 to 1075 ns), each once its bias has opened; R_4wire = the
* mean of SENSEP - SENSEN over 330 to 370 ns (r4_a) and 1035 to 1075 ns (r4_b) divided by 10 mA. In
* A off (tap on; the bias drives X to VDDH from 525 ns and opens at 625 ns) it forces VDDH through
* 100 ohm from 530 to 820 ns; leak_a_ua: its mean current over 740 to 820 ns, less what SENSEP's and
* FORCE's 10 Mohm meters take.
* Expected beside it (leak_a_expected_ua): a second lira_stack (the same netlist, Xref) alone, its X
* following stack A's X (a source of the bench), its bottom source and substrate at ground and its
* gates at 0 V (firmly off, where the product's are about 0.5 V below each source): the current of
* the R_ds string and the junctions at that X. Both read 215 to 295 ns after stack A turned off, as
* its inner nodes recharge through the R_ds string; the reference recharges alike.
* Each stack not under test must keep X at VDDH while the tested stack's bias is open (second review,
* case 5: HIZ high, so only its own TAP keeps the other bias driving): other_x_min_a_v (XB while A is
* tested, A on 280 to 470 ns and A off 630 to 820 ns), other_x_min_b_v (XA while B is on, 980 to
* 1075 ns). Between them, with HIZ low and both biases driving, the tested stack changes state and the
* supply's ring reaches the other X: other_x_change_min_v, the least of XB over 475 to 625 ns and XA
* over 825 to 975 ns, is printed beside them (signoff/pending: other_x_change).
* The run's control pins (CHIP, TEST, STEP, lira_core's ON_A, ON_B, HIZ, TAP_A, TAP_B, the chip's
* VSS) and pads BA, BB go to ron_tm.txt: tools/ron.py prints hiz_lead_ns (HIZ's fall ahead of each
* ON change after TEST rose, the least) and hiz_after_on_ns (each ON change to HIZ's next rise, the
* least); b_excursion_v is pad B beyond the chip's own rails over the run (benches/bexcursion.ctl).
* Then, in normal mode with both stacks on (CHIP high from t = 0, TEST low), a 1 A AC current into X
* of each stack in turn, returned at the stack's bottom source (VSS, the four-wire reading's other
* Kelvin point), gives Z = V(X) - V(VSS) and Gamma = (Z - 50)/(Z + 50) (tools/ron.py: Re Z and
* ron_err_a_pct, ron_err_b_pct). Probed against the board's ground, Z took the 0.1 nH ground bond in
* series, which near 1 GHz resonates with the chip's capacitance from VSS (ss_cold: 1.32 + j0.75 ohm
* at 1 GHz against 0.99 - j0.03 ohm between X and VSS; docs/design-notes.md).
.include benches/board.spice
.include ip/lira.spice
.include benches/opstate_lira.spice
.param ac_mode=0 op_on=0
* method=gear: with the trapezoidal rule the test-mode run at tt stopped on a time step ('trouble with
* node rfin') at 1.327 us, 2 ns after a HIZ fall, in the bench's first cut (three STEPs, 1.6 us)
.options method=gear
.csparam vddv={vdd}
.csparam vddlv={vddl}
.param tm={1 - ac_mode}
Vrf src 0 dc 0
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
* the tester's logic drive: in ac_mode CHIP is held high, TEST and STEP low
Vch cchip 0 PULSE({ac_mode*vddl} {vddl} 25n 0.5n 0.5n 24.5n 50n)
Vte ctest 0 PWL(0 0 13.7n 0 14.2n {tm*vddl})
Vst cstep 0 PWL(0 0 363.3n 0 363.8n {tm*vddl} 463.3n {tm*vddl} 463.8n 0 683.3n 0 683.8n {tm*vddl}
+ 783.3n {tm*vddl} 783.8n 0)
Vrs crst 0 {vddl}
Rch cchip CHIP 50
Rte ctest TEST 50
Rst cstep STEP 50
Rrs crst RST_N 50
* the SMU: force current (ifc = 1: 10 mA) or force VDDH through 100 ohm (gfv = 10 mS); off, open
Vifc ifc 0 PWL(0 0 280n 0 281n {tm} 370n {tm} 371n 0 980n 0 981n {tm})
Vgfv gfv 0 PWL(0 0 530n 0 531n {tm*10m} 820n {tm*10m} 821n 0)
Bfo 0 FORCE I = v(ifc)*10m + v(gfv)*({vdd} - v(FORCE))
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Iaa VSS LA dc 0 ac 0
Iab VSS LB dc 0 ac 0
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xl RFA RFB LA LB BA BB CHIP TEST STEP RST_N FORCE SENSEP SENSEN VDDH VDDL VSS lira
* the expected leakage's reference: the stack alone, X following stack A's X
Bref xref 0 V = v(LA) - v(VSS)
Vref xref xr 0
Xref xr 0 0 0 0 0 0 0 0 lira_stack
.save v(SENSEP) v(SENSEN) v(LA) v(LB) v(VSS) v(VDDH) v(BA) v(BB) v(FORCE) v(CHIP) v(TEST) v(STEP)
+ v(xl.on_a) v(xl.on_b) v(xl.hiz) v(xl.tap_a) v(xl.tap_b) v(gfv) i(Vref) i(Vdh) v(xl.xc.gga1) v(xl.xc.ggb1)
.control
set wr_singlescale
set wr_vecnames
* the op check reads the core's gates under xl.xc (saved above: .save limits the operating point's vectors too)
set opcore = xl.xc
set bex = -1e9
set vdhx = -1e9
* ---- test mode: entry, A on, A off, B on
alterparam ac_mode=0
alterparam op_on=0
reset
tran 0.1n 1075n 0 1n
let tran_end = 1075n
source benches/tranend.ctl
if tran_short
  quit 1
end
let vs = v(SENSEP) - v(SENSEN)
meas tran vsa avg vs from=330n to=370n
let r4a = vsa/10m
echo "r4_a = $&r4a"
meas tran vsb avg vs from=1035n to=1075n
let r4b = vsb/10m
echo "r4_b = $&r4b"
let vfo = v(FORCE) - v(VSS)
meas tran force_a_v avg vfo from=330n to=370n
meas tran force_b_v avg vfo from=1035n to=1075n
* the SMU's current into FORCE, less the two meters' (FORCE's and SENSEP's 10 Mohm, SENSEP sitting at X)
let ilk = v(gfv)*(vddv - v(FORCE)) - v(FORCE)/10meg - v(SENSEP)/10meg
meas tran lka avg ilk from=740n to=820n
let iref = i(Vref)
meas tran lra avg iref from=740n to=820n
let xlk = v(LA) - v(VSS)
meas tran xlk_a avg xlk from=740n to=820n
let la_ua = lka*1e6
let ra_ua = lra*1e6
echo "leak_a_ua = $&la_ua"
echo "leak_a_expected_ua = $&ra_ua"
echo "leak_x_a_v = $&xlk_a"
let xbo = v(LB) - v(VSS)
meas tran xb_min_on min xbo from=280n to=470n
meas tran xb_min_off min xbo from=630n to=820n
let xb_min = (xb_min_on + xb_min_off - abs(xb_min_on - xb_min_off))/2
echo "other_x_min_a_v = $&xb_min"
let xao = v(LA) - v(VSS)
meas tran xa_min min xao from=980n to=1075n
echo "other_x_min_b_v = $&xa_min"
meas tran xb_chg min xbo from=475n to=625n
meas tran xa_chg min xao from=825n to=975n
let x_chg = (xb_chg + xa_chg - abs(xb_chg - xa_chg))/2
echo "other_x_change_min_v = $&x_chg"
source benches/bexcursion.ctl
echo "b_excursion_v = $bex"
wrdata ron_tm.txt v(CHIP) v(TEST) v(STEP) v(xl.hiz) v(xl.on_a) v(xl.on_b) v(xl.tap_a) v(xl.tap_b) v(VSS) v(BA) v(BB)
* ---- normal mode, both on: Z at X of each stack from a 1 A AC probe. The operating point starts
* from the commanded state (CHIP high, both on, benches/opstate.ctl); each ac solves it again from there.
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
