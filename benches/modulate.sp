LIRA modulate: the whole circuit puts a 16-chip code on a 10 dBm carrier, run twice with the carrier inverted
* The top cell lira (ip/lira.spice: the sequencer's gate netlist on the kit's standard cells drives
* lira_core) in normal mode: TEST = STEP = 0, RST_N high (VDDL through 50 ohm), so ON_A = ON_B = CHIP
* through the logic. CHIP is driven through 50 ohm with 0.1 ns edges at {rate} chips/s (default 100e6),
* code 0001001101011110 (chip 1 = stacks on), first chip at t0 = 20 ns, stacks off before and after.
* The carrier is 10 dBm available at RFIN (2 V open-circuit through 50 ohm), cos in run 1 and
* inverted in run 2. tools/modulate.py takes the half-difference of the two runs (what follows the
* carrier), projects it on the line between the two settled states, and prints edge_ns (worst
* 10-90% over every edge), chip_errors (a chip's projection over its last 40% of the wrong sign or
* under half the settled amplitude; every chip counts wrong if the settled amplitude is under
* 0.25 V, a quarter of the 1 V incident), pulse_v (the carrier-independent part, design review O3).
* The deck prints power_mw (VDDH and VDDL sources, averaged over the 16 chips of run 1), pad BA's
* and BB's lowest and highest voltage, B's 10-90% edge times (the first fall and rise of BA:
* b_fall_ns, b_rise_ns; design review R6), VDDH's lowest at the pin and its droop below {vdd}, and
* the off-level taps' mean shift. b_excursion_v: how far pads BA and BB leave the chip's own rails
* (VSS and VDDH at lira_core's pins), instant by instant, over both runs (benches/bexcursion.ctl),
* with the on-chip VDDH's highest beside it (vddh_max_v). seq_delay_ns: the logic's delay, CHIP's 50 %
* at lira's pin to ON_A's and ON_B's 50 % at lira_core's pins (both against the chip's VSS), the worst
* over every rising and falling edge of run 1 (the architecture's budget for lira_seq: 2 ns); on_rise_ns,
* on_fall_ns: ON_A's first rise and fall at that pin, 10-90 % (lira_ls's IN as the sequencer's load).
.include benches/board.spice
.include ip/lira.spice
* the operating point starts from the commanded state: normal mode after reset, CHIP low, stacks off
.include benches/opstate_lira.spice
.param op_on=0
* abstol 1e-10 A (default 1e-12): the taps' holds and the regulators' references are nanoampere
* nodes, and with the default the first step after the operating point failed in some corners and
* designs (timestep too small at 1e-20 to 1e-14 s, "trouble with node rfin": the taper sweep's
* xds = 0 at tt and xds = -1 at ss_hot); the bench's currents are milliamperes
.options abstol=1e-10
* The step is capped at 20 ps (50 points a carrier period). With the sequencer's lv MOS (904 in its first cut, 1008 now) beside the
* core's devices each step costs about 3.4 times what the core's did, and the cap sets the step count:
* at ss_hot and 200 Mchip/s the run took 537 s at 10 ps and 326 s at 20 ps, with every figure within
* 0.7 % (settled amplitude 0.3031 against 0.3010 V, edge_rise_ns 0.3944 against 0.3921, power_mw
* 121.18 against 121.22, b_excursion_v 0.6289 against 0.6293, seq_delay_ns 0.7885 against 0.7885,
* chip_errors 8 in both).
.param rate=100e6 t0=20n cph=1
.csparam tstop={t0+16/rate+5n}
.csparam tb={t0+16/rate}
.csparam ta={t0}
.csparam vddv={vdd}
.csparam vddlv={vddl}
* the carrier rises over its first 2 ns (raised cosine): switched on at full amplitude at t = 0 from the
* operating point, the first steps stopped on a time step at sf_cold and ss_hot (docs/design-notes.md)
Brf src 0 V = 2*cph*(time < 2n ? 0.5*(1 - cos(3.14159265358979*time/2n)) : 1)*sin(2*3.14159265358979*1e9*time)
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
Vchip cchip 0 PWL(0 0 {t0+3/rate} 0 {t0+3/rate+0.1n} {vddl} {t0+4/rate} {vddl} {t0+4/rate+0.1n} 0
+ {t0+6/rate} 0 {t0+6/rate+0.1n} {vddl} {t0+8/rate} {vddl} {t0+8/rate+0.1n} 0 {t0+9/rate} 0
+ {t0+9/rate+0.1n} {vddl} {t0+10/rate} {vddl} {t0+10/rate+0.1n} 0 {t0+11/rate} 0
+ {t0+11/rate+0.1n} {vddl} {t0+15/rate} {vddl} {t0+15/rate+0.1n} 0)
Rchip cchip CHIP 50
Vrst crst 0 {vddl}
Rrst crst RST_N 50
Rtest TEST 0 50
Rstep STEP 0 50
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xl RFA RFB LA LB BA BB CHIP TEST STEP RST_N FORCE SENSEP SENSEN VDDH VDDL VSS lira
.save v(RFOUT) v(BA) v(BB) v(VSS) v(VDDH) v(VDDL) v(VDDH_S) v(VDDL_S) i(Vdh) i(Vdl) v(xl.xc.xdra.t1) v(xl.xc.xdra.t2)
+ v(CHIP) v(xl.on_a) v(xl.on_b)
.control
set wr_singlescale
set wr_vecnames
set bex = -1e9
set vdhx = -1e9
* ---- run 1: carrier cos
alterparam cph=1
reset
tran 5p $&tstop 0 20p
* a run that stopped short gives no figure (never a partial one): the post step then finds no file
let tran_end = tstop
source benches/tranend.ctl
if tran_short
  quit 1
end
wrdata modulate_1.txt v(RFOUT)
source benches/bexcursion.ctl
let p = -(v(VDDH_S)*i(Vdh) + v(VDDL_S)*i(Vdl))
meas tran pavg avg p from=$&ta to=$&tb
let pmw = pavg*1e3
echo "power_mw = $&pmw"
let vba = v(BA) - v(VSS)
let vbb = v(BB) - v(VSS)
let vdh = v(VDDH) - v(VSS)
meas tran ba_lo min vba from=$&ta to=$&tstop
meas tran ba_hi max vba from=$&ta to=$&tstop
meas tran bb_lo min vbb from=$&ta to=$&tstop
meas tran bb_hi max vbb from=$&ta to=$&tstop
meas tran vddh_lo min vdh from=$&ta to=$&tstop
let blo = min(ba_lo, bb_lo)
let bhi = max(ba_hi, bb_hi)
echo "b_min_v = $&blo"
echo "b_max_v = $&bhi"
let b90 = 0.9*vddv
let b10 = 0.1*vddv
meas tran b_fall TRIG vba VAL=$&b90 TD=$&ta FALL=1 TARG vba VAL=$&b10 TD=$&ta FALL=1
meas tran b_rise TRIG vba VAL=$&b10 TD=$&ta RISE=1 TARG vba VAL=$&b90 TD=$&ta RISE=1
let bf = b_fall*1e9
let br = b_rise*1e9
echo "b_fall_ns = $&bf"
echo "b_rise_ns = $&br"
echo "vddh_min_v = $&vddh_lo"
let droop = vddv - vddh_lo
echo "vddh_droop_v = $&droop"
let t1 = v(xl.xc.xdra.t1) - v(VSS)
let t2 = v(xl.xc.xdra.t2) - v(VSS)
meas tran t1_pre avg t1 from=5n to=$&ta
meas tran t1_run avg t1 from=$&ta to=$&tb
meas tran t2_pre avg t2 from=5n to=$&ta
meas tran t2_run avg t2 from=$&ta to=$&tb
let d1 = t1_run - t1_pre
let d2 = t2_run - t2_pre
echo "tap1_shift_v = $&d1"
echo "tap2_shift_v = $&d2"
* the logic's delay: each of the code's four rising and four falling edges, CHIP to ON_A and to ON_B
* (each measure has its own name: a failed one stops the run, never a stale value)
let chv = v(CHIP) - v(VSS)
let ona = v(xl.on_a) - v(VSS)
let onb = v(xl.on_b) - v(VSS)
let hl = vddlv/2
let sqd = 0
foreach k 1 2 3 4
  meas tran dar$k TRIG chv VAL=$&hl RISE=$k TARG ona VAL=$&hl RISE=$k
  meas tran daf$k TRIG chv VAL=$&hl FALL=$k TARG ona VAL=$&hl FALL=$k
  meas tran dbr$k TRIG chv VAL=$&hl RISE=$k TARG onb VAL=$&hl RISE=$k
  meas tran dbf$k TRIG chv VAL=$&hl FALL=$k TARG onb VAL=$&hl FALL=$k
  let sqd = max(sqd, max(max(dar$k, daf$k), max(dbr$k, dbf$k)))
end
let sqn = sqd*1e9
echo "seq_delay_ns = $&sqn"
* the sequencer's output edge at lira_core's pin, loaded by lira_ls's IN and the line's wire (signoff/pending,
* ls_in_load): ON_A's first rise and fall, 10-90 %, each timed from CHIP's own edge on
let l10 = 0.1*vddlv
let l90 = 0.9*vddlv
meas tran tc_r WHEN chv=$&hl RISE=1
meas tran tc_f WHEN chv=$&hl FALL=1
meas tran on_rise TRIG ona VAL=$&l10 TD=$&tc_r RISE=1 TARG ona VAL=$&l90 TD=$&tc_r RISE=1
meas tran on_fall TRIG ona VAL=$&l90 TD=$&tc_f FALL=1 TARG ona VAL=$&l10 TD=$&tc_f FALL=1
let onr = on_rise*1e9
let onf = on_fall*1e9
echo "on_rise_ns = $&onr"
echo "on_fall_ns = $&onf"
* ---- run 2: carrier inverted
alterparam cph=-1
reset
tran 5p $&tstop 0 20p
let tran_end = tstop
source benches/tranend.ctl
if tran_short
  quit 1
end
wrdata modulate_2.txt v(RFOUT)
source benches/bexcursion.ctl
echo "b_excursion_v = $bex"
echo "vddh_max_v = $vdhx"
.endc
.end
