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
* at that device's source less a margin, set by an rppd divider of VDDH and held by a shunt
* regulator at each tap (below), which sinks the gate charge each off-edge returns:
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

* ---- off-level taps T1 and T2: each is a shunt regulator that sinks the gate charge returned at
* each off-edge (13 pC into T1, 22 pC into T2, 50 M off-edges/s: 0.65 and 1.1 mA on average) and
* draws next to nothing between edges (design review R5; second review, case 3).
*  - reference: a 120 kohm rppd divider of VDDH (27 uA at 3.3 V) sets R1 and R2 at the off levels.
*    The taps follow the stack's R_ds taper xds (shares s_k = k^-xds / sum): the sources of devices
*    1 and 2 sit at (1 - s1) and s3 of VDDH; less the margin mg: T1 = 1 - s1 - mg, T2 = s3 - mg
*    (xds = -1, mg = 0.3: T1 = 0.533, T2 = 0.2). Ra = (1 - T1)*Rt, Rb = (T1 - T2)*Rt, Rc = T2*Rt.
*  - shunt: an NMOS from the tap to VSS (T2 at 0.6 V leaves no headroom for a PMOS follower, so both
*    taps take the same circuit). Its gate S is coupled to the tap by Cc, so a step of the tap
*    steps the gate with it (Cc/(Cc + Cgs) = 0.97): the shunt then acts as a diode, and its
*    current rises exponentially with the step, class AB, from a quiescent 0.2 mA.
*  - servo: a 5-transistor OTA (PMOS pair, 10 uA tail) compares the tap, filtered by 25 kohm and
*    0.4 pF (10 ns, so it sees the mean of the per-edge steps), with its reference and charges S:
*    it moves the shunt's standing current to whatever the returned charge needs, so the tap's mean
*    stays on its reference whatever the rate of edges. Loop (the servo bench, each loop broken at
*    its OTA's input gate; schematic, every corner at 03121da): 65 dB at DC and one dominant pole,
*    Cc across the shunt's gain acting as a Miller integrator, so it crosses 0 dB at the pair's Gm
*    over Cc, 31 uS/(2 pi 5.4 pF): 0.85 MHz at tt, 0.54 (ss_hot) to 1.23 MHz (sf_cold). The tap's
*    own pole (shunt gm 2.7 mS at 0.2 mA over 27 pF) and the filter's, both near 16 MHz, take about
*    7 deg there: phase margin 82.2 deg at least (sf_cold, loop T1, no edges; row stability, 45),
*    gain margin 27.6 dB at 17.6 MHz. The mean return of alternating 200 Mchip/s chips (10 to 12 pC
*    into T1 and 19 to 24 pC into T2 per off-edge, 1.0 to 1.3 and 1.9 to 2.4 mA) raises the shunt's
*    gm and each margin by about 2.5 deg. It settles in about 0.3 us, with no overshoot at
*    sf_cold, where its gain is highest (blk_drv waveforms). A 5 uA tail and 0.1 mA quiescent
*    settled too slowly at ss_hot (tap shifts 0.042 and 0.057 V after 0.6 us, against 0.016 and
*    0.021 V now).
*  - pull-up: a resistor from VDDH gives each tap 0.2 mA (VDDH/16.5 kohm) for the shunt to hold
*    against between edges, and its DC path; the shunt's gm at that current sets the tap's pole.
* Static draw at 3.3 V: 27 uA (reference) + 26 uA (bias) + 2 x 10 uA (OTAs) + 2 x 0.2 mA (pull-ups),
* 1.57 mW (blk_drv: drv_rest_mw), where the 600 ohm divider of the first cut took 18 mW and left the
* taps 0.15 V high.
.param rsq=262 rt=120k ru=16.5k
.param ssum={1 + pwr(2, -xds) + pwr(3, -xds)}
.param tp1={1 - 1/ssum - mg} tp2={max(pwr(3, -xds)/ssum - mg, 0.02)}
XRA VDDH R1 VSS rppd w=1u l={1u*(1 - tp1)*rt/rsq} b=0   $ reference divider, 120 kohm in all
XRB R1 R2 VSS rppd w=1u l={1u*(tp1 - tp2)*rt/rsq} b=0
XRC R2 VSS VSS rppd w=1u l={1u*tp2*rt/rsq} b=0
XCR1 R1 VSS cap_cmim w=26u l=26u   $ 1 pF: the references take VDDH's mean (30 and 19 ns), as the taps' filters do
XCR2 R2 VSS cap_cmim w=26u l=26u
* OTA tail bias: 26 uA at 3.3 V from a 100 kohm rppd; each tail mirrors it 4u:10u (9.3 uA at tt, servo)
XMbias PB PB VDDH VDDH sg13_hv_pmos w=10u l=1u
XRbias PB VSS VSS rppd w=1u l={1u*100k/rsq} b=0
* -- tap T1
XRU1 VDDH T1 VSS rppd w=1u l={1u*(1 - tp1)*ru/rsq} b=0   $ pull-up: VDDH/ru = 0.2 mA at 3.3 V
XCT1a T1 VSS cap_cmim w=30u l=30u m=20   $ 27 pF: the 13 pC of one off-edge lifts T1 0.48 V for the shunt to take back
XMs1 T1 S1 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10   $ shunt: 0.85 mA mean at Vgs 0.8 V, mA peaks on each step
XCc1 T1 S1 cap_cmim w=30u l=30u m=4   $ 5.4 pF against the shunt's 0.15 pF Cgs: the gate follows the tap's steps
XRf1 T1 F1 VSS rppd w=1u l={1u*25k/rsq} b=0   $ filter: 25 kohm, 0.4 pF, 10 ns
XCf1 F1 VSS cap_cmim w=16u l=16u
XMt1 O1 PB VDDH VDDH sg13_hv_pmos w=4u l=1u   $ tail, 10 uA (slews S 0.2 V in about 0.1 us)
XCO1 O1 VDDH cap_cmim w=8u l=8u   $ 0.1 pF to the tail's own rail: with only its devices' fF the tail node stopped modulate's inverted-carrier run at its first step
XMia1 M1 F1 O1 VDDH sg13_hv_pmos w=4u l=1u   $ pair: Gm 31 uS at 4.7 uA a side (servo, tt), the loop's crossover with Cc; L = 1u for offset
XMib1 S1 R1 O1 VDDH sg13_hv_pmos w=4u l=1u
XMla1 M1 M1 VSS VSS sg13_hv_nmos w=2u l=2u   $ mirror load, long for its output resistance
XMlb1 S1 M1 VSS VSS sg13_hv_nmos w=2u l=2u
* -- tap T2, as T1
XRU2 VDDH T2 VSS rppd w=1u l={1u*(1 - tp2)*ru/rsq} b=0
XCT2a T2 VSS cap_cmim w=30u l=30u m=20   $ 27 pF: 22 pC lifts T2 0.81 V
XMs2 T2 S2 VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10   $ 1.3 mA mean at Vgs 0.9 V
XCc2 T2 S2 cap_cmim w=30u l=30u m=4
XRf2 T2 F2 VSS rppd w=1u l={1u*25k/rsq} b=0
XCf2 F2 VSS cap_cmim w=16u l=16u
XMt2 O2 PB VDDH VDDH sg13_hv_pmos w=4u l=1u
XCO2 O2 VDDH cap_cmim w=8u l=8u
XMia2 M2 F2 O2 VDDH sg13_hv_pmos w=4u l=1u
XMib2 S2 R2 O2 VDDH sg13_hv_pmos w=4u l=1u
XMla2 M2 M2 VSS VSS sg13_hv_nmos w=2u l=2u
XMlb2 S2 M2 VSS VSS sg13_hv_nmos w=2u l=2u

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
* 660u halves it. Gate 1 still rises in 0.68 ns at ss_hot against the plan's 0.4 ns: 1300u, 1100u
* and 800u at l = 0.4u with a stronger predriver met it everywhere but broke the VDDH droop row
* (modulate at ff_hot 0.318 V; design notes, "The gates' rise at ss_hot"), so these stay.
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
