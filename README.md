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
   XA(LA) ----+------+--------- pad LA --[Lf 15 nH]-- pad BA --+
              |      |                                          |
        lira_stack  lira_tap (FORCE, SENSEP at XA,        lira_bias A: Cb 50 pF;
        A: 3 x hv   SENSEN at the stack's source)         VDDH when off, VSS when on,
        NMOS, taper                                       open when HIZ and TAP_A
              ^
        lira_drv A: hold stage per gate through R_g, boost stage per gate, off-level taps
              ^                                           ^
        lira_ls <- ON_A        lira_ls <- HIZ, TAP_A, TAP_B, ON_B (one per control line, VDDL to VDDH)
```

## Pins (cell lira, ip/lira.spice)

The IP's top cell lira joins the test-mode sequencer lira_seq (rtl/lira_seq.sv, as the kit's standard
cells: `make seq`) to lira_core (ip/lira_core.spice), which takes the sequencer's outputs ON_A, ON_B,
HIZ, TAP_A and TAP_B at VDDL level.

| pin | domain | role |
|---|---|---|
| RFA, RFB | RF | to the hybrid's direct and coupled ports through the bond wires |
| LA, LB | RF | the stacks' RF nodes XA, XB, to the hot ends of the feed inductors |
| BA, BB | VDDH | bias outputs, to the cold ends of the feed inductors (Cb on chip) |
| CHIP, TEST, STEP, RST_N | VDDL | chip stream (the test mode's clock, at most 20 MHz); test-mode enable; tester strobe; reset, active low |
| FORCE, SENSEP, SENSEN | test | four-wire access, routed to the stack under test |
| VDDH, VDDL, VSS | supply | driver 3.0-3.6 V; logic 1.08-1.32 V; ground and substrate (the GND pin: ngspice reads a node named GND as its own ground, so the netlists call it VSS) |

The datasheet, docs/datasheet.md (`make datasheet`, from one signoff run), gives the modes with a timing
diagram of test entry, the test procedure with expected readings, every row at every corner with its
margin, device stress, power, the pulse at RFOUT, the highest chip rate and the main curves.

## Results

Every figure below is from one run unless it names another: `bash .ci/run` (`make test`) in a fresh clone of commit 13c4372 with an empty HOME and ../shared beside it, 68.5 minutes on 8 cores. lira.toml's benches simulate the
drawn lira_stack extracted with capacitance only (Magic's fingers joined into the schematic's ringed
units by layout/units.py); lira_ls, lira_drv, lira_bias and lira_tap are simulated from their
schematics, as none of them is drawn (signoff's status column says "on the schematic" for every row of
lira.toml), and modulate, startup and ron run the top cell lira, the sequencer's gate netlist from the
flow's synthesis with lira_core. The datasheet (docs/datasheet.md) gives every row at every corner with
its margin, from the same run.

Rows 1 to 6 at the typical corner (tt, 3.3 V, 27 C), from the run folders of that CI run:

| row | bench | figure at tt | limit | margin |
|---|---|---|---|---|
| 1 insertion loss, stacks off | sparam | 0.604 dB | at most 2 dB | 1.40 dB |
| 1 insertion loss, stacks on | sparam | 0.962 dB | at most 2 dB | 1.04 dB |
| 2 phase error, 0.9 to 1.1 GHz | sparam | 6.85 deg | at most 10 deg | 3.15 deg |
| 3 input P1dB, stacks off, VDDH 3.0 V (3.6 V: 20.56 dBm) | p1db | 19.57 dBm | at least 15 dBm (18 stretch) | 4.57 dB |
| 4 10-90% phase transition, 100 Mchip/s, through lira | modulate | 1.012 ns | at most 2.5 ns | 1.49 ns |
| 5 driver, bias, level-shifter and logic power | modulate | 84.37 mW | at most 120 mW | 35.6 mW |
| 6 four-wire Ron against Re Z at 1 GHz, stack A and B, through the sequencer | ron | 3.30 % | at most 20 % | 16.7 % |

signoff's spec table of signoff/lira.toml in the same run (every corner; mismatch at tt, 10 samples
for phase_mc and 8 for startup_mc):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Insertion loss at 1 GHz, stacks off | at most 2 | 0.64119 | dB | ss_hot | 0.59014 | 0.64119 | met on the schematic |
| Insertion loss at 1 GHz, stacks on | at most 2 | 1.2721 | dB | ss_hot | 0.87828 | 1.2721 | met on the schematic |
| Phase difference error from 180 deg, 0.9 to 1.1 GHz | at most 10 | 7.8496 | deg | ss_cold | 6.2509 | 7.8496 | met on the schematic |
| Phase difference error from 180 deg, with mismatch between the two stacks | at most 10 | 6.8932 | deg | tt sample 4 | 6.8195 | 6.8932 | met on the schematic |
| Input P1dB, stacks off, gates held by the driver | at least 15 | 19.089 | dBm | ff_hot vdd=3.0 | 19.089 | 21.079 | met on the schematic |
| Input P1dB, stacks off (stretch) | at least 18 | 19.089 | dBm | ff_hot vdd=3.0 | 19.089 | 21.079 | met on the schematic (stretch) |
| 10-90% phase transition, 16-chip code at 100 Mchip/s, 10 dBm | at most 2.5 | 1.3214 | ns | ss_hot | 1.0122 | 1.3214 | met on the schematic |
| 10-90% phase transition, 16-chip code at 200 Mchip/s (stretch) | at most 2.5 |  | ns |  |  |  | not measured (stretch) |
| Driver, bias and level-shifter power, 100 Mchip/s PN code | at most 120 | 84.369 | mW | tt | 84.369 | 84.369 | met on the schematic |
| Stack A: four-wire DC on-resistance against 1 GHz on-state real part | at most 20 | 4.9645 | % | ss_hot | 2.6891 | 4.9645 | met on the schematic |
| Stack B: four-wire DC on-resistance against 1 GHz on-state real part | at most 20 | 4.9738 | % | ss_hot | 2.6941 | 4.9738 | met on the schematic |
| Chips demodulated wrong, whole circuit, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Chips demodulated wrong, whole circuit, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs in the wrong state after power-up, both supply orders | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs in the wrong state after power-up, with mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Phase margin of lira_drv's off-level tap regulator loops, the worse loop and load | at least 45 | 82.207 | deg | sf_cold | 82.207 | 83.31 | met on the schematic |
| Model insertion loss against transistors, worse state | at most 0.3 | 0.040594 | dB | ss_cold | 0.0037624 | 0.040594 | met on the schematic |
| Adjacent-channel leakage of a 127-chip PN code, model | no limit | -13.156 | dB | tt | -13.156 | -13.156 | measured on the schematic (stretch) |
| Sequencer self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Sequencer routed violations, stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.86516 | ns | tt | 0.86516 | 0.86516 | met |
| Sequencer worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.11753 | ns | tt | 0.11753 | 0.11753 | met |
| Second review, case 2: VDDH droop at the pin while the code runs (bonds in the bench) | at most 0.3 | 0.25843 | V | sf_cold | 0.16724 | 0.25843 | met on the schematic |
| Second review, case 3: off-level tap T1's rise under continuous alternating chips | at most 0.1 | 0.015799 | V | ss_hot | 0.001244 | 0.015799 | met on the schematic |
| Second review, case 3: off-level tap T2's rise under continuous alternating chips | at most 0.1 | 0.021047 | V | ss_hot | 0.0020715 | 0.021047 | met on the schematic |
| Second review, case 5: the stack not under test keeps X at VDDH (0.9 of 3.0 V) in test mode | at least 2.7 | 2.9928 | V | ss_cold | 2.9928 | 3.5881 | met on the schematic |
| Pad B beyond the chip's own rails, max(VSS - B, B - VDDH) instant by instant, 100 Mchip/s | at most 0.3 | 0.24781 | V | ss_cold | 0.15904 | 0.24781 | met on the schematic |
| Sequencer's normal-mode delay, CHIP's 50 % to ON_A's and ON_B's 50 % at lira_core's pins, worst edge | at most 2 | 0.73412 | ns | ss_hot | 0.37583 | 0.73412 | met on the schematic |
| As b_excursion, at 200 Mchip/s (printed) | at most 0.3 | 0.60544 | V | ss_hot rate=200000000.0 | 0.4235 | 0.60544 | missed on the schematic (stretch) |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any device of both stacks and both taps, stacks off, 15 dBm (the driver supply's top) | at most 3.6 | 3.5431 | V | ss_hot vdd=3.6 | 3.2683 | 3.5431 | met on the schematic |
| As stress, at the 3.3 V the plan aims at (stretch) | at most 3.3 | 3.5431 | V | ss_hot vdd=3.6 | 3.2683 | 3.5431 | missed on the schematic (stretch) |
| Test mode: HIZ's fall ahead of each ON change at lira_core's pins, the least (one 20 MHz CHIP period) | at least 50 | 50.112 | ns | ff_hot | 50.112 | 50.239 | met on the schematic |
| Test mode: each ON change to HIZ's next rise at lira_core's pins, the least | at least 50 | 99.698 | ns | ss_hot | 99.698 | 99.841 | met on the schematic |
| Test mode: pads BA and BB beyond the chip's own rails during entry and the STEPs | at most 0.3 | 0.14769 | V | ss_hot | 0.10186 | 0.14769 | met on the schematic |
| The model's insertion loss at 1 GHz, stacks off (row 1's limit on the model) | at most 2 | 0.64743 | dB | ss_hot | 0.5939 | 0.64743 | met on the schematic |
| The model's insertion loss at 1 GHz, stacks on (row 1's limit on the model) | at most 2 | 1.2325 | dB | ss_hot | 0.87688 | 1.2325 | met on the schematic |

signoff/stack.toml in the same run, the drawn stack alone, Magic's extraction with resistance (each
finger a device of its own; its on-state rows don't rest on the body resistance that the fingers
halve):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| One stack alone: four-wire DC on-resistance against the real part of its 1 GHz on-state reflection | at most 20 | 1.6109 | % | ss_hot | 0.83649 | 1.6109 | met |
| Four-wire DC on-resistance of the drawn stack with its wires, X to S, at typical | at most 1.3 | 1.2976 | ohm | tt | 1.2976 | 1.2976 | met |
| Four-wire DC on-resistance of the drawn stack with its wires, X to S, every corner | at most 2.5 | 1.935 | ohm | ss_hot | 1.0586 | 1.935 | met |

### The sequencer and the test mode

rtl/lira_seq.sv: in normal mode ON_A = ON_B = CHIP through a select and a reset gate (CHIP to ON at
lira_core's pins 0.38 to 0.73 ns in modulate at the five corners, row seq_delay at most 2 ns); in test
mode CHIP is the clock (at most 20 MHz), STEP moves the ring A on, A off, B on, B off, and every change
of ON comes with HIZ low a period before it and rising two periods after it (100 ns at 20 MHz; one
period is the 50 ns asked with no margin, as ON's output passes one gate more than HIZ's); TEST and
STEP pass two synchronising flops each; RST_N is asynchronous, every output low in reset and until CHIP
has clocked twice after it. `make seq` runs the flow's own synthesis (ORFS's synth step, ihp-sg13g2) and
writes the gate netlist both as Verilog (for the logic bench) and as SPICE on the kit's sg13g2_stdcell
subcircuits (tools/seq_spice.py), which ip/lira.spice includes: 78 cells, 1008 sg13_lv MOS. Its flops
start from the commanded state like every latch (benches/opstate_lira.spice, from the opstate_seq
bench by `make opstate`).

- logic (tools/logic.py, benches/logic_tb.sv): the RTL and the gate netlist with the kit's cell models
  in Icarus, into the model, every ordering rule checked at every CHIP half-period while TEST and STEP
  are swept across the CHIP period, exit from every state, a STEP during a change, re-entry during an
  exit and RST_N in test mode; then the reset test (inputs unknown at RST_N's release, then driven).
  In that run: logic.failures 0 (the RTL's 0, the gate netlist's 0, of about 28,500 checks each), logic.unknown_outputs 0; the least time from a change of ON to HIZ's rise 100 ns; 2.9 minutes of one core, most of it the model's block runs.
- flow (flow/run.sh, tools/flow_report.py): ORFS from synthesis to final reports on one thread, CORNERS
  = slow fast, a 5 % derate, CHIP a 100 MHz clock (200 Mchip/s alternating chips) and at most 2 ns from
  CHIP to ON. In that run: route_violations 0, setup slack 0.865 ns, hold slack 0.118 ns (the smallest margin), 1.2 minutes of one core.
- ron through lira at every corner (CHIP 20 MHz, entry, STEP to A off and to B on): row 6 (ron_err) 2.69 to 4.96 %, hiz_lead_ns 50.11 to 50.24, hiz_after_on_ns 99.70 to 99.84, b_excursion_v 0.102 to 0.148 V, the other stack's X in the held states 2.993 to 3.588 V (row review_other_x, at least 2.7) and during a change 2.202 to 2.684 V (printed: signoff/pending, other_x_change), stack A's off-state leakage at VDDH 11.9 to 40.9 uA against its reference's 24.8 to 33.7 uA (signoff/pending, leak_rows).
- The planted fault seq_hiz (tests/faults/seq_hiz.patch: HIZ raised at the edge where ON changes),
  rebuilt by `make seq` in signoff's copy: caught by logic_bench (2900 failures) in that run.

The stability row is the servo bench (tools/servo.py): each of lira_drv's two tap regulators, its
loop broken at the OTA's input gate by double injection in a copy of lira_drv that the script splices
(the product carries no probe), with the stack held off, with no edges and with the mean charge that
alternating 200 Mchip/s chips return, measured at the corner. Margin 82.2 deg at worst (sf_cold, loop
T1, no edges), gain margin 27.6 dB, crossover 0.55 to 1.23 MHz; about 45 s a corner under CI's load.

Pad B against the chip's own rails (row b_excursion, modulate through lira): 0.16 to 0.25 V at 100
Mchip/s at the five corners (0.17 to 0.20 V on lira_core before the logic was in the path), where B
fell to -0.69 V at ss_hot before lira_bias's NMOS make side went to 150u (docs/notes-lsbias.md); at
200 Mchip/s 0.42 to 0.61 V (stretch row, printed, missed; 0.35 to 0.46 V on lira_core); in test mode
0.10 to 0.15 V (row b_excursion_test).

### The model (model/lira_model.sv)

A real-number SystemVerilog model of lira_core on its board for Icarus 13: the complex envelope at the
carrier as pairs of reals; each port's reflection composed from block runs at the corner (the stack
with its driver and tap at X, lira_bias's Z(B), Cc and the pad loads from lira_core's own lines, the
board's Lb and Lf, the chip's ground), the hybrid as its four-port; the off state compresses with the
incident amplitude and each ON change moves a port's reflection with the measured delay and edge, both
from large-signal runs of one side; pins ON_A, ON_B, HIZ, TAP_A, TAP_B, with OPEN_A and OPEN_B (pad B
undriven) and RINGS (ON changes while a pad B is open) for the sequencer's bench. Its parameters are a
file that the bench writes from those block runs, never from the whole circuit (docs/notes-model.md).

The model bench (`make model`, about 45 s a corner) against the transistors, CI at 1a73fa7:

| corner | IL off, model / transistors (dB) | IL on, model / transistors (dB) | phase error, model / transistors (deg) | model_il (dB) |
|---|---|---|---|---|
| tt | 0.609 / 0.604 | 0.957 / 0.962 | 7.09 / 6.85 | 0.005 |
| ss_cold | 0.627 / 0.622 | 0.963 / 1.004 | 7.75 / 7.85 | 0.041 |
| ss_hot | 0.647 / 0.641 | 1.233 / 1.272 | 7.50 / 7.59 | 0.040 |
| ff_hot | 0.599 / 0.594 | 1.042 / 1.043 | 6.55 / 6.25 | 0.004 |
| sf_cold | 0.594 / 0.590 | 0.877 / 0.878 | 7.93 / 7.64 | 0.004 |

What is left out is mostly the supply bonds' share of the ground current at the slow corners
(docs/notes-model.md). The planted fault tap_width (lira_tap's N1F a hundred times wider) moves model
and transistors together (model il_off_db 2.89 to 3.18 dB, model_il at most 0.041 dB, every corner), and
the rows model_il_off and model_il_on (row 1's 2.0 dB on the model's own loss) catch it.

The 127-chip PN code (a 7-bit LFSR, x^7 + x^6 + 1, at 100 Mchip/s, 10 dBm) on the model alone at tt:
aclr_db -13.16 dB (power 1 to 2 chip rates off the carrier, both sides, against the main lobe; ideal
rectangular chips give about -12.7 dB), edges used 0.73 ns (on) and 0.94 ns (off); docs/pn127.png
(`make pn127` at e52e32a; CI at 1a73fa7 gave the same figure). The on-edge reaches RFOUT about 2 ns
before the off-edge does, so each on-chip is short and the spectrum carries lines at the carrier and at
each chip rate (-21 dB of the total; signoff/pending, chip_asymmetry; docs/notes-pn127.md).

Beyond its row (`make model-vs-circuit` at 45f22c0, docs/model-vs-circuit.md): the model's P1dB is
20.07 against the circuit's 20.19 dBm at tt (VDDH 3.3 V) and 19.39 against 19.54 dBm at ss_hot (3.0 V);
its edge read by modulate's method is 1.323 against 1.075 ns at tt (1.163 against 1.036 at ss_hot), since
its edge parameters already hold that method's one-period average (signoff/pending, model_edge).

### Rows 1 and 2 with the stack's wiring resistance

`make sparam-rc` at commit 805d631 (docs/sparam-rc.md, the whole circuit's sparam with the drawn
stack extracted with resistance, 49,794 resistors, beside the capacitance-only netlist; 27.6 minutes
with the extraction, on two cores while CI ran):

| row | limit | tt, C only | tt, with R | ss_hot, C only | ss_hot, with R |
|---|---|---|---|---|---|
| row 1, insertion loss at 1 GHz, stacks off (dB) | at most 2 | 0.604 | 1.759 | 0.641 | 1.900 |
| row 1, insertion loss at 1 GHz, stacks on (dB) | at most 2 | 0.962 | 1.004 | 1.272 | 1.309 |
| row 2, phase error from 180 deg, 0.9 to 1.1 GHz (deg) | at most 10 | 6.850 | **10.362 missed** | 7.591 | **13.200 missed** |

The capacitance-only netlist leaves out every wire's resistance. On the on state that costs 0.04 dB
(the stack's four-wire Ron is 1.30 ohm with its wires against 1.16 without); the first drawing read il_on_db
5.70 there. The off state loses 1.15 to 1.26 dB more and row 2 is missed by 0.36 deg at tt and 3.2
deg at ss_hot: the redrawn stack's substrate-tie rings reach its VSS port through a Metal1 mesh whose
resistance to a device's body node is up to 64 ohm (1.44 ohm in the first drawing), in series with
each unit's drain junction, so the off state's shunt at X falls. Magic's fingers alone don't explain
it: the same sparam on Magic's capacitance-only fingers gives il_off_db 0.588 and phase_err_deg 6.34
at tt (`signoff sim -D stack_netlist=build/layout/magic/lira_stack.spice signoff/lira.toml sparam
--corner tt --samples 0`), and on the netlist with resistance with every VSS piece joined to the port
(the rings' mesh shorted, a scratch copy of it) il_off_db 0.590, il_on_db 1.009 and phase_err_deg
6.32 at tt (the same command with that copy). Strapping the rings to the ground on upper metal is
the next drawing's first task (signoff/pending, rc_offstate).

### The drawn stack

docs/lira_stack_layout.png (`make layout-png`), 192.7 um x 366.4 um (70,596 um2; the height is set
by R_ds,3, 343.5 um long): the three devices in a column from X to S, each 60 x 3 ringed units
crossed top to bottom; each unit's drain and source rise on Metal2 to Metal5 plates to TopMetal1
strips along its rows and six TopMetal2 fingers; X and S are TopMetal2 bars. Against its schematic
(blk_stack at tt, capacitance only, `signoff sim signoff/lira.toml blk_stack --corner tt`, with and
without --schematic): Ron 1.1598 against 1.1603 ohm; off-state shunt at X 12.12 against 11.09 kohm
and C_X 1.536 against 1.15 pF, more than the 5 % asked (the plates and fingers' capacitance; the
units are the schematic's). Lf was retuned to 15 nH for the drawn C_X (benches/board.spice). Each
gate net's wiring: at most 19 ps of Elmore delay from its port to the slowest finger (tt, resistance
extracted, 8.5 pF spread over the 360 fingers; scratch solve of that netlist), against the boost
stage's 0.4 ns.

Block budgets at the crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and
passives against transistors): docs/crossings.md (`make crossings`, remade on this tree). The stack's
taper at every corner: docs/taper.md (`make sweep-taper`); pad B's edge rate: docs/bias-edge.md
(`make sweep-bias`); both were made before this issue's changes (signoff/pending,
docs_stale_sweeps). The main job's plot, docs/modulate_tt.png: `make modulate` at commit 3d3841a (the
circuit of 805d631, lira_core driven through 50 ohm before the sequencer was in the path; the drawn
stack, tt; edge_ns 1.075, no chip wrong, power 84.91 mW); the datasheet's curve of the modulated
output comes from this README's run, through lira.

## Status

signoff/lira.toml ended SIGNOFF PASS and signoff/stack.toml SIGNOFF PASS in the CI run named above; every run of every bench gave its figures at every corner
and mismatch sample, except the 200 Mchip/s stretch run at ss_hot, whose off-edges don't finish within
their chips (no edge printed; a stretch row gates nothing). Every row of the specification exists and
has a bench; every locked row is met on the netlists signoff simulates, with the logic in the path of
modulate, startup and ron, and with the project's own rows (VDDH's droop, the off-level taps' rise,
the other stack's X, pad B within the rails at 100 Mchip/s and in test mode, HIZ's order in test mode,
the sequencer's delay, device stress and the model's own loss). The four planted faults (two circuit,
one layout, one logic) are caught. Open, on signoff/pending: CI's time (about an hour on 8 cores
against the 30 minutes aimed at, the whole-circuit runs through the top cell costing 3.4 to 4 times
those on lira_core), rows 1 and 2 with the stack's wiring resistance (the off state through the tie
rings' Metal1 mesh), the stack's Ron aim, three stretch rows (stress_aim, b_excursion_200, edge_200,
the last with chips wrong at 200 Mchip/s, more of them through the sequencer, whose ON output rises in
1.4 ns into the level shifters: ls_in_load), the other stack's X during a change in test mode, the
leakage reading's agreement with its reference, the test mode's exit time, the synchronisers'
metastability, the chips' on/off asymmetry, the model's edge reading and the open block budgets.

## What the project needs

- `signoff`, the project's sign-off tool, which runs every bench at every corner and judges each
  figure against the locked limits (signoff/lira.limits.toml, included by signoff/lira.toml). Only
  a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on
  signoff/pending, the list of what is not met yet.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2), Python 3 with NumPy, pytest and
  Matplotlib (`make setup` installs Debian's packages for them).
- Icarus Verilog 13 (`iverilog -g2012`, `vvp`) for the real-number model (model/lira_model.sv), whose
  analog pins are `real` ports, and the logic bench; Magic and KLayout's Python module for the drawn
  stack.
- Yosys (with read_slang) and OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform at
  $FLOW_HOME (default /opt/orfs/flow): `make seq` (the sequencer's synthesis) and the flow bench.

## Two commands

    make modulate    # the main job: draws the stack (make layout), then the whole circuit puts
                     # the 16-chip code on the carrier at tt; prints edge_ns, chip_errors,
                     # power_mw and writes docs/modulate_tt.png, whatever a row says
    make test        # the tests: unit tests of the measurement code, the drawn stack (make
                     # layout), the sequencer's gate netlist (make seq), the benches' starting
                     # state (make opstate), then signoff run on each configuration in signoff/

`make help` lists the rest (`make seq`, the sequencer's gate netlist; `make datasheet`, the datasheet
from a signoff run, and `make ds-plots`, `make testmode-plot`, `make chip-rate`, its curves and table
each from a run of its own; `make model`, the model against the transistors at a corner; `make pn127`
and `make model-vs-circuit`, the model's spectrum and its record beyond its row; `make sweep-taper`,
`make sweep-bias`, `make crossings`, `make sparam-rc`, the recorded runs; `make layout-png`; `make opstate-update`, after a change in ip/; `make pending`). The tools
it needs beyond the two above: Magic and KLayout's Python module with the kit (make layout). One bench at one corner: `signoff sim signoff/lira.toml BENCH
--corner tt`.

Every whole-circuit bench finds its operating point by one path: Newton starts from the commanded
state, a nodeset for every node of lira_core (benches/opstate.spice, written by tools/opstate.py from
the opstate bench at tt; signoff's rebuilt check compares it with the one `make opstate` makes from
ip/), and, for the top cell, benches/opstate_lira.spice: the core's nodes under lira's instance and
every node of the sequencer's flops and gates in normal mode after reset, from the opstate_seq bench
(`make opstate` makes `make seq` first). sparam and ron check the state through one sourced control file, benches/opstate.ctl. The opstate
bench itself starts from zero with `.option rshunt=1e12` (1 pA/V), as startup does: the taps'
tracker-held nodes have no DC path but leakage (signoff/pending, budget_tap_dc_path).

## Files

- ip/: one cell a file: lira_stack, lira_drv, lira_bias, lira_ls, lira_tap (the signoff cells),
  lira_core, which wires them, and lira, the top cell: the sequencer's gate netlist (build/seq/, made
  by `make seq`) joined to lira_core.
- rtl/: lira_seq.sv, the test-mode sequencer (synthesisable SystemVerilog).
- flow/: the sequencer's ORFS design configuration (config.mk, lira_seq.sdc and the flow's hooks) and
  run.sh, the flow bench's one script. lira_stack takes no parameters: its sizes are literals on its device
  lines, which the drawing script reads too.
- layout/: lira_stack.tcl (Magic Tcl: draws one stack from the kit's generators, reading the sizes
  from ip/lira_stack.spice), extblock.py (adds the rppd marker Magic leaves out), units.py (joins
  Magic's fingers into the schematic's ringed units: the netlist every bench simulates), plot.py.
  `make layout` builds them under build/layout/ (never committed).
- benches/: plain ngspice decks (sparam, p1db, modulate, ron, startup; stack, the drawn stack alone;
  blk_* block benches; opstate and opstate_seq), board.spice (the off-core hybrid, bond wires, feed
  inductors and supply bonds), the Icarus testbenches (model_tb.sv, pn127_tb.sv, model_cmp_tb.sv for
  the model; logic_tb.sv, the sequencer's bench and reset test), opstate.spice, opstate_side_a.spice and
  opstate_lira.spice (the generated nodesets; the last the top cell's, with the sequencer's flops), opstate.ctl (the shared operating-point
  control), tranend.ctl (the shared check that a transient reached its end), bexcursion.ctl (pad B
  against the chip's own rails, sourced by modulate and ron) and stress_save.spice (the generated node list
  of the stress figures).
- model/: lira_model.sv, the real-number model of lira_core on its board (Icarus 13).
- tools/: the measurement code the benches' post steps run (sparam, p1db, stress, modulate, ron,
  opstate), the command benches (servo.py: the tap regulators' loops; model.py: the model against the
  transistors; pn127.py: the PN spectrum on the model; model_ls.py and model_cmp.py: the model's
  large-signal parameters and its compression and edge as p1db and modulate read them; logic.py: the
  sequencer's bench; flow_report.py, the flow bench's figures), seq_spice.py (the gate netlist as
  SPICE), the sweeps (sweep_taper, sweep_bias, chip_rate), the tables (crossings, sparam_rc,
  model_vs_circuit), datasheet.py (the datasheet from a signoff run) and the plots, with their tests in
  tests/.
- signoff/: lira.limits.toml and stack.limits.toml (locked copies), lira.toml, stack.toml (the drawn
  stack alone, extracted with resistance: drc, lvs, pex, row 6 and its four-wire Ron), crossings/crossings.toml (the crossing corners, for `make
  crossings` only), pending.
- tests/: unit tests of the tools and the model, tests/cases/ (inputs written here), tests/faults/ (the
  planted faults: cc_units, a circuit fault outside the model's reach; tap_width, a circuit fault that
  the model follows; unit_width, a layout fault; seq_hiz, a logic fault).
- docs/: datasheet.md (generated by `make datasheet` from datasheet.in.md and a signoff run),
  design-notes.md (each design failure met), design-review.md (every finding of the design review with
  the run that closes it), taper.md, bias-edge.md, crossings.md, sparam-rc.md, model-vs-circuit.md,
  chip-rate.md (generated tables), block notes (notes-model.md, notes-pn127.md among them), and the
  plots (the datasheet's ds_*.png, lira_stack_layout.png, pn127.png among them).
