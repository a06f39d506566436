* board.spice: the off-core lumped parts around LIRA, on the bench's side (never in ip/).
* Every inductor has Q = 30 at 1 GHz (series R = 2*pi*1e9*L/30); capacitors are lossless chip parts.
*
* board_hybrid: two-winding quadrature hybrid. Windings P1-P2 and P3-P4 of L = 3.95 nH each,
* coupled with k = 0.95, and 1.55 pF between them at each end (P1-P4, P2-P3). Solved at 1 GHz for
* a matched 3 dB quadrature split (P1 input, P2 direct, P3 coupled, P4 isolated); with ideal open
* and short terminations it loses 0.14 dB off and 0.33 dB on at 1 GHz and keeps the two states
* within 1.6 deg of 180 from 0.9 to 1.1 GHz (nodal solution at Q 30). The lumped branch-line
* hybrid first planned lost 2.1 dB off and missed 180 deg by 51 deg at 0.9 GHz with the same
* ideal terminations (second review of the plan, case 1; docs/design-review.md).
.subckt board_hybrid P1 P2 P3 P4
L1 P1 h1 3.95n
R1 h1 P2 0.827
L2 P3 h2 3.95n
R2 h2 P4 0.827
K12 L1 L2 0.95
C14 P1 P4 1.55p
C23 P2 P3 1.55p
.ends board_hybrid

* board_ind: an inductor with Q 30 at 1 GHz
.subckt board_ind A B l=1n
L1 A m {l}
R1 m B {2*3.14159265*1e9*l/30}
.ends board_ind

* board: hybrid, bond wires, feed inductors, supply and ground bonds.
*  RFIN, RFOUT      hybrid input and isolated ports (the bench adds the 50 ohm source and load)
*  RFA, RFB         IP pads at the end of the RF bond wires Lb (lb, Q 30)
*  LA, LB / BA, BB  feed inductor Lf (lf, Q 30) from the hot pad L to the bias pad B
*  VDDH_S, VDDL_S   board supplies (the bench's sources); VDDH, VDDL, VSS the IP's pins
*  Lb: 2.8 nH, 0.8 of Z0^2*C_X (C_X with the tank's share is about 1.4 pF, 3.5 nH at 1): matches the
*   on state's phase slope to the off tank's. Set with Lf and Cc by the sparam run at tt (phase
*   error against 180 deg over 0.9-1.1 GHz): Lb 1.6n, Lf 20n, Cc 16.3p: 20.9 deg; 2.5n, 18n, 10.8p:
*   12.1 deg; 3.0n, 17n, 9.5p: 5.8 deg; 2.8n, 17n, 10.8p: 4.7 deg (taken); 3.2n, 17n, 9.5p: 3.7 deg
*   (closer to Z0^2*C_X, where the bias loop's damping falls towards 0.5).
*  Lf: resonates the off node at 1 GHz (C_X + tap + pad + the bond and Cc branch): 19 nH with the
*   schematic's stack, 17.5 nH with the first drawing (C_X 1.31 pF), 15 nH with the stack redrawn
*   for its wiring resistance (C_X 1.54 pF, blk_stack; design review R9). Chosen by sparam at the
*   five corners on the redrawn stack (phase_err_deg, worst corner in brackets): Lb 2.8n with
*   Lf 14.8n 8.70 (ss_cold), 15n 7.85 (ss_cold), 15.1n 8.05 (sf_cold), 15.2n 8.45 (sf_cold);
*   Lb 2.7n, Lf 15n 9.06 (sf_cold); Lb 2.6n, Lf 15.2n 11.28 (sf_cold); at tt alone with Lb 2.8n,
*   Lf 14n, 14.5n, 15.5n, 16n: 9.81, 7.50, 8.83, 10.68 deg; Lb 3.0n, 3.2n with 14.5n: 10.37,
*   13.25 deg (signoff sim signoff/lira.toml sparam --samples 0, board defaults set in a copy).
*  VDDH bond: four wires of 1 nH in parallel (0.25 nH); VDDL one 1 nH wire; VSS: the stack ground
*   and common ground down-bonds, 0.1 nH (second review of the plan, case 2).
.subckt board RFIN RFOUT RFA RFB LA LB BA BB VDDH_S VDDL_S VDDH VDDL VSS lb=2.8n lf=15n
Xh RFIN HA HB RFOUT board_hybrid
Xba HA RFA board_ind l={lb}
Xbb HB RFB board_ind l={lb}
Xfa LA BA board_ind l={lf}
Xfb LB BB board_ind l={lf}
Xvh VDDH_S VDDH board_ind l=0.25n
Xvl VDDL_S VDDL board_ind l=1n
Xgnd VSS 0 board_ind l=0.1n
.ends board
