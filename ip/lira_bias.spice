* lira_bias: tri-state hv inverter driving pad B (the cold end of the feed inductor Lf) for one stack.
*   ON = 0: B = VDDH (stack off);  ON = 1: B = VSS (stack on);
*   HIZ = 1 and TAP = 1: B open (this stack is under test); HIZ alone never floats B.
* Output stage: one hv PMOS to VDDH and one hv NMOS to VSS with separate gates pg and ng, so the open
* state is both off. The two gate drivers are interlocked (break before make): the NMOS gate may rise
* only once pg is sensed high (PMOS off), the PMOS gate may fall only once ng is sensed low (NMOS off).
* So the 8000u/2000u output pair does not conduct from VDDH through B to VSS: at most 9 mA (PMOS,
* while B falls) and 4 mA (NMOS, while B rises) against 0.5 to 0.9 A of edge current, at all five
* corners, with xngp at 20u. With xngp at 150u both devices carry at most 10 mA at once, at sf_cold
* (2.8 mA at tt; 1.8 mA at sf_cold with 20u): copies of blk_bias with each device's current read.
* Cb (50 pF: 37 cap_cmim units of 30u x 30u in parallel, 1.5 mohm of series resistance) is inside.
*
* Sizes come from the budget at ss_hot (highest R_out): Re Z(B) at 1 GHz = R/(1+(w R C)^2) at most
* 1 ohm with C = Cb plus the output devices' own 10 pF needs R_out at most about 1.2 ohm; R_out*Cb
* (60 ps) and sqrt(Lf/Cb)/4 (3.7 ohm) then follow with margin. hv Ron*W at Vgs = VDDH: NMOS 1.4 kohm*um
* at tt, 2.2 at ss_hot; PMOS 5.4 at tt, 8.6 at ss_hot.
*
* Logic (VDDH level): openb = NAND(HIZ, TAP)
*   pn = NAND(ONB, openb, ngl), p1 = NOT pn, pg = NOT p1      (pg low: PMOS on)
*   nn = NAND(ON, openb, pgh),  ng = nn after three inverters  (ng high: NMOS on)
*   ngl = ng sensed low (below about 1.0 V), pgh = pg sensed high (above about 1.5 V at VDDH 3.3 V);
*   the senses are plain inverters, fast in the direction that releases the other gate; the margin
*   is the delay of the chain behind them (four stages, about 0.5 ns), by which time the sensed gate
*   is at its rail: the output PMOS draws at most 9 mA while B falls, at every corner (run notes).
* B's edge rate (design review R6): the make side of the last gate drivers (xpgn, xngp) sets how fast
*   each output device turns on, so how fast B swings Cb, Cc and Lf's current, and that edge current
*   droops VDDH through its bond. Sweep (tools/sweep_bias.py, modulate, schematic stack, xpgn/xngp
*   from 300u/200u down): at 300u/200u B took 0.31/0.34 ns (fall/rise, tt) and VDDH drooped 0.301 V
*   at tt and 0.339 V at sf_cold (row review_droop: 0.3 V); at 40u/20u B takes 0.94/0.75 ns at tt
*   and the droop is 0.232 V (tt), 0.276 V (sf_cold), 0.176 V (ss_hot), with edge_ns 1.06, 1.06 and
*   1.48 ns, no chip wrong, pulse_v 2.96, 3.14, 2.21 V and power as before (114.0 mW at tt). Half as
*   wide again (20u/10u) gained no droop at sf_cold (0.277 V) and slowed the phase edge at ss_hot to
*   1.53 ns. The break side (xp1n, xpg, xngn) stays wide, so the interlock still opens fast.
* Pad B within the rails (design review R10): B may float only while X stays put. At each on-edge the
*   PMOS lets go of B (pg at mid-rail 1.45 ns after ON_A, modulate at ss_hot) about 0.4 ns before
*   the stack shorts X (its gates at 1.9 ns). With the NMOS's make (xngp) at 20u, ng reached
*   mid-rail only at 5.1 ns: Cb, charged to VDDH, rang through Lf into the shorted X, B fell to
*   -0.69 V before the NMOS took it (modulate b_min_v at ss_hot). At 150u ng is at mid-rail by about
*   2.5 ns and B stays within 0.2 V of the chip's own rails at every corner at 100 Mchip/s
*   (b_excursion_v; docs/notes-lsbias.md). B's fall draws nothing from VDDH (Cb empties into VSS on
*   chip), so this make side, unlike xpgn, leaves VDDH's droop where it was. (160u did as well in
*   modulate, but stopped the opstate bench's bare operating point, stacks on at VDDH 3.0 V.) What
*   is left is B floating in the interlock's dead time, about 1 ns at the on-edge and 2 ns at the
*   off-edge (the sense chain and pg's slow make), against Lf's leftover current and the carrier at X.
* HIZB and TAPB are not needed. Each input used loads its level shifter with at most 0.25 pF.
* Nodes: openb; pn, p1, pg (PMOS gate chain); nn, n1, n2, ng (NMOS gate chain); pgl, pgh, ngl (interlock
* senses); s3, s4 (ng sense buffer); x1 to x5 inside NAND stacks.
.subckt lira_bias ON ONB HIZ HIZB TAP TAPB B VDDH VSS
* --- openb = NAND(HIZ, TAP): drives two NAND3 inputs (about 50u of gate)
xo1p openb HIZ VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=2
xo2p openb TAP VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=2
xo1n openb HIZ x1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
xo2n x1 TAP VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
* --- PMOS gate chain, fan-out about 5 a stage from the ONB input (about 0.25 pF) to pg (about 19 pF).
*     pg rise (break, PMOS off) is the fast edge: pn up (wide PMOS), p1 down (wide NMOS), pg up
*     (1200u PMOS, about 140 mA). pg fall (make) through the narrower halves, about 0.5 ns.
xpa1p pn ONB VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=8   $ break
xpa2p pn openb VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=8
xpa3p pn ngl VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=8
xpa1n pn ONB x2 VSS sg13_hv_nmos w=60u l=0.45u ng=12     $ three in series: make
xpa2n x2 openb x3 VSS sg13_hv_nmos w=60u l=0.45u ng=12
xpa3n x3 ngl VSS VSS sg13_hv_nmos w=60u l=0.45u ng=12
xp1p p1 pn VDDH VDDH sg13_hv_pmos w=150u l=0.45u ng=30   $ make: into the 3.5 pF of xpg
xp1n p1 pn VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32     $ break: about 50 mA into the 3.5 pF of xpg
xpgp pg p1 VDDH VDDH sg13_hv_pmos w=1200u l=0.45u ng=120 $ break: pg to 2.6 V in about 0.35 ns
xpgn pg p1 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4       $ make, B's rise rate (header: B's edge rate)
cw_pg pg VSS 0.2p   $ pg spans the 8000u PMOS array: about 1 mm of metal at 0.2 fF/um
* --- NMOS gate chain: nn = NAND(ON, openb, pgh), then three inverters n1, n2, ng (fan-out about 4).
*     ng fall (break, NMOS off) is the fast edge: nn up, n1 down, n2 up, ng down (200u NMOS).
xna1p nn ON VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=4    $ break
xna2p nn openb VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=4
xna3p nn pgh VDDH VDDH sg13_hv_pmos w=12u l=0.45u ng=4
xna1n nn ON x4 VSS sg13_hv_nmos w=20u l=0.45u ng=4       $ three in series: make
xna2n x4 openb x5 VSS sg13_hv_nmos w=20u l=0.45u ng=4
xna3n x5 pgh VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4
xn1p n1 nn VDDH VDDH sg13_hv_pmos w=40u l=0.45u ng=8     $ make
xn1n n1 nn VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8       $ break
xn2p n2 n1 VDDH VDDH sg13_hv_pmos w=100u l=0.45u ng=20   $ break
xn2n n2 n1 VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16      $ make
xngp ng n2 VDDH VDDH sg13_hv_pmos w=150u l=0.45u ng=15   $ make: B's fall (header: pad B within the rails)
xngn ng n2 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20     $ break: about 60 mA
cw_ng ng VSS 0.1p   $ ng spans the 2000u NMOS array: about 0.5 mm of metal at 0.2 fF/um
* --- interlock senses, at the far ends of the gate nets, each buffered to drive its NAND3 input
xs1p pgl pg VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=1     $ threshold about 1.5 V (1.3 to 1.6 V over corners)
xs1n pgl pg VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1      $ pgl falls fast: releases the NMOS make
xs2p pgh pgl VDDH VDDH sg13_hv_pmos w=16u l=0.45u ng=2   $ drives 32u of NAND3 gate
xs2n pgh pgl VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
xs3p s3 ng VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1      $ threshold about 1.05 V (1.0 to 1.16 V over corners)
xs3n s3 ng VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
xs4p s4 s3 VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=1
xs4n s4 s3 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
xs5p ngl s4 VDDH VDDH sg13_hv_pmos w=24u l=0.45u ng=4   $ drives 100u of NAND3 gate
xs5n ngl s4 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2
* --- output stage
xmpo B pg VDDH VDDH sg13_hv_pmos w=8000u l=0.45u ng=800  $ R_pu about 0.66 ohm at tt, 1.1 ohm at ss_hot
xmno B ng VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=200    $ R_pd about 0.70 ohm at tt, 1.1 ohm at ss_hot
* --- Cb: 37 units in parallel, 50.1 pF at tt (1.355 pF each)
xcb1 B VSS cap_cmim w=30e-6 l=30e-6
xcb2 B VSS cap_cmim w=30e-6 l=30e-6
xcb3 B VSS cap_cmim w=30e-6 l=30e-6
xcb4 B VSS cap_cmim w=30e-6 l=30e-6
xcb5 B VSS cap_cmim w=30e-6 l=30e-6
xcb6 B VSS cap_cmim w=30e-6 l=30e-6
xcb7 B VSS cap_cmim w=30e-6 l=30e-6
xcb8 B VSS cap_cmim w=30e-6 l=30e-6
xcb9 B VSS cap_cmim w=30e-6 l=30e-6
xcb10 B VSS cap_cmim w=30e-6 l=30e-6
xcb11 B VSS cap_cmim w=30e-6 l=30e-6
xcb12 B VSS cap_cmim w=30e-6 l=30e-6
xcb13 B VSS cap_cmim w=30e-6 l=30e-6
xcb14 B VSS cap_cmim w=30e-6 l=30e-6
xcb15 B VSS cap_cmim w=30e-6 l=30e-6
xcb16 B VSS cap_cmim w=30e-6 l=30e-6
xcb17 B VSS cap_cmim w=30e-6 l=30e-6
xcb18 B VSS cap_cmim w=30e-6 l=30e-6
xcb19 B VSS cap_cmim w=30e-6 l=30e-6
xcb20 B VSS cap_cmim w=30e-6 l=30e-6
xcb21 B VSS cap_cmim w=30e-6 l=30e-6
xcb22 B VSS cap_cmim w=30e-6 l=30e-6
xcb23 B VSS cap_cmim w=30e-6 l=30e-6
xcb24 B VSS cap_cmim w=30e-6 l=30e-6
xcb25 B VSS cap_cmim w=30e-6 l=30e-6
xcb26 B VSS cap_cmim w=30e-6 l=30e-6
xcb27 B VSS cap_cmim w=30e-6 l=30e-6
xcb28 B VSS cap_cmim w=30e-6 l=30e-6
xcb29 B VSS cap_cmim w=30e-6 l=30e-6
xcb30 B VSS cap_cmim w=30e-6 l=30e-6
xcb31 B VSS cap_cmim w=30e-6 l=30e-6
xcb32 B VSS cap_cmim w=30e-6 l=30e-6
xcb33 B VSS cap_cmim w=30e-6 l=30e-6
xcb34 B VSS cap_cmim w=30e-6 l=30e-6
xcb35 B VSS cap_cmim w=30e-6 l=30e-6
xcb36 B VSS cap_cmim w=30e-6 l=30e-6
xcb37 B VSS cap_cmim w=30e-6 l=30e-6
.ends lira_bias
