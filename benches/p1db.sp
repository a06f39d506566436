LIRA p1db: input P1dB in the off state from a stepped-power transient, gates held by the driver
* Available power at RFIN stepped from 0 to 22 dBm in 1 dB steps of 10 carrier cycles (10 ns); the
* one-bin DFT of v(RFOUT) over the last 5 cycles of each step gives the gain (tools/p1db.py).
* Both stacks are off (ON_A = ON_B = 0 through 50 ohm), normal mode. Also printed, at the 15 dBm
* step: each device of stack A's largest |Vgs|, |Vgd|, |Vds|, its DC share of VDDH and its RF share
* of X's swing (design review O5, L1, B2), and pad BA's lowest voltage; and, by tools/stress.py from
* every node of both stacks and both taps (benches/stress_save.spice, made by `make opstate`), the
* largest |Vgs|, |Vgd|, |Vds| of any of their devices (stress_rf_max_v, the project's stress row).
.include benches/board.spice
.include ip/lira_core.spice
* the operating point starts from the commanded state: stacks off
.include benches/opstate.spice
.param op_on=0
* open-circuit amplitude 2*sqrt(2*50*P) for P = floor(t/10 ns) dBm
Brf src 0 V = 2*sqrt(0.1*pwr(10, floor(time/1e-8)/10))*sin(2*3.14159265358979*1e9*time)
Rs src RFIN 50
RL RFOUT 0 50
Vdh VDDH_S 0 {vdd}
Vdl VDDL_S 0 {vddl}
Rona ON_A 0 50
Ronb ON_B 0 50
Rhiz HIZ 0 50
Rtpa TAP_A 0 50
Rtpb TAP_B 0 50
Rfo FORCE 0 10meg
Rsp SENSEP 0 10meg
Rsn SENSEN 0 10meg
Xb RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS board
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core
.save v(RFOUT) v(RFIN) v(LA) v(BA) v(VSS) v(VDDH) v(xc.xsta.n1) v(xc.xsta.n2) v(xc.gga1) v(xc.gga2) v(xc.gga3)
.include benches/stress_save.spice
.control
set wr_singlescale
set wr_vecnames
tran 5p 230n 0 10p
wrdata p1db.txt v(RFOUT)
wrdata p1db_nodes.txt all
* ---- stress at the 15 dBm step (150 to 160 ns), stack A, node voltages against VSS
let vx = v(LA) - v(VSS)
let v1 = v(xc.xsta.n1) - v(VSS)
let v2 = v(xc.xsta.n2) - v(VSS)
let g1 = v(xc.gga1) - v(VSS)
let g2 = v(xc.gga2) - v(VSS)
let g3 = v(xc.gga3) - v(VSS)
let vds1 = vx - v1
let vds2 = v1 - v2
let vds3 = v2
let vgs1 = g1 - v1
let vgd1 = g1 - vx
let vgs2 = g2 - v2
let vgd2 = g2 - v1
let vgs3 = g3
let vgd3 = g3 - v2
let vb = v(BA) - v(VSS)
foreach q vds1 vds2 vds3 vgs1 vgd1 vgs2 vgd2 vgs3 vgd3 vx
  meas tran {$q}_hi max $q from=150n to=160n
  meas tran {$q}_lo min $q from=150n to=160n
  meas tran {$q}_dc avg $q from=150n to=160n
end
meas tran vb_lo min vb from=1n to=230n
let s1 = max(abs(vds1_hi), abs(vds1_lo))
let s2 = max(abs(vgs1_hi), abs(vgs1_lo))
let s3 = max(abs(vgd1_hi), abs(vgd1_lo))
echo "stress15_vds1_v = $&s1"
echo "stress15_vgs1_v = $&s2"
echo "stress15_vgd1_v = $&s3"
let s4 = max(abs(vds2_hi), abs(vds2_lo))
let s5 = max(abs(vgs2_hi), abs(vgs2_lo))
let s6 = max(abs(vgd2_hi), abs(vgd2_lo))
echo "stress15_vds2_v = $&s4"
echo "stress15_vgs2_v = $&s5"
echo "stress15_vgd2_v = $&s6"
let s7 = max(abs(vds3_hi), abs(vds3_lo))
let s8 = max(abs(vgs3_hi), abs(vgs3_lo))
let s9 = max(abs(vgd3_hi), abs(vgd3_lo))
echo "stress15_vds3_v = $&s7"
echo "stress15_vgs3_v = $&s8"
echo "stress15_vgd3_v = $&s9"
let xs = (vx_hi - vx_lo)/2
let r1 = (vds1_hi - vds1_lo)/2/xs
let r2 = (vds2_hi - vds2_lo)/2/xs
let r3 = (vds3_hi - vds3_lo)/2/xs
let d1 = vds1_dc/vx_dc
let d2 = vds2_dc/vx_dc
let d3 = vds3_dc/vx_dc
echo "x_swing15_v = $&xs"
echo "rf_share1 = $&r1"
echo "rf_share2 = $&r2"
echo "rf_share3 = $&r3"
echo "dc_share1 = $&d1"
echo "dc_share2 = $&d2"
echo "dc_share3 = $&d3"
echo "b_min_v = $&vb_lo"
.endc
.end
