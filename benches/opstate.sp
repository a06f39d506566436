LIRA opstate: the core's DC state in each commanded state, from which benches/opstate.spice is made
* Run by `make opstate` at tt (signoff sim signoff/lira.toml opstate --corner tt); no row reads it.
* It prints stack A's X in each state at the corner's supplies (x_state0_v, x_state1_v).
* Normal mode (HIZ, TAP_A, TAP_B low), stacks off (op_on = 0) and on (op_on = 1), each at the
* corner's supplies and again at VDDH 3.0 V and 3.6 V with VDDL 1.32 V (three points not on one line),
* so that tools/opstate.py can write each node as a*VDDH + b*VDDL + c in each state. Every node
* voltage is written (wrdata all).
* rshunt (1 pA/V from every node to ground): the taps' tracker-held nodes have no DC path but
* leakage (signoff/pending, budget_tap_dc_path), and Newton from zero found no operating point for
* the on state at VDDH 3.6 V with the redrawn stack and lira_bias's 150u make side (dynamic and true
* gmin and source stepping failed); with it that point solves at once. As the startup bench does.
.option rshunt=1e12
.include benches/board.spice
.include ip/lira_core.spice
.param op_on=0 pt=0
.param vdh={pt == 1 ? 3.0 : (pt == 2 ? 3.6 : vdd)} vdl={pt == 0 ? vddl : 1.32}
Vrf src 0 dc 0
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 {vdh}
Vdl VDDL_S 0 {vdl}
Vctl ctl 0 {op_on*vdl}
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
.control
set wr_singlescale
set wr_vecnames
foreach st 0 1
  alterparam op_on=$st
  alterparam pt=0
  reset
  op
  wrdata opstate_{$st}_a.txt all
  let xa = v(la)
  echo "x_state{$st}_v = $&xa"
  alterparam pt=1
  reset
  op
  wrdata opstate_{$st}_b.txt all
  alterparam pt=2
  reset
  op
  wrdata opstate_{$st}_c.txt all
end
.endc
.end
