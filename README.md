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

RESULTS_TABLE

## What the project needs

- `signoff`, the project's sign-off tool, which runs every bench at every corner and judges each
  figure against the locked limits (signoff/lira.limits.toml, included by signoff/lira.toml). Only
  a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
  signoff/pending, the list of what is not met yet.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), Python 3 with NumPy, pytest and
  Matplotlib (`make setup` installs Debian's packages for them).

## Two commands

    make modulate    # the main job: the whole circuit puts the 16-chip code on the carrier at tt;
                     # prints edge_ns, chip_errors, power_mw and writes docs/modulate_tt.png
    make test        # the tests: unit tests of the measurement code, then signoff run on each
                     # configuration in signoff/

`make help` lists the rest (`make sweep-taper`, the stack's taper sweep; `make pending`). One bench
at one corner: `signoff sim signoff/lira.toml BENCH --corner tt`.

## Files

- ip/: one cell a file: lira_stack, lira_drv, lira_bias, lira_ls, lira_tap (the signoff cells) and
  lira_core, which wires them.
- benches/: plain ngspice decks (sparam, p1db, modulate, ron, startup; blk_* block benches) and
  board.spice, the off-core hybrid, bond wires, feed inductors and supply bonds.
- tools/: the measurement code the benches' post steps run, with its tests in tests/.
- signoff/: lira.limits.toml (locked copy), lira.toml, pending.
- docs/: design-notes.md (each design failure met), design-review.md (the plan's review findings
  and the cases of its second review, each with the run that closes it), taper.md, block notes.
