# lira_tap design notes

Block: `ip/lira_tap.spice`, bench: `benches/blk_tap.sp` (`signoff sim signoff/lira.toml blk_tap --corner C`).
Ports unchanged: `.subckt lira_tap X S FORCE SENSEP SENSEN EN ENB VDDH VSS`.

## What the circuit is

- FORCE-to-X and SENSEP-to-X: two transmission-gate stages each, X to A1 (stage 1) and A1 to the pin
  (stage 2). SENSEN-to-S: one NMOS (S stays at VSS within the stack's bond drop, so a PMOS there
  would never conduct).
- Stage 1 carries the RF and the DC extremes of X. Its gates are not driven from EN/ENB when off;
  small tracker devices hold them on the safe side of the channel:
  - GN1 = A1 while X is above A1 (MA), GN1 = X while X is below A1 (MX), and at most one threshold
    above min(X, A1) (diodes MD to X and ME to A1, through the switch MS/MSP, closed off, open on);
  - GP1 = max(VDDH, X) (MT1, MT2); P1's n-well WX = max(VDDH, X) (MW1, MW2).
  On: GN1 pulled to VDDH by MUP (gate ENB), GP1 pulled to 0 by the cascode MNC/MND (gate EN).
- Stage 2 gates sit directly on EN / ENB (no series resistor, so no RF ripple on them).
- A1 is biased from a divider through EN-gated switches SW: 0.83 GW for the force path (through
  100 kohm), 0.92 GW for the sense path (through 500 kohm); in the on state the switches open, the
  bias resistors carry nothing and rest at A1.

## The DC path of every node (design review R1)

Each tracker pair leaves a dead zone around its switch-over point (X near VDDH for WX and GP1,
X near A1 for GN1), where both devices sit at Vgs = 0 and the node had only junction leakage
(femtoamperes at -40 C). The redesign gives every node a conducting device in each state:

| node | off (EN = 0) | on (EN = VDDH) |
|---|---|---|
| GW (hold reference) | diode MREF from VDDH, 8 uA of divider current; 1 pF to VDDH | same |
| VBS, VBF, VBL | divider | divider |
| TF, TS (A1 feeds) | SW to VBF, VBS | bias resistors to A1 |
| A1F, A1S, BFk, BSk | bias resistors | stage 1 and 2 (on) |
| WX | MW2 (X low), MHW to X (X near VDDH), MW1 (X high) | MW2 (X near 0), MWP to VDDH and MHW (X near VDDH) |
| GP1 | MT2 (X low), MHG to X (X near VDDH), MT1 (X high) | MNC/MND to 0 |
| PDM | MPD to GW | MND to 0 |
| GN1F, GN1S | MUW (a few nA from VDDH), held down by MA / MX / MD / ME | MUP to VDDH |
| MDF, MDS | MS/MSP to GN1 | ML (X near 0), MLP (X near VDDH) to X |
| GL (MSP's gate) | MGLN to VBL | MGLP to VDDH |
| GSN | rppd to EN | rppd to EN |

The holds MHW, MHG, MUW and the reference MREF: every hold is a PMOS whose gate is GW, one PMOS
threshold below VDDH at 8 uA. With its source at VDDH (or at WX / GP1 = VDDH) a hold conducts a
mirrored few nA and no more, whatever X does; with X above VDDH the well and gate follow X and
the holds carry nothing. GW is decoupled (1 pF cmim): the holds' gate capacitance in series with
the divider's kilohms cost 69 kohm of loss at X before.

Check (scratch sweep of X from -0.5 V to VDDH + 3.6 V, both off and both on states, every node
compared with and without rshunt 1e12): at tt, ss_cold and sf_cold no node of the off or on
instances moves by more than 15 mV between the two, except WX and GP1 for X between VDDH - 0.3
and VDDH - 0.2 V (see Unmet). blk_tap runs without rshunt at every corner; its first op needs
itl1 = 300 at sf_cold (four instances together; each alone converges directly).

## Figures (blk_tap, signoff sim, runs build/h3_tap_CORNER)

| figure | tt | ss_cold | ss_hot | sf_cold | ff_hot | before (tt / worst) | limit |
|---|---|---|---|---|---|---|---|
| tap_r_force_ohm | 40.0 | 36.3 | 71.2 | 30.9 | 48.0 | 68.5 / 202 (ss_hot) | 100 |
| tap_r_sense_ohm | 727 | 629 | 1134 | 573 | 880 | 735 / 1148 (ss_hot) | about 1 kohm |
| tap_pass_err_v | 0.036 | 0.039 | 0.052 | 0.029 | 0.037 | 0.045 / 0.064 | 0.1 |
| tap_cx_off_pf | 0.038 | 0.038 | 0.039 | 0.038 | 0.038 | 0.033 | 0.1 |
| tap_rshunt_off_kohm (1 GHz) | 243 | 226 | 318 | 225 | 271 | 132 / 132 | stay high |
| tap_leak_off_ua | 0.020 | 0.015 | **1.71** | 0.016 | **1.76** | 0.008 / 2.46 (ff_hot) | about 1 |
| tap_leak_xpos_ua (X >= 0 V) | 0.020 | 0.015 | 0.026 | 0.016 | 0.029 | 0.0006 / 0.013 | |
| tap_stress_v (every device) | 3.303 | 3.368 | 3.146 | **3.603** | **3.604** | 3.354 / 3.657 | 3.6 (aim 3.3) |
| tap_stress_xside_v (stage 1, trackers) | 3.196 | 3.368 | 3.146 | 3.376 | 3.093 | 3.132 / 3.388 | 3.6 (aim 3.3) |

The "before" column is the previous tap in the previous bench (5 ns of RF, rshunt 1e12). That bench
measured stress over the first 5 ns, before A1 settles: the previous tap at ff_hot run for 120 ns
reaches 3.69 V (stage 2 and MSP, A1F pumped to 3.2 V average), not 3.65 V. The bench now runs 120 ns
of RF and measures the last 10 ns (about 40 s a run). blk_stack at tt: tap_shunt_kohm 258 (was 78).

Whole circuit at tt after `make opstate-update` (runs build/h3_sp_tt, build/h3_ron_tt): sparam il_off_db 0.517 (was 0.519), il_on_db 0.961,
phase_err_deg 4.60; ron r4_a 1.164 ohm (the stack alone, blk_stack ron_dc_ohm: 1.163; the previous
tap read 1.173), rez_a 1.211 ohm (unchanged), ron_err_a_pct 3.88 (was 3.18: the four-wire reading
moved to the stack's own DC value, the 1 GHz real part did not move).

## Unmet, and why

- The whole core's operating point at ss_cold: sparam at ss_cold found no operating point with
  the stacks on (the previous tap ran there directly). sparam at tt, ss_hot, sf_cold and ff_hot
  ran (il_off_db 0.517, 0.542, 0.510, 0.510; il_on_db 0.961, 1.261, 0.878, 1.043; phase_err_deg
  4.60, 6.39, 3.72, 2.49). On copies of the ss_cold deck the diode-made reference GW is the cause:
  with GW from an ideal source at the same level both states converge directly. A resistive GW
  converged in the core but weakened the holds at the cold corners (docs/design-notes.md, "Test
  tap"). ron and startup were not run at ss_cold.

- tap_stress_v at sf_cold and ff_hot, 3.603 V: stage 2 at VDDH = 3.6 V. Its gates sit on EN / ENB
  and the pin may sit at the other rail (FORCE at 0 or at VDDH), so N2F's or P2F's |Vgs| is VDDH, as
  in every rail-to-rail hv stage (design review P1), plus 3 mV that FORCE's 50 ohm takes of A1F's
  ripple. The stage-2 gates' ripple is gone (3.66 V before). Getting under 3.6 V needs stage-2
  gates that follow min/max(A1, pin), four more trackers per path.
- tap_stress_xside_v 3.37 to 3.38 V at ss_cold and sf_cold (aim 3.3): stage 1, X - A1F at the
  peaks. A1F's bias is one share of GW at every corner, but the RF pumps A1F up 0.3 V at the cold
  corners and 0.8 V at ff_hot, so a higher share that helps the cold corners puts ff_hot's stage 2
  and MSP above 3.3 V.
- tap_leak_off_ua at ss_hot and ff_hot, 1.7 uA, all at X = -0.5 V: the n+ junctions at X
  forward-biased by 0.5 V at 125 C (N1F is 50 um, up from 40 um for the force path at ss_hot);
  from X = 0 V up it is 0.03 uA.
- tap_r_sense_ohm 1134 ohm at ss_hot (about 1 kohm, "well under" not met; 1148 before).
- The dead band of GP1 and WX: for X between VDDH - 0.3 and VDDH - 0.2 V, MT2 (Vsg = VDDH - X) and
  MHG / MHW (Vsg = X - GW, about 0.4 V) all conduct picoamperes. Without rshunt the sweep and the
  operating points hold at every corner; with rshunt 1e12 added (3 pA pulling GP1 down) the tt
  sweep lands on a second solution at X = 3.1 V with GP1 at 2.1 V, P1 on and A1 at X. At the tap's
  own states (X = VDDH off, X near 0 or at VDDH on) every node is held by nanoamperes. A stronger
  MHG (1/0.45 um) removed the second solution at tt but raised the ff_hot leak to 2.2 uA.

## Failures met on the way (symptom, cause, fix, run)

1 to 13 were met while building the tracker design; this redesign's own failures are in
docs/design-notes.md under "Test tap".

1. **Latch in the N1 gate tracker, v1.** DC sweep 59 uA at X = -0.5 V (tt, scratch bench). First trackers:
   GN1 = min(X, A1) by two NMOS (gates X and A1). With |X - A1| under a threshold both are off. GN1 then
   floated up on the on-state pull-up's leakage, N1 turned on, A1 followed X, and A1's bias fed X.
   The same latch showed in the sense path at the .op (GN1S = 1.0 V, A1S = X, 11.6 uA). Fix: diode
   clamp MD (GN1 at most a threshold above X), see 4 and 6.
2. **A1 pumped up by the PMOS trackers.** Transient at tt (scratch): A1F mean 2.85 V against 2.05 V
   bias. Stage-2 Vds 3.55 V. The first GP1 and well trackers were max(X, A1), with a PMOS from GP1 and
   from the well to A1 gated by X. At every trough they dumped the charge that the peak had put on GP1
   and the well into A1. Fix: GP1 and WX track max(VDDH, X), and no tracker of theirs touches A1. After
   the fix A1 held its bias and every stress was under 3.34 V at tt.
3. **GP1 falling in its dead zone.** DC sweep 4.5 uA at X 1.9 to 2.6 V (tt), and later 3.9 uA at
   X = VDDH (ss_cold). Around X = VDDH neither MT1 nor MT2 conducts. GP1 then went to where the
   pull-down's leakage (or, at -40 C, the solver's gmin) put it, P1 turned on, and A1's bias fed X.
   Fix: diode clamp MDP/MSP (GP1 at most a threshold below X).
4. **Clamp switch over-stressed.** With MS gated by ENB, MD's node was held below VDDH - Vt while
   X peaked at 5.8 V: 3.31 to 3.41 V across MD (tt). Fix: MS gated by GP1, which rides with X.
5. **On-state latch.** R_force 660 ohm at every corner, GN1F = 0.1 V. This was with an MX tracker
   (GN1 to X, gate A1) made stronger to fight leakage. The forced 10 mA lifted A1 before N1 conducted,
   and MX held GN1 down. Fix: MX removed. MD, opened by MS in the on state, does its off-state work.
6. **Window latch at ff_hot.** DC sweep 2.0 uA at X = 1.76 to 2.9 V, GN1F = 3.42 V. The currents on GN1
   were 0.2 to 0.3 pA. The NMOS trackers had no pull because of body effect, and the PMOS pull-up's
   junction pulled GN1 up. Fix: the MD clamp (1). It is exponential in GN1 - X, so it outweighs any
   leakage.
7. **ss_cold sweep did not solve** (singular matrix at the bias-resistor nodes, 'timestep too small' on
   the second sweep). At -40 C the trackers' nodes have only fA leakage. Fix: `.option rshunt=1e12` in
   the bench (1 pA/V; at most 7 pA at X).
8. **Pass error at the limit.** 0.097 V at tt with 200 kohm bias resistors (grounded in the on state:
   33 uA extra at X = VDDH) and 6 um PMOS. Fix: 500 kohm and 10 um: 0.045 V.
9. **Stage-2 gate ripple.** P2F |Vgs| 3.35 V and N2F 3.40 V at tt with 100 kohm / 20 kohm gate rppd: the
   gates rode past their rails on A1's RF. Fix: 2 kohm (stage 2 needs no riding). It is now 3.36 V.
   What remains is VDDH itself (see Unmet).
10. **Bias divider lost in an edit.** A transient showed VB = 3.3 V and A1 at VDDH. A scripted edit that
    removed the old bias resistors (prefix XRB) also removed the divider's lower leg (XRBOT). Fix: the
    leg was restored and renamed XRDIV.
11. **Kit device not accepted by signoff.** The n-well junction was first drawn with ddnwpsub. signoff
    only accepts the kit's listed devices, so it was then a dantenna of the same zero-bias capacitance
    (19 fF); see 13 for why it is now an estimated 19 fF load.
12. **Dead band above A1 at ff_hot.** A scratch DC sweep over X >= 0 V gave 2.05 uA for X = 2.5 to
    3.16 V, with GN1F at X + 0.5 V and A1F dragged up to X. The bench missed it: its maximum sat at
    the -0.5 V point. MD only held GN1 to X + Vt, but while X is above A1, N1's source is A1. MA
    (gate X, source A1) needs X above A1 + 1 V at 125 C (body effect). The NMOS clamp switch MS
    (gate GP1 = VDDH) also stops passing above VDDH - Vt. Fix: a second diode ME from the clamp node
    to A1, so GN1 stays at most a threshold above min(X, A1), and a PMOS MSP (gate EN) beside MS.
    After the fix the ff_hot sweep over X >= 0 V peaks at 0.029 uA. The bench now prints that figure
    as tap_leak_xpos_ua. Cost: tap_stress_xside_v went from 3.20 to 3.28 V at ff_hot, and C_X from
    0.031 to 0.032 pF.

13. **The well diode stopped the whole core's operating point.** signoff run (CI at commit 17ba094):
    ron at tt, sparam at sf_cold and its mismatch samples 3 and 7 gave no operating point, the
    simulator naming 'trouble with darea-instance d.xc.xtpa.xdw.d1' (and dcorner), tap A's well
    diode. The kit's dantenna model is made for reverse bias, with a 0.7 us transit time and
    220 kohm of series resistance. Fix: WX's junction is an estimated 19 fF load (cw_wx); with it
    ron at tt and sparam at sf_cold found their operating points at the first try (signoff sim,
    scratch copy). The junction's reverse leakage (pA) is below anything the tap measures.

