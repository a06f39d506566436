LIRA sparam: insertion loss and phase of both states, 0.8 to 1.2 GHz, each state held by the driver
* The whole core with the board's lumped hybrid, bonds and feed inductors. RFIN is driven by a 2 V
* source through 50 ohm (1 V incident), so S21 = v(rfout). ON_A = ON_B = 0 (off) or VDDL (on),
* through 50 ohm; HIZ, TAP_A, TAP_B low (normal mode). Figures: il_off_db, il_on_db at 1 GHz and
* phase_err_deg over 0.9 to 1.1 GHz (tools/sparam.py), Re Z(B) at 1 GHz in both states
* (design review O1), and the static states of the gates, which must match the command.
.include benches/board.spice
.include ip/lira_core.spice
.param von=0
Vrf src 0 dc 0 ac 2
Rs src RFIN 50
RL RFOUT 0 50
* current probe into pad BA for Re Z(B), off in the RF runs
Ibp 0 BA dc 0 ac 0
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
Vctl ctl 0 {von*vddl}
Rona ctl ON_A 50
Ronb ctl ON_B 50
Rhiz HIZ 0 50
Rtpa TAP_A 0 50
Rtpb TAP_B 0 50
* tester pins left open (high impedance)
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core
.control
set wr_singlescale
set wr_vecnames
* ---- off state
alterparam von=0
reset
op
echo "off state: ggA1 $&v(xc.ggA1) ggA2 $&v(xc.ggA2) ggA3 $&v(xc.ggA3) LA $&v(LA) BA $&v(BA) LB $&v(LB)"
if (v(xc.ggA1) lt 0.8*v(VDDH)) and (v(xc.ggB1) lt 0.8*v(VDDH)) and (v(LA) gt 0.8*v(VDDH)) and (v(LB) gt 0.8*v(VDDH))
  ac lin 81 0.8e9 1.2e9
  wrdata sparam_off.txt v(RFOUT)
else
  echo "off state wrong: no data written"
end
* ---- on state
alterparam von=1
reset
op
echo "on state: ggA1 $&v(xc.ggA1) ggA2 $&v(xc.ggA2) ggA3 $&v(xc.ggA3) LA $&v(LA) BA $&v(BA)"
if (v(xc.ggA1) gt 0.9*v(VDDH)) and (v(xc.ggB1) gt 0.9*v(VDDH)) and (v(LA) lt 0.1) and (v(LB) lt 0.1)
  ac lin 81 0.8e9 1.2e9
  wrdata sparam_on.txt v(RFOUT)
else
  echo "on state wrong: no data written"
end
* ---- Re Z(B) at 1 GHz, RF source off, 1 A probe into BA, both states
alter Vrf ac = 0
alter Ibp ac = 1
ac lin 1 1e9 1e9
let zb = real(v(BA))
echo "rezb_on_ohm = $&zb"
alterparam von=0
reset
alter Vrf ac = 0
alter Ibp ac = 1
op
ac lin 1 1e9 1e9
let zb = real(v(BA))
echo "rezb_off_ohm = $&zb"
.endc
.end
