# Notes: the model's large-signal parameters and the PN127 spectrum

Figures from the schematic with the drawn stack extracted with capacitance only, unless said.

## The large-signal block runs (tools/model_ls.py)

Side A of lira_core alone (its level shifters, driver, stack, bias, tap, Cc and pad loads, copied from
lira_core's side-A lines), the board's Lb and Lf, a 50 ohm source at the hybrid's end of Lb, ideal
supplies. At tt (pn127 at e52e32a; the same at ss_hot from model_cmp at 45f22c0):

| key | tt | ss_hot |
|---|---:|---:|
| incident amplitude where \|comp_g\| falls 1 dB | 2.199 V (16.9 dBm at the port) | 2.046 V (16.2 dBm) |
| comp_g at 3.16 V (20 dBm at the port) | -3.93 dB, -21.0 deg | -5.20 dB, -18.5 deg |
| edge_on_s, edge_off_s | 0.729, 0.938 ns | 0.711, 0.981 ns |
| delay_on_s, delay_off_s | 1.366, 3.224 ns | 2.144, 4.655 ns |

The compression plan is 13 steps of 10 periods (-3, 3, 7, 10, then 12 to 20 dBm at the port in 1 dB):
the first run, 24 steps of 1 dB from -3 dBm, moved \|g\| by under 0.025 dB up to 14 dBm, so the
small-signal end needs few steps; its 240 ns took 80 s, the 130 ns now about 55 s.

## The edge: what the reading holds

The edges are read by modulate's method (the interface's): half-difference, a one-period average,
projection, 10-90%. Through that average a step reads 0.80 ns and the average's 2 f0 image moves a
reading by up to about 0.16 ns. One side's true edges are much shorter: a third run of the same deck
with the carrier in quadrature (cos; scratch copy of model_ls_edge.sp at tt) gives the reflection
coefficient instant by instant, Gamma(t) = (d_cos(t) + j d_sin(t)) e^(-j w t) / a, with no average:
10-90% 0.44 ns on, 0.34 ns off; delays 1.33 and 3.24 ns (the reading's 1.37 and 3.22 ns). So the
readings (0.73, 0.94 ns) are mostly the average, and no raised cosine reproduces the on edge's 0.73 ns
(under what a step reads): the model takes the readings as its 10-90% times.

Read again by modulate's method at RFOUT (docs/model-vs-circuit.md), the model's worst edge is
1.323 ns at tt against the circuit's 1.075 ns: the average counted twice. With the instantaneous
edges in the same tt parameter file it reads 0.728 ns, 0.35 ns under the circuit: the whole
circuit's edge holds more than one side's reflection (the other side, the hybrid, VDDH's droop).
Neither is tuned in; the table records the first.

## The PN127 spectrum (docs/pn127.png)

aclr_db -13.16 at tt (make pn127 at e52e32a; rectangular chips read -12.67 sampled as the bench does).
On top of the code's sinc^2 the spectrum has discrete lines at the carrier (-21 dB of the total) and
at 1, 2 and 3 chip rates each side (-21, -23, -27 dB). Their cause is the unequal delays: each
on-chip is delay_off - delay_on = 1.86 ns short of its 10 ns at tt. With delay_on set to delay_off
in the same parameter file the chip-rate lines fall to -56 to -60 dB and the carrier to -30 dB, and
aclr_db moves only to -13.14 (scratch runs of benches/pn127_tb.sv). The whole circuit shows the same
difference at RFOUT (modulate at 45f22c0: on 1.61 ns, off 3.64 ns at tt; 2.20 and 4.71 ns at
ss_hot), so the lines are the circuit's, not the model's. Delaying ON's rise by the difference (the
next issue's logic) or matching the driver's delays would remove them.

## Run time

pn127 at tt: 137 s of command (small-signal block runs 12 s, compression 57 s, edges 58 s, Icarus
12 s) plus signoff's extraction of the stack, on one core. The model in vvp costs about 5 ms a solve;
benches/pn127_tb.sv solves every half sample (every edge starts on a chip boundary, so every sample
instant is a solve; the samples equal those of a 12.5 ps step within 1e-14 V over a code period).
