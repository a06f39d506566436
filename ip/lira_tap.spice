* lira_tap: four-wire test-access switch of one stack (IHP SG13G2, sg13_hv devices, rppd).
* FORCE-to-X and SENSEP-to-X are two-stage transmission gates; SENSEN-to-S is one NMOS.
*   Stage 1 (X side, node X to A1): NMOS N1 and PMOS P1 whose gates are not driven from the
*     controls when off but held by small tracker devices at the safe side of their channel:
*     GN1 = A1 while X is above A1, and never more than a threshold above min(X, A1) (MD, ME);
*     GP1 = max(VDDH, X), and never less than a threshold below X (clamp MDP);
*     P1's n-well WX = max(VDDH, X).
*     So stage 1 blocks any X from -0.5 V to VDDH + 3.6 V at DC with nothing but junction
*     leakage, and in RF its gates follow the swing (GP1 also through CBT from X), so it takes the
*     RF with |V| under 3.35 V.
*   Stage 2 (A1 to the pin): plain transmission gate, gates at EN / ENB through rppd (the PMOS
*     gates 2% below ENB when off); it only ever blocks A1 (0.62 VDDH, a little RF) against a pin
*     between 0 and VDDH.
*   A1 is held at 0.62 VDDH in the off state through 500 kohm, so stage 1 takes the RF swing
*     about its own DC share: X - A1 stays under 3.35 V (blk_tap tap_stress_xside_v, every corner).
* EN / ENB: VDDH-level complementary control from lira_ls, EN = 1: on.
* Sizes: the force path is 40 um + 60 um of NMOS for <100 ohm at 10 mA with X near 0; its PMOS
* (10 um + 10 um) pass VDDH at tens of uA; the sense paths carry no current and are small.
* Every tracker is a minimum device: it only moves a gate or a well.
.subckt lira_tap X S FORCE SENSEP SENSEN EN ENB VDDH VSS
* ---------------- force path, stage 1
* N1F: 40 um, 4 fingers with X on the inner (shared) drains: 35 ohm on, least n+ area at X
XN1F X GN1F A1F VSS sg13_hv_nmos w=40u l=0.45u ng=4
* P1F: 10 um: with P2F, under 2 kohm at X = VDDH (pass error under 0.05 V at 45 uA)
XP1F X GP1 A1F WX sg13_hv_pmos w=10u l=0.45u ng=2
* ---------------- force path, stage 2
* N2F: 60 um: its source sits at FORCE (up to 0.7 V at 10 mA), so it gets the larger width
XN2F A1F GN2F FORCE VSS sg13_hv_nmos w=60u l=0.45u ng=4
XP2F A1F GP2F FORCE VDDH sg13_hv_pmos w=10u l=0.45u ng=2
* ---------------- sense path SENSEP to X (no current: under 1 kohm is plenty)
XN1S X GN1S A1S VSS sg13_hv_nmos w=4u l=0.45u ng=2
XP1S X GP1 A1S WX sg13_hv_pmos w=2u l=0.45u ng=1
XN2S A1S GN2S SENSEP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XP2S A1S GP2S SENSEP VDDH sg13_hv_pmos w=2u l=0.45u ng=1
* ---------------- sense path SENSEN to S: S never leaves VSS by more than the stack's
* bond drop, so one NMOS passes it; a PMOS there would never conduct
XNSN S GSN SENSEN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XRSN EN GSN VSS rppd w=0.5u l=192u
* ---------------- N1 gate trackers (off state), one set per path
* MA: GN1 = A1 while X > A1 + Vt (the RF peaks: N1's gate rides up with A1, |Vgd| < 3.3 V)
XMAF GN1F X A1F VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMAS GN1S X A1S VSS sg13_hv_nmos w=1u l=0.45u ng=1
* MD (diode to X) and ME (diode to A1) through the switch MS/MSP: GN1 never more than a
* threshold above min(X, A1), so N1 stays off when X falls below A1 (RF troughs, X down to
* -0.5 V at DC) and in the band A1 < X < A1 + Vt where MA is still off (its source sits at A1,
* so body effect lifts its threshold to about 1 V); N1 then leaks W(N1)/W(MD) times the
* clamp's current. MS (NMOS, gate GP1) and MSP (PMOS, gate EN) form a transmission gate: closed
* when off (GP1 >= VDDH, EN = 0), open when on (GP1 = 0, EN = VDDH), so the clamp never fights
* the on-state pull-up; GP1 rides with X, so MS and MD stay within 3.3 V at the RF peaks.
XMSF GN1F GP1 MDF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSFP GN1F EN MDF VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMDF MDF MDF X VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMEF MDF MDF A1F VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSS GN1S GP1 MDS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSSP GN1S EN MDS VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMDS MDS MDS X VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMES MDS MDS A1S VSS sg13_hv_nmos w=2u l=0.45u ng=1
* MUP: on-state pull-up of GN1 to VDDH (gate ENB); off, it leaks less than MD clamps
XMUPF GN1F ENB VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMUPS GN1S ENB VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
* ---------------- P1 well and gate trackers (off state), shared by both paths, all in well WX
* WX = max(VDDH, X): X p+ never forward into its well at the RF peaks, A1 p+ never above it
XMW1 WX VDDH X WX sg13_hv_pmos w=1u l=0.45u ng=1
XMW2 WX X VDDH WX sg13_hv_pmos w=1u l=0.45u ng=1
* GP1 = max(ENB, X): VDDH off, so P1 is off whatever A1 (<= VDDH) and X do; 0 on (MT2 then
* ties GP1 to ENB = 0, on the pull-down's side)
XMT1 GP1 VDDH X WX sg13_hv_pmos w=1u l=0.45u ng=1
XMT2 GP1 X ENB WX sg13_hv_pmos w=1u l=0.45u ng=1
* CBT: GP1 rides with X at RF. MT2 alone let GP1 lag X's peaks by 0.3 V (ff_hot, VDDH 3.6 V, 15 dBm),
* enough for P1 to pump A1F from its 2.23 V bias to 3.27 V mean (3.84 V peak, past stage 2's 3.6 V);
* 15 fF (3.1 um square of MIM, next to GP1's 40 fF of gate) keeps GP1 within 0.1 V of X's peak
* and its trough above VDDH - 0.6 V: A1F 2.57 V mean. 30 fF pulled GP1's trough to 2.6 V and put
* 3.47 V on P1S; the trackers still set GP1's DC level (docs/notes-tap.md, "Third attempt at the
* stress row").
* Its plus pin (the model's 55 mohm series R) is at X: on GP1, which the trackers hold by leakage
* at DC, that R made an 18 S pair of nearly floating nodes and the core's operating point failed
* at sf_cold and ss_cold
XCBT X GP1 cap_cmim w=3.1u l=3.1u
* MDP (diode from X) through MSP: GP1 never more than a threshold below X, for the dead zone of
* MT1/MT2 around X = VDDH; MSP's gate is GN1F (at most A1 when off, VDDH when on: open)
XMDP MP MP X WX sg13_hv_pmos w=1u l=0.45u ng=1
XMSP GP1 GN1F MP WX sg13_hv_pmos w=1u l=0.45u ng=1
* WX junction to substrate: about 60 um2 of well at 0.07 fF/um2 and 32 um of edge at
* 0.47 fF/um (the kit's deep-n-well junction figures), 19 fF, an estimated load like the wires'.
* It was drawn as the kit's dantenna diode of the same zero-bias capacitance; that model (made for
* reverse bias, 0.7 us transit time, 220 kohm series resistance) stopped the operating point of
* the whole core at several corners and mismatch draws (docs/design-notes.md), and its reverse
* leakage (pA) is below anything the tap measures.
cw_wx WX VSS 19f
* GP1 on-state pull-down: MNC is a cascode (gate VDDH) so that MND never sees GP1 = X
XNC GP1 VDDH PDM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XND PDM EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* ---------------- stage-2 gates: 2 kohm rppd each (stage 2 needs no riding: its pin side is
* static; a small resistor keeps the gate on its rail against the A1 ripple)
XRN2F EN GN2F VSS rppd w=0.5u l=3.6u
XRP2F ENB GP2F VSS rppd w=0.5u l=3.6u
* RP2Fd, RP2Sd: the stage-2 PMOS gates sit 2% below ENB when off (2 kohm over 100 kohm), so that
* |Vgs| with the pin at 0 V stays 70 mV under VDDH (3.60 V plus the gates' ripple before, at
* VDDH 3.6 V); with a pin at VDDH (the other stack's leakage test) the 72 mV opens P2 to 2.9 nA at
* ff_hot (0.8 nA at the rail). 36 uA each at VDDH 3.6 V while off; nothing when on (ENB = 0)
XRP2Fd GP2F VSS VSS rppd w=0.5u l=192u
XRN2S EN GN2S VSS rppd w=0.5u l=3.6u
XRP2S ENB GP2S VSS rppd w=0.5u l=3.6u
XRP2Sd GP2S VSS VSS rppd w=0.5u l=192u
* ---------------- A1 bias: VB = 0.62 VDDH (38 k / 62 k) off; NVB grounds it on, so that in the
* on state A1 draws nothing at X near 0 V (no sense error) and VDDH / 500 kohm at X = VDDH
XRTOP VDDH VB VSS rppd w=0.5u l=72.8u
XRDIV VB VSS VSS rppd w=0.5u l=119u
XNVB VB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* 500 kohm to each A1 as five 100 kohm segments (a long line's capacitance spread as it is, not
* lumped at A1); it bounds any stage-1 conduction at DC to (VB - X) / 500 kohm
XRBF1 VB BF1 VSS rppd w=0.5u l=192u
XRBF2 BF1 BF2 VSS rppd w=0.5u l=192u
XRBF3 BF2 BF3 VSS rppd w=0.5u l=192u
XRBF4 BF3 BF4 VSS rppd w=0.5u l=192u
XRBF5 BF4 A1F VSS rppd w=0.5u l=192u
XRBS1 VB BS1 VSS rppd w=0.5u l=192u
XRBS2 BS1 BS2 VSS rppd w=0.5u l=192u
XRBS3 BS2 BS3 VSS rppd w=0.5u l=192u
XRBS4 BS3 BS4 VSS rppd w=0.5u l=192u
XRBS5 BS4 A1S VSS rppd w=0.5u l=192u
* wire from the stack's X strap to the tap: about 60 um of Metal3 at 0.05 fF/um
cw_x X VSS 3f
.ends lira_tap
