* lira_tap: four-wire test-access switch of one stack (IHP SG13G2, sg13_hv devices, rppd, cap_cmim).
* FORCE-to-X and SENSEP-to-X are two-stage transmission gates; SENSEN-to-S is one NMOS.
*   Stage 1 (X side, X to A1): NMOS N1 and PMOS P1 whose gates are not driven from the controls
*     when off but held by small tracker devices on the safe side of their channel:
*     GN1 = A1 while X is above A1 (MA), at most a threshold above min(X, A1) (clamps MD, ME);
*     GP1 = max(VDDH, X) (MT1, MT2); P1's n-well WX = max(VDDH, X) (MW1, MW2).
*   Stage 2 (A1 to the pin): plain transmission gate, gates on EN / ENB directly.
*   A1 sits at a fixed share of GW (force path 0.83, sense path 0.92: 2.20 V and 2.45 V at tt) so that X - A1 (stage 1) and A1 - pin (stage 2) share the swing of X.
* DC path of every node (design review R1), in both states, by construction:
*   Each tracker pair above leaves a dead zone around its switch-over point, where both devices
*   sit at Vgs = 0 and the node had only junction leakage. Every such node now has a device that
*   conducts there: a long PMOS whose gate is GW, a reference one PMOS threshold below VDDH (the
*   diode MREF carrying the divider's 8 uA), so the hold conducts a mirrored few nA at VDDH and
*   never more, whatever X does:
*     WX:  MHW to X (off, X near VDDH; on, X near VDDH); MW2 (X low); MW1 (X high)
*     GP1: MHG to X (off, X near VDDH); MT1, MT2 elsewhere; on: pulled to 0 by MNC/MND
*     GN1: MUW, a mirrored pull-up of a few nA from VDDH, held down by MA / MD / ME / MX (off);
*          on: MUP to VDDH
*     MD (clamp node): through MS/MSP to GN1 (off); ML (X low) and MLP (X high) to X (on)
*     GL (MSP's gate): MGLN to VBL (off), MGLP to VDDH (on)
*     PDM: MPD to GW (off), MND to 0 (on); MNC's gate is GW, so MNC is off while PDM = GW
*     GW, VBS, VBF, VBL: the divider; TF, TS (A1 bias feeds): through the EN-gated switches SW to
*          VBF, VBS (off), through the bias resistors to A1 (on, no current)
*   blk_tap finds its operating point with no rshunt at every corner (docs/notes-tap.md).
* EN / ENB: VDDH-level complementary control from lira_ls, EN = 1: on.
* Sizes: the force path is 50 um + 160 um of NMOS for under 100 ohm at 10 mA with X near 0 at
* ss_hot (85 ohm); its PMOS (10 um + 10 um) pass VDDH at tens of uA; the sense paths carry no
* current and are small. Trackers and holds are small: they only move a gate or a well.
.subckt lira_tap X S FORCE SENSEP SENSEN EN ENB VDDH VSS
* ---------------- force path, stage 1
* N1F: 50 um, 4 fingers with X on the inner (shared) drains: 61 ohm at ss_hot of the 100 ohm
* (40 um left the path at 202 ohm there, blk_tap ss_hot); least n+ area at X
XN1F X GN1F A1F VSS sg13_hv_nmos w=50u l=0.45u ng=4
* P1F: 10 um: with P2F, pass error 0.03 V at tt in the leakage test (X loaded by 100 kohm)
XP1F X GP1 A1F WX sg13_hv_pmos w=10u l=0.45u ng=2
* ---------------- force path, stage 2 (NMOS gates straight on EN; PMOS gates on P2G, below)
* N2F: 160 um: its source A1F rises to 0.55 V at 10 mA and ss_hot (Vgs 2.45 V): 24 ohm there;
* its width also keeps A1F's RF ripple small, so stage 2 sees little of X
XN2F A1F EN FORCE VSS sg13_hv_nmos w=160u l=0.45u ng=8
XP2F A1F P2G FORCE VDDH sg13_hv_pmos w=10u l=0.45u ng=2
* ---------------- sense path SENSEP to X (no current: under about 1 kohm is plenty)
XN1S X GN1S A1S VSS sg13_hv_nmos w=4u l=0.45u ng=2
XP1S X GP1 A1S WX sg13_hv_pmos w=2u l=0.45u ng=1
XN2S A1S EN SENSEP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XP2S A1S P2G SENSEP VDDH sg13_hv_pmos w=2u l=0.45u ng=1
* P2G: the stage-2 PMOS gates, GW when off (still above A1's RF peaks, so P2F and P2S stay off) and
* 0 when on, from an inverter on EN whose pull-up runs from GW. On ENB (VDDH) their |Vgs| to a pin at
* 0 V was VDDH plus the supply's RF ripple: 3.608 V at VDDH 3.6 V (p1db at tt, the stress row); GW
* keeps it near VDDH - 0.47 V. The gates take about 20 fF, which GW's 1 pF supplies at each edge.
XMP2GP P2G EN GW VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMP2GN P2G EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* ---------------- sense path SENSEN to S: S never leaves VSS by more than the stack's
* bond drop, so one NMOS passes it; a PMOS there would never conduct
XNSN S GSN SENSEN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XRSN EN GSN VSS rppd w=0.5u l=192u
* ---------------- N1 gate trackers (off state), one set per path
* MA: GN1 = A1 while X > A1 + Vt. Minimum width: its on-resistance at X = VDDH in series with
* N1's gate capacitance is the tap's largest loss at 1 GHz (2 um: 91 kohm at X, 0.5 um: 174 kohm,
* scratch .ac at tt); the N1 gate still rides, stage-1 stress 3.2 V at tt
XMAF GN1F X A1F VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMAS GN1S X A1S VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* MX: GN1 = X while X < A1 - Vt (X low, to -0.5 V): N1 then sits at Vgs = 0 rather than a clamp
* diode's threshold. 0.5/10 um: weak, so the on-state pull-up MUP always wins when the forced
* current lifts A1 before N1 conducts (an earlier strong MX latched the path off)
XMXF GN1F A1F X VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMXS GN1S A1S X VSS sg13_hv_nmos w=0.5u l=10u ng=1
* MD (diode to X) and ME (diode to A1) through the switch MS/MSP: GN1 never more than a
* threshold above min(X, A1), so N1 stays off in the band A1 - Vt < X < A1 + Vt where MA and MX
* are both off; N1 then leaks W(N1)/W(MD) times what MUW sources, a few nA. MS (NMOS, gate GP1)
* and MSP (PMOS, gate GL) form a transmission gate: closed off (GP1 >= VDDH, GL = VBL, 0.27 VDDH),
* open on (GP1 = 0, GL = VDDH). MSP's gate at VBL rather than EN = 0 when off: GN1 rides up to
* 3.4 V at ff_hot, 3.5 V across MSP's oxide with its gate at 0 (scratch run at ff_hot). With GL
* left at VBL in the on state, MSP and ML drew 130 uA from MUP into X (GN1F 2.95 V, tt)
XMSF GN1F GP1 MDF VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSFP GN1F GL MDF VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMDF MDF MDF X VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMEF MDF MDF A1F VSS sg13_hv_nmos w=4u l=0.45u ng=1
* GL: VBL off (MGLN passes it, gate ENB), VDDH on (MGLP, gate ENB); minimum devices
XMGLN GL ENB VBL VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMGLP GL ENB VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMSS GN1S GP1 MDS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMSSP GN1S GL MDS VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMDS MDS MDS X VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMES MDS MDS A1S VSS sg13_hv_nmos w=2u l=0.45u ng=1
* ML (gate GN1 = VDDH on: X near 0) and MLP (gate GP1 = 0 on: X near VDDH): the clamp node's
* DC path to X in the on state, where MS/MSP are open. Off, ML is a diode in parallel with MD
* and MLP is off (GP1 >= X). Minimum devices
XMLF MDF GN1F X VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLS MDS GN1S X VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLPF MDF GP1 X WX sg13_hv_pmos w=0.5u l=0.45u ng=1
XMLPS MDS GP1 X WX sg13_hv_pmos w=0.5u l=0.45u ng=1
* MUP: on-state pull-up of GN1 to VDDH (gate ENB)
XMUPF GN1F ENB VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMUPS GN1S ENB VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
* MUW: GN1's off-state DC path, a pull-up mirrored from MREF (source at VDDH, so bounded:
* 0.5/20 um against 40/0.45 um at 8 uA: a few nA) that the clamps hold down
XMUWF GN1F GW VDDH VDDH sg13_hv_pmos w=0.5u l=20u ng=1
XMUWS GN1S GW VDDH VDDH sg13_hv_pmos w=0.5u l=20u ng=1
* ---------------- P1 well and gate trackers, shared by both paths, all in well WX
* WX = max(VDDH, X): X p+ never forward into its well at the RF peaks, A1 p+ never above it.
* MW1 4 um: the well follows the 1 GHz peaks within 0.2 V at tt; at 1 um it lagged 0.6 V, and
* with GP1 lagging too (MT1 below) A1F averaged 2.96 V against 2.51 V at 4 um (60 ns at tt)
XMW1 WX VDDH X WX sg13_hv_pmos w=4u l=0.45u ng=1
XMW2 WX X VDDH WX sg13_hv_pmos w=1u l=0.45u ng=1
* MWP: WX to VDDH in the on state (gate GP1 = 0); off, GP1 = WX and it is off
XMWP WX GP1 VDDH WX sg13_hv_pmos w=0.5u l=0.45u ng=1
* MHW: WX's hold in the dead zone of MW1/MW2 (X near VDDH, off and on). Gate GW: conducts a
* mirrored few nA, bounded while X < VDDH (source at VDDH), none while X > VDDH (WX = X).
* 0.3/5 um: its channel capacitance at X costs loss; 0.5/20 um gave 40 kohm at X at 1 GHz
XMHW WX GW X WX sg13_hv_pmos w=0.3u l=5u ng=1
* GP1 = max(ENB, X): VDDH off, so P1 is off whatever A1 (<= VDDH) and X do; 0 on (MT2 then
* ties GP1 to ENB = 0, beside the pull-down). MT1 4 um for the same reason as MW1: a lagging GP1
* opens P1 at each peak and pumps A1
XMT1 GP1 VDDH X WX sg13_hv_pmos w=4u l=0.45u ng=1
XMT2 GP1 X ENB WX sg13_hv_pmos w=1u l=0.45u ng=1
* MHG: GP1's hold in the dead zone of MT1/MT2 (X near VDDH), as MHW. To X, not to WX: tied to
* the lagging well, GP1 lagged X and pumped A1 (A1F 2.9 V against 2.7 V at tt)
XMHG GP1 GW X WX sg13_hv_pmos w=0.3u l=5u ng=1
* WX junction to substrate: about 60 um2 of well at 0.07 fF/um2 and 32 um of edge at
* 0.47 fF/um (the kit's deep-n-well junction figures), 19 fF, an estimated load like the wires'.
* (The kit's dantenna diode of the same capacitance stopped the core's operating point:
* docs/design-notes.md.)
cw_wx WX VSS 19f
* GP1 on-state pull-down: MNC is a cascode so that MND never sees GP1 = X. Its gate is GW and
* PDM sits at GW when off (MPD), so MNC is off with Vgs = 0 and PDM has a DC path; with the gate
* at VDDH and PDM held at VDDH, MND saw VDDH plus ripple (3.61 V at tt, scratch run)
XNC GP1 GW PDM VSS sg13_hv_nmos w=1u l=0.45u ng=1
XND PDM EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPD PDM EN GW VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
* ---------------- references. MREF: diode, GW = VDDH - |Vgs| at the divider's 8 uA (0.47 V at
* ff_hot, 0.63 V at tt, 0.75 V at ss_cold), the gate of every hold. 40 um keeps |Vgs| low, since each hold
* gated by GW sees X's peak minus GW: 2.5 V + |Vgs|
XMREF GW GW VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=4
* CGW: about 1 pF to VDDH: GW is an RF ground. Without it the holds' gate capacitance in series
* with the divider's kilohms put 69 kohm of loss at X (scratch .ac at tt)
XCGW GW VDDH cap_cmim w=26e-6 l=26e-6
* divider from GW, 325 kohm (8 uA): VBS 0.92, VBF 0.83, VBL 0.33 of GW (2.45, 2.20, 0.88 V at tt). VBF and VBS set A1 so
* that stage 1 and stage 2 share X's 15 dBm swing at every corner, A1F's peaks 0.3 to 0.8 V above
* VBF under RF (more when hot); VBL is MSP's gate when off
XRB1 GW VBS VSS rppd w=0.5u l=50u
XRB2 VBS VBF VSS rppd w=0.5u l=59u
XRB3 VBF VBL VSS rppd w=0.5u l=309u
XRB4 VBL VSS VSS rppd w=0.5u l=206u
* SW: the A1 bias feeds, closed off, open on (gate EN): in the on state the bias resistors carry
* nothing (no sense error at X near 0, no load at X = VDDH) and their feed TF / TS rests at A1
* through them; the divider keeps running, so GW does not move between states
XSWF TF EN VBF VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XSWS TS EN VBS VDDH sg13_hv_pmos w=1u l=0.45u ng=1
* A1F bias: 100 kohm as five 20 kohm segments (a line's capacitance spread as it is): the RF
* pumps charge into A1F through stage 1 (most at hot); at 500 kohm A1F rose to 3.0 V at ff_hot
* (bias 2.4 V) and its peaks put 3.4 to 3.5 V across stage 2 and MSP
XRBF1 TF BF1 VSS rppd w=0.5u l=38.4u
XRBF2 BF1 BF2 VSS rppd w=0.5u l=38.4u
XRBF3 BF2 BF3 VSS rppd w=0.5u l=38.4u
XRBF4 BF3 BF4 VSS rppd w=0.5u l=38.4u
XRBF5 BF4 A1F VSS rppd w=0.5u l=38.4u
* A1S bias: 500 kohm as five 100 kohm segments (little is pumped into the small sense path)
XRBS1 TS BS1 VSS rppd w=0.5u l=192u
XRBS2 BS1 BS2 VSS rppd w=0.5u l=192u
XRBS3 BS2 BS3 VSS rppd w=0.5u l=192u
XRBS4 BS3 BS4 VSS rppd w=0.5u l=192u
XRBS5 BS4 A1S VSS rppd w=0.5u l=192u
* wire from the stack's X strap to the tap: about 60 um of Metal3 at 0.05 fF/um
cw_x X VSS 3f
.ends lira_tap
