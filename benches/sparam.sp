LIRA sparam: insertion loss and phase of both states, 0.8 to 1.2 GHz, each state held by the driver
* The whole core with the board's lumped hybrid, bonds and feed inductors. RFIN is driven by a 2 V
* source through 50 ohm (1 V incident), so S21 = v(rfout). ON_A = ON_B = 0 (off) or VDDL (on),
* through 50 ohm; HIZ, TAP_A, TAP_B low (normal mode). Figures: il_off_db, il_on_db at 1 GHz and
* phase_err_deg over 0.9 to 1.1 GHz (tools/sparam.py), Re Z(B) at 1 GHz in both states
* (design review O1), and the static states of the gates, which must match the command. Each
* state's operating point starts from the commanded state (benches/opstate.spice, benches/opstate.ctl).
.include benches/board.spice
.include ip/lira_core.spice
.include benches/opstate.spice
.param op_on=0
Vrf src 0 dc 0 ac 2
Rs src RFIN 50
RL RFOUT 0 50
* current probe into pad BA for Re Z(B), off in the RF runs
Ibp 0 BA dc 0 ac 0
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
Vctl ctl 0 {op_on*vddl}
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
foreach st 0 1
  alterparam op_on=$st
  set want = $st
  source benches/opstate.ctl
  if $op_good = 1
    * S21 from the RF source, then Re Z(B) at 1 GHz with the RF source off and a 1 A probe into BA
    ac lin 81 0.8e9 1.2e9
    if $st = 0
      wrdata sparam_off.txt v(RFOUT)
    else
      wrdata sparam_on.txt v(RFOUT)
    end
    alter Vrf ac = 0
    alter Ibp ac = 1
    ac lin 1 1e9 1e9
    let zb = real(v(BA))
    if $st = 0
      echo "rezb_off_ohm = $&zb"
    else
      echo "rezb_on_ohm = $&zb"
    end
    alter Vrf ac = 2
    alter Ibp ac = 0
  else
    echo "state $st: the operating point is not the commanded state: no data written"
  end
end
.endc
.end
