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

All figures are from the schematic (no layout is drawn yet), from one run: `signoff run
signoff/lira.toml` in CI at commit 6abce58 (`bash .ci/run` in a fresh clone with an empty HOME, 24.8
minutes on 8 cores; it ended SIGNOFF OPEN: every item that is not met is on signoff/pending, and the
planted fault, side B's Cc at 2 units, was caught on il_on).

Rows 1 to 6 at the typical corner (tt, 3.3 V, 27 C), with their margins:

| row | bench | figure at tt | limit | margin |
|---|---|---|---|---|
| 1 insertion loss, stacks off | sparam | 0.519 dB | at most 2 dB | 1.48 dB |
| 1 insertion loss, stacks on | sparam | 0.961 dB | at most 2 dB | 1.04 dB |
| 2 phase error, 0.9 to 1.1 GHz | sparam | 4.81 deg | at most 10 deg | 5.2 deg |
| 3 input P1dB, stacks off, VDDH 3.0 V (3.6 V: 20.43 dBm) | p1db | 19.44 dBm | at least 15 dBm (18 stretch) | 4.4 dB |
| 4 10-90% phase transition, 100 Mchip/s | modulate | 1.376 ns | at most 2.5 ns | 1.12 ns |
| 5 driver, bias and level-shifter power | modulate | 114.0 mW | at most 120 mW | 6.0 mW |
| 6 four-wire Ron against Re Z at 1 GHz, stack A and B | ron | 3.18 % (1.173 against 1.211 ohm) | at most 20 % | 16.8 % |
| main function, chips wrong (tt) | modulate | 0 | 0 | met |
| power-up, wrong states (tt) | startup | 0 | 0 | met |

signoff's spec table of the same run (every corner; mismatch at tt, 10 samples for phase_mc and 8
for startup_mc; a row reads "not measured" where its bench is not built yet):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Insertion loss at 1 GHz, stacks off | at most 2 | 0.54406 | dB | ss_hot | 0.51144 | 0.54406 | met on the schematic |
| Insertion loss at 1 GHz, stacks on | at most 2 | 1.2606 | dB | ss_hot | 0.8779 | 1.2606 | met on the schematic |
| Phase difference error from 180 deg, 0.9 to 1.1 GHz | at most 10 | 6.9546 | deg | ss_cold | 2.2269 | 6.9546 | met on the schematic |
| Phase difference error from 180 deg, with mismatch between the two stacks | at most 10 | 4.8627 | deg | tt sample 9 | 4.7416 | 4.8627 | met on the schematic |
| Input P1dB, stacks off, gates held by the driver | at least 15 | 18.904 | dBm | ff_hot vdd=3.0 | 18.904 | 20.728 | met on the schematic |
| Input P1dB, stacks off (stretch) | at least 18 | 18.904 | dBm | ff_hot vdd=3.0 | 18.904 | 20.728 | met on the schematic (stretch) |
| 10-90% phase transition, 16-chip code at 100 Mchip/s, 10 dBm | at most 2.5 | 1.8659 | ns | ss_hot | 1.0304 | 1.8659 | met on the schematic |
| 10-90% phase transition, 16-chip code at 200 Mchip/s (stretch) | at most 2.5 | 2.387 | ns | ss_hot rate=200000000.0 | 1.0069 | 2.387 | met on the schematic (stretch) |
| Driver, bias and level-shifter power, 100 Mchip/s PN code | at most 120 | 114 | mW | tt | 114 | 114 | met on the schematic |
| Stack A: four-wire DC on-resistance against 1 GHz on-state real part | at most 20 | 22.723 | % | ss_cold | 1.3184 | 22.723 | missed on the schematic |
| Stack B: four-wire DC on-resistance against 1 GHz on-state real part | at most 20 | 22.723 | % | ss_cold | 1.3184 | 22.723 | missed on the schematic |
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
| Second review, case 2: VDDH droop at the pin while the code runs (bonds in the bench) | at most 0.3 | 0.33871 | V | sf_cold | 0.23858 | 0.33871 | missed on the schematic |
| Second review, case 3: off-level tap T1's rise under continuous alternating chips | at most 0.1 | 0.1567 | V | ff_hot | 0.14386 | 0.1567 | missed on the schematic |
| Second review, case 3: off-level tap T2's rise under continuous alternating chips | at most 0.1 | 0.15156 | V | ff_hot | 0.13942 | 0.15156 | missed on the schematic |
| Second review, case 5: the stack not under test keeps X at VDDH (0.9 of 3.0 V) in test mode | at least 2.7 | 2.9989 | V | ss_cold | 2.9989 | 3.5986 | met on the schematic |

## Status

Not signed off. In the CI run named above every run of every bench gave its figures, at every corner
and mismatch sample, and every row of the specification that has a bench was met except row 6 at
ss_cold (ron_a and ron_b, 22.7 % against 20 %: the whole-circuit bench adds real part at 1 GHz that
the stack alone does not show, cause not found) and the project's own rows on VDDH's droop (0.339 V
at sf_cold against 0.3 V) and the off-level taps' rise (0.157 V at ff_hot against 0.1 V).
signoff/pending lists each of these, every part not built yet (the model, the sequencer, the layout),
and the open budgets: the taps' tracker nodes have no DC path but leakage (every operating point
starts from the commanded state instead, docs/design-notes.md), and a startup run takes about 7
minutes under CI's load, over the 4 minutes a run may take.

## What the project needs

- `signoff`, the project's sign-off tool, which runs every bench at every corner and judges each
  figure against the locked limits (signoff/lira.limits.toml, included by signoff/lira.toml). Only
  a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
  signoff/pending, the list of what is not met yet.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), Python 3 with NumPy, pytest and
  Matplotlib (`make setup` installs Debian's packages for them).

## Two commands

    make modulate    # the main job: the whole circuit puts the 16-chip code on the carrier at tt;
                     # prints edge_ns, chip_errors, power_mw and writes docs/modulate_tt.png,
                     # whatever a row says (a missed row is printed, and the plot is still made)
    make test        # the tests: unit tests of the measurement code, the benches' starting
                     # state (make opstate), then signoff run on each configuration in signoff/

`make help` lists the rest (`make sweep-taper`, the stack's taper sweep; `make opstate-update`, after
a change in ip/; `make pending`). One bench at one corner: `signoff sim signoff/lira.toml BENCH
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
  control) and stress_save.spice (the generated node list of the stress figures).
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
