LIRA startup: the level shifters settle to the safe state, then to their inputs, after power-up in either supply order
* Whole core with the board, 15 dBm available at RFIN throughout. Two runs:
*  1. VDDH first: ramped over 100 ns from t = 0, VDDL held off until 1.1 us, then ramped over
*     100 ns; CHIP (ON_A = ON_B) commanded high, then low from 1.30 us; end at 1.38 us.
*  2. VDDL first: VDDL from t = 0, VDDH from 100 ns; ON_A commanded high and ON_B low throughout
*     (two instances of the one lira_ls, so one run powers up under both commands); end at 0.35 us.
* The control inputs come from logic on VDDL, so they are the command times VDDL (0 while VDDL is
* off), through 50 ohm; HIZ, TAP_A, TAP_B are commanded low.
* wrong_states: on a 10 ns grid from the board's VDDH passing 2.5 V, the samples where a level
* shifter's output (ON_A, ON_B, HIZ, TAP_A, TAP_B, read as above or below VDDH/2) differs from its
* expected state: 0 (the safe state) while the board's VDDL is below 0.5 V; the commanded state once
* VDDL has been above 0.9*vddl and the command unchanged for 20 ns. Samples in between (VDDL ramping,
* or within 20 ns of a command change) are not judged; their count is printed. safe_out_max_v:
* the highest sum of the five level-shifter outputs sampled while VDDL is absent and VDDH above 2.5 V.
.include benches/board.spice
.include ip/lira_core.spice
* method=gear: with the trapezoidal rule mismatch sample 5 stopped on a time step at 1.176 us, as
* VDDL came up and the stacks turned on (trouble with node RFIN); gear ran it. The bench judges
* logic levels on a 10 ns grid, so trtol 20 (default 7) lets the time step grow with the truncation
* error allowed, up to 60 ps. rshunt: 1 pA/V from every node to ground, the leakage path that the
* taps' tracker-held gates and wells lack (the kit's OSDI devices carry no gmin): at ss_cold the first
* 0.4 us took 80 s with it, over 150 s without. The stacks' turn-on while VDDL ramps is where runs
* stopped: with trtol 40 and 100 ps sample 2 stopped at 1.175 us, with trtol 20 and 100 ps sample 6
* at 1.176 us; trtol 20 with 70 ps or 50 ps, and trtol 7, ran both (VDDH-first power-up, tt).
* reltol 2e-3 (default 1e-3): the steps sit at their cap, and the logic levels judged need no
* more; it took a VDDL-first run from 32,100 Newton iterations to 23,100 (tt, same figures). KLU:
* the same run's matrix work took 57 s against 69 s with the default solver. With both and 70 ps,
* mismatch sample 1 stopped at 1.1753 us (so did it without KLU); 60 ps ran it.
* The operating point at t = 0 has every supply at 0 V.
.options method=gear trtol=20 reltol=2e-3 rshunt=1e12 klu
.param order=1
.param th_on={order == 1 ? 0 : 100n} tl_on={order == 1 ? 1.1u : 0}
* commands of ON_A and ON_B: run 1 both high then low; run 2 A high, B low throughout
.param ca0=1 ca1={order == 1 ? 0 : 1} cb0={order == 1 ? 1 : 0} cb1=0
.csparam tend={order == 1 ? 1.38u : 0.35u}
.csparam vddv={vdd}
.csparam vddlv={vddl}
Vrf src 0 SIN(0 {2*sqrt(0.1*pwr(10, 1.5))} 1e9)
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 PWL(0 0 {th_on} 0 {th_on+100n} {vdd})
Vdl VDDL_S 0 PWL(0 0 {tl_on} 0 {tl_on+100n} {vddl})
* control inputs from VDDL logic: the command times the logic supply
Vcma cmda 0 PWL(0 {ca0} 1.30u {ca0} 1.3001u {ca1})
Vcmb cmdb 0 PWL(0 {cb0} 1.30u {cb0} 1.3001u {cb1})
Bcta cta 0 V = v(cmda)*v(VDDL)
Bctb ctb 0 V = v(cmdb)*v(VDDL)
Rona cta ON_A 50
Ronb ctb ON_B 50
Rhiz HIZ 0 50
Rtpa TAP_A 0 50
Rtpb TAP_B 0 50
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core
.save v(cmda) v(cmdb) v(VDDH_S) v(VDDL_S) v(VSS) v(xc.ona) v(xc.onb) v(xc.hizh) v(xc.tpa) v(xc.tpb)
.control
set tot = 0
set stopped = 0
set unj = 0
set smax = 0
foreach r 1 2
    alterparam order=$r
    reset
    tran 10n $&tend 0 60p
    * a run that stopped short judged only its first part: no figure then (never a partial 0)
    let tran_end = tend
    source benches/tranend.ctl
    if tran_short
      set stopped = 1
    end
    linearize v(cmda) v(cmdb) v(VDDH_S) v(VDDL_S) v(VSS) v(xc.ona) v(xc.onb) v(xc.hizh) v(xc.tpa) v(xc.tpb)
    * supplies as the board delivers them (the pins bounce with the RF return on the ground bond)
    let vh = v(VDDH_S)
    let vl = v(VDDL_S)
    let ca = v(cmda) gt 0.5
    let cb = v(cmdb) gt 0.5
    let h = vddv/2
    * judged window: VDDH above 2.5 V
    let live = vh ge 2.5
    * VDDL up and the command steady for 20 ns (two grid points back)
    let up0 = vl ge 0.9*vddlv
    let n = length(up0)
    let up = up0
    let st = up0
    let up[0] = 0
    let up[1] = 0
    let k = 2
    while k lt n
      let up[k] = up0[k] and up0[k-1] and up0[k-2]
      let st[k] = (ca[k] eq ca[k-1]) and (ca[k] eq ca[k-2]) and (cb[k] eq cb[k-1]) and (cb[k] eq cb[k-2])
      let k = k + 1
    end
    let ok = up and st
    let off = vl lt 0.5
    let judged = live and (off or ok)
    let w_ona = judged and ((v(xc.ona) - v(VSS) gt h) ne ok*ca)
    let w_onb = judged and ((v(xc.onb) - v(VSS) gt h) ne ok*cb)
    let w_hiz = judged and (v(xc.hizh) - v(VSS) gt h)
    let w_tpa = judged and (v(xc.tpa) - v(VSS) gt h)
    let w_tpb = judged and (v(xc.tpb) - v(VSS) gt h)
    let wr = mean(w_ona + w_onb + w_hiz + w_tpa + w_tpb)*n
    let uj = mean(live and not (off or ok))*n
    let ns = mean(judged)*n
    * an analog figure beside the count: the highest sum of the five outputs while VDDL is absent
    * (the safe state's margin, which mismatch moves)
    let so = (live and off)*(v(xc.ona) + v(xc.onb) + v(xc.hizh) + v(xc.tpa) + v(xc.tpb) - 5*v(VSS))
    let som = vecmax(so)
    let s2 = max($smax, som)
    set smax = "$&s2"
    echo "run $r: wrong $&wr judged samples $&ns unjudged $&uj highest safe output $&som"
    let t2 = $tot + wr
    set tot = "$&t2"
    let u2 = $unj + uj
    set unj = "$&u2"
end
if $stopped = 0
  echo "wrong_states = $tot"
  echo "unjudged_samples = $unj"
  echo "safe_out_max_v = $smax"
else
  echo "a run stopped short: no figures"
end
.endc
.end
