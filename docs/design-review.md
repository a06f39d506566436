# LIRA design review table

The plan's design review (LIRA design review of the plan: its three reviews, findings O1-O5, L1-L5,
B1-B4) and the second review of the plan (the five cases filed with it), each with the test or run
that shows where it stands, its figure, and that run. Figures are from the schematic unless a line names the drawn stack, from `signoff run signoff/lira.toml` (the whole configuration, CI at commit 034b6c0,
and for the review of the first cut CI at commits 6abce58, 78a77ed and 6e0c1b1 as each line says) or from `signoff sim signoff/lira.toml BENCH
--corner C` where a line says so. The last section holds the review of the first cut (R1-R8) and of
the plan for the rest (P1-P5).

## Findings of the plan's review

| finding | where it stands | run and figure |
|---|---|---|
| O1 pad B is not an RF ground | closed at tt, sf_cold and ff_hot, open at the slow corners: Cb 50.1 pF on chip in lira_bias, R_out 0.66/0.70 ohm (pull-up/down), Re Z(B) aimed at 1 ohm or less; it reaches 1.10 ohm (off) at ss_cold and 1.28 ohm at ss_hot in the whole circuit, where the block bench gave 0.93 ohm; Lf sized in the whole circuit against C_X, Cb and the pad (sparam tuning) | sparam in CI at 034b6c0: rezb_on_ohm 0.743, rezb_off_ohm 0.675 at tt; 0.925/1.101 (ss_cold), 1.279/1.277 (ss_hot), 0.583/0.490 (sf_cold), 0.832/0.598 (ff_hot); blk_bias: bias_rez_b_ohm 0.659 (tt), 0.928 (ss_hot), 0.785 (ff_hot) (docs/notes-lsbias.md) |
| O2 the gate branch loses most where it is placed | closed: every gate rides (omega*R_g*C_g(off) = 130, 66, 44) and the boost stage drives it only during edges; the gate branches' share of the off-state loss is printed | blk_stack at tt: gates_shunt_kohm 41.7 (as a shunt at X), stack_shunt_kohm 11.1 |
| O3 each edge pushes Cc*VDDH through the hybrid | measured and removed from the edge: modulate runs twice with the carrier inverted; the carrier-independent pulse is printed on its own; tools/modulate.py has a known-answer test with a pulse added (tests/test_modulate.py). The pulse itself (3.0 V peak at RFOUT at tt) is not reduced: a PA input sees it | modulate: pulse_v 3.04 V at tt, edge_ns 1.376 ns |
| O4 the test switches' PMOS have no workable body | closed in lira_tap: each stage-1 PMOS well follows max(VDDH, X) through tracker devices (not a large rppd: the kit's rppd adds 90 fF at X for 1 Mohm); the tap loads X in p1db and modulate | blk_tap after the third attempt at the stress row: tap_leak_xpos_ua 0.0007 (tt), 0.013 (ff_hot) from X = 0 to VDDH + 3.6 V; tap_cx_off_pf 0.037 (docs/notes-tap.md) |
| O5 the top device's gate oxide over its rating | improved, not closed: each gate has its own off level (T1 = 0.533 VDDH, T2 = 0.2 VDDH, 0) from lira_drv's divider; with bulk pinning device 1's gate (gate-to-substrate capacitance in accumulation) its |Vgd| still reaches 3.18 V at 15 dBm and 3.0 V, 3.40 V at 3.6 V, over the 3.3 V budget and the model cards' 3.0 V | p1db: stress15_vgd1_v 3.18 (tt, VDDH 3.0 V), 3.40 (tt, 3.6 V), 3.43 (ss_hot, 3.6 V) |
| L1 the same at its limit (ff_hot, no RF; Vds of device 1) | as O5; device 1's DC share is 0.17 of VDDH, its Vds at 15 dBm 2.79 V (tt, 3.3 V) | p1db: dc_share1, stress15_vds1_v |
| L2 pad B rings below ground | open: R_out is under 1/4 of sqrt(Lf/Cb), yet B rings below ground in the whole circuit and more in blk_bias, where the stack switch model shorts X 0.1 ns after ON (signoff/pending, budget_bias_ring); the test-mode ordering of HIZ and B in test mode: see the section on the test mode below | modulate at tt: b_min_v -0.30 V (100 Mchip/s), -0.66 V (200 Mchip/s) (signoff sim, build/t3_mod_tt); blk_bias at commit 584d167: bias_b_min_v -1.20 (tt), -1.84 (ss_hot); the first cut's -0.164 and -0.187 V at tt |
| L3 power-up leaves the level shifters random | closed: lira_ls holds OUT = 0 while VDDL is absent (a VDDL-absent detector, and n2 held high), both supply orders, 15 dBm applied, samples every 10 ns from VDDH passing 2.5 V | startup: wrong_states 0 at tt; other corners and 8 mismatch samples in the run's table |
| L4 the test PMOS conduct above VDDH | closed as O4 | blk_tap: tap_leak_xpos_ua as above; tap_stress_xside_v 3.22 (tt), 3.35 (sf_cold) |
| L5 the level shifter's worst case outside the corners | closed: sf_cold is a corner of the locked limits; lira_ls sized there | blk_ls at sf_cold: ls_delay_rise_ns 0.638, ls_delay_fall_ns 0.653, ls_wrong_states 0 |
| B1 the off-state shunt budget was spent twice | closed at tt: each part's shunt at X printed on its own | blk_stack at tt: stack_shunt_kohm 11.1, tap_shunt_kohm 78.4; sparam: il_off_db 0.519 dB at tt |
| B2 stacking barely divides the swing in bulk | confirmed and designed for: device 1 takes 88% of the RF and 17% of the DC; the taper sweep records P1dB, edge and device 1's stress against x | p1db at tt: rf_share1 0.88, dc_share1 0.17; docs/taper.md |
| B3 on-state IL fails at ss_hot | closed: Ron 1.16 ohm at tt; il_on at ss_hot within the row | sparam: il_on_db 1.26 at ss_hot; blk_stack: ron_dc_ohm 1.16 at tt |
| B4 phase matching against bias settling | closed at the corners run: Lb 2.8 nH = 0.8 of Z0^2*C_X with Cc 10.8 pF and Lf 19 nH | sparam in CI at 6abce58: phase_err_deg 4.81 (tt), 6.95 (ss_cold), 6.62 (ss_hot), 3.45 (sf_cold), 2.23 (ff_hot); phase_mc 4.74 to 4.86 over 10 samples |

## Cases of the second review of the plan

| case | held for the plan? | where it stands | run and figure |
|---|---|---|---|
| 1 the lumped branch-line hybrid cannot meet rows 1 and 2 | held: with ideal terminations it lost 2.09 dB off at 1 GHz and missed 180 deg by 51 deg at 0.9 GHz | fixed: a two-winding quadrature hybrid (3.95 nH windings, k 0.95, 1.55 pF at each end) in benches/board.spice | nodal solution during design (docs/design-notes.md); sparam: il_off_db, il_on_db, phase_err_deg met at every corner (table above) |
| 2 the benches omit the VDDH bond | held | closed: the bonds are in every bench; the droop (row review_droop, at most 0.3 V) is met with B's slower make side (design review R6) and 1.3 nF of decoupling | signoff sim modulate: vddh_droop_v 0.229 (tt), 0.275 (sf_cold, drawn stack); CI at 78a77ed |
| 3 gate off-levels ratchet upwards | held (measured: 0.14 and 0.20 V with a 1.2 kohm divider) | closed: shunt regulators hold each tap (design review R5); under 0.022 V at every corner under continuous alternating chips; at the start of a code, before the servo settles (0.3 us), modulate's 16 chips see 0.06 V | blk_drv: tap1_shift_v 0.0038 (tt), 0.0045 (ss_cold), 0.0161 (ss_hot), 0.0013 (sf_cold), 0.0044 (ff_hot), tap2_shift_v 0.0055 to 0.0215 (rows review_tap_shift, review_tap2_shift; CI at 78a77ed) |
| 4 the sequencer has no clock for the 50 ns HIZ delay | held | closed: see the section on the test mode below | as there |
| 5 one shared HIZ line floats the stack that should stay biased | held | fixed: lira_bias opens only when HIZ and its own TAP are both high; the ron bench prints the other stack's X during each test; row review_other_x holds it at 2.7 V or more, met at every corner | ron in CI at 6abce58: other_x_min_a_v 3.299 (tt), 2.999 (ss_cold, ss_hot), 3.599 (sf_cold, ff_hot) |

## Review of the first cut, and of the plan for the rest

| finding | where it stands | run and figure |
|---|---|---|
| R1 operating points fail at the slow corners and under mismatch | improved, not closed at its cause: every whole-circuit bench starts Newton from the commanded state (benches/opstate.spice: every node of lira_core as shares of VDDH and VDDL plus a constant, from three supply points, no node picked by name; `make opstate`, signoff's rebuilt check); one sourced control file (benches/opstate.ctl); a run that stops short prints no figure (startup, modulate, through one sourced check, benches/tranend.ctl). blk_bias starts each instance at its commanded state and now runs at the five corners and at the two crossings where it had stopped (docs/design-notes.md). The taps' tracker nodes still have no DC path (signoff/pending, budget_tap_dc_path): at X = VDDH, the normal off state, every max(VDDH, X) tracker sits at its crossover, where a tracker made of switches has no conductance, and a resistor there draws from X over the off state's DC range and loads X at RF; a redesigned tap with a DC path at every node failed the whole circuit's operating point at sf_cold and was not taken; a capacitor's 55 mohm series resistor on such a node stopped the whole circuit's operating point at the cold corners too, and is now on the X side (docs/design-notes.md) | CI at 6e0c1b1 (README): every run of every bench gave its figures; sparam at the four other corners (nominal) and at tt with 10 samples by direct Newton after the nodesets' change (build/t7_sp_C); CI at 8f9fd13 with the redesigned tap: SIGNOFF FAIL (p1db and ron at sf_cold, no operating point) |
| R2 CI took 66 minutes | closed: CI takes 17.8 minutes on 8 cores, 122 core-minutes of whole-circuit and block runs; startup runs in two power-ups (ON_A high and ON_B low in one) with reltol 2e-3 and KLU | CI at 6e0c1b1 (fresh clone), runs x mean minutes under CI's load: sparam 15 x 0.13, ron 5 x 0.50, p1db 10 x 3.36, modulate 10 x 3.63 (longest 4.96, ss_hot at 200 Mchip/s), startup 13 x 3.31 (longest 3.48), blk_drv 5 x 0.91; the planted fault's reruns 13 s; signoff/stack.toml about 1 minute |
| R3 the main job fails for a new user | closed: `make modulate` finds a Python with NumPy and Matplotlib (or installs Debian's), prints the figures and plots the run whatever a row says | `make modulate` on this commit: see the closing note of the issue |
| R4 stress beyond the plan | closed for the row: stress (p1db.stress_rf_max_v at most 3.6 V, both supplies, every corner), measured by tools/stress.py on every device of both stacks and both taps at the 15 dBm step, is met: lira_tap's third attempt (GP1 rides with X through a 15 fF MIM, so P1 no longer pumps A1; stage 2's PMOS gates 2% below VDDH) left the drawn stack's device 1 as the worst device; the stretch row stress_aim (3.3 V) is missed (signoff/pending) | CI at 6e0c1b1: 3.30 to 3.35 V at VDDH 3.0 V, 3.56 to 3.58 V at 3.6 V (device 1's Vgd; the taps at 3.53 V at most); before it, CI at 78a77ed: 3.61 to 3.85 V at 3.6 V on lira_tap's XMSFP and XP2F |
| LIRA 6 off-edge stress | stated: row stress reads the held off state; at normal-mode off-edges device 1 and the taps' N1F exceed 3.6 V \|Vds\| briefly (the datasheet, "Device stress at 15 dBm") | none: modulate saves no device nodes |
| R5 static power in the off-level dividers | closed: each tap is a shunt regulator (a 120 kohm reference, an NMOS shunt whose gate is coupled to the tap, an OTA servo); the driver draws 1.57 mW between edges at tt (18 mW before); power 83.7 mW at tt against the 90 mW aimed at | signoff sim modulate at tt after the bias change: power_mw 83.70; blk_drv: tap1_shift_v 0.004 (tt) to 0.016 (ss_hot), tap2_shift_v 0.006 to 0.022 |
| R6 the bias edge's costs | closed: sweep of B's make-side drive (tools/sweep_bias.py, make sweep-bias) against droop, pulse_v, edge_ns, chip_errors and power; chosen 40u/20u (from 300u/200u): B swings in 0.75 to 0.94 ns at tt, VDDH droops 0.23 V (tt), 0.28 V (sf_cold), 0.18 V (ss_hot); edge_ns 1.05 to 1.48 ns; pulse_v hardly moves (it is the stack's own step at X); reason in ip/lira_bias.spice | the choosing sweep's runs (schematic stack): droop 0.301, 0.287, 0.266, 0.232 V at tt for factors 1, 0.5, 0.25, 0.125 of the old widths; sf_cold 0.297, 0.276, 0.277 V at 0.25, 0.125, 0.0625; signoff sim modulate at tt on the drawn stack: vddh_droop_v 0.229 V, edge_ns 1.049 ns; docs/bias-edge.md |
| R7 row 6 fails at ss_cold | closed: the ron bench's 1 GHz probe drove X against the board's ground, so its Z took the 0.1 nH ground bond in series, which resonates near 1 GHz with the chip's capacitance from VSS (strongest at the slow corners); the probe now returns at VSS, the stack's bottom source and the four-wire reading's other Kelvin point (docs/design-notes.md) | scratch .ac of the ron deck at ss_cold: Z against the board's ground 1.324 + j0.745 ohm at 1 GHz, between X and VSS 0.987 - j0.030 ohm; `signoff sim signoff/lira.toml ron` after the fix: ron_err_a_pct 3.34 (tt), 2.74 (ss_cold), 5.00 (ss_hot), 2.83 (sf_cold), 4.36 (ff_hot) |
| R8 the drawn stack can change its loss through the netlist | closed for the units, open for the 5 %: Magic extracts each finger as a device (1080 of w = 10u), which halves the units' body resistance; layout/units.py joins them into the schematic's 540 ringed units (w = 20u, ng = 2, m = 180) with Magic's junction areas and capacitance; with the model's pre_layout = 1 and no wiring capacitance it reproduces the schematic's blk_stack to five digits. The drawn stack's own figures differ by more than 5%, from its layout (extracted overlap and wiring capacitance), not its units: stack_shunt_kohm 12.81 against 11.05, cx_off_pf 1.31 against 1.15, Ron equal (signoff/pending, budget_drawn_offstate); Lf retuned to 17.5 nH for it | blk_stack at tt, drawn (build/layout/lira_stack_units.spice) against --schematic; sparam phase_err_deg on the drawn stack 5.4 to 6.8 deg over the corners (CI at 6e0c1b1) |
| P1 a stress row on every device at 3.3 V can't pass | as planned: the row holds 3.6 V, the 3.3 V aim is a stretch row; see R4 | as R4 |
| P2 a stack drawn before its taper is settled is drawn twice | closed: lira_stack takes no parameters; its sizes are literals on its device lines, which layout/lira_stack.tcl reads, so a size change redraws; the taper sweep rewrites those literals in its copies and runs with --schematic at every corner (docs/taper.md): xds = -1 stays (xds = 0 puts device 1 at 3.7 to 4.2 V; xds = -2 holds it under 3.05 V, meeting the 3.3 V aim, for about 1 dB of P1dB: 18.1 dBm at ff_hot, VDDH 3.0 V) | docs/taper.md, from one run of tools/sweep_taper.py on 2026-12-23 (08:14 to 09:40 UTC) while the working tree changed: each point copied it when it started, so the tt, ss_cold and ss_hot points carry the first cut's driver and tap and the later points the new driver, and the ff_hot points' stress figure failed on a stale node list; three modulate points stopped at their first step, before modulate's abstol fix. Not rerun on the final commit; the choice rests on the stack's own figures there (P1dB and device 1's gate-drain voltage) |
| P3 four minutes a run doesn't make 30 minutes of CI | see R2 | as R2 |
| P4 the whole circuit with its logic depends on a flow output | closed: see the section on the test mode below | as there |
| P5 a model from the stack's block runs alone can't hold 0.3 dB | closed: see the section on the model below | as there |

## Review of the drawn design, and of the plan for the model and test mode

Figures from CI at commit 805d631 (`bash .ci/run` in a fresh clone, both configurations whole) unless a
line names another run; "drawn stack" is the stack redrawn for its wiring resistance, extracted with
capacitance only (layout/units.py's units) in signoff/lira.toml and with resistance (Magic's fingers)
in signoff/stack.toml.

| finding | where it stands | run and figure |
|---|---|---|
| R9 the drawn stack's wiring is fourteen times its channel | closed for the on state, open for the off state with wires: the stack is redrawn (each device 60 x 3 ringed units crossed the short way; Metal2 to Metal5 plates, TopMetal1 strips, six TopMetal2 fingers; X and S on TopMetal2); signoff/stack.toml extracts with resistance and holds row 6 and the project's Ron rows (1.3 ohm at tt, 2.5 at every corner): met, with the 1.28 ohm aim missed by 18 mohm (pending stack_ron_aim). C_X rose to 1.54 pF and Lf went to 15 nH; every locked row holds on the capacitance-only netlist. The recorded whole-circuit sparam with resistance meets row 1 (il_on 1.00 dB at tt, was 5.70) but misses row 2 (10.36 deg at tt, 13.20 at ss_hot) and takes il_off to 1.76 to 1.90 dB: the substrate-tie rings reach the VSS port through a Metal1 mesh of up to 64 ohm (the first drawing 1.44 ohm), in series with each device's body (signoff/pending, rc_offstate) | signoff/stack.toml in CI: stack ron_dc_ohm 1.2976 (tt), 1.935 (ss_hot), ron_err_pct at most 1.61 %; SIGNOFF PASS. make sparam-rc at 805d631 (docs/sparam-rc.md); the VSS mesh from the extracted netlist (resistance from the port to each body node, scratch solve) |
| R10 pad B leaves the rails at every edge | closed at 100 Mchip/s: the NMOS's make side (xngp) 20u to 150u, so the NMOS takes B about 1 ns after the PMOS lets go, before Cb rings through Lf into the shorted X; row b_excursion (at most 0.3 V, every corner) on max(VSS - B, B - VDDH) instant by instant on the chip's own rails; 200 Mchip/s printed (stretch row b_excursion_200, missed: pending) | modulate in CI: b_excursion_v 0.172 (ff_hot) to 0.196 V (ss_hot), was b_min_v -0.69 V at ss_hot; 0.35 to 0.46 V at 200 Mchip/s; vddh_max_v 3.89 V at most (sf_cold) |
| R11 no feedback amplifier's stability is shown | closed: command bench servo, each tap regulator's loop broken at its OTA's input gate by double injection in a spliced copy of lira_drv (the product carries no probe), with no edges and with the charge 200 Mchip/s chips return, measured at the corner; locked row stability met at every corner | servo in CI: pm_deg 82.2 deg at worst (sf_cold, loop T1, no edges), 83.3 at best; gain margin 27.6 dB, crossover 1.23 MHz at sf_cold |
| P6 a stability probe can't be placed from a plain deck | closed: tools/servo.py copies lira_drv out of $SIGNOFF_NETLIST as lira_drv_servo and fails unless each splice (the .subckt line, each OTA input gate, each shunt) matches exactly one line; tests/test_servo.py has netlists with the gate line missing and doubled | make unit (tests/test_servo.py) in CI: passed |
| P9 B's upper excursion against the nominal supply | closed: b_excursion_v is taken against lira_core's own VSS and VDDH pins after the bonds, instant by instant (benches/bexcursion.ctl), with the on-chip VDDH's highest printed beside it | as R10 |
| R12 wrong chips at 200 Mchip/s behind a met edge | the datasheet's figure is made: see the section on the test mode below | as there |
| R13 the pulse at RFOUT | the datasheet's figure is made: see the section on the test mode below | as there |
| R14 the taper's choice rests on a sweep of a changing tree | waiting; docs/taper.md predates the redrawn stack (pending docs_stale_sweeps) | none this issue |
| R15 the design notes have grown | waiting; the notes added here are a few lines each | none |
| R16 the drawn stack's picture can't be read | closed: see the section on the test mode below | as there |
| P7, P10 the model's CI time, a model fault | closed: see the section on the model below | as there |
| P8 the test mode through the real logic | closed: see the section on the test mode below | as there |

## The model (issue LIRA 4)

Figures from CI at commit 1a73fa7 (`bash .ci/run` in a fresh clone with an empty HOME, 21 minutes on 8
cores) and from the runs that a line names; transistor figures are the schematics' with the drawn stack
extracted with capacitance only, model figures are lira_model's (model/lira_model.sv) in Icarus 13.

| finding | where it stands | run and figure |
|---|---|---|
| P5 a model from the stack's block runs alone can't hold 0.3 dB | closed: each port's reflection is composed from block runs at the corner (the stack with its driver and tap at X; lira_bias's Z(B) driven and open; Cc and the pad loads from lira_core's own lines; the board's Lb and Lf at Q 30; the chip's ground as the ground bond beside the supply bonds through the on-chip decoupling), the hybrid as its four-port from board_hybrid alone, the ground common to both ports; nothing from the whole circuit (docs/notes-model.md). Locked row model_il met at every corner | model bench in CI: il_err_db 0.004 (sf_cold) to 0.041 dB (ss_cold); il_off_db model 0.594 to 0.647 against the transistors' 0.590 to 0.641, il_on_db 0.877 to 1.233 against 0.878 to 1.272, phase_err_deg 6.55 to 7.93 against 6.25 to 7.85. The first cut, with the ground bond alone, missed the on state by 0.122 dB at the slow corners (docs/design-notes.md) |
| P7 the model bench and the logic would take CI past 30 minutes | closed for the model: its bench runs small-signal block runs only (about 45 s a corner on one core: `signoff sim signoff/lira.toml model --corner tt`, 45.0 s), compression and edges run in pn127 at tt alone (about 2.4 minutes) and in model_cmp, which only `make model-vs-circuit` runs; the logic's share waits for LIRA 5 | CI at 1a73fa7, 21 minutes on 8 cores in all; its run folders' file times: startup 48 core-minutes, modulate 37, p1db 34, blk_drv 5, servo 4, sparam, ron, model and pn127 about 2 each (137 core-minutes); the planted faults' reruns 66 s |
| P10 a model fault caught by model_il shows the model not following the circuit | closed: the planted fault tap_width (tests/faults/tap_width.patch, lira_tap's N1F 4000 um in 400 fingers for 40 um in 4) is in a block the model is built from; the project rows model_il_off and model_il_on hold the model's own loss to row 1's 2.0 dB and model_il_off catches it, while model_il stays met under it | `signoff sim signoff/lira.toml model` at the five corners on a copy with the patch, at 1ec3b45's tree: model il_off_db 2.89 (ff_hot) to 3.18 dB (ss_hot) against the transistors' 2.88 to 3.16, il_err_db 0.004 to 0.041; the CI run at 1a73fa7 caught it at four corners and lost ss_cold to gmin stepping, since fixed (docs/design-notes.md); the final CI is in the closing note |


## The test mode, the top cell and the datasheet (issue LIRA 5)

Figures from CI at commit 14bd7d3 (`bash .ci/run` in a fresh clone with an empty HOME; its time is in
the issue's closing note) unless a line names another run; circuit figures are the schematics' with the
drawn stack extracted with capacitance only, now through the top cell lira (ip/lira.spice: the
sequencer's gate netlist on the kit's sg13g2_stdcell subcircuits joined to lira_core) in modulate,
startup and ron.

| finding | where it stands | run and figure |
|---|---|---|
| P4 the whole circuit with its logic depends on a flow output | closed: `make seq` runs the flow's own synthesis (ORFS's synth step on flow/config.mk, ihp-sg13g2) of rtl/lira_seq.sv and turns its netlist into SPICE on the kit's cells (tools/seq_spice.py: pins in the .subckt lines' order, VDD and VSS added, no 0 V alias); .ci/run (through make test), make modulate and the sweeps make it before anything simulates it; the flow bench runs the stock flow on its own; nothing of either is committed | CI: make seq, then the rebuilt check on the nodesets that start from it (benches/opstate_lira.spice) passed; 78 cells, 1008 sg13_lv MOS |
| P8 the test mode through the real logic | closed: ron runs lira in test mode at every corner (CHIP a 20 MHz clock through 50 ohm, TEST and STEP asynchronous to it, entry to A on, STEP to A off, STEP to B on), so row 6 and review_other_x are judged through the sequencer; project rows hiz_lead (HIZ's fall ahead of each ON change, at least one period), hiz_after_on (at least 50 ns) and b_excursion_test (at most 0.3 V) at every corner; modulate and startup run the top cell (rows main_tt, main_all, startup, startup_mc with the logic in the path; seq_delay, CHIP to ON at most 2 ns); the logic bench runs the RTL and the gate netlist that lira includes; the planted fault seq_hiz (HIZ raised at the edge where ON changes) is caught by logic_bench | ron in CI at 14bd7d3, through the sequencer: ron_err 2.69 (ss_cold) to 4.97 % (ss_hot), hiz_lead_ns 50.11 to 50.24, hiz_after_on_ns 99.70 to 99.84, b_excursion_v 0.102 to 0.148 V; review_other_x read 2.645 V at ss_cold there, its window then taking in A's off change, and 2.993 V in the held test states (`signoff sim signoff/lira.toml ron --corner ss_cold` at 989c185; the dip at a change, 2.20 V, is printed beside it: signoff/pending, other_x_change); modulate: seq_delay_ns 0.376 (ff_hot) to 0.734 ns (ss_hot); logic: failures 0 on both netlists (28,479 and 28,476 checks), the fault 2,900 |
| case 4 (second review) the sequencer has no clock for the 50 ns HIZ delay | closed: CHIP is the test-mode clock (at most 20 MHz); HIZ drops, ON changes a period later, HIZ rises two periods after ON (one period is the 50 ns asked with no margin: ron read hiz_after_on_ns 49.71 to 49.82 ns with one, as ON's output passes one gate more than HIZ's; docs/design-notes.md), at entry too; on exit HIZ and the taps fall a period before ON changes; TEST and STEP through two flops each; RST_N asynchronous with a synchronised release, every output low in reset and until CHIP has clocked twice after it | logic bench (rows logic_bench, logic_reset): 0 failures and 0 unknown outputs, STEP and TEST swept across the CHIP period, exit from every state, a STEP during a change, re-entry during an exit, RST_N in test mode; ron's hiz rows as above |
| L2 pad B rings below ground (its test-mode part) | closed for the test mode: every change of ON comes with the biases driving, and the model's count of ON changes with a pad B open (RINGS) stays 0 in the logic bench; B within the rails through entry and the STEPs | ron in CI at 14bd7d3: b_excursion_v 0.102 (ff_hot) to 0.148 V (ss_hot) through entry and two STEPs; logic bench: RINGS 0 and reset_rings 0 |
| R12 wrong chips at 200 Mchip/s behind a met edge | the datasheet's figure: 125 Mchip/s is the highest rate with every chip right at every corner (`make chip-rate` at 387e5b1, on lira_core before the logic was in the path: ss_hot reads 1 chip wrong at 150 and 4 at 175 and 200 Mchip/s; docs/chip-rate.md); through lira the 200 Mchip/s run reads more chips wrong (4 at tt, ss_cold and ff_hot, 3 at sf_cold, 8 at ss_hot, whose off-edges don't finish, so edge_200 has no value there): the sequencer's ON output rises in 1.38 ns into lira_ls's 66 fF (signoff/pending: edge_200, ls_in_load) | modulate at 200 Mchip/s in CI: chip_errors as listed |
| R13 the pulse at RFOUT | the datasheet's figure, with the note that keeps it from the PA's input (the datasheet, section "The pulse at RFOUT and pad B's excursion"); not reduced | modulate in CI: pulse_v as the datasheet's table |
| R16 the drawn stack's picture can't be read | closed: docs/lira_stack_layout.png shows the whole cell at datasheet size with its devices (M1 to M3), resistors (R_g1 to 3, R_ds1 to 3) and ports (X, S, GR1 to 3, GG1 to 3, VSS) named, beside a zoom | `make layout-png` at b9ddeb9 |
| P7 the logic would take CI past 30 minutes | open: runs through lira cost 3.4 to 4 times those on lira_core (the sequencer's 1008 lv MOS against the core's devices, evaluated at every carrier-bound step; KLU and bypass gave nothing); modulate's step cap went from 10 to 20 ps (every figure within 0.7 % at ss_hot, 200 Mchip/s); startup and ron stay over 4 minutes a run on one core (signoff/pending: ci_time) | CI at 14bd7d3: 59.1 minutes on 8 cores, about 378 core-minutes (startup 200, modulate 78, ron 44, p1db 37, the rest 20; 123 before the top cell); the final CI's time is in the issue's closing note |
