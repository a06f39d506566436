LIRA startup: the logic and the level shifters settle to the safe state, then to their inputs, after power-up in either supply order
* The top cell lira (the sequencer's gate netlist drives lira_core) with the board, 15 dBm available
* at RFIN throughout, normal mode (TEST = STEP = 0). The sequencer's contract (rtl/lira_seq.sv): every
* output low while RST_N is low, and ON = CHIP only once RST_N's release has passed its two flops, at
* CHIP's second rising edge after it; HIZ, TAP_A, TAP_B low. Two runs:
*  1. VDDH first: ramped over 100 ns from t = 0, VDDL held off until 1.1 us, then ramped over
*     100 ns; CHIP high from the start; RST_N released at 1.22 us; CHIP low at 1.23 us, then two
*     10 ns clocks (rising at 1.24 and 1.26 us, so ON follows CHIP from 1.26 us), high until 1.30 us,
*     then low; end at 1.38 us.
*  2. VDDL first: VDDL from t = 0, VDDH from 100 ns; RST_N released at 0.12 us; CHIP low throughout
*     (never clocked, so ON stays low); end at 0.35 us. So the runs power up under both CHIP levels.
* The inputs come from logic on VDDL: each is its command times VDDL (0 while VDDL is off), through
* 50 ohm; RST_N's command is a supervisor's, released once VDDL is up.
* wrong_states: on a 10 ns grid from the board's VDDH passing 2.5 V, the samples where a level
* shifter's output (ON_A, ON_B, HIZ, TAP_A, TAP_B, read as above or below VDDH/2) or the sequencer's
* output at lira_core's pin (the same five, above or below VDDL/2) differs from its expected state:
* 0 (the safe state) while the board's VDDL is below 0.5 V; the commanded state (ON: the expected
* ON above, a PWL of the bench; the others low) once VDDL has been above 0.9*vddl and the commands
* (CHIP, RST_N, the expected ON) unchanged for 20 ns. Samples in between (VDDL ramping, or within
* 20 ns of a command change) are not judged; their count is printed.
* safe_out_max_v: the highest sum of the five level-shifter outputs sampled while VDDL is absent and
* VDDH above 2.5 V.
.include benches/board.spice
.include ip/lira.spice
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
* commands: CHIP (run 1 high, clocked twice after RST_N's release, high, then low; run 2 low
* throughout); RST_N released once VDDL is up; ON's expected state (run 1 high from CHIP's second
* rising edge after the release to 1.30 us; run 2 low)
.param o1={order == 1 ? 1 : 0} tr_on={order == 1 ? 1.22u : 0.12u}
.csparam tend={order == 1 ? 1.38u : 0.35u}
.csparam vddv={vdd}
.csparam vddlv={vddl}
Vrf src 0 SIN(0 {2*sqrt(0.1*pwr(10, 1.5))} 1e9)
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 PWL(0 0 {th_on} 0 {th_on+100n} {vdd})
Vdl VDDL_S 0 PWL(0 0 {tl_on} 0 {tl_on+100n} {vddl})
* control inputs from VDDL logic: the command times the logic supply
Vcma cmda 0 PWL(0 {o1} 1.23u {o1} 1.2301u 0 1.24u 0 1.2401u {o1} 1.25u {o1} 1.2501u 0 1.26u 0 1.2601u {o1}
+ 1.30u {o1} 1.3001u 0)
Vcmo cmdo 0 PWL(0 0 1.26u 0 1.2601u {o1} 1.30u {o1} 1.3001u 0)
Vcmr cmdr 0 PWL(0 0 {tr_on} 0 {tr_on+0.1n} 1)
Bcta cta 0 V = v(cmda)*v(VDDL)
Bctr ctr 0 V = v(cmdr)*v(VDDL)
Rchip cta CHIP 50
Rrst ctr RST_N 50
Rtest TEST 0 50
Rstep STEP 0 50
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xl RFA RFB LA LB BA BB CHIP TEST STEP RST_N FORCE SENSEP SENSEN VDDH VDDL VSS lira
.save v(cmda) v(cmdr) v(cmdo) v(VDDH_S) v(VDDL_S) v(VSS) v(xl.xc.ona) v(xl.xc.onb) v(xl.xc.hizh) v(xl.xc.tpa) v(xl.xc.tpb)
+ v(xl.on_a) v(xl.on_b) v(xl.hiz) v(xl.tap_a) v(xl.tap_b)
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
    linearize v(cmda) v(cmdr) v(cmdo) v(VDDH_S) v(VDDL_S) v(VSS) v(xl.xc.ona) v(xl.xc.onb) v(xl.xc.hizh) v(xl.xc.tpa) v(xl.xc.tpb) v(xl.on_a) v(xl.on_b) v(xl.hiz) v(xl.tap_a) v(xl.tap_b)
    * supplies as the board delivers them (the pins bounce with the RF return on the ground bond)
    let vh = v(VDDH_S)
    let vl = v(VDDL_S)
    let ca = v(cmda) gt 0.5
    let cr = v(cmdr) gt 0.5
    let co = v(cmdo) gt 0.5
    let h = vddv/2
    let hl = vddlv/2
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
      let st[k] = (ca[k] eq ca[k-1]) and (ca[k] eq ca[k-2]) and (cr[k] eq cr[k-1]) and (cr[k] eq cr[k-2]) and (co[k] eq co[k-1]) and (co[k] eq co[k-2])
      let k = k + 1
    end
    let ok = up and st
    let off = vl lt 0.5
    let judged = live and (off or ok)
    * ON's commanded state: the expected ON (CHIP once the release has passed two clocks)
    let con = ok*co
    let w_ona = judged and ((v(xl.xc.ona) - v(VSS) gt h) ne con)
    let w_onb = judged and ((v(xl.xc.onb) - v(VSS) gt h) ne con)
    let w_hiz = judged and (v(xl.xc.hizh) - v(VSS) gt h)
    let w_tpa = judged and (v(xl.xc.tpa) - v(VSS) gt h)
    let w_tpb = judged and (v(xl.xc.tpb) - v(VSS) gt h)
    * the sequencer's outputs at lira_core's pins
    let p_ona = judged and ((v(xl.on_a) - v(VSS) gt hl) ne con)
    let p_onb = judged and ((v(xl.on_b) - v(VSS) gt hl) ne con)
    let p_hiz = judged and (v(xl.hiz) - v(VSS) gt hl)
    let p_tpa = judged and (v(xl.tap_a) - v(VSS) gt hl)
    let p_tpb = judged and (v(xl.tap_b) - v(VSS) gt hl)
    let wr = mean(w_ona + w_onb + w_hiz + w_tpa + w_tpb + p_ona + p_onb + p_hiz + p_tpa + p_tpb)*n
    let uj = mean(live and not (off or ok))*n
    let ns = mean(judged)*n
    * an analog figure beside the count: the highest sum of the five outputs while VDDL is absent
    * (the safe state's margin, which mismatch moves)
    let so = (live and off)*(v(xl.xc.ona) + v(xl.xc.onb) + v(xl.xc.hizh) + v(xl.xc.tpa) + v(xl.xc.tpb) - 5*v(VSS))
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
