# LIRA design review table

The plan's design review (LIRA design review of the plan: its three reviews, findings O1-O5, L1-L5,
B1-B4) and the second review of the plan (the five cases filed with it), each with the test or run
that shows where it stands, its figure, and that run. Every figure here is from the schematic (no
layout is drawn yet), from `signoff run signoff/lira.toml` (the whole configuration, CI at commit 034b6c0,
and for the review of the first cut CI at commit 6abce58) or from `signoff sim signoff/lira.toml BENCH
--corner C` where a line says so. The last section holds the review of the first cut (R1-R8) and of
the plan for the rest (P1-P5).

## Findings of the plan's review

| finding | where it stands | run and figure |
|---|---|---|
| O1 pad B is not an RF ground | closed at tt, sf_cold and ff_hot, open at the slow corners: Cb 50.1 pF on chip in lira_bias, R_out 0.66/0.70 ohm (pull-up/down), Re Z(B) aimed at 1 ohm or less; it reaches 1.10 ohm (off) at ss_cold and 1.28 ohm at ss_hot in the whole circuit, where the block bench gave 0.93 ohm; Lf sized in the whole circuit against C_X, Cb and the pad (sparam tuning) | sparam in CI at 034b6c0: rezb_on_ohm 0.743, rezb_off_ohm 0.675 at tt; 0.925/1.101 (ss_cold), 1.279/1.277 (ss_hot), 0.583/0.490 (sf_cold), 0.832/0.598 (ff_hot); blk_bias: bias_rez_b_ohm 0.659 (tt), 0.928 (ss_hot), 0.785 (ff_hot) (docs/notes-lsbias.md) |
| O2 the gate branch loses most where it is placed | closed: every gate rides (omega*R_g*C_g(off) = 130, 66, 44) and the boost stage drives it only during edges; the gate branches' share of the off-state loss is printed | blk_stack at tt: gates_shunt_kohm 41.7 (as a shunt at X), stack_shunt_kohm 11.1 |
| O3 each edge pushes Cc*VDDH through the hybrid | measured and removed from the edge: modulate runs twice with the carrier inverted; the carrier-independent pulse is printed on its own; tools/modulate.py has a known-answer test with a pulse added (tests/test_modulate.py). The pulse itself (3.0 V peak at RFOUT at tt) is not reduced: a PA input sees it | modulate: pulse_v 3.04 V at tt, edge_ns 1.376 ns |
| O4 the test switches' PMOS have no workable body | closed in lira_tap: each stage-1 PMOS well follows max(VDDH, X) through tracker devices (not a large rppd: the kit's rppd adds 90 fF at X for 1 Mohm); the tap loads X in p1db and modulate | blk_tap: tap_leak_xpos_ua 0.0085 (tt), 0.029 (ff_hot) from X = 0 to VDDH + 3.6 V; tap_cx_off_pf 0.032 (docs/notes-tap.md) |
| O5 the top device's gate oxide over its rating | improved, not closed: each gate has its own off level (T1 = 0.533 VDDH, T2 = 0.2 VDDH, 0) from lira_drv's divider; with bulk pinning device 1's gate (gate-to-substrate capacitance in accumulation) its |Vgd| still reaches 3.18 V at 15 dBm and 3.0 V, 3.40 V at 3.6 V, over the 3.3 V budget and the model cards' 3.0 V | p1db: stress15_vgd1_v 3.18 (tt, VDDH 3.0 V), 3.40 (tt, 3.6 V), 3.43 (ss_hot, 3.6 V) |
| L1 the same at its limit (ff_hot, no RF; Vds of device 1) | as O5; device 1's DC share is 0.17 of VDDH, its Vds at 15 dBm 2.79 V (tt, 3.3 V) | p1db: dc_share1, stress15_vds1_v |
| L2 pad B rings below ground | closed in the driven states: R_out under 1/4 of sqrt(Lf/Cb); the test-mode ordering of HIZ is the sequencer's (not built yet, on the pending list) | modulate: b_min_v -0.164 V at tt; blk_bias: bias_b_min_v -0.187 (tt), -0.347 (ss_hot) |
| L3 power-up leaves the level shifters random | closed: lira_ls holds OUT = 0 while VDDL is absent (a VDDL-absent detector, and n2 held high), both supply orders, 15 dBm applied, samples every 10 ns from VDDH passing 2.5 V | startup: wrong_states 0 at tt; other corners and 8 mismatch samples in the run's table |
| L4 the test PMOS conduct above VDDH | closed as O4 | blk_tap: tap_leak_xpos_ua as above; tap_stress_xside_v 3.23 (tt) |
| L5 the level shifter's worst case outside the corners | closed: sf_cold is a corner of the locked limits; lira_ls sized there | blk_ls at sf_cold: ls_delay_rise_ns 0.638, ls_delay_fall_ns 0.653, ls_wrong_states 0 |
| B1 the off-state shunt budget was spent twice | closed at tt: each part's shunt at X printed on its own | blk_stack at tt: stack_shunt_kohm 11.1, tap_shunt_kohm 78.4; sparam: il_off_db 0.519 dB at tt |
| B2 stacking barely divides the swing in bulk | confirmed and designed for: device 1 takes 88% of the RF and 17% of the DC; the taper sweep records P1dB, edge and device 1's stress against x | p1db at tt: rf_share1 0.88, dc_share1 0.17; docs/taper.md |
| B3 on-state IL fails at ss_hot | closed: Ron 1.16 ohm at tt; il_on at ss_hot within the row | sparam: il_on_db 1.26 at ss_hot; blk_stack: ron_dc_ohm 1.16 at tt |
| B4 phase matching against bias settling | closed at the corners run: Lb 2.8 nH = 0.8 of Z0^2*C_X with Cc 10.8 pF and Lf 19 nH | sparam in CI at 6abce58: phase_err_deg 4.81 (tt), 6.95 (ss_cold), 6.62 (ss_hot), 3.45 (sf_cold), 2.23 (ff_hot); phase_mc 4.74 to 4.86 over 10 samples |

## Cases of the second review of the plan

| case | held for the plan? | where it stands | run and figure |
|---|---|---|---|
| 1 the lumped branch-line hybrid cannot meet rows 1 and 2 | held: with ideal terminations it lost 2.09 dB off at 1 GHz and missed 180 deg by 51 deg at 0.9 GHz | fixed: a two-winding quadrature hybrid (3.95 nH windings, k 0.95, 1.55 pF at each end) in benches/board.spice | nodal solution during design (docs/design-notes.md); sparam: il_off_db, il_on_db, phase_err_deg met at every corner (table above) |
| 2 the benches omit the VDDH bond | held | fixed in the benches, open on chip: board.spice has the VDDH (0.25 nH), VDDL (1 nH) and common ground (0.1 nH) bonds in every bench; lira_core has 1.3 nF of VDDH decoupling (cap_cmim, 0.87 mm2); the droop is the configuration's row review_droop (at most 0.3 V), unmet by a hair at tt and listed | modulate in CI at 034b6c0: vddh_droop_v 0.3006 (tt), 0.326 (ff_hot), 0.339 (sf_cold), 0.250 (ss_cold), 0.239 (ss_hot); with 1 nF 0.42 at tt (signoff sim) |
| 3 gate off-levels ratchet upwards | held (measured: 0.14 and 0.20 V with a 1.2 kohm divider) | improved, still open: a 600 ohm divider keeps each tap's rise to 0.15 V under continuous alternating chips, against the 0.1 V asked; the off-level margin is 1.0 V at 3.3 V, so 0.85 V stays; p1db is not yet run from the shifted levels | blk_drv in CI at 034b6c0: tap1_shift_v 0.150 (tt), 0.157 (ff_hot), tap2_shift_v 0.146 (tt), 0.152 (ff_hot); rows review_tap_shift and review_tap2_shift (at most 0.1 V), listed as unmet |
| 4 the sequencer has no clock for the 50 ns HIZ delay | held | not built yet: the rule is in the sequencer's pending row (CHIP as a test clock of at most 20 MHz; drop HIZ, change ON one period later, raise HIZ one period after that, at entry too; on exit drop HIZ before ON changes) | none yet |
| 5 one shared HIZ line floats the stack that should stay biased | held | fixed: lira_bias opens only when HIZ and its own TAP are both high; the ron bench prints the other stack's X during each test; row review_other_x holds it at 2.7 V or more, met at every corner | ron in CI at 6abce58: other_x_min_a_v 3.299 (tt), 2.999 (ss_cold, ss_hot), 3.599 (sf_cold, ff_hot) |

## Review of the first cut, and of the plan for the rest

| finding | where it stands | run and figure |
|---|---|---|
| R1 operating points fail at the slow corners and under mismatch | closed for every bench and corner run: each whole-circuit bench starts Newton from the commanded state (a nodeset for every node of lira_core, benches/opstate.spice, made by `make opstate` and compared by signoff's rebuilt check); the retry loops are gone (one sourced control file, benches/opstate.ctl); a state that does not hold is an error. Open at its cause: the taps' tracker nodes still have no DC path but leakage (signoff/pending, budget_tap_dc_path); the startup bench carries rshunt 1e12 (1 pA/V) for them; modulate's carrier rises over its first 2 ns | scratch op decks, 5 corners and 10 samples, both states: direct Newton in all 30, about 1 s each (docs/design-notes.md); CI at 6abce58: every run of sparam (5 corners, 10 samples), ron, p1db (both supplies), modulate (both rates) and startup (5 corners, 8 samples) gave its figures; the planted fault was judged and caught |
| R2 CI took 66 minutes | improved, not closed: CI takes 24.8 minutes on 8 cores (180 core-minutes); sparam and ron take seconds a run (they were 15 to 30 minutes when an operating point needed its later tries); startup takes 7 minutes a run under CI's load, over the 4 minutes a run may take (signoff/pending, budget_startup_time) | CI at 6abce58, runs x mean minutes under CI's load: sparam 15 x 0.11, ron 5 x 0.47, p1db 10 x 3.49, modulate 10 x 4.55, startup 13 x 6.99 (longest 7.97, ff_hot), blk_drv 5 x 1.03, the planted fault's 5 sparam runs 6 s in all |
| R3 the main job fails for a new user | closed: `make modulate` finds a Python with NumPy and Matplotlib (or installs Debian's), prints the figures and plots the run whatever a row says | `make modulate` on this commit: see the closing note of the issue |
| R4 stress beyond the plan | open (issue LIRA 2): no stress row yet; the figures are unchanged | p1db at tt: stress15_vgd1_v 3.18 V (VDDH 3.0 V), 3.40 V (3.6 V) |
| R5 static power in the off-level dividers | open (issue LIRA 2) | modulate: power_mw 114.0 at tt |
| R6 the bias edge's costs | open (issue LIRA 2): no sweep yet | modulate: vddh_droop_v 0.3006 V, pulse_v 3.04 V at tt |
| R7 row 6 fails at ss_cold | closed: the ron bench's 1 GHz probe drove X against the board's ground, so its Z took the 0.1 nH ground bond in series, which resonates near 1 GHz with the chip's capacitance from VSS (strongest at the slow corners); the probe now returns at VSS, the stack's bottom source and the four-wire reading's other Kelvin point (docs/design-notes.md) | scratch .ac of the ron deck at ss_cold: Z against the board's ground 1.324 + j0.745 ohm at 1 GHz, between X and VSS 0.987 - j0.030 ohm; `signoff sim signoff/lira.toml ron` after the fix: ron_err_a_pct 3.34 (tt), 2.74 (ss_cold), 5.00 (ss_hot), 2.83 (sf_cold), 4.36 (ff_hot) |
| R8 the drawn stack can change its loss through the netlist | open (issue LIRA 2): no layout yet | none |
| P1 a stress row on every device at 3.3 V can't pass | open with R4 (issue LIRA 2) | none |
| P2 a stack drawn before its taper is settled is drawn twice | open (issue LIRA 2) | none |
| P3 four minutes a run doesn't make 30 minutes of CI | see R2: 180 core-minutes, 24.8 minutes on 8 cores | CI at 6abce58 |
| P4 the whole circuit with its logic depends on a flow output | open (issue LIRA 3): no sequencer yet | none |
| P5 a model from the stack's block runs alone can't hold 0.3 dB | open (issue LIRA 3): no model yet | none |
