# LIRA: reflective BPSK code modulator, 1 GHz, IHP SG13G2

Datasheet. Every figure in the tables below is read from one sign-off run of signoff/lira.toml, named
in the first line ({{run}}, commit {{commit}}), unless a line names another run. Figures are
simulated: the cells' schematics, with the drawn stack extracted with capacitance only where the
netlist column says so (section "What the figures are simulated on"). Nothing here is measured
on silicon.

## What it is

LIRA puts a PN chip code on a 1 GHz carrier in the transmit path of an in-band full-duplex radio, at
the driver amplifier's output ahead of the power amplifier. A 90-degree hybrid (off chip) takes the
carrier at its input port and delivers it at its isolated port (RFOUT); its direct and coupled ports
each end, through a bond wire and an on-chip coupling capacitor Cc, in a stack of three sg13_hv NMOS
shunt switches. An off stack, its capacitance resonated by the off-chip feed inductor Lf, reflects
near 0 deg; an on stack reflects near 180 deg; so RFOUT carries the carrier times +1 or -1, chip by
chip.

Each gate rides with the RF on a large resistor between edges, so the off stack neither loads the
tank nor compresses, and a boost stage drives it directly for 2.5 ns after each edge, so the same
stack holds the input power of row 3 and switches within row 4's time. Each gate's off level is its
source's DC share of VDDH less a margin; the drain-source resistors taper that share away from the
device at the RF node, which takes about 88 % of the RF swing.

Blocks, one cell each: lira_stack (drawn), lira_drv (gate driver, with two shunt-regulated off-level
taps), lira_bias (pad B: VDDH when its stack is off, VSS when on, open in test), lira_ls (level
shifter VDDL to VDDH, one a control line), lira_tap (four-wire test access), and the test-mode
sequencer lira_seq (SystemVerilog, the kit's standard cells). The hybrid, Lb, Lf and the supply bonds
are the board's (lumped models, inductors at Q 30).

## Pins

The IP's top cell is lira (ip/lira.spice: the sequencer with lira_core). lira_core
(ip/lira_core.spice), the cell without the logic, takes ON_A, ON_B, HIZ, TAP_A and TAP_B at VDDL
level in place of CHIP, TEST, STEP and RST_N.

| pin | domain | role |
|---|---|---|
| RFA, RFB | RF | to the hybrid's direct and coupled ports through the bond inductance |
| LA, LB | RF | the stacks' RF nodes XA, XB, to the hot ends of the feed inductors |
| BA, BB | VDDH | bias outputs, to the cold ends of the feed inductors; Cb (50 pF) on chip |
| CHIP, TEST, STEP, RST_N | VDDL | chip stream; test-mode enable; tester strobe; reset (active low) |
| FORCE, SENSEP, SENSEN | test | four-wire access, routed to the stack under test |
| VDDH, VDDL, GND | supply | driver 3.0 to 3.6 V; logic 1.08 to 1.32 V; ground and substrate (VSS in the netlists) |

Operating range of the sign-off corners: VDDH 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, -40 to 125 C.

| corner | process | VDDH (V) | temperature (C) | VDDL (V) |
|---|---|---:|---:|---:|
| tt | typical | 3.3 | 27 | 1.2 |
| ss_cold | slow | 3.0 | -40 | 1.08 |
| ss_hot | slow | 3.0 | 125 | 1.08 |
| sf_cold | slow NMOS, fast PMOS | 3.6 | -40 | 1.08 |
| ff_hot | fast | 3.6 | 125 | 1.32 |

## Modes

- **Normal** (TEST = 0): ON_A = ON_B = CHIP; each bias drives its pad B (VSS when its stack is on,
  VDDH when off); the taps are off. A chip of 1 turns both stacks on.
- **Test** (TEST = 1): the states A on, A off, B on, B off, in a ring, one step on each STEP, from
  A on after RST_N or entry. In test mode CHIP is the sequencer's clock, at most 20 MHz; TEST and STEP
  are asynchronous to it (two synchronising flops each; a STEP acts at its rising edge, and one STEP
  that comes during a change is served after it). Every change of ON happens with the bias driving:
  HIZ drops, ON changes one clock period later, HIZ rises two periods after ON (100 ns at 20 MHz: one
  period would be the 50 ns asked with no margin, as ON's output passes one gate more than HIZ's), at
  entry too; on exit HIZ drops before ON changes, so Cb never rings through Lf unloaded (the plan's
  review, L2; its second review, case 4). Only the stack under test is tapped and its bias opened;
  the other is held off and biased, its X at VDDH. The tester keeps CHIP a clock of at most 20 MHz
  from 3 periods before TEST rises until 8 periods after it falls: entry takes three rising edges of
  CHIP to A on's loading and two more to HIZ's rise; on exit HIZ and the taps fall at the third edge
  after TEST falls, both stacks go off at the fourth and ON follows CHIP again from the falling edge
  after it (4.5 periods, not the one chip that the plan words: the synchronisers and HIZ's lead take
  the rest).
- **Reset**: RST_N is asynchronous and active low; every output is low while it is low. Its release
  reaches the sequencer's registers through two flops clocked by CHIP, and ON stays low until CHIP's
  second rising edge after the release: ON follows CHIP from then on.
- **Power-up**, either supply order, RF present: until both supplies are up and RST_N is released,
  every level shifter sits at its safe state: stacks off, bias driving VDDH, taps off (row startup).

Test-mode entry and two STEPs (A on, A off, B on), from the ron bench through the sequencer at tt (the
logic bench checks exit from every state, in Icarus):

{{image ds_testmode.png the timing diagram of test entry and two STEPs (CHIP, TEST, STEP, HIZ, ON_A, ON_B, TAP_A, TAP_B, pads BA and BB), from the ron bench through the sequencer}}

The test mode's timing, from the ron bench through the sequencer, at every corner:

{{slot ron hiz_lead_ns HIZ's fall ahead of ON's change, ns}}

{{slot ron hiz_after_on_ns ON's change to HIZ's next rise, ns}}

{{slot ron b_excursion_v pad B beyond the chip's rails during entry and the STEPs, V}}

{{slot ron other_x_min_a_v the stack not under test: its X while the tested stack's bias is open (row review_other_x, at least 2.7 V), V}}

{{slot ron other_x_change_min_v the same X while the tested stack changes state, both biases driving (no row), V}}

## Test procedure

**Ron, each stack** (row 6): enter test mode and step to the stack's on state (A on, or B on after two
STEPs), and wait until HIZ has risen (its bias open). Force 10 mA into FORCE, with a compliance above
the FORCE pin's voltage in the last column, and read SENSEP - SENSEN with at least 10 Mohm:
R_4wire = reading / 10 mA. The force path (FORCE to X through the tap) is not in the reading. The ron
bench, through the sequencer at a 20 MHz CHIP, forces from 5 ns after HIZ has risen and reads the mean
over the last 40 ns of a 90 ns force (330 to 370 ns for A on, 1035 to 1075 ns for B on). Expected
readings, from the ron bench, and the window that row 6 sets on them (within 20 % of the real part of
the stack's 1 GHz on-state impedance, Re Z, at X against its bottom source):

{{ron_test}}

The drawn stack alone, with its wires extracted with resistance (signoff/stack.toml, CI at 1a73fa7):
1.2976 ohm at tt and 1.935 ohm at ss_hot, against the project's limits of 1.3 ohm at tt and 2.5 ohm
at every corner; the readings above come from the capacitance-only netlist, whose wires have no
resistance.

**Leakage, each stack**: in test mode at the stack's off state (A off, or B off), force VDDH at FORCE
and read the current into FORCE: the stack's R_ds string and the junctions at X, with the inner nodes
still recharging after the stack turned off. The ron bench forces VDDH through 100 ohm from 5 ns after
ON_A fell, through HIZ's rise, and reads the mean over 740 to 820 ns, 215 to 295 ns after stack A turned
off; the expected value beside it comes from a reference stack in the same bench read over the same
window. Measured and expected, from the ron bench:

{{slot ron leak_a_ua stack A off-state leakage at VDDH, uA}}

{{slot ron leak_a_expected_ua the expected current: a reference stack alone, its X following stack A's, its gates at 0 V, uA}}

Stack B's is read the same way at B off (a third STEP); the ron bench stops at B on to keep within its
time, so no figure for B is given here.

## Specification at every corner

signoff's verdict on this run: SIGNOFF {{verdict}}. Each row's worst value at each corner (where a
row runs at several supplies, rates or samples, the worst of them, named); the margin is the worst
value's distance inside the limit over every corner (negative: missed); a stretch row gates nothing.
"not measured" is a row whose bench this run did not have.

{{spec_table}}

## What the figures are simulated on

The netlist column says what each row's bench simulated: "drawn stack (C only)" where every run of
the bench had the drawn lira_stack from its layout, Magic's extraction with capacitance only, its
fingers joined into the schematic's ringed units (layout/units.py, so the model's per-unit body
resistance is the schematic's) and each resistor body's capacitance moved half to each end. That
extraction includes the devices with Magic's junction areas and the wiring's and plates' capacitance
(C_X 1.536 pF against the schematic's 1.15 pF, for which Lf is 15 nH); it leaves out every wire's
resistance. The other cells (lira_ls, lira_drv, lira_bias, lira_tap) are their schematics, none of
them drawn; signoff's status calls every row "on the schematic" for that reason.

With the wires' resistance (Magic's extraction with resistance, 49,794 resistors: make sparam-rc at
805d631, docs/sparam-rc.md) the on state costs 0.04 dB more, but the off state loses 1.15 to 1.26 dB
more and row 2 is missed: phase error 10.36 deg at tt and 13.20 deg at ss_hot, against 6.85 and 7.59
on the capacitance-only netlist. The substrate-tie rings reach the VSS port through a Metal1 mesh of
up to 64 ohm, in series with each unit's drain junction; strapping the rings to ground on upper metal
is the next drawing's first task. Rows 1 and 2 above are therefore not yet shown on the stack with its
wiring resistance.

## The curves

{{plot sparam}}

{{plot compression}}

{{plot modulate}}

{{plot pn127}}

{{plot layout}}

## Device stress at 15 dBm

The largest |Vgs|, |Vgd| or |Vds| of any device of both stacks and both taps, stacks off, at the
15 dBm step of the p1db bench (tools/stress.py on every node of them), and the stacks' and the taps'
own worst, at VDDH 3.0 V:

{{figures p1db stress_rf_max_v,stress_rf_lira_stack_v,stress_rf_lira_tap_v at=vdd_3.0 units=V,V,V}}

and at VDDH 3.6 V, the driver supply's top (row stress: at most 3.6 V; the 3.3 V aim is a stretch row):

{{figures p1db stress_rf_max_v,stress_rf_lira_stack_v,stress_rf_lira_tap_v at=vdd_3.6 units=V,V,V}}

These tables and the row stress read the held off state alone; in it the worst device is the drawn
stack's device 1 (|Vgd|, at X) wherever the stacks' column is the largest, and a tap's stage-2 PMOS
(P2F or P2S, |Vgs|) where the taps' column is. In normal modulation the off-edges exceed 3.6 V:
at each one lira_bias steps pad B from VSS to VDDH, X rings above VDDH with the carrier on it while
the stack's inner nodes still sit near 0 V, where the on state left them, and a stack's device 1 and
the taps' X-side NMOS (N1F) see an |Vds| over 3.6 V for a fraction of a nanosecond, by how much
depending on the carrier's phase at the edge. No run of the project measures that excursion: modulate
saves neither X nor the devices' nodes. The kit's model cards set
VGS_MAX = VDS_MAX = 3.0 V, below what any rail-to-rail hv stage sees at VDDH 3.6 V; the kit's process
specification gives the thick oxide a 3.3 V supply and a BVDSS of at least 5.3 V.

## Power

Row 5 holds the power at tt at 100 Mchip/s (the 16-chip code). The modulate bench prints one figure,
the mean power drawn from the VDDH and VDDL sources over the code (driver, bias, level shifters and
everything else on those rails); no bench prints it by block. At every corner:

{{figures modulate power_mw units=mW}}

## The pulse at RFOUT and pad B's excursion

Each edge's step at X (VDDH in about 1 ns) passes Cc and the hybrid's windings, which join the
coupled port to RFOUT at DC, to RFOUT: a carrier-independent pulse (pulse_v, the modulate bench's
half-sum of its two runs) of the size below at 100 Mchip/s, against a carrier of about 0.9 V. The power
amplifier's input sees it. Application note: stop the baseband step on the board, with a shunt
inductor at RFOUT or the hybrid's high-pass form, at some cost in loss and phase (design review R13).

Pad B leaves the chip's own rails by max(VSS - B, B - VDDH), instant by instant (row b_excursion, at
most 0.3 V); the junctions at B must not conduct into the substrate beside the stack. VDDH's droop at
its pin while the code runs is beside it (row review_droop). At 100 Mchip/s:

{{figures modulate pulse_v,b_excursion_v,b_min_v,b_max_v,vddh_droop_v units=V,V,V,V,V}}

At 200 Mchip/s (the stretch rows; the edge is the stretch row edge_200 in the specification table,
which has no value where an off-edge does not finish within its chip and no edge is printed):

{{figures modulate pulse_v,b_excursion_v,chip_errors at=rate_200000000.0 units=V,V,}}

## The highest chip rate

Row 4 is held at 100 Mchip/s and the stretch row edge_200 judges the edge alone at 200 Mchip/s, where
a finished edge can still leave a chip read wrong (design review R12). The highest rate with every chip
right at every corner comes from a recorded run of its own, `make chip-rate` (the modulate bench at
100 to 200 Mchip/s at the five corners; docs/chip-rate.md, which names its commit). It was run on
lira_core with its control pins driven through 50 ohm, before the sequencer was in the path; through
the top cell, the 200 Mchip/s run of this datasheet's run (above) reads more chips wrong (the
sequencer's ON output rises in about 1.4 ns into the level shifters' input), so the rate through lira
is not recorded yet:

{{include chip-rate.md}}

## The model's agreement

The real-number model (model/lira_model.sv, Icarus 13) takes its parameters from block runs at each
corner, never from the whole circuit. Its insertion loss against the transistors' (row model_il, at
most 0.3 dB, the worse state) and its own loss held to row 1's limit (rows model_il_off and
model_il_on), from the model bench:

{{figures model il_err_db,il_off_db,il_off_tr_db,il_on_db,il_on_tr_db,phase_err_deg,phase_err_tr_deg units=dB,dB,dB,dB,dB,deg,deg}}

(il_off_db, il_on_db and phase_err_deg: the model; the same with _tr: the transistors, the whole
circuit's .ac in the same bench.) The 127-chip PN spectrum runs on the model alone, at tt:
aclr_db {{value pn127 tt aclr_db %.2f}} dB (1 to 2 chip rates off the carrier, both sides, against
the main lobe), with the edges the model used, {{value pn127 tt edge_on_ns %.3f}} ns on and
{{value pn127 tt edge_off_ns %.3f}} ns off.
