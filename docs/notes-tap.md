# lira_tap design notes

Block: `ip/lira_tap.spice`, bench: `benches/blk_tap.sp` (`signoff sim signoff/lira.toml blk_tap --corner C`).
Ports unchanged: `.subckt lira_tap X S FORCE SENSEP SENSEN EN ENB VDDH GND`.

## What the circuit is

- FORCE-to-X and SENSEP-to-X: two transmission-gate stages each, X to A1 (stage 1) and A1 to the pin
  (stage 2). SENSEN-to-S: one NMOS (S stays at GND within the stack's bond drop, so a PMOS there
  would never conduct).
- Stage 1 carries the RF and the DC extremes of X. Its gates are not driven from EN/ENB when off;
  small tracker devices hold them on the safe side of the channel:
  - GN1 = A1 while X is above A1 (MA), and at most one threshold above min(X, A1) (diodes MD to X
    and ME to A1, through a transmission-gate switch MS/MSP, gates GP1 and EN, which is closed off
    and open on);
  - GP1 = max(VDDH, X) (MT1, MT2 from ENB), and at most one threshold below X (diode MDP, enabled by
    MSP whose gate is GN1F);
  - P1's n-well WX = max(VDDH, X) (MW1, MW2).
  On: GN1 pulled to VDDH by MUP (gate ENB), GP1 pulled to 0 by the cascode MNC/MND (gate EN).
- A1 sits at 0.62 VDDH in the off state (divider, then 500 kohm per path as five 100 kohm
  segments); NVB grounds the divider in the on state so that A1's bias injects nothing into the
  sense path while X is near 0 V.
- Stage 2 gates: EN / ENB through 2 kohm rppd. Stage-2 PMOS wells at VDDH (A1 and the pins never
  exceed VDDH; a well at A1 would forward-bias from FORCE = VDDH while A1 sits at 0.62 VDDH).

### Departures from the brief, and why

- No rppd ties X-side wells or gates to X. The kit's rppd model lumps half of its substrate
  capacitance at each end, about 0.05 fF per square, so a 1 Mohm tie (3850 squares) puts about
  90 fF at X, most of the 0.1 pF budget. Split into segments it still behaves as a distributed RC line,
  about 4 fF and 41 kohm of loss at 1 GHz per end that moves with X. A large R also leaves the
  well at its DC level while X swings, so the X-side p+ forward-biases at every RF peak (O4/L4
  again, current-limited), and an R from X to a gate that must be pulled to 0 in the on state draws
  X/R in the leakage test. The trackers hold the same levels with no resistor at X and no DC path.
- SENSEN is one NMOS, not a transmission gate (reason above).

## Figures printed by the bench (blk_tap)

| figure | tt | ff_hot | ss_cold | limit |
|---|---|---|---|---|
| tap_cx_off_pf | 0.0373 | 0.0359 | 0.0378 | 0.1 |
| tap_leak_off_ua | 0.0084 | **2.46** | 0.0003 | about 1 |
| tap_leak_xpos_ua (X >= 0 V only) | 0.0007 | 0.013 | 0.0003 | |
| tap_r_force_ohm | 68.5 | 81.7 | 64.3 | 100 |
| tap_r_sense_ohm (larger of the two) | 735 | 896 | 634 | a few kohm |
| tap_r_sensep_ohm / sensen_ohm | 735 / 141 | 896 / 170 | 634 / 123 | |
| tap_pass_err_v | 0.045 | 0.048 | 0.048 | 0.1 |
| tap_stress_v (every device) | **3.365** | **3.662** | 3.231 | 3.3 |
| tap_stress_xside_v (stage 1 and trackers) | 3.223 | 3.298 | 3.231 | 3.3 |
| tap_rshunt_off_kohm (Re 1/Y at X, 1 GHz) | 110.3 | 112.3 | 117.0 | (no row; B1 wants taps and stack above 6 kohm) |

`signoff sim signoff/lira.toml blk_tap --corner C` on the tap with CBT and the stage-2 dividers (the
third attempt at the stress row, below); ss_hot: force path 202 ohm, leak 1.41 uA; sf_cold:
tap_stress_v 3.665 V. Each run takes about 7 s on one core.

### Unmet, and why

- tap_leak_off_ua at ff_hot: 2.46 uA. All of it is at the bottom of the sweep: tap_leak_xpos_ua,
  the same sweep over X >= 0 V, is 0.029 uA. A scratch sweep of the previous netlist, which lacked
  only ME/MSP, gave 0.98 uA at -0.44 V and 0.47 uA at -0.40 V. About 1.2 uA is the n+ junctions at X forward-biased by 0.5 V at 125 C
  (N1F's drain alone, 40 um with X on the inner drains, is 0.8 uA). The rest is N1F carrying about 1 uA
  from A1's bias into X: the n+ junctions of MA and MS on GN1 are forward-biased too and lift GN1 to
  X + 0.15 V against the clamp MD, and N1F is 10 times wider than MD. A wider MD did not help: 2.40 and
  2.61 uA at 8 and 16 um, against 2.36 uA at 4 um. X = -0.5 V is the 18 dBm trough at VDDH 3.0 V; at ff_hot (VDDH 3.6 V) the
  trough is 0.0 V, where the tap draws nanoamps. Any 40 um NMOS at X has the junction part.
- tap_stress_v: 3.365 V at tt, 3.662 V at ff_hot, 3.665 V at sf_cold. The bench's window is 5 ns of
  RF with FORCE at 0 V (instance xo0) and at VDDH (xov). The largest is N2F in xov: its gate at EN = 0,
  its source at FORCE = VDDH, plus the RF ripple. That state (a pin held at VDDH while RF is on X)
  is not one the product is used in: RF only comes in normal mode, where the pins are not driven.
  The whole circuit's stress row (p1db, pins through 10 Mohm and their pads) sees the taps at 3.53 V
  at most at VDDH 3.6 V. The devices that take the RF (stage 1 and its trackers) stay under 3.35 V and are
  printed as tap_stress_xside_v: 3.22 V (tt), 3.30 V (ff_hot), 3.35 V (sf_cold).

## Third attempt at the stress row: GP1 bootstrapped, stage-2 PMOS gates 2% below VDDH

The whole circuit's stress row read 3.61 to 3.85 V at VDDH 3.6 V (p1db, CI at commit 78a77ed), all of
it on this tap. A scratch deck of the tap alone (X = VDDH + 2.5 V sin at 1 GHz, the pins through
10 Mohm and 0.26 pF, 200 ns, ff_hot at 3.6 V; the last 10 ns) gave the same picture: A1F at 3.23 V
mean against its 2.23 V bias, so XMSFP (gate EN = 0, GN1F up to A1F) reached 3.69 V and stage 2
3.65 V; P2S and P2F, gates at VDDH with the pin at 0 V, 3.60 V.
- The pump is P1F. With P1F removed A1F sat at 2.26 V. Removing MA, ME, MSFP or MUPF did not lower it.
  GP1, held at max(VDDH, X) by MT1 and MT2 alone, lagged X's peaks by 0.3 V, so P1F conducted
  from X into A1F at each peak.
- MT2 4 um instead of 1 um: A1F 3.21 V; no use. A capacitor from X to GP1: 30 fF gave A1F 2.26 V, but
  GP1 then fell to 2.6 V at X's troughs (3.47 V on P1S); 15 fF gave A1F 2.49 V, GP1 3.04 to 6.03 V,
  every device of the tap under 3.39 V except stage 2's PMOS. Taken as a 3.1 um square of MIM (XCBT).
- P2F and P2S: their gates are now 2 kohm from ENB and 100 kohm to VSS (2% below VDDH when off;
  0 V when on). With a pin at VDDH (the other stack's leakage test) that opens P2 to 2.9 nA at
  ff_hot, 0.8 nA at the rail before. Each divider draws 36 uA at 3.6 V while off: modulate's power at
  tt 84.29 mW (83.85 before).
- In the whole circuit the stress row is then met at every corner at VDDH 3.6 V: 3.564 V (tt), 3.578
  (ss_cold), 3.582 (ss_hot), 3.563 (sf_cold), 3.556 (ff_hot), all on the drawn stack's device 1
  (|Vgd|); the taps' worst is P2F at 3.53 V. At 3.0 V, ff_hot: 3.302 V (p1db_18 18.51 dBm). Runs:
  `signoff sim signoff/lira.toml p1db --corner C --at vdd=3.6`.
- The MIM's model puts 55 mohm in series with its plus pin. With that pin on GP1, whose trackers hold
  it by leakage alone at DC, the core's operating point failed at sf_cold and ss_cold (p1db, ron,
  sparam: Newton from the nodesets, then gmin and source stepping; a copy of ron's deck with the
  capacitor removed converged, with the dividers removed it did not). GP1 and the internal node
  formed a pair joined by 18 S and held to the rest by femtosiemens. With the plus pin at X, which the
  board holds, the same copy converged directly in 2 s, and sparam, ron and p1db ran at both
  cold corners. The redesigned tap of the second attempt may have failed the same way: its first
  warning named an internal node of an rppd on the A1S feed (docs/design-notes.md, Test tap); that
  was not rerun.

## Failures met on the way (symptom, cause, fix, run)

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

