* lira_core: LIRA without its logic. Two stacks (A on the hybrid's direct port, B on the coupled
* port), their gate drivers, bias networks and four-wire taps, the coupling capacitors Cc, and one
* lira_ls per control line (ON_A, ON_B, HIZ, TAP_A, TAP_B). Control ports are VDDL-level.
* Not a signoff cell: benches .include it; its leaf blocks are the listed cells.
*
* Ports: RFA RFB     RF pads, to the hybrid's direct and coupled ports through the bond wires
*        LA LB       RF nodes XA, XB, to the hot ends of the feed inductors
*        BA BB       bias outputs, to the cold ends of the feed inductors (Cb inside lira_bias)
*        ON_A ON_B HIZ TAP_A TAP_B   control (VDDL level)
*        FORCE SENSEP SENSEN         four-wire test access
* Parameters: xds: the stacks' R_ds taper exponent, which sets the drivers' off levels; it must agree
*        with the R_ds sizes in lira_stack (docs/taper.md).
*        VDDH VDDL VSS   supplies; VSS is the IP's ground and substrate pin, GND in the pin list
*                        (ngspice reads any node named GND as its global ground, so no cell
*                        names a port GND)
.subckt lira_core RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS xds=-1

* ---- level shifters, one per control line
XLonA ON_A onA onAb VDDL VDDH VSS lira_ls
XLonB ON_B onB onBb VDDL VDDH VSS lira_ls
XLhiz HIZ hizh hizhb VDDL VDDH VSS lira_ls
XLtpA TAP_A tpA tpAb VDDL VDDH VSS lira_ls
XLtpB TAP_B tpB tpBb VDDL VDDH VSS lira_ls

* ---- side A
* Cc: series-resonates with the 2.8 nH bond (and the stack's ground path) near 1 GHz in the on state:
* 8 units of 30u x 30u (1.355 pF each at tt) = 10.8 pF, set with Lb by the sparam run
XCcA RFA LA cap_cmim w=30u l=30u m=8
XstA LA VSS grA1 grA2 grA3 ggA1 ggA2 ggA3 VSS lira_stack
XdrA onA onAb grA1 grA2 grA3 ggA1 ggA2 ggA3 VDDH VSS lira_drv xds={xds}
XbiA onA onAb hizh hizhb tpA tpAb BA VDDH VSS lira_bias
XtpA LA VSS FORCE SENSEP SENSEN tpA tpAb VDDH VSS lira_tap

* ---- side B, as side A
XCcB RFB LB cap_cmim w=30u l=30u m=8
XstB LB VSS grB1 grB2 grB3 ggB1 ggB2 ggB3 VSS lira_stack
XdrB onB onBb grB1 grB2 grB3 ggB1 ggB2 ggB3 VDDH VSS lira_drv xds={xds}
XbiB onB onBb hizh hizhb tpB tpBb BB VDDH VSS lira_bias
XtpB LB VSS FORCE SENSEP SENSEN tpB tpBb VDDH VSS lira_tap

* ---- on-chip VDDH decoupling: each off-edge charges both Cb (2 x 50 pF) and Cc by VDDH in
* about 0.5 ns; through the 0.25 nH supply bond alone that droops VDDH by volts (second review,
* case 2). 1 nF (740 units) left a droop of 0.42 V at tt (modulate, vddh_min_v 2.885 V); 1.3 nF of
* cap_cmim (960 units of 30u x 30u, 0.87 mm2) aims at the 0.3 V the review asks (0.3006 V at tt: listed as unmet), checked by
* the modulate bench's vddh_droop_v.
XCdh VDDH VSS cap_cmim w=30u l=30u m=960
* VDDL: 20 pF for the level shifters' input stages
XCdl VDDL VSS cap_cmim w=30u l=30u m=15

* ---- estimated wire loads
* pads RFA, RFB, LA, LB, BA, BB: 80 um x 80 um top metal over substrate, about 0.02 fF/um2
cw_pRFA RFA VSS 0.13p
cw_pRFB RFB VSS 0.13p
cw_pLA LA VSS 0.13p
cw_pLB LB VSS 0.13p
cw_pBA BA VSS 0.13p
cw_pBB BB VSS 0.13p
* the four-wire test pads FORCE, SENSEP, SENSEN: the same 80 um x 80 um pads (between tests the pins
* are open; the benches hold them through 10 Mohm)
cw_pFO FORCE VSS 0.13p
cw_pSP SENSEP VSS 0.13p
cw_pSN SENSEN VSS 0.13p
* X straps from the stack's column to Cc and the pad: about 300 um of 20 um wide Metal5, 0.01 fF/um2
* plus fringe
cw_xA LA VSS 0.08p
cw_xB LB VSS 0.08p
.ends lira_core
