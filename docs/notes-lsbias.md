# Design notes: lira_ls and lira_bias (first cut)

Cells: `ip/lira_ls.spice`, `ip/lira_bias.spice`. Benches: `benches/blk_ls.sp`, `benches/blk_bias.sp`
(run with `signoff sim signoff/lira.toml blk_ls --corner C`). Ports unchanged:
`.subckt lira_ls IN OUT OUTB VDDL VDDH GND` and `.subckt lira_bias ON ONB HIZ HIZB TAP TAPB B VDDH GND`.

## Figures the benches printed

### blk_ls (lira_ls, 0.3 pF on OUT and on OUTB, IN through 50 ohm, 0.1 ns edges)

| figure | tt | sf_cold | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| ls_delay_rise_ns (IN to OUT) | 0.618 | 0.612 | 0.716 | 0.605 | 0.985 |
| ls_delay_fall_ns (IN to OUT) | 0.551 | 0.657 | 0.781 | 0.469 | 0.976 |
| ls_delay_outb_rise_ns | 0.622 | 0.602 | 0.744 | 0.590 | 0.982 |
| ls_delay_outb_fall_ns | 0.549 | 0.640 | 0.731 | 0.500 | 0.975 |
| ls_idle_uA (VDDH + VDDL, worse input state) | 1.50 | 2.36 | 1.40 | 1.50 | 0.84 |
| ls_release_vddl_v (VDDL at which the hold let go, in run a) | 0.868 | 0.945 | 0.911 | 0.837 | 0.861 |
| ls_wrong_states (a + b) | 0 | 0 | 0 | 0 | 0 |
| samples: a / a with VDDL absent / b | 315/166/115 | 321/177/121 | 307/163/107 | 321/169/121 | 307/163/107 |

Delays from `signoff sim signoff/lira.toml blk_ls --corner C` at commit 101caac (the first output
stages pulled down from the VDDL side; design notes, attempt 3 on lira_ls's delay); the idle current
and the release level were rerun there at ss_hot, sf_cold and ss_cold and did not move; the other
rows are the first cut's. With mismatch at ss_hot (`--samples 8`, the same commit): delays 0.965 to
0.992 ns, ls_wrong_states 0 in every sample. Before that change, with mismatch (`--samples 8`): ss_cold and sf_cold, 8 samples each, ls_wrong_states = 0 in every
sample; ls_release_vddl_v 0.911 to 0.915 V (ss_cold) and 0.939 to 0.987 V (sf_cold); delays within
about 20 ps of the nominal ones.

How the bench counts wrong states: samples every 10 ns from VDDH passing 2.5 V. Run a (VDDH ramps over
0.1 to 1.1 us, VDDL held at 0 V until 2.1 us, then ramps to 3.1 us): with VDDL under 0.5 V, OUT must be
under 10% of VDDH and OUTB above 90%; with VDDL from 0.5 V to 0.9*vddl, the safe state or the commanded
state (the same rule as the startup row: safe or commanded); from 0.9*vddl, the commanded state.
Run b (VDDL first, VDDH held at 0 V for 1 us): the commanded state at every sample. IN toggles with a
70 ns period at the vddl level throughout, also while VDDL is 0 V; a sample within 1 ns of an IN
edge is excused (the delay budget). A check of the checker: the same cell with its hold removed
gives ls_wrong_states_a = 176 at tt (build run, not kept).

### blk_bias (lira_bias, ON at 25 MHz, B into Lf 11 nH + 2.304 ohm, X with 2.4 pF and a stack switch)

The table below is the first cut's (the bench's switch then one 3000u hv NMOS; the make side before
design review R6 set it to 40u/20u). At commit 584d167 (the switch a conductance of 1.2 ohm on,
180 kohm off; every instance started at its commanded state; `signoff sim signoff/lira.toml blk_bias
--corner C`): bias_b_min_v -1.198 V (tt), -1.838 (ss_hot), -1.453 (ff_hot); bias_power_mw 28.95,
26.36, 34.79 (unloaded 23.15, 20.05, 26.60); Re Z(B), Cb and R_out*Cb as in the table. B's ring below
ground is open (signoff/pending, budget_bias_ring).

| figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| bias_rout_pu_ohm | 0.662 | 1.066 | 0.615 |
| bias_rout_pd_ohm | 0.697 | 1.077 | 0.840 |
| bias_rez_b_ohm (max of both driven states, cell alone, 1 GHz) | 0.659 | 0.928 | 0.785 |
| bias_rez_b_off_ohm / bias_rez_b_on_ohm | 0.625 / 0.659 | 0.910 / 0.928 | 0.589 / 0.785 |
| bias_cb_pf (seen at B at 10 MHz: 50.1 pF cmim + the output devices) | 60.6 | 65.7 | 55.9 |
| bias_ring_limit_ohm = sqrt(Lf/C)/4 | 3.37 | 3.24 | 3.51 |
| bias_rout_cb_ns | 0.042 | 0.071 | 0.047 |
| bias_b_min_v / bias_b_max_v | -0.187 / 3.326 | -0.347 / 3.027 | -0.251 / 3.621 |
| bias_power_mw (with Lf, X and the switch) | 29.3 | 26.2 | 35.7 |
| bias_power_unloaded_mw (same switching, nothing on B) | 24.0 | 20.6 | 27.9 |
| bias_b_delay_fall_ns / bias_b_delay_rise_ns (ON 50% to B 50%) | 1.07 / 1.57 | 1.27 / 2.34 | 1.10 / 1.61 |
| bias_b_fall_10_90_ns / bias_b_rise_10_90_ns | 0.41 / 0.25 | 0.64 / 0.37 | 0.40 / 0.25 |
| bias_hiz_leak_ua (open, worse of B = 0 V and B = VDDH) | 0.0018 | 0.131 | 0.933 |
| bias_hiz_i_bneg05_ua (open, B = -0.5 V) | 1376 | 2197 | 8218 |
| bias_hiz_i_bvddh05_ua (open, B = VDDH + 0.5 V) | -8591 | -13824 | -28810 |
| bias_static_b_hizonly_v (HIZ = 1, TAP = 0, ON = 0: stays driven) | 3.30 | 3.00 | 3.60 |
| bias_rout_hizonly_ohm | 0.662 | 1.066 | 0.615 |

Re Z(B) and R_out are taken from the cell alone (B to GND, nothing else on B): R_out from .ac at 1 kHz,
Re Z at 1 GHz. Power is the average VDDH power over four whole periods (45 to 205 ns).

Further build runs (not benches): shoot-through of the output pair, measured on a copy of the cell
with the output PMOS on its own supply and the output NMOS on its own ground: at most 9 mA drawn by
the PMOS while B falls and 4 mA by the NMOS while B rises, at all five corners, against 0.5 to 0.9 A
of edge current. Power split at tt: output stage 15.1 mW (55.6 pF swung by VDDH), predriver and the
output gates 8.9 mW. Open-state current against B: tt -0.3 V 1.7 uA, -0.2 V 0.05 uA, VDDH + 0.2 V
0.67 uA, VDDH + 0.3 V 32 uA; ff_hot -0.2 V 19 uA, VDDH + 0.1 V 9 uA, VDDH + 0.2 V 169 uA.

## What is unmet

1. lira_bias power: 24.0 mW per cell at tt with nothing on B, 29.3 mW with the bench's Lf, X and
   switch: about 48 to 58 mW for the two cells against "about 40 mW". The Re Z(B) budget at ss_hot
   sets R_out at about 1.1 ohm, so the output pair is 8000u hv PMOS and 2000u hv NMOS; their drains add
   about 10 pF to the 50 pF of Cb (15.1 mW with Cb) and their gates with the predriver take 8.9 mW. The
   loaded figure also holds about 5 mW of the bench's own timing: its switch shorts X 0.1 ns after ON
   while the PMOS turns off about 0.45 ns after ON, so VDDH drives Lf into the shorted X for that time.
   Options for the lead: count the output devices' 10 pF into Cb (a build run with 29 units, 39 pF of
   cmim and 49.7 pF at B: 21.0 mW unloaded at tt, -3.0 mW a cell, but Re Z(B) 0.976 ohm and B down to
   -0.44 V at ss_hot); let the stack turn on after the bias breaks (about -4 mW in the loaded figure);
   or accept about 50 mW (row 5 at tt still has room in its 120 mW).
2. lira_bias open state beyond the rails: with B at -0.5 V or VDDH + 0.5 V the output devices conduct
   1.4 to 8 mA and 9 to 29 mA (tt to ff_hot). It is the channels, not the junctions: with the gate tied
   to the drain the same devices carry 0.02 uA (tt) to 32 uA (ff_hot) for the NMOS and 1 uA to 313 uA
   for the PMOS (drain junctions 0.5 V forward). A gate held at its rail lets an 8000u or 2000u device
   conduct in subthreshold once B is 0.3 to 0.5 V past that rail. Gate tracking (the gate follows B past
   the rail) needs a released driver and a slow keeper, and only engages past one threshold voltage;
   the PMOS junction needs a switched n-well. Within the rails the leakage is at most 0.93 uA (ff_hot);
   the test procedure (X forced at VDDH, or 10 mA into the stack's Ron) keeps B inside them.
3. lira_ls delay at ss_hot: 1.05 to 1.14 ns (not one of the four corners asked; under 0.84 ns at
   those). hv gates are about 35% slower at ss_hot than at ss_cold (fan-out-4 stage 190 ps against
   140 ps). Larger latch devices and a bigger output chain gained under 30 ps.
4. lira_bias B delay (no budget given): 1.1 ns falling and 1.6 ns rising at tt, 2.3 ns rising at ss_hot,
   from ON at the cell's pin. The break-before-make interlock puts about ten gate stages in the rising
   path. If X must settle within 0.8 ns of the stack's off edge, the bias's ON should lead the stack's.

## Failures met, in order

Runs named "build" were exploration decks in the worktree's build/x (not kept); the others are the
benches above through signoff.

- lira_ls too slow, first cut (build run, tt): rise delay 1.24 ns. Two-inverter input, 0.3u/0.6u
  cross-coupled PMOS, two output stages (1u/0.5u then 6u/3u) from the latch node. Cause: the latch
  node's slow edge is the PMOS-driven rise, loaded by 10 fF of buffer gate, and a 3u NMOS or 6u PMOS
  into 0.3 pF. A fan-out-4 run showed an hv stage is about 55 ps at tt but about 140 ps at ss_cold.
  Fix in steps: three output stages (fan-out about 4) from a light latch node; 12u pull-downs with
  0.75u PMOS (16:1); the falling OUT edge (the slow latch edge) given the one-inverter input path.
  Still 0.99 ns at ss_cold (build run): latch, three stages and the lv inverter are each near their
  limit.
- A contention-free variant (series PMOS switched off from the buffer chain) gained nothing
  (n1 fall 208 ps at ss_cold, build run): the series devices' drains loaded the latch nodes.
- IN drives the n2 pull-down directly (one lv stage less on that side) through a cut device xmc2,
  which keeps IN from setting the latch while VDDL is absent. With xmc2 between n2 and xmn2 the falling
  delay rose to 1.34 ns at ss_cold (build run): the on cut device added xmn2's drain node to n2. Moved
  to the source side: 0.94 ns. Chains skewed towards each latch node's slow edge: 0.84 ns at ss_cold.
- The bench's wrong-state loop counted nothing and left files named "0.1*vh)" (build run, tt): in
  ngspice `let`, `<` and `>` are redirections. Fix: `lt`, `gt`, `and`, `or`, `eq`, `ne`.
- Hold let go too early (blk_ls at tt, build run): ls_wrong_states_a = 3, OUT high with IN low at
  VDDL 0.73 to 0.75 V during the VDDL ramp. Cause: the first detector (1u NMOS on VDDL against a
  0.3u/20u PMOS) let go at VDDL 0.66 V (tt), 0.52 V (ff_hot), while the latch needs 0.78 V (tt) and
  0.86 V (ss_cold, sf_cold) to flip (build sweep of a copy without the hold). The bench's IN at full
  vddl set the latch through xmn2, and inb at VDDL level could not reset it. Fix: the detector's load
  is a replica of the latch's contention (hv PMOS at L 0.45u against the VDDL-gated NMOS at a ratio
  of 12, the latch's being 16), switched off once VDDL is good (hysteresis; a 0.3u/20u keeper remains).
  It lets go at 0.82 to 0.95 V (DC), 0.05 to 0.14 V above the latch's own minimum at every corner and
  0.13 V under 1.08 V at sf_cold. The replica was then made 4x wider for matching; it conducts only
  during the VDDL ramp.
- bias bench: `v(br1)[0]` fails in an .ac plot of one point (the vector is a scalar). Fix: `v(br1)`.
- lira_bias shoot-through, first cut (blk_bias at tt, build run): 35.9 mW, up to 0.3 A from VDDH to
  GND at each on-edge. Cause: skewed drivers without an interlock, and the NMOS gate chain was one
  stage shorter than the PMOS one, so ng rose before pg. Fix: interlocked gates (pg may fall only with
  ng sensed low; ng may rise only with pg sensed high): 21.8 mW unloaded.
- lira_bias slow after the interlock (build run, tt): B rose 2.8 ns after ON. Cause: drivers sized
  on triode Ron, while they work in saturation (an hv NMOS gives about 300 uA/um, so 40u is 1.3 ns into
  5 pF), and a 1u sense PMOS drove a 100u NAND input. Fix: drivers sized for current (1200u/300u on
  pg, 200u/200u on ng) and buffered senses: 1.07 / 1.57 ns.
- The interlock's senses switch near mid-rail (pg at 1.3 to 1.6 V, ng at 1.0 to 1.16 V over corners,
  build sweep), not at the output devices' thresholds: an inverter that switched there would need a
  device weak enough to take nanoseconds. The margin is the delay of the chain behind each sense,
  checked by the shoot-through run above (at most 9 mA and 4 mA at all five corners).

## Pad B within the rails (design review R10)

modulate prints b_excursion_v: the largest over both runs, both pads, of max(v(VSS) - v(B), v(B) -
v(VDDH)) instant by instant, with VSS and VDDH at lira_core's pins (benches/bexcursion.ctl), and
vddh_max_v beside it. Whole circuit, drawn stack (capacitance only), other cells on the schematic.

- Symptom: modulate b_min_v -0.69 V at ss_hot (100 Mchip/s, build/m_sshot at 18aeace), -0.70 V at
  200 Mchip/s; blk_bias bias_b_min_v -1.20 V (tt), -1.84 V (ss_hot).
- What rang, read from the currents in a copy of run 1 at ss_hot (Lf's current, the bias's gates,
  the stack's gates, B and X): at each on-edge pg reached mid-rail 1.45 ns after ON_A (the PMOS let
  go of B), the stack's gates and X crossed mid-rail at 1.9 ns, and ng only at 5.1 ns. For 3.6 ns B
  was held by nothing: Cb, charged to VDDH, discharged through Lf into the shorted X (Lf's current
  to 0.14 A), B fell through VSS to -0.67 V at 4.2 ns, then the NMOS took it. Cause: the NMOS's make
  (xngp, 20u) slowed with the PMOS's by the bias edge sweep (design review R6), though B's fall
  draws nothing from VDDH (Cb empties into VSS on chip) and so does not droop it.
- Fix: xngp 150u. ng reaches mid-rail about 1 ns after pg; Lf's peak current at the on-edge is
  0.11 A and it flows through the NMOS.
- What is left (the same copy): B floats in the interlock's dead time, about 1 ns at the on-edge
  (B up to 0.14 V over the on-chip VDDH while the gates' boost droops the rail) and 2 ns at the
  off-edge (the ng sense chain, then pg's slow make, xpgn 40u, kept for the droop), while Lf still
  carries the on-edge current's tail (about 5 mA at 10 ns, 50 mA at 5 ns: time constant about 2.5
  ns through Lf's 3.7 ohm, the NMOS and the stack) and X swings with the carrier once the stack
  opens: B down to -0.19 V at 100 Mchip/s and -0.47 V at 200 Mchip/s, at the off-edges.

| corner | b_excursion_v 100 Mchip/s | 200 Mchip/s | vddh_max_v | vddh_droop_v | edge_ns | chip_errors | power_mw | b_fall_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 0.179 | 0.382 | 3.544 | 0.240 | 1.057 | 0 | 84.55 | 0.32 |
| ss_cold | 0.182 | 0.436 | 3.200 | 0.199 | 0.989 | 0 | 70.05 | 0.36 |
| ss_hot | 0.195 | 0.479 | 3.185 | 0.173 | 1.062 | 0 | 67.27 | 0.51 |
| sf_cold | 0.180 | 0.351 | 3.884 | 0.278 | 1.043 | 0 | 93.43 | 0.27 |
| ff_hot | 0.167 | 0.345 | 3.876 | 0.280 | 1.239 | 0 | 97.97 | 0.31 |

`signoff sim signoff/lira.toml modulate --corner C -j 1 --out build/f_C` at commit d4b80d6 (the
columns after the second are the 100 Mchip/s run's). Before the fix (18aeace) at tt: edge_ns
1.213, power_mw 84.21; review_droop's worst 0.280 V at sf_cold. At 200 Mchip/s the falling phase
edge at ss_hot did not finish within its chip (edge_ns_at_least 2.66, 4 chips wrong; 2.53 ns and 4
chips before): the wider xngp loads n2, whose rise turns the NMOS off, so each off-edge starts about
0.07 ns later. sparam at ss_hot gives the same loss, phase and Re Z(B) as before (1.35 ohm off, its
own open budget); startup at tt gives wrong_states 0, and 0 in each of its 8 mismatch samples. blk_bias (now with gear, see its deck) at commit d4b80d6: bias_b_min_v -0.20 (tt),
-0.17 (ss_cold), -0.42 (ss_hot), -0.15 (sf_cold), -0.28 V (ff_hot); bias_b_delay_fall_ns 1.04 (tt),
1.21 (ss_hot); R_out, Re Z(B), Cb and R_out*Cb unchanged; bias_power_mw 29.0 at tt.

Attempts, each a scratch copy of modulate's run 1 at ss_hot (100 Mchip/s; the worse pad, below VSS
or over VDDH):
1. xngp 160u: 0.189 V (taken as 150u; 160u stopped the opstate bench's bare operating point with
   the stacks on at VDDH 3.0 V, 150u does not; the whole-circuit figures of 160u were within 5 mV of
   150u's at every corner).
2. xngp 400u with the make sides before it doubled (xn1p 80u, xn2n 160u): the on-edge improved
   (-0.09 V), but the heavier n1 and n2 turned the NMOS off 0.3 ns later, so B floated longer after
   the stack opened: 0.224 V. Not taken.
3. The stack later instead: lira_drv's IN and INB each through four small inverters (about 0.45 ns
   at ss_hot), so X is shorted after B falls: B below VSS at most 0.085 V, but B then floated while
   the gates' boost drooped VDDH, 0.184 V over it: 0.184 V in all, no better than attempt 1, and it
   changes another block. Not taken. A kick of pg towards the PMOS's threshold at the off-edge (a
   PMOS from pg, gated at VDDH less two diode drops, switched by p1) moved B's rise 0.06 ns: not taken.
