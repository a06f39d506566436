# LIRA: reflective BPSK code modulator IP on IHP SG13G2

LIRA puts a PN chip code on a 1 GHz carrier in the transmit path of an in-band full-duplex radio,
at the driver-amplifier output ahead of the power amplifier. A 90-degree hybrid takes the carrier at
its input and delivers it at its isolated port; its direct and coupled ports each end, through a
coupling capacitor Cc, in a tapered stack of three sg13_hv NMOS shunt switches. An off stack, its
capacitance resonated by a feed inductor, reflects near 0 deg; an on stack reflects near 180 deg; so
the output is the carrier times +1 or -1, chip by chip.

What sets the design apart is the stack's gate drive: each gate rides with the RF on a large
resistor between edges (so the off stack neither loads the tank nor compresses), and is driven
directly by a boost stage for 2.5 ns after each edge (a switched bypass), so the same stack both
holds 15 dBm and switches in about a nanosecond. Each gate sits at its own off level, its source's
DC share of VDDH less a margin, and the drain-source resistors taper the DC share away from the
device at the RF node, which takes 88% of the RF swing.

```
 RFIN 50R --[ quadrature hybrid, lumped, Q 30 ]-- RFOUT 50R (to the PA)       off core: benches/board.spice
               | direct           | coupled
             [Lb]               [Lb]                  bond wires 2.8 nH, Q 30
 ============ RFA ============== RFB ===================================== chip edge
              Cc                 Cc (side B as side A)
   XA(LA) ----+------+--------- pad LA --[Lf 19 nH]-- pad BA --+
              |      |                                          |
        lira_stack  lira_tap (FORCE, SENSEP at XA,        lira_bias A: Cb 50 pF;
        A: 3 x hv   SENSEN at the stack's source)         VDDH when off, VSS when on,
        NMOS, taper                                       open when HIZ and TAP_A
              ^
        lira_drv A: hold stage per gate through R_g, boost stage per gate, off-level taps
              ^                                           ^
        lira_ls <- ON_A        lira_ls <- HIZ, TAP_A, TAP_B, ON_B (one per control line, VDDL to VDDH)
```

## Pins (cell lira_core, ip/lira_core.spice)

| pin | domain | role |
|---|---|---|
| RFA, RFB | RF | to the hybrid's direct and coupled ports through the bond wires |
| LA, LB | RF | the stacks' RF nodes XA, XB, to the hot ends of the feed inductors |
| BA, BB | VDDH | bias outputs, to the cold ends of the feed inductors (Cb on chip) |
| ON_A, ON_B, HIZ, TAP_A, TAP_B | VDDL | stack A and B on; bias open; test access of stack A, B (the test-mode sequencer that will drive them from CHIP, TEST, STEP, RST_N is not built yet) |
| FORCE, SENSEP, SENSEN | test | four-wire access, routed to the stack under test |
| VDDH, VDDL, VSS | supply | driver 3.0-3.6 V; logic 1.08-1.32 V; ground and substrate (the GND pin: ngspice reads a node named GND as its own ground, so the netlists call it VSS) |

## Results

Every figure below is from one run: `bash .ci/run` (`make test`) in a fresh clone of commit 6e0c1b1
with an empty HOME and ../shared beside it, 17.8 minutes on 8 cores. Every bench simulates the drawn
lira_stack: the netlist extracted from its layout (capacitance only, Magic's fingers joined into the
schematic's ringed units by layout/units.py; signoff notes that the other cells, lira_ls, lira_drv,
lira_bias and lira_tap, are simulated from their schematics, as none of them is drawn). signoff's
status column says "on the schematic" for every row. signoff/lira.toml ended SIGNOFF OPEN (every
item that failed is on signoff/pending; the planted fault cc_units was caught); signoff/stack.toml,
the drawn stack alone, ended SIGNOFF PASS (drc, lvs, pex, row 6 on the stack, and the planted layout
fault unit_width caught by lvs). The commits after 6e0c1b1 change docs, signoff/pending and the way
tools/modulate.py prints an edge that did not finish (none did in that run); CI on the last of them
is in the closing note of the issue.

Rows 1 to 6 at the typical corner (tt, 3.3 V, 27 C), from the run folders of that CI run:

| row | bench | figure at tt | limit | margin |
|---|---|---|---|---|
| 1 insertion loss, stacks off | sparam | 0.543 dB | at most 2 dB | 1.46 dB |
| 1 insertion loss, stacks on | sparam | 0.962 dB | at most 2 dB | 1.04 dB |
| 2 phase error, 0.9 to 1.1 GHz | sparam | 5.98 deg | at most 10 deg | 4.0 deg |
| 3 input P1dB, stacks off, VDDH 3.0 V (3.6 V: 20.07 dBm) | p1db | 19.03 dBm | at least 15 dBm (18 stretch) | 4.0 dB |
| 4 10-90% phase transition, 100 Mchip/s | modulate | 1.213 ns | at most 2.5 ns | 1.29 ns |
| 5 driver, bias and level-shifter power | modulate | 84.21 mW | at most 120 mW | 35.8 mW |
| 6 four-wire Ron against Re Z at 1 GHz, stack A and B | ron | 3.37 % | at most 20 % | 16.6 % |

signoff's spec table of the same run (every corner; mismatch at tt, 10 samples for phase_mc and 8
for startup_mc; a row reads "not measured" where its bench belongs to the next issue):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Insertion loss at 1 GHz, stacks off | at most 2 | 0.57209 | dB | ss_hot | 0.53307 | 0.57209 | met on the schematic |
| Insertion loss at 1 GHz, stacks on | at most 2 | 1.2721 | dB | ss_hot | 0.87828 | 1.2721 | met on the schematic |
| Phase difference error from 180 deg, 0.9 to 1.1 GHz | at most 10 | 6.7581 | deg | sf_cold | 5.3652 | 6.7581 | met on the schematic |
| Phase difference error from 180 deg, with mismatch between the two stacks | at most 10 | 6.0133 | deg | tt sample 4 | 5.9471 | 6.0133 | met on the schematic |
| Input P1dB, stacks off, gates held by the driver | at least 15 | 18.511 | dBm | ff_hot vdd=3.0 | 18.511 | 20.362 | met on the schematic |
| Input P1dB, stacks off (stretch) | at least 18 | 18.511 | dBm | ff_hot vdd=3.0 | 18.511 | 20.362 | met on the schematic (stretch) |
| 10-90% phase transition, 16-chip code at 100 Mchip/s, 10 dBm | at most 2.5 | 1.2441 | ns | ff_hot | 0.98942 | 1.2441 | met on the schematic |
| 10-90% phase transition, 16-chip code at 200 Mchip/s (stretch) | at most 2.5 | 2.5343 | ns | ss_hot rate=200000000.0 | 0.88862 | 2.5343 | missed on the schematic (stretch) |
| Driver, bias and level-shifter power, 100 Mchip/s PN code | at most 120 | 84.206 | mW | tt | 84.206 | 84.206 | met on the schematic |
| Stack A: four-wire DC on-resistance against 1 GHz on-state real part | at most 20 | 5.0686 | % | ss_hot | 2.7623 | 5.0686 | met on the schematic |
| Stack B: four-wire DC on-resistance against 1 GHz on-state real part | at most 20 | 5.0686 | % | ss_hot | 2.7623 | 5.0686 | met on the schematic |
| Chips demodulated wrong, whole circuit, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Chips demodulated wrong, whole circuit, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs in the wrong state after power-up, both supply orders | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs in the wrong state after power-up, with mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Model insertion loss against transistors, worse state | at most 0.3 |  | dB |  |  |  | not measured |
| Adjacent-channel leakage of a 127-chip PN code, model | no limit |  | dB |  |  |  | not measured (stretch) |
| Sequencer self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer routed violations, stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Second review, case 2: VDDH droop at the pin while the code runs (bonds in the bench) | at most 0.3 | 0.27994 | V | sf_cold | 0.17216 | 0.27994 | met on the schematic |
| Second review, case 3: off-level tap T1's rise under continuous alternating chips | at most 0.1 | 0.015757 | V | ss_hot | 0.001247 | 0.015757 | met on the schematic |
| Second review, case 3: off-level tap T2's rise under continuous alternating chips | at most 0.1 | 0.020887 | V | ss_hot | 0.0020641 | 0.020887 | met on the schematic |
| Second review, case 5: the stack not under test keeps X at VDDH (0.9 of 3.0 V) in test mode | at least 2.7 | 2.9995 | V | ss_cold | 2.9995 | 3.5995 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any device of both stacks and both taps, stacks off, 15 dBm (the driver supply's top) | at most 3.6 | 3.5824 | V | ss_hot vdd=3.6 | 3.302 | 3.5824 | met on the schematic |
| As stress, at the 3.3 V the plan aims at (stretch) | at most 3.3 | 3.5824 | V | ss_hot vdd=3.6 | 3.302 | 3.5824 | missed on the schematic (stretch) |

Block budgets at the crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and
passives against transistors): docs/crossings.md (`make crossings`). The stack's taper at every
corner: docs/taper.md (`make sweep-taper`); pad B's edge rate: docs/bias-edge.md (`make sweep-bias`).
The drawn stack: docs/lira_stack_layout.png (`make layout-png`), 51 um x 611 um. The main job's
plot, docs/modulate_tt.png: `make modulate` at commit 397dfa7 in 3 m 42 s (the drawn stack, tt;
edge_ns 1.213, no chip wrong, power 84.21 mW, the same figures as CI's run at 6e0c1b1).

The drawn stack against its schematic (blk_stack at tt, `signoff sim signoff/lira.toml blk_stack
--corner tt`, with and without --schematic): Ron 1.163 ohm both; off-state shunt at X 12.81 against
11.05 kohm and C_X 1.31 against 1.15 pF: more than the 5 % asked, from the layout's extracted
capacitance and the model's own layout estimate that the extracted devices drop, not from the units,
whose joined netlist gives the schematic's figures to five digits when both are put back
(docs/design-notes.md, Drawn stack). Lf was retuned to 17.5 nH for the drawn C_X.

## Status

Not signed off. In the CI run named above every run of every bench gave its figures, at every
corner and mismatch sample; every row of the specification that has a bench was met, with the
project's own rows on VDDH's droop, the off-level taps' rise, the other stack's X and device stress
(3.58 V at most at VDDH 3.6 V, on the drawn stack's device 1, against 3.6 V: lira_tap's third
attempt, docs/notes-tap.md). Two stretch rows are missed: stress_aim (3.3 V aimed at) and the
200 Mchip/s edge at ss_hot (2.53 ns against 2.5 ns, four chips wrong). signoff/pending lists each
miss with its figure, the open block budgets (among them the taps' tracker nodes with no DC path,
design review R1, and the drawn stack's off state against its schematic, R8), and every part of
the next issue (the model, the sequencer and its flow, their faults, the datasheet).

## What the project needs

- `signoff`, the project's sign-off tool, which runs every bench at every corner and judges each
  figure against the locked limits (signoff/lira.limits.toml, included by signoff/lira.toml). Only
  a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
  signoff/pending, the list of what is not met yet.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), Python 3 with NumPy, pytest and
  Matplotlib (`make setup` installs Debian's packages for them).

## Two commands

    make modulate    # the main job: draws the stack (make layout), then the whole circuit puts
                     # the 16-chip code on the carrier at tt; prints edge_ns, chip_errors,
                     # power_mw and writes docs/modulate_tt.png, whatever a row says
    make test        # the tests: unit tests of the measurement code, the drawn stack (make
                     # layout), the benches' starting state (make opstate), then signoff run on
                     # each configuration in signoff/

`make help` lists the rest (`make sweep-taper`, `make sweep-bias`, `make crossings`, the recorded
sweeps; `make layout-png`; `make opstate-update`, after a change in ip/; `make pending`). The tools
it needs beyond the two above: Magic and KLayout's Python module with the kit (make layout). One bench at one corner: `signoff sim signoff/lira.toml BENCH
--corner tt`.

Every whole-circuit bench finds its operating point by one path: Newton starts from the commanded
state, a nodeset for every node of lira_core (benches/opstate.spice, written by tools/opstate.py from
the opstate bench at tt; signoff's rebuilt check compares it with the one `make opstate` makes from
ip/). sparam and ron check the state through one sourced control file, benches/opstate.ctl.

## Files

- ip/: one cell a file: lira_stack, lira_drv, lira_bias, lira_ls, lira_tap (the signoff cells) and
  lira_core, which wires them. lira_stack takes no parameters: its sizes are literals on its device
  lines, which the drawing script reads too.
- layout/: lira_stack.tcl (Magic Tcl: draws one stack from the kit's generators, reading the sizes
  from ip/lira_stack.spice), extblock.py (adds the rppd marker Magic leaves out), units.py (joins
  Magic's fingers into the schematic's ringed units: the netlist every bench simulates), plot.py.
  `make layout` builds them under build/layout/ (never committed).
- benches/: plain ngspice decks (sparam, p1db, modulate, ron, startup; stack, the drawn stack alone;
  blk_* block benches; opstate), board.spice (the off-core hybrid, bond wires, feed inductors and
  supply bonds), opstate.spice (the generated nodesets), opstate.ctl (the shared operating-point
  control), tranend.ctl (the shared check that a transient reached its end) and stress_save.spice
  (the generated node list of the stress figures).
- tools/: the measurement code the benches' post steps run (sparam, p1db, stress, modulate, ron,
  opstate), the sweeps (sweep_taper, sweep_bias) and the crossings table, with their tests in tests/.
- signoff/: lira.limits.toml and stack.limits.toml (locked copies), lira.toml, stack.toml (the drawn
  stack alone: drc, lvs, pex and row 6), crossings/crossings.toml (the crossing corners, for `make
  crossings` only), pending.
- tests/: unit tests of the tools, tests/cases/ (inputs written here), tests/faults/ (the planted
  faults: cc_units, a circuit fault; unit_width, a layout fault).
- docs/: design-notes.md (each design failure met), design-review.md (every finding of the design
  review with the run that closes it), taper.md, bias-edge.md, crossings.md (generated tables),
  block notes, and the plots.
