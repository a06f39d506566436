* lira_drv: gate driver of one lira_stack, on VDDH, all sg13_hv MOS (L = 0.45u unless noted).
* IN/INB come from a lira_ls (IN = 1: stack on). For each gate k of the stack it has
*  - a hold stage driving the gate net GRk, which reaches the device gate through the stack's
*    R_g,k: between edges the gate rides with the RF on that resistor (omega*R_g*C_g >= 15);
*  - a boost stage driving the device gate GGk directly, enabled only for Td (about 2.5 ns) after
*    each edge of IN: the switched bypass that lets the riding gate still switch in a fraction of
*    a nanosecond (row 4) without a small R_g loading the off state (rows 1 and 3).
* Every device wider than 10 um is drawn in 10 um fingers (ng): the kit's model puts a finger's
* whole poly resistance in the gate, so one 660 um finger would switch in tens of nanoseconds.
* Each gate's low level is its own off level V_off,k (design review O5, L1): the DC share of VDDH
* at that device's source less a margin, from an rppd divider of VDDH bypassed by cap_cmim:
*   stack taper xds = -1 (shares 1:2:3 from X) puts the sources of devices 1 and 2 at 5/6 and 1/2
*   of VDDH; less a margin of 0.3*VDDH (1.0 V at 3.3 V) the taps are T1 = 0.533*VDDH and
*   T2 = 0.2*VDDH; device 3's gate goes to VSS. The margin keeps Vgs of the riding device 1 below
*   threshold with half its 2.1 V RF swing at 15 dBm on top (-1.0 + 1.06 V).
* Edge logic, with D the delayed copy of IN:
*   pull-ups on while IN & !D (just after IN rises):  PUB  = NAND(IN, DB), active low
*   pull-downs on while !IN & D (just after IN falls): N1 = NAND(INB, D), PD1B = N1 buffered
*   (active low, PMOS to T1), PD = !N1 buffered (active high, NMOS to T2 and VSS).
*
* Ports: IN INB       control from lira_ls (VDDH level)
*        GR1..GR3     gate nets (hold), to the stack's R_g ends
*        GG1..GG3     device gates (boost), to the stack's gates
*        VDDH VSS
* Parameters: xds, the stack's R_ds taper exponent; mg, the off-level margin as a share of VDDH.
.subckt lira_drv IN INB GR1 GR2 GR3 GG1 GG2 GG3 VDDH VSS xds=-1 mg=0.3

* ---- off-level divider: 600 ohm in all (18 mW at 3.3 V) so that each tap's Thevenin resistance
* (T1 150 ohm, T2 96 ohm at xds = -1) holds the average shift from the gate charge it takes back
* (13 pC and 22 pC per off-edge) near 0.1 V under continuous alternating chips, 50 M off-edges/s
* (second review, case 3; blk_drv: 1.2 kohm gave 0.14 and 0.20 V, 600 ohm 0.15 and 0.15 V).
* The taps follow the stack's R_ds taper xds (shares s_k = k^-xds / sum): the sources of devices 1
* and 2 sit at (1 - s1) and s3 of VDDH; less the margin mg: T1 = 1 - s1 - mg, T2 = s3 - mg
* (xds = -1, mg = 0.3: T1 = 0.533, T2 = 0.2). Ra = (1 - T1)*Rt, Rb = (T1 - T2)*Rt, Rc = T2*Rt.
.param rsq=262 rt=600
.param ssum={1 + pwr(2, -xds) + pwr(3, -xds)}
.param tp1={1 - 1/ssum - mg} tp2={max(pwr(3, -xds)/ssum - mg, 0.02)}
XRA VDDH T1 VSS rppd w=8u l={8u*(1 - tp1)*rt/rsq} b=0
XRB T1 T2 VSS rppd w=8u l={8u*(tp1 - tp2)*rt/rsq} b=0
XRC T2 VSS VSS rppd w=8u l={8u*tp2*rt/rsq} b=0
* tap bypass: 2 x 27 pF at each tap holds the per-edge step (13 pC into T1) near 0.25 V before the
* divider recovers it; units of 30u x 30u
XCT1a T1 VSS cap_cmim w=30u l=30u m=20
XCT2a T2 VSS cap_cmim w=30u l=30u m=20

* ---- delay line for D: a1 = !IN, R*C = 20 kohm x 0.12 pF, then an inverter
XMa1p a1 IN VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XMa1n a1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XRdl a1 dl VSS rppd w=1u l=76u b=0
XCdl dl VSS cap_cmim w=9u l=9u
XMd1p D dl VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMd1n D dl VSS VSS sg13_hv_nmos w=2u l=0.45u
* D = !dl = IN delayed by about 2.5 ns; DB = !D
XMd3p DB D VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMd3n DB D VSS VSS sg13_hv_nmos w=2u l=0.45u

* ---- PUB = NAND(IN, DB) buffered by two inverters (fan-out about 6 a stage into 3 x 660u PMOS)
XMp1a pu0 IN VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMp1b pu0 DB VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMn1a pu0 IN pus VSS sg13_hv_nmos w=6u l=0.45u
XMn1b pus DB VSS VSS sg13_hv_nmos w=6u l=0.45u
XMp2 pu1 pu0 VDDH VDDH sg13_hv_pmos w=60u l=0.45u ng=6
XMn2 pu1 pu0 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=2
XMp3 PUB pu1 VDDH VDDH sg13_hv_pmos w=360u l=0.45u ng=36
XMn3 PUB pu1 VSS VSS sg13_hv_nmos w=140u l=0.45u ng=14

* ---- N1 = NAND(INB, D); PD1B = buffered N1 (into an 800u PMOS); PD = buffered !N1 (into 500u NMOS)
XMq1a n1 INB VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMq1b n1 D VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMm1a n1 INB ns VSS sg13_hv_nmos w=6u l=0.45u
XMm1b ns D VSS VSS sg13_hv_nmos w=6u l=0.45u
XMq2 n1b n1 VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=4
XMm2 n1b n1 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMq3 PD1B n1b VDDH VDDH sg13_hv_pmos w=160u l=0.45u ng=16
XMm3 PD1B n1b VSS VSS sg13_hv_nmos w=64u l=0.45u ng=6
XMq4 n1c n1b VDDH VDDH sg13_hv_pmos w=30u l=0.45u ng=3
XMm4 n1c n1b VSS VSS sg13_hv_nmos w=12u l=0.45u
XMq5 PD n1c VDDH VDDH sg13_hv_pmos w=120u l=0.45u ng=12
XMm5 PD n1c VSS VSS sg13_hv_nmos w=48u l=0.45u ng=5

* ---- boost stages (tri-state between edges; their off devices see the riding gate's swing,
* within 3.3 V of every terminal). Pull-ups: 660u PMOS each: a gate takes up to 28 pC (8.5 pF
* from 0 to 3.3 V) and an hv PMOS saturates near 0.1 mA/um, so 330u gave 1.7 ns 10-90% (blk_drv);
* 660u halves it.
XMbu1 GG1 PUB VDDH VDDH sg13_hv_pmos w=660u l=0.45u ng=66
XMbu2 GG2 PUB VDDH VDDH sg13_hv_pmos w=660u l=0.45u ng=66
XMbu3 GG3 PUB VDDH VDDH sg13_hv_pmos w=660u l=0.45u ng=66
* gate 1 pulls down to T1 (1.75 V at 3.3 V) through a PMOS: an NMOS there would have only
* VDDH - T1 = 1.55 V of gate drive. 800u: Vsg falls from 3.3 to 1.75 V over the edge.
XMbd1 GG1 PD1B T1 VDDH sg13_hv_pmos w=800u l=0.45u ng=80
* gate 2 to T2 (0.66 V): NMOS with 2.6 V of drive, 300u; gate 3 to VSS: NMOS, 200u
XMbd2 GG2 PD T2 VSS sg13_hv_nmos w=300u l=0.45u ng=30
XMbd3 GG3 PD VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

* ---- hold stages: charge the gates through R_g (2 to 6 kohm, under 2 mA), so small devices
XMhu1 GR1 INB VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMhd1 GR1 IN T1 VDDH sg13_hv_pmos w=4u l=0.45u
XMhu2 GR2 INB VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMhd2 GR2 INB T2 VSS sg13_hv_nmos w=2u l=0.45u
XMhu3 GR3 INB VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMhd3 GR3 INB VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends lira_drv
