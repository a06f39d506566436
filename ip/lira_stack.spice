* lira_stack: tapered stack of three sg13_hv NMOS shunt switches from the RF node X to the stack's
* bottom source S. Device k = 1 sits at X. Each device k has its gate resistor R_g,k = ag/k^xg from
* its gate net GRk to its gate GGk (GGk is also brought out for the driver's switched bypass, which
* drives the gate directly during each edge), and a drain-source resistor R_ds,k = ads/k^xds that sets
* its DC share of VDDH in the off state. Bodies go to VSS (substrate).
*
* Ports: X     RF node (off: at VDDH through the feed inductor; on: shorted to S)
*        S     bottom source, grounded at DC in the core; the Kelvin point of the stack's low end
*        GR1..GR3  gate nets, driven by lira_drv's hold stages
*        GG1..GG3  device gates, driven directly by lira_drv's boost stages during each edge
*        VSS   substrate
*
* No parameters: the drawn stack's extracted netlist takes none, so every size is a literal on its
* device line below, the one place that the schematic and the drawing script (layout/lira_stack.tcl)
* both read. lira_drv's xds (lira_core) must agree with the R_ds taper here; the taper sweep
* (tools/sweep_taper.py) rewrites both in its copies.
*
* Sizes:
*  N = 3: the least N that keeps every device's DC share of VDDH = 3.6 V under 3.0 V with device 1
*   taking almost none (bulk puts 85-90% of the RF across device 1, so more devices barely divide the
*   swing; each extra device costs C_X at equal Ron).
*  W = 3600u, L = 0.45u (hv minimum): Ron*W = 1.42 kohm*um per device at tt and Vgs 3.3 V, so
*   3 x 0.39 ohm = 1.2 ohm for the stack, under the 1.3 ohm budget at tt.
*  Each device is 180 units of w = 20u, ng = 2 (10 um fingers), each unit in its own substrate-tie
*   ring: the kit's model sets a unit's bulk resistance to 0.002*ng/w (the ring is the only body
*   contact), so one 360-finger device would put 200 ohm of body resistance behind 1 pF of drain
*   junction (1.1 kohm of off-state shunt at X, measured), while 180 ringed units give 14 kohm for
*   device 1 with its gate branch. 10 um fingers keep the poly gate resistance per unit small.
*  R_g: riding gates. omega*R_g*C_g(off) = a must be at least 15 (C_g off about 3.5 pF, so
*   R_g >= 0.7 kohm); ag = 6k, xg = 1 gives 6k, 3k, 2k (a = 130, 66, 44). The gate of device 1
*   rides with about half of that device's swing, so its branch costs R_g1/0.57^2 = 18 kohm of
*   shunt at X; the lower gates see a few percent of the RF and cost almost nothing. With ag = 3k
*   the whole stack's off-state shunt at X was 8.1 kohm, with 6k 10.3 kohm (tt, ads = 30k).
*  R_ds: xds = -1 tapers the DC share as 1:2:3 from X, so device 1 holds the least DC
*   (its riding gate needs Vgs and Vgd balanced, best with its Vds near 0); ads = 30k gives
*   30k, 60k, 90k (sum 180 kohm, budget at least 30 kohm) and 40 kohm of shunt at X from R_ds,1
*   (ads = 10k gave 5.8 kohm for the whole stack, 30k 8.1 kohm, with ag = 3k).
*  Taper sweep (make sweep-taper, docs/taper.md, schematic at tt): xg has no effect worth the name
*   (0 against 1 moves P1dB by 0.003 dB); xds = 0, -1, -2 gives P1dB 20.1, 19.5, 18.5 dBm at
*   VDDH 3.0 V against device 1's |Vgd| at 15 dBm of 3.74, 3.18, 2.83 V. xds = -1 stays for this
*   first cut; xds = -2 would bring device 1 under the model cards' 3.0 V at 3.0 V, but its
*   modulate run at xg = 1 stopped on a time step at the start of the inverted-carrier run, so it
*   waits for a run at every corner.
*  rppd: 262 ohm/sq measured at tt (2u x 20u = 2.62 kohm); w = 1u for R_ds (DC only), w = 2u for R_g.
.subckt lira_stack X S GR1 GR2 GR3 GG1 GG2 GG3 VSS
XM1 X  GG1 N1 VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=180
XM2 N1 GG2 N2 VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=180
XM3 N2 GG3 S  VSS sg13_hv_nmos w=20u l=0.45u ng=2 m=180
* gate resistors, R_g,k = ag/k^xg with ag = 6k, xg = 1: l = w*R/262 ohm/sq (6k, 3k, 2k)
XRG1 GR1 GG1 VSS rppd w=2u l=45.8u b=0
XRG2 GR2 GG2 VSS rppd w=2u l=22.9u b=0
XRG3 GR3 GG3 VSS rppd w=2u l=15.27u b=0
* drain-source resistors, R_ds,k = ads/k^xds with ads = 30k, xds = -1 (30k, 60k, 90k)
XRD1 X  N1 VSS rppd w=1u l=114.5u b=0
XRD2 N1 N2 VSS rppd w=1u l=229u b=0
XRD3 N2 S  VSS rppd w=1u l=343.5u b=0
.ends lira_stack
