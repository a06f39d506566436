* lira: the top cell of LIRA, the mode logic joined to the core. lira_seq (rtl/lira_seq.sv, the
* flow's synthesis on the kit's sg13g2_stdcell cells, as SPICE from `make seq`) runs on VDDL and
* drives lira_core's control ports ON_A, ON_B, HIZ, TAP_A, TAP_B directly at VDDL level; each of
* them is the input of one lira_ls inside the core. The standard cells' subcircuits are the kit's
* (sg13g2_stdcell's SPICE library, sg13_lv MOS with junction areas), which signoff supplies to each
* deck with the other cells; their lv MOS models come with each corner's header.
* Not a signoff cell: benches .include it (a listed parent would hide its child's layout).
*
* Ports: RFA RFB LA LB BA BB FORCE SENSEP SENSEN   as lira_core
*        CHIP TEST STEP RST_N   logic inputs (VDDL level): chip stream, test-mode enable, tester
*                               strobe, asynchronous reset (low)
*        VDDH VDDL VSS          supplies; VSS is the GND pin (ngspice reads a node named GND as
*                               its own ground)
* Inner nets probed by the benches: ON_A ON_B HIZ TAP_A TAP_B (lira_core's control pins).
.include ip/lira_core.spice
.include build/seq/lira_seq.spice
.subckt lira RFA RFB LA LB BA BB CHIP TEST STEP RST_N FORCE SENSEP SENSEN VDDH VDDL VSS
Xs CHIP TEST STEP RST_N ON_A ON_B HIZ TAP_A TAP_B VDDL VSS lira_seq
Xc RFA RFB LA LB BA BB ON_A ON_B HIZ TAP_A TAP_B FORCE SENSEP SENSEN VDDH VDDL VSS lira_core

* ---- estimated wire loads
* the logic pads CHIP, TEST, STEP, RST_N: 80 um x 80 um top metal over substrate, about 0.02 fF/um2,
* as lira_core's pads
cw_pCH CHIP VSS 0.13p
cw_pTE TEST VSS 0.13p
cw_pST STEP VSS 0.13p
cw_pRS RST_N VSS 0.13p
* the five control lines from the sequencer to the level shifters at either side's driver: about
* 300 um of Metal2 each, about 0.07 fF/um with fringe
cw_onA ON_A VSS 20f
cw_onB ON_B VSS 20f
cw_hiz HIZ VSS 20f
cw_tpA TAP_A VSS 20f
cw_tpB TAP_B VSS 20f
.ends lira
