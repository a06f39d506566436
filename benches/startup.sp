LIRA startup: the level shifters settle to the safe state, then to their inputs, after power-up in either supply order
* Whole core with the board, 15 dBm available at RFIN throughout. Four runs: VDDH first (ramped
* over 100 ns from t = 0, VDDL held off until 1.1 us, then ramped over 100 ns) and VDDL first
* (VDDL from t = 0, VDDH from 200 ns), each with CHIP (ON_A = ON_B) commanded low and high. The
* control inputs come from logic on VDDL, so they are at most VDDL (0 while VDDL is off), through
* 50 ohm; HIZ, TAP_A, TAP_B are commanded low.
* wrong_states: on a 10 ns grid from the board's VDDH passing 2.5 V, the samples where a level shifter's output
* (ON_A, ON_B, HIZ, TAP_A, TAP_B, read as above or below VDDH/2) differs from its expected state:
* 0 (the safe state) while the board's VDDL is below 0.5 V, the commanded state once it has been
* above 0.9*vddl for 20 ns; samples in between (VDDL ramping) are not judged, and their count is printed.
.include benches/board.spice
.include ip/lira_core.spice
.param order=1 cmd=0
.param th_on={order == 1 ? 0 : 200n} tl_on={order == 1 ? 1.1u : 0}
.csparam tend={order == 1 ? 1.4u : 0.5u}
.csparam vddv={vdd}
.csparam vddlv={vddl}
.csparam cmdv={cmd}
Vrf src 0 SIN(0 {2*sqrt(0.1*pwr(10, 1.5))} 1e9)
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 PWL(0 0 {th_on} 0 {th_on+100n} {vdd})
Vdl VDDL_S 0 PWL(0 0 {tl_on} 0 {tl_on+100n} {vddl})
* control inputs from VDDL logic: the command times the logic supply
Bctl ctl 0 V = {cmd}*v(VDDL)
Rona ctl ON_A 50
Ronb ctl ON_B 50
Rhiz HIZ 0 50
Rtpa TAP_A 0 50
Rtpb TAP_B 0 50
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core
.save v(VDDH_S) v(VDDL_S) v(VSS) v(xc.ona) v(xc.onb) v(xc.hizh) v(xc.tpa) v(xc.tpb)
.control
set tot = 0
set unj = 0
foreach o 1 2
  foreach c 0 1
    alterparam order=$o
    alterparam cmd=$c
    reset
    tran 10n $&tend 0 100p
    linearize v(VDDH_S) v(VDDL_S) v(VSS) v(xc.ona) v(xc.onb) v(xc.hizh) v(xc.tpa) v(xc.tpb)
    * supplies as the board delivers them (the pins bounce with the RF return on the ground bond)
    let vh = v(VDDH_S)
    let vl = v(VDDL_S)
    let h = vddv/2
    * judged window: VDDH above 2.5 V
    let live = vh ge 2.5
    * VDDL up for 20 ns (two samples): shift by two grid points
    let up0 = vl ge 0.9*vddlv
    let n = length(up0)
    let up = up0
    let up[0] = 0
    let up[1] = 0
    let k = 2
    while k lt n
      let up[k] = up0[k] and up0[k-1] and up0[k-2]
      let k = k + 1
    end
    let off = vl lt 0.5
    let judged = live and (off or up)
    let exp_on = up*cmdv
    let w_ona = judged and ((v(xc.ona) - v(VSS) gt h) ne exp_on)
    let w_onb = judged and ((v(xc.onb) - v(VSS) gt h) ne exp_on)
    let w_hiz = judged and (v(xc.hizh) - v(VSS) gt h)
    let w_tpa = judged and (v(xc.tpa) - v(VSS) gt h)
    let w_tpb = judged and (v(xc.tpb) - v(VSS) gt h)
    let wr = mean(w_ona + w_onb + w_hiz + w_tpa + w_tpb)*n
    let uj = mean(live and not (off or up))*n
    let ns = mean(judged)*n
    echo "run order $o cmd $c: wrong $&wr judged samples $&ns unjudged $&uj"
    let t2 = $tot + wr
    set tot = "$&t2"
    let u2 = $unj + uj
    set unj = "$&u2"
  end
end
echo "wrong_states = $tot"
echo "unjudged_samples = $unj"
.endc
.end
