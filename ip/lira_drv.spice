* lira_drv: gate driver of one lira_stack, on VDDH, all sg13_hv MOS (L = 0.45u unless noted).
* IN/INB come from a lira_ls (IN = 1: stack on). For each gate k of the stack it has
*  - a hold stage driving the gate net GRk, which reaches the device gate through the stack's
*    R_g,k: between edges the gate rides with the RF on that resistor (omega*R_g*C_g >= 15);
*  - a boost stage driving the device gate GGk directly, enabled only for Td (about 2.5 ns) after
*    each edge of IN: the switched bypass that lets the riding gate still switch in a fraction of
*    a nanosecond (row 4) without a small R_g loading the off state (rows 1 and 3).
* Each gate's low level is its own off level V_off,k (design review O5, L1): the DC share of VDDH
* at that device's source less a margin, from an rppd divider of VDDH bypassed by cap_cmim:
*   stack taper xds = -1 (shares 1:2:3 from X) puts the sources of devices 1 and 2 at 5/6 and 1/2
*   of VDDH; less a margin of 0.3*VDDH (1.0 V at 3.3 V) the taps are T1 = 0.533*VDDH and
*   T2 = 0.2*VDDH; device 3's gate goes to GND. The margin keeps Vgs of the riding device 1 below
*   threshold with half its 2.1 V RF swing at 15 dBm on top (-1.0 + 1.06 V).
* Edge logic, with D the delayed copy of IN:
*   pull-ups on while IN & !D (just after IN rises):  PUB  = NAND(IN, DB), active low
*   pull-downs on while !IN & D (just after IN falls): N1 = NAND(INB, D), PD1B = N1 buffered
*   (active low, PMOS to T1), PD = !N1 buffered (active high, NMOS to T2 and GND).
*
* Ports: IN INB       control from lira_ls (VDDH level)
*        GR1..GR3     gate nets (hold), to the stack's R_g ends
*        GG1..GG3     device gates (boost), to the stack's gates
*        VDDH GND
.subckt lira_drv IN INB GR1 GR2 GR3 GG1 GG2 GG3 VDDH GND

* ---- off-level divider: 1.2 kohm in all (9 mW at 3.3 V) so that each tap's Thevenin resistance
* (T1 300 ohm, T2 190 ohm) holds the average shift from the gate charge it takes back at 25 M
* off-edges/s (13 pC and 22 pC per edge) near 0.1 V (second review, case 3).
* Ra = 0.467*1.2k = 560 ohm, Rb = 0.333*1.2k = 400 ohm, Rc = 0.2*1.2k = 240 ohm; w = 4u rppd.
XRA VDDH T1 GND rppd w=4u l=8.55u b=0
XRB T1 T2 GND rppd w=4u l=6.1u b=0
XRC T2 GND GND rppd w=4u l=3.66u b=0
* tap bypass: 2 x 27 pF at each tap holds the per-edge step (13 pC into T1) near 0.25 V before the
* divider recovers it; units of 30u x 30u
XCT1a T1 GND cap_cmim w=30u l=30u m=20
XCT2a T2 GND cap_cmim w=30u l=30u m=20

* ---- delay line for D: a1 = !IN, R*C = 20 kohm x 0.12 pF, then two inverters
XMa1p a1 IN VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XMa1n a1 IN GND GND sg13_hv_nmos w=1u l=0.45u
XRdl a1 dl GND rppd w=1u l=76u b=0
XCdl dl GND cap_cmim w=9u l=9u
XMd1p db0 dl VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XMd1n db0 dl GND GND sg13_hv_nmos w=1u l=0.45u
* D = !db0 = delayed IN; DB = !D
XMd2p D db0 VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMd2n D db0 GND GND sg13_hv_nmos w=2u l=0.45u
XMd3p DB D VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMd3n DB D GND GND sg13_hv_nmos w=2u l=0.45u

* ---- PUB = NAND(IN, DB) buffered by two inverters (fan-out about 5 a stage into 3 x 330u PMOS)
XMp1a pu0 IN VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMp1b pu0 DB VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMn1a pu0 IN pus GND sg13_hv_nmos w=6u l=0.45u
XMn1b pus DB GND GND sg13_hv_nmos w=6u l=0.45u
XMp2 pu1 pu0 VDDH VDDH sg13_hv_pmos w=36u l=0.45u
XMn2 pu1 pu0 GND GND sg13_hv_nmos w=14u l=0.45u
XMp3 PUB pu1 VDDH VDDH sg13_hv_pmos w=180u l=0.45u
XMn3 PUB pu1 GND GND sg13_hv_nmos w=70u l=0.45u

* ---- N1 = NAND(INB, D); PD1B = buffered N1 (into a 400u PMOS); PD = buffered !N1 (into 250u NMOS)
XMq1a n1 INB VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMq1b n1 D VDDH VDDH sg13_hv_pmos w=6u l=0.45u
XMm1a n1 INB ns GND sg13_hv_nmos w=6u l=0.45u
XMm1b ns D GND GND sg13_hv_nmos w=6u l=0.45u
XMq2 n1b n1 VDDH VDDH sg13_hv_pmos w=24u l=0.45u
XMm2 n1b n1 GND GND sg13_hv_nmos w=10u l=0.45u
XMq3 PD1B n1b VDDH VDDH sg13_hv_pmos w=80u l=0.45u
XMm3 PD1B n1b GND GND sg13_hv_nmos w=32u l=0.45u
XMq4 n1c n1b VDDH VDDH sg13_hv_pmos w=20u l=0.45u
XMm4 n1c n1b GND GND sg13_hv_nmos w=8u l=0.45u
XMq5 PD n1c VDDH VDDH sg13_hv_pmos w=60u l=0.45u
XMm5 PD n1c GND GND sg13_hv_nmos w=24u l=0.45u

* ---- boost stages (tri-state between edges; their off devices see the riding gate's swing,
* within 3.3 V of every terminal). Pull-ups: 330u PMOS, 16 ohm at Vsg 3.3 V (5.26 kohm*um),
* about 0.3 ns 10-90% into a gate of 8.5 pF.
XMbu1 GG1 PUB VDDH VDDH sg13_hv_pmos w=330u l=0.45u
XMbu2 GG2 PUB VDDH VDDH sg13_hv_pmos w=330u l=0.45u
XMbu3 GG3 PUB VDDH VDDH sg13_hv_pmos w=330u l=0.45u
* gate 1 pulls down to T1 (1.75 V at 3.3 V) through a PMOS: an NMOS there would have only
* VDDH - T1 = 1.55 V of gate drive. 400u: Vsg falls from 3.3 to 1.75 V over the edge.
XMbd1 GG1 PD1B T1 VDDH sg13_hv_pmos w=400u l=0.45u
* gate 2 to T2 (0.66 V): NMOS with 2.6 V of drive, 150u; gate 3 to GND: NMOS, 100u
XMbd2 GG2 PD T2 GND sg13_hv_nmos w=150u l=0.45u
XMbd3 GG3 PD GND GND sg13_hv_nmos w=100u l=0.45u

* ---- hold stages: charge the gates through R_g (2 to 6 kohm, under 2 mA), so small devices
XMhu1 GR1 INB VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMhd1 GR1 IN T1 VDDH sg13_hv_pmos w=4u l=0.45u
XMhu2 GR2 INB VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMhd2 GR2 INB T2 GND sg13_hv_nmos w=2u l=0.45u
XMhu3 GR3 INB VDDH VDDH sg13_hv_pmos w=4u l=0.45u
XMhd3 GR3 INB GND GND sg13_hv_nmos w=2u l=0.45u
.ends lira_drv
