# Notes: the real-number model (model/lira_model.sv) and its bench

The model of lira_core on its board, as the architecture's "The model" and design review P5 ask:
complex envelope at the carrier FC as pairs of reals, each port's reflection composed from block
runs at one corner, the hybrid as its four-port. Its large-signal half and the PN spectrum are in
docs/notes-pn127.md; the model against the circuit beyond its row in docs/model-vs-circuit.md.

## Equations

Port s (A on the hybrid's direct port P2, B on its coupled port P3):

    Z_X     = z_x[state] || z_pad_x || (z_lf + z_pad_b || z_b[state])
    Z_s     = z_lb + z_pad_rf || (z_cc + Z_X)
    Gamma_s = (Z_s - z0) / (Z_s + z0)

The two ports and the chip's ground z_gnd, common to both, load the hybrid as the two-port
Z_L = [[Z_A + z_gnd, z_gnd], [z_gnd, Z_B + z_gnd]]; with the hybrid's S at FC, RFIN's incident wave
a1 and RFOUT matched, (I - S_pp G_L) b_p = S_p1 a1 gives the ports' waves and RFOUT = b4. The off
state's Gamma is multiplied by the compression table g(|b_s|); an ON change moves Gamma_s along a
raised cosine with the measured delay and 10-90% time. HIZ and TAP act at once; pad B is open
(z_b_open_*) when HIZ and that side's TAP are high, and an ON change while it is open counts in RINGS.

## Where each parameter comes from (tools/model.py, small_signal_keys; all .ac 0.8 to 1.2 GHz, 81 points)

| keys | block run at the corner |
|---|---|
| z_x_off, z_x_on, z_x_off_tap, z_x_on_tap | lira_ls, lira_drv and lira_stack with lira_tap at X, as benches/blk_stack.sp wires them; the tap off or enabled (its tester pins open through 10 Mohm with their pads) |
| z_b_off, z_b_on, z_b_open_off, z_b_open_on | lira_bias driving B high or low, and open (HIZ and TAP) with B's DC at VDDH or 0 V |
| z_cc, z_pad_rf, z_pad_x, z_pad_b | lira_core's own side-A lines (XCcA, cw_pRFA, cw_pLA with cw_xA, cw_pBA), each matched exactly once |
| z_lb, z_lf, z_gnd | benches/board.spice's board_ind with that file's lb and lf; z_gnd the chip's ground to the board's: the 0.1 nH ground bond beside the VDDH and VDDL bonds through the on-chip decoupling (XCdh, XCdl) |
| s11 to s44 | board_hybrid alone at 50 ohm |
| comp_a_v, comp_g, edge_*, delay_* | tools/model_ls.py: one side of lira_core with Lb and Lf, large-signal (pn127 and model_cmp only; the model bench writes them with count 0, design review P7) |

Every operating point starts from the commanded state (benches/opstate.spice's nodesets, and the
enabled tap's nodes from its logic) and is found by Newton alone: gmin or source stepping fails the
bench (tools/servo.py's run_ngspice).

## What the composition leaves out

- The drivers', biases' and level shifters' RF currents that return through the VDDH and VDDL bonds:
  the block runs hold both supplies ideal. This is most of the on state's 0.04 dB error at ss_cold and
  ss_hot (at ss_hot the circuit's effective ground reads 0.36 + 0.81j ohm on and 0.28 + 0.46j ohm off
  against the model's 0.25 + 0.79j; a scratch probe of the whole circuit, not a bench).
- The VDDH decoupling as pad B sees it: z_b_off lacks its -0.12j ohm, beside Lf's 94 ohm.
- The tester pins: the two taps share FORCE, SENSEP and SENSEN in the core, each block run has its
  own (test mode only).
- Side B's own lines: both ports are composed from side A's Cc and pads, which lira_core draws alike;
  a slip on side B alone (the planted fault cc_units) is outside the model's reach.

## The planted fault the model follows (design review P10)

tests/faults/tap_width.patch writes lira_tap's N1F 4000 um wide in 400 fingers for 40 um in 4. The
model follows it, since its z_x_* come from the tap with its stack: at tt the model reads il_off_db
3.01 against the transistors' 3.00 (model_il 0.009 dB, met) and at ss_hot 3.18 against 3.16 (0.040 dB,
met); the project row model_il_off (row 1's 2.0 dB on the model) catches it (`signoff sim
signoff/lira.toml model --corner tt,ss_hot` on a copy with the patch applied, at c9cf0a1's tree).

## Icarus 13

- A parameter string (PARAMS) must be a literal in an instance: not a parent's parameter or
  localparam; the testbenches pass it as a macro (LIRA_MODEL_PARAMS).
- `$isunknown` on a concatenation returned 1 for known bits: the model tests a pin with an
  XOR-reduction instead. A "\r" in a string compare is not read as an escape. Functions take inputs
  only, so a complex number travels as 128 bits holding two doubles. `solve` and `edge` are keywords.
- One solve takes about 5 ms in vvp. The model solves on every input change and every DT (10 ps) while
  an edge runs; benches/pn127_tb.sv sets DT to half a sample (312.5 ps: every edge starts on a chip
  boundary, so each sample instant is a solve), which gave the same samples as 12.5 ps within 1e-14 V.
