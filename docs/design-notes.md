# LIRA design notes

Each design failure met while building LIRA: its symptom, cause, fix and the run that showed it.
Figures are from the schematic at the typical corner (tt) unless a note says otherwise. Runs named
"during design" were ngspice decks run once while sizing and are not committed; every committed
bench named here can be rerun with `signoff sim signoff/lira.toml BENCH --corner tt`. The block
helpers' own notes are in docs/notes-tap.md and docs/notes-lsbias.md.

## The lumped branch-line hybrid could not meet rows 1 and 2
- Symptom: with ideal opens at the direct and coupled ports the planned four-pi branch-line hybrid
  lost 2.26 dB at 0.9 GHz and 2.09 dB at 1 GHz; with ideal shorts 0.69 dB; the two states missed
  180 deg by 51 deg at 0.9 and 1.1 GHz.
- Cause: the lumped branch-line is narrow-band: its match and its 90 deg split hold at one
  frequency only (S11 -12 dB at the band edges), and the reflections circulate.
- Fix: a two-winding quadrature hybrid (two 3.95 nH windings, k = 0.95, 1.55 pF across each end,
  Q 30): 0.14 dB off and 0.33 dB on at 1 GHz, within 1.6 deg of 180 over the band, still within
  2.8 deg at k = 0.9 (benches/board.spice).
- Run: nodal solution of both hybrids with ideal terminations at Q 30, during design (second review
  of the plan, case 1).

## A large device in one piece had a 1 kohm off-state shunt
- Symptom: the first stack (3 x 3600 um, 360 fingers each) loaded X with 477 ohm in the off state;
  one 3600 um device alone with its gate and source held gave 1.1 kohm.
- Cause: the kit's hv MOS model gives each device a bulk resistance of 0.002*ng/w (the substrate
  ring around a device is its only body contact), 200 ohm for 10 um fingers however many there are,
  behind the drain junction's 1 pF; at 1 GHz that is a loss of 1 mS.
- Fix: each stack device is 180 units of w = 20u, ng = 2, each in its own ring (m = 180); the stack's
  shunt rose to 5.8 kohm, and with the final resistors to 11 kohm (blk_stack: stack_shunt_kohm).
- Run: single-device and stack .ac decks during design; blk_stack now prints the figure.

## Gate and drain-source resistors of the first cut cost 4 kohm of shunt
- Symptom: with R_g = 3k/k and R_ds = 10k*k the stack's off-state shunt was 5.8 kohm, short of the
  6 kohm the off-state budget leaves to stack and taps.
- Cause: device 1's gate rides with about half its swing and its R_ds sees 85 to 95% of the RF.
- Fix: ag = 6k and ads = 30k (180 kohm in all): 10.3 kohm, then 11.1 kohm with the real driver.
- Run: stack .ac deck during design (5.8, 6.8, 8.1, 10.3, 11.5 kohm for ag/ads of 3k/10k, 6k/10k,
  3k/30k, 6k/30k, 10k/30k).

## ngspice reads a node named GND as its global ground
- Symptom: the p1db bench could not evaluate v(GND); a check deck showed a subcircuit port named
  GND tied to ground whatever the instance connected to it.
- Cause: ngspice treats gnd (any case) as node 0 everywhere, so the 0.1 nH ground bond of the board
  was shorted and the IP's ground could not bounce.
- Fix: every cell names its ground port VSS; lira_core's header says VSS is the IP's GND pin.
- Run: p1db during design; a three-line check deck.

## The HIZ input and the HIZ level shifter's output were one node
- Symptom: in the startup bench the HIZ output vector did not exist and the level shifter's
  output could not be read.
- Cause: SPICE names are case-insensitive: lira_core's port HIZ and its internal net hiz (the
  level shifter's output) were the same node, shorting the shifter's input to its output.
- Fix: the internal nets are hizh and hizhb.
- Run: startup during design.

## The driver's delayed copy of IN had the wrong sign
- Symptom: modulate: rising (on) edges of 4.5 ns against falling edges of 1.0 ns.
- Cause: the delay line had one inverter too many, so D was the delayed complement of IN: the
  boost pull-ups stayed off through each on-edge, waited the whole delay, then stayed on.
- Fix: D is taken after one inverter from the RC node; 1.29 ns, then 1.06 ns with faster boosts.
- Run: modulate at tt with the block stand-ins of the first integration.

## Single-finger wide devices switched in nanoseconds
- Symptom: blk_drv: the gates rose in 1.7 ns 10-90% with 330 um boost PMOS; doubling them to 660 um
  made it 3.4 ns.
- Cause: with ng = 1 the kit's model puts a whole finger's poly resistance in the gate (19 kohm for
  a 660 um finger), so the boost devices themselves turned on through an RC of tens of ns.
- Fix: every device wider than 10 um is drawn in 10 um fingers; the gates then rose in 0.48 ns and
  fell in 0.27 ns (blk_drv, gate_rise_ns, gate_fall_ns).
- Run: blk_drv at tt.

## The gates' rise at ss_hot (plan budget 0.4 ns 10-90%)
- Symptom: blk_drv gate_rise_ns 0.68 ns at ss_hot and x_ss_bcs, 0.45 to 0.54 ns at tt, ss_cold,
  ff_hot, x_ss_cold_3v6 and x_ff_hot_3v0, always gate 1 (gates 2 and 3: 0.54 and 0.46 ns at
  ss_hot); gate_fall_ns 0.21 to 0.35 ns, met.
- Cause: not the predriver alone. PUB fell in 0.39 ns, but the gates' last 10% comes after the
  stack turns on: X falls by VDDH and the sources of devices 1 and 2 with it, which pulls GG1 back
  by up to 0.8 V (GG2 by 0.3 V) just as its boost PMOS reaches its linear region (Vsd under 1 V),
  so the end of the edge is an R_on*C_g tail (about 0.16 ns at ss_hot with 660u). Gate 1 is the
  slowest: its PMOS starts with only VDDH - T1 of Vsd and its dip is the deepest.
- Attempt 1, the predriver alone (NAND NMOS 6u to 24u, Mp2 60u to 240u, Mn3 140u to 600u, Mn2 and
  Mp3 2x and 1.5x): PUB falls in 0.18 ns; rise 0.60 ns at ss_hot, 0.40 at tt, 0.47 at
  x_ff_hot_3v0: the tail is untouched. Cost: 14 to 26 pC more per on-edge, most of it in the
  window's end, where the skewed-small Mn2 lets pu1 fall slowly through Mp3 and Mn3 (crowbar).
- Attempt 2, with it 1000u boost PMOS at L = 0.4u (the kit's minimum for hv PMOS, rule Gat.a4): 0.42 ns at
  ss_hot, 0.20 to 0.33 ns elsewhere; peak VDDH current per on-edge 1.6x (275 against 168 mA at
  ss_hot, 782 against 488 mA at x_ff_wcs).
- Attempt 3 (not taken): the PMOS sized to each gate's tail, 1300u, 1100u, 800u at L = 0.4u, with
  attempt 1's predriver: 0.38 ns at ss_hot and x_ss_bcs, 0.19 to 0.30 ns at the other corners
  and crossings; fall, tap shifts (at most 21 mV) and rest power (1.15 to 2.10 mW) as before.
  Cost: peak 1.6x as attempt 2 (272 mA at ss_hot, 482 at tt, 554 at ff_hot, 778 at x_ff_wcs), and
  charge per on-edge 1.22 to 1.27x (125 against 101 pC at tt, 150 against 118 pC at ff_hot);
  drv_run_mw 21.6 against 17.6 mW at tt. It breaks the whole circuit's droop row: modulate at
  ff_hot printed vddh_droop_v 0.318 V against 0.3 V (0.28 V with the first cut), VDDH's lowest
  1.4 ns after the on-edge at 130 ns, where both drivers charge their gates at once. The cell stays
  at the first cut; attempt 3 (Mbu1..3 1300u, 1100u, 800u at l = 0.4u; Mn1a, Mn1b 24u ng = 3,
  Mp2 240u, Mn2 48u, Mp3 540u, Mn3 600u) waits for more VDDH decoupling in lira_core or a
  stagger of the two drivers' edges, or for the budget to move.
- Found with it: blk_drv took the first 90% crossing, and with wider PMOS gate 1 passes 90%
  before X falls and then dips back (0.11 ns printed for a gate that settled in 0.38 ns); the bench
  now takes the last 90% crossing before the off-edge (the first cut's figures do not change).
  Stronger pull-ups before Mn2 (Mp1a, Mp1b 24u, Mn2 120u) cut the window's end from 19 to 15 pC at
  tt with the same rise (scratch run, not taken).
- Run: signoff sim blk_drv at the five corners and four crossings, build/base_* (first cut) and
  build/drv_a3, build/drv_a3_* (attempt 3); signoff sim modulate at ff_hot,
  build/drv_a3_mod_ff_hot; attempts 1 and 2 and every peak and charge figure in scratch copies of
  those decks over the first edges (build/scr/runs, not committed).

## Off-level taps rose under a long code
- Symptom: blk_drv under continuous alternating chips (50 M off-edges/s): T1 and T2 rose by 0.14
  and 0.20 V with a 1.2 kohm divider.
- Cause: each off-edge returns a gate's charge (13 pC into T1, 22 pC into T2) into its tap, which
  only a resistor takes away (second review of the plan, case 3).
- Fix: 600 ohm divider (T1 150 ohm, T2 96 ohm Thevenin): 0.15 and 0.15 V after the faster boosts
  added their own crossover charge; the off-level margin is 1.0 V at 3.3 V (0.3 of VDDH), so 0.15 V
  leaves 0.85 V. Still over the 0.1 V aimed at: listed in docs/design-review.md.
- Run: blk_drv at tt.

## The first tuning missed 180 deg by 21 deg
- Symptom: sparam: phase_err_deg 20.9 with Lb 1.6 nH, Lf 20 nH, Cc 16.3 pF.
- Cause: the off tank resonated at 0.95 GHz and the on-state slope (set by Lb) was half the off
  tank's (Lb was 0.45 of Z0^2*C_X).
- Fix: Lb 2.8 nH (0.8 of Z0^2*C_X), Cc 10.8 pF, Lf retuned for the finished C_X (table in
  benches/board.spice).
- Run: sparam at tt, one run per setting.

## A block bench without a bias network kicked X to 25 V
- Symptom: blk_drv: X reached 25 V at each off-edge.
- Cause: the bench fed X from VDDH through the 17 nH feed inductor with no bias network, so the on
  stack carried 0.9 A of DC, which the inductor then dumped into the opening stack.
- Fix: the block bench biases X through 1 kohm (the bias network belongs to the core benches).
- Run: blk_drv during design.

## The operating point failed on some mismatch draws and corners
- Symptom: sparam at tt with mismatch: 3 of 10 samples (3, 7, 8) stopped with 'Transient op failed,
  timestep too small' after gmin and source stepping failed, every node NaN, in the off state (3, 7)
  or the on state (8); the row phase_mc read 'not measured'. Then, in CI at commit 17ba094, ron at
  tt (its first transient) and sparam at sf_cold (the on state) failed the same way.
- Cause: the simulator named 'trouble with darea-instance d.xc.xtpa.xdw.d1' (and its dcorner part):
  the kit's dantenna diode drawn as tap A's n-well junction. That model is made for reverse bias
  (0.7 us transit time, 220 kohm series resistance). Simulator settings had rescued one draw and
  broken another (pivrel 0.1, KLU), which is what a badly conditioned device does.
- Fix: the well's junction is an estimated 19 fF load (cw_wx in lira_tap); ron at tt and sparam
  at sf_cold then found their operating points at the first try. The benches also keep a fallback:
  sparam and ron try each state's operating point up to four ways, each judged by the static
  state, print op_retries, and check that each ac ran before anything is written.
- Runs: signoff sim sparam at tt (folders tt_sample_3, _7, _8); CI at 17ba094; signoff sim ron at
  tt and sparam at sf_cold on a scratch copy with cw_wx.

## The taper sweep's xds = -2, xg = 1 point stopped at the start of a run
- Symptom: modulate: 'Timestep too small; time = 3.5e-14 ... trouble with node "rfin"' at the start
  of the inverted-carrier run; every other point of the sweep ran.
- Cause: not found; the same deck with method=gear ran to the end (figures within 0.01% of the
  trapezoidal run at the design point, 8% longer).
- Fix: none in the product; the point stays failed in docs/taper.md, and xds = -2 waits for runs
  at every corner before it replaces xds = -1.
- Run: make sweep-taper (tt), and the scratch rerun with method=gear.

## After the well fix, the operating point still fails at some corners and draws
- Symptom (CI at commit 034b6c0): the sparam on state at ss_cold held its operating point at the
  second try (a transient from zero with the supplies ramped) but the ac after it did not run; ron
  at sf_cold the same; ron and startup at ss_cold were cut off at 30 minutes; startup samples 5
  and 6 stopped on a time step at 1.18 us (trouble with node RFIN); 4 of sparam's 10 mismatch
  samples found no on-state operating point in four tries.
- Cause: not found. The simulator now names node RFIN or BA, not a device: the board's coupled
  hybrid windings and the on stacks form a loop of a few ohms with bond and feed inductors, and
  the transient fallbacks stall in it.
  Where an operating point held at a ramped try and the ac after it did not run, a likely cause
  is in ngspice's own rule for the transient fallback (read in its notes on it, not yet tried
  here): before an ac it runs the transient for a tenth of the period of the first frequency
  (0.1 ns at 1 GHz) rather than the 1 us given, and 'optran 0 0 0' also skips the Newton
  iteration that would start from the solution just found.
- Fix: none yet in the benches; each row that gave no value is on signoff/pending with this run.
  Tried once since: CI's sparam deck at ss_cold with its ramped tries as 'optran 1 0 0 ...' (so
  that each ac's Newton starts from the held solution) held the on state at the second try and
  ran both ac analyses (rezb_on_ohm 0.925, the data files written; scratch run, 894 s). Not yet in
  the benches or in CI.
- Run: CI at commit 034b6c0 (`bash .ci/run` in a fresh clone).

## Newton from zero failed at the slow corners and under mismatch; operating points now start from the commanded state
- Symptom: in every whole-circuit bench Newton from the simulator's zero start never converged (at
  tt too: the operating point came from gmin stepping, 7 to 10 s each); at ss_cold, sf_cold and in
  some mismatch draws gmin and source stepping failed as well and the transient fallback stopped
  on a time step (trouble with node RFIN), or held and the .ac that followed, which solves its
  operating point again, did not. Which corner or draw failed moved with any change of settings:
  `.option rshunt=1e12` fixed ss_cold and broke sf_cold and mismatch sample 1; rshunt 1e10 left
  ss_cold failing; 1 Gohm leaks on the tap's tracker nodes left sf_cold failing; removing both taps
  let every case converge. Nodesets on the level shifters' latch nodes alone, or on the taps'
  nodes alone, did not help.
- Cause: the taps' tracker-held nodes (stage-1 gates GN1, the clamp nodes MD, the PMOS gate GP1 and
  well WX) have no DC path but subthreshold and junction leakage in one state or the other (WX and
  GP1 with the stack off, X at VDDH; GN1 and MD with the stack on, X at 0 V), femtoamperes at
  -40 C; the kit's PSP devices, loaded as OSDI models, get no gmin across their junctions, so these
  nodes leave the Jacobian nearly singular (ngspice named bs1-4, bf1-4 and P2S's gate node), and a
  homotopy from zero lands or not by chance. The taps are not redesigned in this change.
- Fix: every whole-circuit bench starts Newton from the commanded state. benches/opstate.spice
  (made by tools/opstate.py from the opstate bench at tt, `make opstate`) gives a nodeset for every
  node of lira_core, each as shares of VDDH and VDDL plus a constant with the stacks off or on (param op_on); the
  latch nodes are among them. sparam and ron find and check the state through one sourced control
  file (benches/opstate.ctl), and each .ac solves its operating point again from the same nodesets.
  The four-way retry loops are gone: a state that does not hold is an error, never a zero. signoff's
  rebuilt check compares the committed nodesets with those `make opstate` makes from ip/.
- Runs: op of the whole core in both states, 5 corners and 10 mismatch samples (scratch decks taken
  from signoff's sparam runs): with the nodesets Newton converged directly in all 30, about 1 s each,
  with no gmin or source stepping; signoff sim sparam at tt (10 samples, 11 s in all) and at the four
  other corners, ron at all five corners: every run gave its figures.

## The trapezoidal rule stopped transients in the hybrid's coupled windings
- Symptom: startup mismatch sample 5 stopped at 1.176 us, as VDDL came up after VDDH and the stacks
  turned on ('Timestep too small ... trouble with node "rfin"'); a taper-sweep point of modulate
  stopped the same way at its start.
- Cause: not found for certain. The trapezoidal rule does not damp ringing, and the hybrid's
  windings (k = 0.95) leave 0.2 nH of leakage inductance against pad and chip capacitance; but gear
  stopped the same way at the same event when its steps were long, and no node near the stack,
  bias, driver or tap looked abnormal in the last accepted points (sample 6, scratch run with those
  nodes saved): the step fell from 30 ps to 1e-22 s at once, as when Newton cannot converge at any
  step.
- Fix: the startup bench integrates with gear (`.options method=gear trtol=20 rshunt=1e12`, steps of
  at most 70 ps). It judges logic levels on a 10 ns grid, so its truncation error may be loose, but
  not at the stacks' turn-on while VDDL ramps: trtol 40 with 100 ps steps stopped mismatch sample 2
  at 1.175 us, trtol 20 with 100 ps steps sample 6 at 1.176 us; trtol 20 with 70 or 50 ps steps, and
  trtol 7, ran both. rshunt, the kit notes' stand-in for the leakage the taps' tracker nodes lack,
  halved the run at ss_cold. Not for every bench: modulate with gear and the nodesets above stopped at
  its first steps (0.14 ps, trouble with node RFIN) where the trapezoidal rule ran, so sparam, ron,
  p1db and modulate keep the simulator's default.
- Run: the VDDH-first power-up of startup sample 5 at tt (a scratch copy of signoff's deck): stopped
  at 1.176 us with the trapezoidal rule, ran to the end with gear (0 wrong states); signoff sim
  modulate at tt with gear for every bench: both runs stopped at 0.14 ps; a scratch copy cut to 2 ns
  ran with the trapezoidal rule and with gear without the nodesets.

## Tracker holds in lira_tap: tried, not taken
- Symptom: as above; the taps' tracker nodes float at DC, and in scratch runs the whole core with
  both taps removed found every operating point from zero and ran the startup power-up that
  stopped (mismatch sample 2, trtol 40) in half the time.
- Tried: six small holding devices in lira_tap, one per node and state where it would float (a
  helper's branch, not merged): blk_tap then ran without rshunt, but its real part at X at 1 GHz fell
  from about 130 to 30 kohm, its off leakage reached 4.96 uA at sf_cold, the stage-1 stress 3.43 V at
  ff_hot; the whole core from zero still failed one of 15 cases (mc3, stacks on), and the startup
  case still stopped at 1.175 us.
- Where it stands: the taps keep their tracker design; operating points start from the commanded
  state (above). rshunt 1e12 for every simulation was tried as the tracker nodes' leakage path:
  it let the inverted-carrier run of modulate at sf_cold start, but stopped modulate at ss_hot at
  its first steps and ron at sf_cold at stack B's turn-on (11.45 ns, trouble in bias B's output
  NMOS), where the same decks without it ran (CI at commits 398f170 and c0c60ed; scratch copies).
  It stays in the startup bench alone, where it halves the run at the cold corners. A tap whose
  every node has a DC path by construction is
  still to be designed (design review R1; signoff/pending, budget_tap_dc_path). (Since redesigned:
  see "Test tap" below.)
- Runs: signoff sim blk_tap at tt, ss_cold, sf_cold, ff_hot on the helper's branch; scratch op and
  startup decks.

## A carrier switched on at full amplitude stopped modulate at its first steps
- Symptom: the inverted-carrier run of modulate at sf_cold (CI at commit 398f170), and run 1 at
  ss_hot once rshunt was set for every simulation (CI at c0c60ed), stopped within 12 fs of t = 0
  ('Timestep too small ... trouble with node "rfin"'). The same scratch deck ran without the
  nodesets, with rshunt, or with 1 ps first steps: the start is marginal, and which corner failed
  moved with each of them.
- Cause: the 1 GHz source started at full amplitude at t = 0, a step in the slope of RFIN
  (12.6 V/ns) into the hybrid's coupled windings, from an operating point whose tap nodes are held
  by leakage alone.
- Fix: the carrier's envelope rises as a raised cosine over its first 2 ns (a real edge), 18 ns
  before the first chip; nothing the bench measures falls in that time.
- Run: scratch copies of CI's modulate decks: sf_cold inverted carrier to 2 ns and ss_hot run 1
  then run 2 to 2 ns, each stopped with the abrupt carrier and ran with the ramped one (ss_hot
  power_mw 92.80, as before).

## Row 6 at ss_cold: the 1 GHz probe took the ground bond in series (design review R7)
- Symptom: the ron bench's 1 GHz real part at X exceeded the four-wire reading by 22.7% at
  ss_cold and 11.2% at ss_hot (3% at tt), while blk_stack, the stack alone, showed no gap.
- Cause: the bench's AC probe drove X against the board's ground, so Z took the 0.1 nH common
  ground bond in series with the stack; near 1 GHz that bond resonates with the chip's capacitance
  from VSS, and with the slow corners' capacitance the peak sits on 1 GHz. Scratch .ac of the ron
  deck at ss_cold: against the board's ground Z = 1.033, 1.324, 1.050 ohm (real part) at 0.9, 1.0,
  1.1 GHz, imaginary 0.44 to 0.75 ohm; between X and VSS, the stack's bottom source, Z = 0.993,
  0.987, 0.996 ohm, flat. The four-wire reading senses X against that same bottom source.
- Fix: the probe current returns at VSS and Z = V(X) - V(VSS): the reflection at the Kelvin points
  the four-wire reading uses (architecture, Budgets: row 6). The ground bond's resonance stays in
  the RF path and in rows 1 and 2, which see it.
- Run: `signoff sim signoff/lira.toml ron` at each corner: ron_err_a_pct 3.34 (tt), 2.74
  (ss_cold), 5.00 (ss_hot), 2.83 (sf_cold), 4.36 (ff_hot).

## lira_ls at ss_hot: a stronger latch did not shorten the delay
- Symptom: lira_ls delays 1.05 to 1.14 ns at ss_hot against the 1 ns budget (blk_ls), under
  0.84 ns at the other corners (pending: budget_ls_delay).
- Tried: pull-downs 12u to 16u (xmn1, xmn2, xmc2) and the cross-coupled PMOS 0.75u to 1u, the
  contention ratio kept. blk_ls at ss_hot: rise 1.057 ns, fall 1.144 ns (1.048 and 1.116 before);
  sf_cold still flips (0.677 and 0.696 ns, no wrong state).
- Cause, as far as this shows: the latch is not the slow part at 125 C; the three-stage output
  chain into 0.3 pF is (hv stages about 35% slower at ss_hot than at ss_cold).
- Not taken: the cell is unchanged; the budget stays on signoff/pending (attempt 1).

## lira_ls at ss_hot, attempt 2: the output chain and a boost of the slow latch edge
- Symptom: as attempt 1 (blk_ls at ss_hot: 1.072, 1.150, 1.019, 1.167 ns rise, fall, OUTB rise,
  OUTB fall, build/base_sshot; x_ss_bcs identical, build/base_xssbcs).
- Where the time goes (node crossings, scratch deck at ss_hot, build/scr/d): OUT rise = n2 fall
  0.15 + a1 0.34 + a2 0.30 + OUT 0.27 ns; OUT fall = n1 fall 0.21 + n2 rise 0.34 + a1 0.19 + a2
  0.23 + OUT 0.17 ns. Each path holds one slow PMOS edge: the latch's rise, or the chain's first
  stage skewed against it. A PMOS gate only acts once its node is below about 1 V at 125 C.
- Tried: (a) chain taper, a coordinate search of the twelve chain widths (steps of 30%): at best
  1.134 ns (from 1.155 in the scratch deck); the taper is at its optimum. (b) An extra pull-up on
  each latch node, two 1.5-2u PMOS in series, one gated by the other latch node, one by the node's
  own second chain stage (on only while the node is to rise, so the contention at sf_cold is
  unchanged); with the first stages resized, at best 1.04 to 1.06 ns. Enable device next to VDDH
  was worse (1.19 to 1.31 ns): its source node shares charge with the falling node. (c) Capacitive
  feed-forward, IN to n1 and inb to n2 (10 to 80 fF): 1.45 to 2.5 ns, the node load wins.
- Cost of (b): 4 PMOS, 6-8 um of width, no static current. Not taken: about 1.05 ns is still over.
- Run: build/scr/d (opt_chain.log, opt_cond.log, t1.py).

## lira_ls at ss_hot, attempt 3: bypass the slow latch edge into the first stages
- Cause (from attempt 2): whatever the sizes, one path per output waits for the weak latch PMOS.
- Fix: each output chain's first stage also falls through an hv NMOS driven from the VDDL side,
  xa1d (a1, gate inb) and xb1d (b1, gate IN, source c2 so the cut device gates it like xmn2). Only
  the latch's fast NMOS edge is left on each path; xa1d/xb1d fight only the 2u first-stage PMOS
  while the latch flips, and never with VDDL absent (inb is 0 V; xmc2 is off). The first stages are
  skewed the other way (PMOS 2.0-2.2u, NMOS 0.3-0.6u), the lv inverter made 5.5u/0.96u, the OUT
  driver 32u/15u (sizes picked by a scan at ss_hot in build/scr/d, t5.py case c4).
- Result (blk_ls, rise / fall / OUTB rise / OUTB fall ns; wrong states; idle uA):
  ss_hot 0.985 / 0.976 / 0.982 / 0.975, 0, 0.84; x_ss_bcs the same; tt 0.618 / 0.551 / 0.622 /
  0.549, 0, 1.50; ss_cold 0.716 / 0.781 / 0.744 / 0.731, 0, 1.41; sf_cold 0.612 / 0.657 / 0.602 /
  0.640, 0, 2.36; ff_hot 0.605 / 0.469 / 0.590 / 0.500, 0, 1.53; x_ss_cold_3v6 0.684 / 0.775 /
  0.709 / 0.723, 0; x_ff_hot_3v0 0.683 / 0.483 / 0.667 / 0.510, 0; x_ff_wcs 0.441 / 0.353 / 0.437 /
  0.357, 0. Hold release (VDDL) unchanged (0.86 V at ss_hot, 0.946 V at sf_cold).
- Cost: device width 180.7 to 207.4 um hv, 4.5 to 6.5 um lv; idle current unchanged; VDDH charge
  per IN cycle 3.12 to 3.30 pC (ss_hot, 0.3 pF on each output), VDDL 33 to 65 fC; IN's load about
  34 to 66 fF (xb1d's gate).
- Margin: 15 ps at ss_hot. Runs: build/a3_sshot, a3_tt, a3_sscold, a3_sfcold, a3_ffhot, a3_xssbcs,
  a3_xsscold36, a3_xffhot30, a3_xffwcs.

## Drawn stack

### The first drawing failed DRC on Metal2 and Metal3 areas
- Symptom: M2.d, 2160 times (Metal2 under 0.144 um2), and M3.d, 9 times, in the first GDS of
  layout/lira_stack.tcl; lvs and pex passed.
- Cause: the generator's gate pads (0.23 x 0.29 um of Metal2 over each poly contact, four per unit)
  stand alone; the Metal2-to-Metal4 via stacks at the resistor ends had 0.6 x 0.2 um of Metal3.
- Fix: the facing gate pads of neighbouring rows are joined on Metal2 under the gate strip; each via
  stack has 0.7 x 0.4 um of Metal3.
- Run: signoff run signoff/stack.toml --only drc,lvs,pex on the first drawing, then clean.

### 1 pF of wiring from drain to source on each device
- Symptom: Magic's netlist had 1.01 pF from X to N1 (and as much across devices 2 and 3); blk_stack
  at tt gave cx_off_pf 1.83 against the schematic's 1.15.
- Cause: the generator's Metal2 stripes run the whole 10 um finger, so the two nets' stripes lie side
  by side (1.3 fF of the 2.7 fF a unit had alone); Metal4 trunks of X and N1 on every column, 0.74 um
  apart over the whole array, added about 0.9 fF a unit.
- Fix: each stripe rises to Metal2 only in its own zone (centre stripes in the finger's upper half,
  outer ones in its lower half); the Metal3 strips run the whole row, so one trunk of each kind every
  4 columns, the two kinds 1.5 columns apart, takes them to the bars: 0.28 pF a device (the bare
  generator unit's Metal1 alone gives 0.21 pF).
- Run: signoff extract signoff/stack.toml lira_stack before and after; blk_stack at tt: cx_off_pf
  1.83, then 1.30.

### Magic's netlist split every unit into two devices and halved its body resistance
- Symptom: with Magic's netlist of the stack, blk_stack at tt gave stack_shunt_kohm 15.95 against
  11.05 on the schematic (+44%), and ran 15 times as long (ngspice 26.9 s against 1.8 s; sparam
  94 s against 5.9 s, two stacks).
- Cause: Magic extracts each finger as a device of its own (1080 of w = 10u, no ng); the model gives
  each 0.002*ng/w = 200 ohm of bulk resistance, so a unit's two fingers have 100 ohm, not the 200 ohm
  of one ringed unit of ng = 2 that the sizes were chosen with.
- Fix: layout/units.py joins the fingers into the schematic's units (w = 20u, ng = 2, m = 180, with
  the junction areas Magic gave them); signoff/stack.toml names that netlist as the stack's extracted
  one (make layout builds it). With the model's pre_layout = 1 and no wiring capacitance it gives the
  schematic's blk_stack figures to five digits (stack_shunt_kohm 11.054), so the units are right.
- Run: blk_stack at tt with Magic's netlist, with the joined one, and with copies of its deck.

### Open: the drawn stack moves the off state away from the schematic's
- Symptom: with the joined netlist in lira.toml, blk_stack at tt: stack_shunt_kohm 12.81 (+16%),
  gates_shunt_kohm 60.7 against 41.7 (+45%), cx_off_pf 1.30 against 1.15 (+13%); ron_ac_ohm and
  ron_dc_ohm equal (1.160, 1.163). sparam's phase_err_deg rises from 4.8 to 9.5 at tt and from 3.4
  to 10.3 at sf_cold (row phase: at most 10), 7.0 to 8.3 at ss_cold, 6.6 to 8.8 at ss_hot and 2.2 to
  9.0 at ff_hot. p1db at tt falls from 19.44 to 18.98 dBm (VDDH 3.0 V; row p1db_18: at least 18),
  and device 1's lowest Vgd goes from -3.18 to -3.31 V at VDDH 3.0 V and from -3.40 to -3.55 V at
  3.6 V (budget_stack_stress).
- Cause: the extracted devices carry pre_layout = 0, with which the kit's model drops its own layout
  estimate (lov 10 nm shorter, no cfrw); without wiring capacitance the joined netlist gives 13.29
  kohm, 67.1 kohm and 0.96 pF, and Magic's wiring then puts 0.34 pF back at X. The gate of device 1
  rides less with the smaller gate-drain capacitance, so its branch loses less. The phase error
  follows C_X either way (0.96 pF: 11.2 deg, 1.48 pF: 17.3 deg at tt).
- Fix: none yet; Cc and Lb were tuned on the schematic's C_X and need tuning on the extracted one.
  lira.toml does not name the drawn stack until then.
- Run: signoff sim signoff/lira.toml blk_stack and sparam at each corner and p1db at tt, with and
  without --schematic; copies of their decks with the stack's netlist varied.

### Six nets of the drawn stack's netlist floated at DC: the resistors' bodies
- Symptom: build/layout/lira_stack_units.spice held six nets joined to nothing but capacitors
  (signoff held each with 1e15 ohm to ground): net_33_96_n150_1, net_37_96_n380_05, net_41_96_n610
  at x = 33.96, 37.96, 41.96 um, and net_n5_9_n115_75, net_n5_9_n277, net_n5_9_n445_885 at x = -5.9 um,
  with 20, 40 and 60 fF and 12, 6 and 4 fF to VSS.
- Cause: no stray metal. Each is the body of one rppd, the salicide-blocked poly (Magic's type pres)
  between its end contacts: the names are the bodies' lower left corners (the left edges of R_ds,1..3
  in lanes 34.46, 38.46, 42.46 um and of R_g,1..3 at -4.9 um, 1 and 2 um wide), and Magic's .ext
  gives each resistor's body as the device's own region, a node that the resistor's netlist line
  does not name; the body's capacitance (0.17 fF per um2 of body to the substrate, and to the wiring
  beside it) was left on it, in series with its sub-fF couplings to the ends, so almost none of it
  reached the circuit. Drawing cannot join a resistor's body to its ends.
- Fix: layout/units.py moves each body's capacitances half to each end of its resistor (the line's
  first-order pi section; 149 fF moved, 2.7 fF from a body to its own end dropped), knowing a body by
  its two largest capacitances to connected nets, which must be one resistor's ends; it stops on any
  node left with capacitors alone. The drawing is unchanged.
- Run: make layout, then `grep net_ build/layout/lira_stack_units.spice` (six nets, then none);
  signoff run signoff/stack.toml: SIGNOFF PASS (unit_width caught). blk_stack at tt: cx_off_pf 1.3005
  to 1.312, gates_shunt_kohm 60.67 to 61.83, stack_shunt_kohm 12.81 to 12.811, ron_ac_ohm 1.16 to
  1.1599, ron_dc_ohm 1.1627 and tap_shunt_kohm 131.79 unchanged. sparam phase_err_deg: tt 5.37 to
  5.87, sf_cold 6.15 to 6.66, ff_hot 4.82 to 5.33 (row phase: at most 10).

### The first drawing's wires were fourteen times its channel (design review R9)
- Symptom: Magic's extraction with resistance: stack ron_dc_ohm 16.71 at tt against 1.164 with
  capacitance only; row 6 on the stack 20.4 %; the whole circuit's sparam at tt il_on_db 5.70.
- Cause: each device's drains and sources reached their bars through three Metal4 trunks 0.6 um
  wide and about 170 um long.
- Fix: the stack redrawn (layout/lira_stack.tcl's header has the floorplan): each device an array of
  60 x 3 ringed units whose current crosses it top to bottom; each unit's drain and source zones rise
  on Metal2 to Metal5 plates to TopMetal1 strips along the rows and six TopMetal2 fingers; X and S
  bars on TopMetal2. With via2 on the stripes only it read 1.338 ohm (about 4 ohm a unit and side in
  contacts, Metal1, via1 and via2); Metal2 plates, via1 into the zone gap, 20 um bars and six wide
  fingers brought it to 1.2976 ohm at tt (row stack_ron_tt 1.3; the 1.28 aimed at is missed,
  signoff/pending stack_ron_aim), 1.935 at ss_hot; row 6 on the stack at most 1.6 %.
- Run: `signoff sim signoff/stack.toml stack --corner tt`, one per attempt; `signoff run
  signoff/stack.toml` (CI at 805d631: SIGNOFF PASS).

### The redrawn stack's C_X rose 0.22 pF, and Lf went to 15 nH
- Symptom: blk_stack cx_off_pf 1.536 against 1.315 (first drawing) and 1.15 (schematic); sparam at
  tt with Lf 17.5 nH: phase_err_deg 15.58 (row 2: 10).
- Cause: the plates facing each other across each unit's zone gap, the TopMetal2 fingers over the
  arrays and the plates beside the gate strips: X to N1 445 fF (278 before), GG1 to X 156 fF (107),
  X to VSS 103 fF (38). Device 1's Metal2 plates alone cost about 56 fF X to N1 for 13 mohm of Ron,
  and stay: the 1.3 ohm row has no more room.
- Fix: Lf 15 nH (benches/board.spice has the sweep): phase_err_deg 7.85 at worst (ss_cold).
- Run: sparam at the five corners with Lb and Lf set in a copy of the board (board.spice's comment).

### units.py stopped on a resistor body beside the array
- Symptom: make layout stopped: "net_n6_9_n32_3 connects to nothing but capacitors (GG1, X, n1)".
- Cause: R_g1's body, 3 um from the array, coupled more to X than to its own GR1 end, and units.py
  knows a body by its two largest capacitances.
- Fix: R_g placed 10 um left of the gate trunk. Run: make layout.

### TopVia1 too near the ends of the TopMetal1 strips (TV1.d)
- Symptom: drc failed on TV1.d at the arrays' sides. Cause: the strips ended 0.25 um from the last
  TopVia1. Fix: strips extend 0.5 um past the sides. Run: signoff run signoff/stack.toml (drc).

### The opstate bench found no operating point for the on state at VDDH 3.6 V
- Symptom: make opstate-update after the redraw, Lf 15 nH and lira_bias's 150u make side: the third
  supply point of the on state (VDDH 3.6 V, VDDL 1.32 V) failed dynamic and true gmin and source
  stepping, then the transient op; the two other points and the off state solved.
- Cause: Newton from zero with the taps' tracker-held nodes, which have no DC path but leakage
  (signoff/pending, budget_tap_dc_path; a singular matrix at xc.xtpa.bf4 was seen with 160u).
- Fix: `.option rshunt=1e12` in benches/opstate.sp, as startup has; the point then solved at once
  (so did starting it from the committed nodesets). The cause stays open with budget_tap_dc_path.
- Run: scratch decks of opstate with that point alone: as is, with rshunt, with the nodesets, with
  gear (signoff sim on a scratch configuration including signoff/lira.toml).

## Off-level taps
The 600 ohm dividers that set T1 and T2 took 36 mW of the 114 mW at tt and still let the taps rise
0.15 V under continuous alternating chips (design review R5; second review, case 3). Each tap is now
a shunt regulator (ip/lira_drv.spice): a 120 kohm rppd divider sets the reference; an NMOS shunt
from the tap to VSS, its gate coupled to the tap by 5.4 pF, takes each off-edge's returned charge
as a diode would, class AB from 0.2 mA; a 5-transistor OTA, which sees the tap through a 10 ns
filter, moves the shunt's gate until the tap's mean sits on its reference; 0.2 mA from VDDH through
a resistor gives the shunt something to hold against between edges. The driver draws 1.57 mW at
rest at tt (blk_drv: drv_rest_mw), and the taps' mean shift is 4 to 21 mV at the five corners.

### A bias resistor named like a divider resistor stopped the deck
- Symptom: blk_drv stopped at once: 'device already exists, bail out: n.xd.xrb.nr1'.
- Cause: SPICE names are case-insensitive: the OTA bias resistor XRb and the reference divider's
  XRB were one name (as HIZ and hiz were, above).
- Fix: the bias devices are XRbias and XMbias.
- Run: signoff sim blk_drv at tt (first run of the regulator).

### The taps' servo settled too slowly at ss_hot
- Symptom: blk_drv with 5 uA OTA tails and a 0.1 mA quiescent shunt current: tap shifts 0.013 and
  0.017 V at tt but 0.042 and 0.057 V at ss_hot, the taps still falling at the end of the run;
  modulate at tt printed 0.086 and 0.087 V over its 16 chips.
- Cause: at ss_hot (VDDH 3.0 V, the resistors high, 125 C) the bias current and each pair's gm
  are lowest, and the filtered tap still carries enough of each step to drive the OTA to its tail
  current, so S moved at the OTA's slew rate (5 uA into 5.5 pF) for most of the run.
- Fix: 10 uA tails (twice the slew rate and Gm) and 0.2 mA quiescent (the shunt's gm, which sets
  the tap's own pole, doubles with it, so the faster servo keeps its phase margin): 0.016 and
  0.021 V at ss_hot, 0.004 and 0.005 V at tt, with no overshoot at sf_cold, where the servo's
  gain is highest; 0.7 mW more per driver.
- Run: signoff sim blk_drv at ss_hot and tt, one run per setting; blk_drv at sf_cold with the
  taps saved (scratch copy of signoff's deck).

### The servo's loop was estimated ten times faster than it is (design review R11)
- Symptom: lira_drv's header put the taps' loop crossover at 25 Mrad/s from a 140 uS pair; the
  servo bench, the first to break the loop, reads 0.85 MHz (5.3 Mrad/s) at tt, 0.54 MHz at ss_hot
  to 1.23 MHz at sf_cold.
- Cause: the 4u/1u PMOS pair at 4.7 uA a side is not in weak inversion: its Gm is 31 uS. Cc across
  the shunt acts as a Miller integrator, so the loop crosses 0 dB at Gm/(2 pi Cc).
- Fix: none needed: phase margin 82.2 deg at least (sf_cold, loop T1, no edges; row stability
  45 deg), gain margin 27.6 dB; the header gives the measured figures.
- Run: `signoff sim signoff/lira.toml servo --corner tt,ss_cold,ss_hot,sf_cold,ff_hot` at 03121da.

### Before the servo catches up, the taps still rise at the start of a code
- Symptom: modulate at tt prints the taps' mean shift over its 16 chips: 0.065 and 0.066 V at
  100 Mchip/s, 0.135 and 0.136 V at 200 Mchip/s (blk_drv's rows measure after 0.6 us of chips).
- Cause: for the first hundreds of nanoseconds the shunt alone, from its 0.2 mA quiescent current,
  holds the returned current (0.65 and 1.1 mA at 100 Mchip/s, twice that at 200), on its
  logarithmic law; the servo then takes the tap back to its reference.
- Fix: none; it is not a row. More quiescent current or a faster servo would cut it (the second at
  the cost of phase margin at sf_cold).
- Run: signoff sim modulate at tt (tap1_shift_v, tap2_shift_v in both rates).

### The regulators' nodesets stopped Newton at ss_cold
- Symptom: sparam at ss_cold after the regulators came in: the off state's operating point needed
  gmin stepping, and the on state's failed (gmin and source stepping, then 'timestep too small,
  trouble with node rfin'; ngspice named a singular matrix at tap B's resistor nodes). The other four
  corners and tt's 10 mismatch samples found theirs directly, as did the first cut at ss_cold.
- Cause: tools/opstate.py wrote every node as a*VDDH + b*VDDL from two supply points at tt. The
  regulators' shunt gates, OTA mirror and tail nodes and bias node sit at a threshold, or VDDH less
  one, so their constant part became a share of VDDL, and at ss_cold (VDDL 1.08 V, and the
  thresholds higher) the starts missed them by 0.1 to 0.16 V (S1 0.63 V against 0.79 V, PB 2.07 V
  against 1.93 V), inside loops of high gain.
- Tried: no nodeset on those nodes: ss_cold then ran, but 4 of tt's 10 mismatch samples failed
  (each driver's two taps then start from nothing while the rest of the core is held). A resistor
  load on the OTA (gain 11, better conditioned): tap shifts 0.108 and 0.158 V at ss_hot. 300 kohm
  from each shunt gate to VSS: ss_cold still failed, and T1 sat 83 mV above its reference there.
- Fix: those nodes (and only those) are written as a share of VDDH plus a constant, from the two
  points' VDDH (the driver sees no VDDL): sparam found both states directly at all five corners and
  in all 10 mismatch samples at tt; a scratch op at ss_cold with the same starts written by hand did
  too.
- Runs: signoff sim sparam at each corner and at tt with 10 samples, before and after; op-only
  scratch copies of the ss_cold and sample-3 decks.
- Since then: the special case (nodes picked by name) is gone. benches/opstate.sp solves each state at
  a third supply point (VDDH 3.6 V, VDDL 1.32 V, off the line through the other two), and
  tools/opstate.py writes every node as a*VDDH + b*VDDL + c, so a threshold is a constant wherever it
  sits. sparam then found both states by direct Newton at the four other corners (nominal) and at tt
  with its 10 samples (signoff sim sparam, build/t7_sp_C); CI at the commit that made the change.

### The OTA tail nodes stopped modulate's inverted-carrier run at its first step
- Symptom: with the nodesets above, modulate at tt ran its first run (carrier cos) and stopped the
  inverted-carrier run, at both rates, at 0.73 ps ('timestep too small ... trouble with node
  rfin'), where the same circuit with the earlier nodesets, whose operating point differed by
  0.3 uV, had run. A 0.1 pF cap_cmim from each tail node to VSS let it run, but then the opstate
  bench (Newton from zero) failed its last point (stacks on, VDDH 3.0 V).
- Cause: not found for certain. The OTA's tail nodes O1 and O2 had only their devices' few fF: a
  node with next to no capacitance is an algebraic constraint at every time step, and this start is
  marginal (notes above on the carrier and the trapezoidal rule).
- Fix: 0.1 pF cap_cmim from each tail node to VDDH, the tail's own rail (so the node also follows
  VDDH's droop as the tail's source does): the opstate bench, modulate at tt (both runs, both
  rates), sparam and blk_drv at every corner ran.
- Runs: signoff sim modulate at tt; scratch copies of its inverted-carrier run with each variant;
  make opstate.

## Test tap
The redesign of lira_tap with a DC path at every node (design review R1, R4); the design is in
docs/notes-tap.md. Runs: scratch decks on the blk_tap bench (build/scr, not committed), then
`signoff sim signoff/lira.toml blk_tap --corner C` (build/h3_tap_C).
- A 5 ns stress window read too low. Symptom: the old tap run for 120 ns at ff_hot reached 3.69 V
  (stage 2 and MSP) where blk_tap printed 3.65 V. Cause: the RF pumps charge into A1, whose 500 kohm
  bias settles in about 100 ns (A1F 3.2 V average against 2.3 V of bias). Fix: blk_tap runs 120 ns
  with 10 ps steps and measures the last 10 ns. Run: scratch transients at tt and ff_hot.
- Holds gated by A1F pumped A1 and cost loss. Symptom: A1F rose to VDDH in the transient, stress
  3.60 V at tt, R at X 62 kohm, C_X 44 fF. Cause: a 0.5/20 um hold between X and WX gated by A1
  coupled A1 to X through its channel. Fix: holds gated by GW, a quiet reference. Run: blk_tap tt.
- Loss from the holds' gate. Symptom: R at X 69 kohm with the holds on GW. Cause: the holds' gate
  capacitance in series with the reference's kilohms (diode and divider), near the peak of
  omega*R*C. Fix: 1 pF cmim from GW to VDDH. Run: scratch .ac at tt.
- GP1 tied to the well lagged X. Symptom: A1F 2.94 V average against 2.70 V. Cause: GP1's hold to
  WX (which lags X at the peaks by 0.6 V) opened P1 at each peak. Fix: GP1's hold to X, MT1 and MW1
  4 um. Run: scratch transients at tt.
- PDM between two faults. Symptom: PDM held at VDDH put 3.61 V across MND (tt); PDM held at GW with
  MNC's gate at VDDH turned MNC on and dragged GP1 down: R at X 7 kohm. Fix: MNC's gate and PDM
  both at GW. Run: scratch .ac and transient at tt.
- On-state nodes with no path. Symptom: WX and the clamp node MD moved 0.4 to 0.5 V with rshunt
  (pass state, X at VDDH, ss_cold). Cause: MW1/MW2 and ML are all off with X at VDDH. Fix: MWP (WX
  to VDDH, gate GP1) and MLP (MD to X, gate GP1). Run: scratch rshunt-sensitivity sweep.
- MA was the tap's main loss. Symptom: R at X 91 kohm (MA 2 um, wider N1F). Cause: MA's on
  resistance at X = VDDH in series with N1's gate capacitance. Fix: MA 0.5 um: 174 kohm. Run:
  scratch .ac at tt and ss_cold.
- Force path 202 ohm at ss_hot (already so before). Cause: 40 um + 60 um at 125 C and VDDH 3.0 V.
  Fix: N1F 50 um, N2F 160 um: 71 ohm. The quieter A1F then put 3.56 V on stage 1 at sf_cold; fix:
  A1F's bias share raised to 0.83 GW and its bias 100 kohm. Run: blk_tap ss_hot, sf_cold.
- MSP's gate left on in the on state. Symptom: GN1F 2.95 V and 130 uA from MUP into X in the Ron
  state (1.3% on the reading). Cause: MSP's gate moved from EN to VBL (stress at ff_hot) and stayed
  low when on. Fix: gate GL, VBL off and VDDH on (MGLN, MGLP). Run: scratch op of the on states.
- The bench's first op at sf_cold. Symptom: 'Transient op failed' after gmin and source stepping,
  trouble at en0; each instance alone converged in 14 to 164 iterations. Fix: itl1 300 in blk_tap.
  Run: blk_tap sf_cold.
- Not fixed: GP1's and WX's dead band for X between VDDH - 0.3 and VDDH - 0.2 V holds only by
  picoamperes; with rshunt 1e12 the tt sweep found a second solution there (P1 on). The old clamp
  MDP/MSP put back (gate GN1F) made it worse at ss_cold (its switch opens in that same solution);
  a 1/0.45 um MHG removed it at tt but raised the ff_hot leak to 2.2 uA. Run: scratch sweeps.
- Open: the whole core's operating point at ss_cold. Symptom: sparam at ss_cold (after `make
  opstate-update`) held the stacks-off state after dynamic gmin stepping and found no operating
  point with the stacks on ('Transient op failed ... trouble with node rfin'); the previous tap ran
  the same deck directly. Cause, narrowed down on copies of that deck: GW, the diode-made hold
  reference. With GW from an ideal source at the same level (0.75 VDDH) both states converged
  directly; removing the holds, or the bias nodes' nodesets, or raising itl1 did not help. A
  resistive GW (0.78 VDDH) made the core converge without the bias nodes' nodesets, but the
  holds then lose their tracking of the PMOS threshold: blk_tap found no operating point at
  sf_cold, leaked 2.0 uA from X = 0 V up at ss_cold (the dead-band second solution) and 0.53 uA at
  ff_hot. Not fixed; the tap is committed with the diode. Runs: build/h3_sp_ss_cold, scratch
  copies of its deck (build/scr/spA to spI), blk_tap on the resistive variant.

### The redesigned tap was not taken: the whole circuit found no operating point at sf_cold
- Symptom: with the tap above merged (every node with a DC path), CI at commit 8f9fd13 ended
  SIGNOFF FAIL: p1db at sf_cold and VDDH 3.0 V and ron at sf_cold found no operating point (Newton
  from the nodesets, then gmin and source stepping, all failed; first warning a singular matrix at
  an internal node of the A1S feed's rppd segments); sparam at sf_cold needed gmin stepping; the
  opstate bench itself found none at sf_cold (`signoff sim signoff/lira.toml opstate --corner
  sf_cold`). A stage-2 gate from GW (P2G) had brought the stress row to 3.57 V at tt, VDDH 3.6 V.
- Cause: not found in the time given; tighter tolerances, abstol 1e-10, gmin 1e-11, nodesets for
  the rppd's internal nodes and an op before the transient each still failed on a copy of CI's ron
  deck at sf_cold.
- Fix: lira_tap, blk_tap and docs/notes-tap.md are back to the tracker tap (commit before the
  merge); with it sparam and ron ran by direct Newton at sf_cold, ss_cold and ff_hot, and p1db at
  sf_cold, VDDH 3.0 V, ran. The taps' DC paths (budget_tap_dc_path) and the stress row stay open.
- Run: CI at 8f9fd13 (fresh clone); scratch copies of its ron deck at sf_cold; signoff sim of
  sparam and ron at sf_cold, ss_cold, ff_hot and p1db at sf_cold after the revert.

## The startup bench judged a run that had stopped short
- Symptom: mismatch sample 1 at tt stopped at 1.1753 us (time step too small, the stacks turning on
  as VDDL rises) and the bench still printed wrong_states = 0 from the part it had run.
- Cause: the control loop judged whatever the transient left, without checking its end time.
- Fix: a run whose last point falls short of its end prints no figures (the row then fails); the
  steps are capped at 60 ps (70 ps stopped that sample with and without KLU; 60 ps ran it).
- Run: `signoff sim signoff/lira.toml startup --corner tt --samples 8`, then every corner.

## modulate's first step after the operating point
- Symptom: in the taper sweep, modulate stopped at its first step (time step too small at 1e-20 to
  1e-14 s, trouble with node rfin) for xds = 0 at tt and xds = -1 at ss_hot, in both carrier runs.
- Cause: with the default abstol (1e-12 A) the nanoampere nodes of the first step did not converge.
- Fix: modulate runs with abstol 1e-10 A (its currents are milliamperes); a scratch copy of each
  failing deck then ran its first nanosecond (reltol 1e-4 did too, at more cost). A run that stops
  short now ends the deck with no figures.
- Run: scratch copies of the sweep's failing modulate decks, 1 ns each.

## The stress row at VDDH 3.6 V: the third attempt (lira_tap)
- Symptom: p1db's stress row at VDDH 3.6 V read 3.61 to 3.85 V (CI at commit 78a77ed), on lira_tap:
  XMSFP (gate EN = 0) carried GN1F up to 3.85 V at ff_hot; stage 2 saw A1F at 3.8 V; P2F and P2S,
  gates at VDDH with their pins at 0 V, 3.60 V plus ripple.
- Cause: P1F pumped A1F from its 2.23 V bias to 3.27 V mean: its gate GP1, held at max(VDDH, X) by
  the trackers MT1 and MT2 alone, lagged X's peaks by 0.3 V, so P1F conducted into A1F at each peak
  (a scratch deck of the tap alone, the devices removed one at a time: only without P1F did A1F stay
  at its bias).
- Fix: a 15 fF MIM (XCBT) from X to GP1, so GP1 rides with X (A1F 2.57 V mean, ff_hot, tap alone);
  P2F's and P2S's gates 2% below ENB when off (2 kohm over 100 kohm). The row is met at every corner
  at 3.6 V: 3.556 to 3.582 V, now on the drawn stack's device 1 (the taps' worst 3.53 V); 3.302 V at
  3.0 V, ff_hot. Power at tt 84.29 mW (83.85 before). Details and the variants tried:
  docs/notes-tap.md, "Third attempt at the stress row".
- Runs: scratch decks (tap alone, 200 ns); `signoff sim signoff/lira.toml p1db --corner C --at
  vdd=3.6` at the five corners, p1db at ff_hot and 3.0 V, sparam and ron at ss_cold and sf_cold,
  modulate and blk_tap (every corner).

## A capacitor's series resistor on a tracker-held node stopped the operating point
- Symptom: with XCBT's plus pin on GP1, p1db (VDDH 3.6 V) and ron at sf_cold and ss_cold, and sparam
  at sf_cold, found no operating point (Newton from the nodesets, dynamic and true gmin stepping,
  source stepping, then 'Transient op failed').
- Cause: the kit's cap_cmim puts 55 mohm between its plus pin and the capacitor. At DC GP1 is held
  by the trackers' leakage alone (femtosiemens at -40 C; budget_tap_dc_path), so GP1 and the
  model's internal node made a pair joined by 18 S and held to everything else by next to nothing: a
  nearly singular matrix. On a scratch copy of ron's deck at sf_cold (op only): the capacitor removed,
  Newton converged; the stage-2 dividers removed instead, it did not.
- Fix: the plus pin at X, which the board holds at DC: the same copy converged directly (2 s), and
  p1db, ron and sparam then ran at both cold corners.
- Runs: copies of ron's deck at sf_cold (build/t3_ron_sf, scratch); signoff sim of p1db, ron and
  sparam at ss_cold and sf_cold after the fix.

## blk_bias found no operating point at the cold crossing and stopped on its switch model when hot
- Symptom: blk_bias at the crossing x_ss_cold_3v6 (ss, -40 C, VDDH 3.6 V): dynamic and true gmin
  stepping, source stepping and the transient op all failed ('Transient op failed, timestep too
  small', trouble with node xm.pgh); at ss_cold the same (trouble with node on). At x_ss_bcs and at
  ss_hot (ss, 125 C, VDDH 3.0 V) the transient stopped at 5.046 ns: 'Timestep too small ... trouble
  with node "gsw"', the gate of the bench's stack switch. Only the .ac figures were printed.
- Cause, operating point: the bench had no nodesets, so each of its nine lira_bias instances started
  Newton with every node at 0 V. Each instance alone converged only by gmin stepping (direct Newton
  failed for all but xr0 and xrh); together every homotopy failed at the slow cold corners. The cell
  has no latch (with its inputs held, the interlock loop is broken by ON or openb), but its NAND
  stacks' inner nodes (x1 to x5) are held in some states by leakage alone, femtoamperes at -40 C,
  and the kit's PSP devices (OSDI) put no gmin across their junctions: in the failed iterations
  x2, x3 and x4 sat at -0.6 to -1.9 V. With nodesets on every driven node from the commanded state the
  whole deck converged by direct Newton (scratch op, build/scr/c1); rshunt 1e12 alone got no further
  than source stepping.
- Cause, time step: the switch model was one sg13_hv_nmos 3000u/0.45u with all of VDDH across it,
  its gate stepped by a 0.1 ns pulse through 10 ohm. At Vds near 3 V and above, the kit's hv PSP
  drain charge has a pole in Vgs: dQd/dVg (.ac of the device alone) rose to +4 nF at Vgs 1.450 V and
  jumped to 88 pF at 1.452 V (Vds 3.08 V, ss, 125 C; at Vds 3.6 V the pole sits at Vgs 0.73 V; none
  below 2.5 V), against about 5 pF of gate. The trapezoidal step through it could not converge. The
  device alone (its gate pulse, Lf, 2.4 pF at X, B held at VDDH) stopped at 5.047 ns at ss 125 C
  and ran at ss 27 C, tt and ff, with gear, or with a 1 ns gate edge. lira_stack never puts VDDH
  across one device (three in series, DC shares 1:2:3).
- Fix (bench only, ip/ unchanged): benches/blk_bias.sp wraps the cell in `bst` (ON = st_on, open when
  st_open = 1), whose nodesets start pn, p1, pg, pgl, pgh, nn, n1, n2, ng, s3, s4, ngl and openb at
  the commanded state (the stacks' inner nodes are left to Newton); every instance uses it. The
  switch is a conductance from X to GND that rises linearly with its control above 0.7 V, like a MOS
  in triode, to 1/1.2 ohm (lira_stack's Ron) at VDDH, with 180 kohm off (the stack's R_ds chain),
  driven by the same 0.1 ns pulse. Every operating point of the seven runs (tran and the three .ac)
  now converges by direct Newton, no stepping.
- Figures (before, after): Cb, R_out, Re Z(B), R_out*Cb, the ring limit and the open-state currents
  come from the static instances and did not move where they ran before; the switching figures move
  with the switch (Ron 1.2 ohm against about 0.5 ohm): bias_power_mw 27.97 -> 28.95 (tt), 33.51 ->
  34.79 (ff_hot), 31.31 -> 32.12 (sf_cold); bias_b_min_v -1.18 -> -1.20 (tt), -1.40 -> -1.45
  (ff_hot), -0.73 -> -0.76 (sf_cold). New at ss_cold, ss_hot, x_ss_cold_3v6, x_ss_bcs: Re Z(B)
  0.736, 0.931, 0.697, 0.971 ohm; Cb 65.3, 65.6, 65.3, 55.6 pF; R_out*Cb 0.053, 0.071, 0.049,
  0.060 ns; open leakage within the rails 0.0000005, 0.131, 0.0000027, 0.131 uA.
- Runs: signoff sim signoff/crossings/crossings.toml blk_bias --corner x_ss_cold_3v6 and x_ss_bcs, and
  signoff sim signoff/lira.toml blk_bias at tt, ss_cold, ss_hot, sf_cold, ff_hot, before (HEAD c1c8ef6;
  sf_cold from a scratch copy of its deck) and after; scratch decks build/scr/c1 (op per instance,
  nodesets, rshunt), build/scr/c2 (the switch alone, corners and edges; .ac of its charges).

## The faster level shifter moved pad B's edge against the gates' (modulate's edge at tt)
- Symptom: after lira_ls's attempt 3, modulate at tt printed edge_ns 1.213 ns (the falling phase
  transition; the rising one 0.946) against 1.046 ns before; still within row 4's 2.5 ns.
- Cause, as far as it was followed: with the new cell every control edge reaches the core earlier,
  and the bias path more so than the gates: in a copy of modulate's first run at tt, stack A's gate 1
  moved 0.03 to 0.06 ns earlier, pad B's 50% crossing 0.10 to 0.18 ns earlier (its off-edge most),
  and the ON_A shifter's outputs changed their order: on a rising control edge OUTB followed OUT by
  0.1 ns and now switches with it; on a falling one OUTB led OUT by 0.05 ns and now follows it by
  0.11 ns. The phase transition at RFOUT is the sum of the stack's switching and B's
  swing through Lf, so the edge depends on how far B lags the gates; that was not tuned again.
- Fix: none; the row is met (CI figures in the README).
- Run: `signoff sim signoff/lira.toml modulate --corner tt` before and after (build/t6_mod, build/t9_mod);
  copies of its run 1 with the old and the new lira_ls, control edges, gate 1 and pad B timed
  (scratch).

## Pad B rang below ground at each on-edge: nothing held it (design review R10)
- Symptom: modulate's b_min_v -0.69 V at ss_hot at 100 Mchip/s (-0.34 ss_cold, -0.28 tt), -0.70 V at
  200 Mchip/s; blk_bias -1.20 V at tt.
- Cause: in a copy of modulate's run 1 at ss_hot with Lf's current, the bias gates, the stack's gates, B
  and X saved: at each on-edge the bias PMOS lets go of B 1.45 ns after ON_A, the stack shorts X at
  1.9 ns, and the NMOS gate, made by a 20u PMOS (slowed by the bias edge sweep, design review R6),
  reached mid-rail only at 5.1 ns. For 3.6 ns nothing held B: Cb, at VDDH, emptied through Lf
  (0.14 A) into the shorted X and B fell to -0.67 V before the NMOS took it. B's fall draws nothing
  from VDDH (Cb empties into VSS on chip), so slowing that side bought no droop.
- Fix: lira_bias's xngp 20u -> 150u (160u stopped the opstate bench's operating point); the NMOS
  takes B about 1 ns after the PMOS lets go: b_excursion_v at most 0.195 V (ss_hot) at 100 Mchip/s,
  0.35 to 0.48 V at 200 Mchip/s (B floats in the interlock's dead time). Two other attempts
  (400u with wider stages before it; the stack's input delayed in lira_drv) are in docs/notes-lsbias.md.
- Run: `signoff sim signoff/lira.toml modulate --corner C` at d4b80d6, every corner.


## The model's on-state loss was low at the slow corners: the ground is more than its bond
- Symptom: the model bench's first cut gave il_on_err_db 0.122 dB at ss_cold and ss_hot (0.018 at tt),
  the model's on-state loss under the transistors'; each port's own Z matched the circuit's to 0.03 %.
- Cause: the model took the stack ground bond (0.1 nH) alone as the chip's ground; VDDL's 20 pF of
  decoupling with its 1 nH bond resonates near 1.1 GHz (nearer 1 GHz with the ss capacitor models), so
  part of each stack's ground current returns through VDDL (pending: vddl_decap_resonance).
- Fix: tools/model.py measures z_gnd as the chip's whole ground to the board's (the ground bond beside
  each supply bond through its on-chip decoupling, each read from its line); 0.040 dB after.
- Run: `signoff sim signoff/lira.toml model --corner ss_hot` at ab4b5b8, then at df94483.

## Operating points found by gmin stepping (a second path)
- Symptom: the model bench's block deck left the enabled tap to Newton (benches/opstate.spice holds
  normal mode only): every corner went through ngspice's dynamic gmin stepping without a word, and
  sf_cold stopped on a singular matrix at node xt.bf4. A search of CI's logs at 30c2391 then found
  the same note in blk_drv at every corner (no nodesets) and in servo's loaded case at ss_cold and
  sf_cold (its nodesets had the shunts carrying no returned current).
- Cause: a start that is not the commanded state; ngspice then takes a homotopy and says so in a Note.
- Fix: the enabled tap's nodes from its logic (tools/model.py); blk_drv starts from side A of the
  core's commanded state (benches/opstate_side_a.spice, made by `make opstate`); servo's loaded case
  starts its servo nodes at their mean in its own transient; tools/servo.py's run_ngspice, which the
  model's and servo's runs share, fails on gmin or source stepping.
- Run: `signoff sim signoff/lira.toml model --corner sf_cold` before and after 3ada290; blk_drv and
  servo at every corner after the fix: no stepping; blk_drv's figures as CI's at 30c2391 to the last
  digit, servo's least margins (pm_deg, gm_db) likewise, its loaded cases' margins within 0.03 deg.

## The planted model fault voided its own rerun at ss_cold
- Symptom: CI at 1a73fa7 ended SIGNOFF FAIL on faults: under tap_width (lira_tap's N1F 100 times wider)
  the model bench's block deck went to gmin stepping at ss_cold, so the command failed by its own
  one-path rule and the row had no value there; the other four corners caught it (il_off_db 2.89 to
  3.18 dB).
- Cause: Newton from the commanded state ran out of ngspice's 100 iterations with the eight blocks in
  one deck; each block alone converged, and the whole circuit's sparam under the same fault did too.
  `.option rshunt=1e12` on the block deck cured ss_cold but sent the unfaulted sf_cold to gmin stepping.
- Fix: `.option itl1=500` on the block deck (more iterations on the same path): no stepping under the
  fault at any corner, and the unfaulted figures are unchanged to the last digit.
- Run: `signoff sim signoff/lira.toml model --corner tt,ss_cold,ss_hot,ff_hot,sf_cold` with and without
  the patch, after the fix.

## The sequencer's first cut: a runt pulse on ON at test entry
- Symptom: the logic bench on the first cut of rtl/lira_seq.sv flagged "ON_A/ON_B changed twice in one
  instant" at every entry (206 failures on the RTL); the gate netlist's zero-delay run showed none.
- Cause: the output select switched at CHIP's rising edge, so CHIP's rise passed to ON for the select
  flop's clock-to-output time.
- Fix: the select (sel) takes the mode at CHIP's falling edge, while CHIP is low.
- Run: `signoff sim signoff/lira.toml logic --corner tt` on the first cut (4039151), then at 7460056.

## The sequencer's outputs followed unsettled inputs after reset, and fell apart in reset
- Symptom: the first cut's reset test read ON unknown while RST_N was high and the inputs still unknown
  (40 samples on each netlist); and with RST_N pulled low in test mode HIZ and TAP fell two flop delays
  after ON, where the model counted 10 ON changes with a pad B open (reset_rings 10).
- Cause: ON followed CHIP as soon as RST_N rose; HIZ and TAP left reset only through the reset
  synchroniser's flops.
- Fix: ON passes a gate of RST_N and the synchronised release (rst_s2): after power-up it stays low
  until CHIP has clocked twice; every output passes a gate of RST_N.
- Run: `signoff sim signoff/lira.toml logic --corner tt` at 7460056 and f999b91.

## The clock tree put 1.8 ns between CHIP and ON
- Symptom: the flow bench's first run placed eight clock-tree buffers (four of them delay buffers)
  between CHIP and ON_A: 1.81 ns at the slow corner against the 2 ns budget.
- Cause: the tree builder took the ON select for a clock gate and does not read the SDC's stop of the
  clock's sense there.
- Fix: flow/pre_cts.tcl leaves the select's nets out of the tree and sets the delay buffers' derate to
  0: 1.10 ns. A later run spent 161 of its 174 s on one Metal3 spacing fault beside CHIP's pin at the
  die's edge; the pins now sit in the middle of the top edge (flow/io.tcl) and routing takes 10 s.
- Run: `signoff sim signoff/lira.toml flow --corner tt` at 487e410.

## HIZ rose 49.7 ns after ON: one period is the 50 ns with no margin
- Symptom: ron through the top cell, with HIZ rising one CHIP period after ON as the plan words it, read
  hiz_after_on_ns 49.82 (tt), 49.71 (ss_hot), 49.72 (ss_cold), 49.75 (sf_cold) against the 50 ns row.
- Cause: at the 20 MHz test clock one period is exactly the 50 ns that the plan asks, and ON's output
  passes one gate more than HIZ's (the select), about 0.2 ns.
- Fix: HIZ rises two periods after ON (100 ns at 20 MHz); HIZ still falls one period ahead of ON's
  change, where the same skew adds to the lead (50.14 to 50.23 ns).
- Run: ron at the five corners on h_top's tree at ec0b215; the logic bench at 3c9abca.

## Runs through the top cell cost 3.4 to 4 times their runs on lira_core
- Symptom: modulate at ss_hot and 200 Mchip/s took 518 s through lira against 140 s on lira_core (10 ps
  step cap); startup at tt 797 s against 186 s; ron 6.5 to 8 minutes a corner; CI at 14bd7d3 took 59
  minutes (signoff/pending, ci_time).
- Cause: the sequencer's 1008 sg13_lv MOS are evaluated at every step that the carrier sets, beside
  lira_core's devices; the plan's review (P7) had counted about 500 for a dozen flops.
- Tried: KLU and device bypass on the sequencer alone (opstate_seq: 36.9 s by default, 37.9 s with
  KLU, 39.5 s with bypass=1): nothing. Modulate's step cap from 10 to 20 ps: 305 s, every figure within
  0.7 % (amplitude 0.3031 against 0.3010 V, power 121.18 against 121.22 mW, chip errors 8 in both).
  Startup's 60 ps cap is its convergence limit (the note on startup's time steps above).
- Run: `signoff sim signoff/lira.toml modulate --corner ss_hot --at rate=2e8` and startup at tt, on
  lira_core and through lira, in the top-cell work (7a4149b).

## ron through lira stopped on a time step after a HIZ fall
- Symptom: the first ron through the top cell stopped at 1.327 us ("timestep too small", trouble with
  node rfin), 2 ns after a HIZ fall, in a 1.6 us run with three STEPs.
- Cause: not traced; the trapezoidal rule's ringing at an edge is the usual suspect on this kit.
- Fix: `.options method=gear`, and a run of 1075 ns (two STEPs), which never reaches that instant, so
  gear alone is not shown to cure it.
- Run: ron at tt in the top-cell work (before 39dcb64).

## ngspice control language: two traps met in ron through lira
- An `if` joins its words: `if (op_ga gt 0.9)` was read as the vector `op_gagt0.9`; benches/opstate.ctl
  puts vector names in parentheses of their own.
- `.save` limits the operating point's vectors too: ron's check of the on state before its .ac failed
  until the gates it reads (xl.xc.gga1, xl.xc.ggb1) were saved.
- Run: ron at tt in the top-cell work (39dcb64).
