* lira_ls: level shifter VDDL -> VDDH for one control line of the LIRA core.
* Cross-coupled hv PMOS pair over hv NMOS pull-downs, three-stage buffered complementary outputs
* (each for up to 0.3 pF) whose first stages are also pulled down straight from the VDDL side,
* and a VDDL-absent detector that holds OUT = 0, OUTB = VDDH while VDDL is missing, whatever IN
* does, in either supply order. No static current but the detector's
* keeper (about 1.5 uA from VDDH while VDDL is up).
*
*   IN -> xmn2 (through xmc2) pulls n2 low        IN high: n2 low, n1 high, OUT high
*   IN -> inb (one lv inverter on VDDL) -> xmn1 pulls n1 low
*   OUT  = three inverters from n2;  OUTB = three inverters from n1 (VDDH, hv)
*   IN low:  inb -> xa1d pulls a1 low at once    (OUT falls without waiting for n2 to rise)
*   IN high: IN -> xb1d (through xmc2) pulls b1 low (OUTB falls without waiting for n1 to rise)
*
* Why this shape (delay at most 1 ns into 0.3 pF at every corner, contention won at sf_cold):
* - A latch node falls fast (NMOS) and rises slowly (the PMOS pair is kept weak so the VDDL-gated
*   pull-downs win at sf_cold). IN drives xmn2 directly (no lv stage), inb drives xmn1 (one stage).
* - Three output stages: from a light latch node to 0.3 pF (fan-out about 60) at fan-out about 4.
* - The slow latch edge is bypassed (design notes, lira_ls at ss_hot, attempt 3): each first stage
*   falls through an hv NMOS driven from the VDDL side (xa1d from inb, xb1d from IN), fighting
*   only that stage's 2u PMOS, so only the latch's fast (NMOS) edge is left on each path; the first
*   stages are skewed the other way now (strong PMOS, small NMOS). At 125 C (ss, VDDH 3.0 V) this
*   took the delays from 1.02-1.17 ns to under 1 ns; the cut device xmc2 gates xb1d as it does xmn2.
* Safe state: with VDDL at 0 V, inb sits at 0 V (its inverter has no supply) and xmc2 is off
*   (en low), so neither pull-down can act even with IN driven high; det is high and xmf pulls n1
*   low: n2 high, OUT = 0, OUTB = VDDH. When VDDL comes up, det falls and en rises: the latch then
*   follows the level of IN (no reset pulse needed).
*
* Nodes: inb inverted input (VDDL level); n1, n2 latch nodes; c2 xmn2's and xb1d's source; a1, a2 and b1, b2
* buffer midpoints of OUT and OUTB; d1 raw detector node, s1 its replica load's source;
* en (high when VDDL is up); det (high when VDDL is absent).
.subckt lira_ls IN OUT OUTB VDDL VDDH VSS
* --- input inverter on VDDL, lv devices; its n-well on VDDL (an lv well cannot take VDDH)
xi1p inb IN VDDL VDDL sg13_lv_pmos w=5.5u l=0.13u ng=1  $ 3u -> 5.5u: inb now drives xmn1 and xa1d (24u of hv gate); its rise starts the OUT fall (build/scr/d, then build/a3_sshot)
xi1n inb IN VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1   $ 1.5u -> 0.96u: inb's fall only ends contention (xmn1, xa1d), a light IN load (build/scr/d, then build/a3_sshot)
* --- hv pull-downs, gate at VDDL level (about 25 uA/um at 1.08 V, ss_cold): width sets the fast edge
xmn1 n1 inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4
xmn2 n2 IN c2 VSS sg13_hv_nmos w=12u l=0.45u ng=4     $ same as xmn1: equal pull on both nodes
xmc2 c2 en VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4     $ cut device, Vgs = VDDH: about 120 ohm, under 10% of xmn2; at the bottom so c2 does not load n2
* --- cross-coupled hv PMOS, 0.75u: 16:1 under the pull-downs; flips at sf_cold (PMOS 126 uA/um
*     at 3.6 V against NMOS 39 uA/um at 1.08 V) while keeping the slow edge about 0.25 ns at ss_cold
xmp1 n1 n2 VDDH VDDH sg13_hv_pmos w=0.75u l=0.45u ng=1
xmp2 n2 n1 VDDH VDDH sg13_hv_pmos w=0.75u l=0.45u ng=1
* --- OUT chain from n2; n2's slow edge (its rise, the OUT fall) is bypassed by xa1d, so a1 is
*     skewed to its rise (strong PMOS); a2 strong pull-up for the OUT fall
xa1p a1 n2 VDDH VDDH sg13_hv_pmos w=2.2u l=0.45u ng=1   $ 1.2u -> 2.2u: a1's rise (n2's fast fall) is now the OUT rise's slow stage (build/scr/d, then build/a3_sshot)
xa1n a1 n2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1     $ 1u -> 0.3u: holds a1 low while VDDL is absent; xa1d does the fast fall (build/scr/d, then build/a3_sshot)
xa1d a1 inb VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2     $ bypass: beats xa1p (2.2u, full drive) at 1.08 V gate; 12u best of 10-14u (build/scr/d, then build/a3_sshot)
xa2p a2 a1 VDDH VDDH sg13_hv_pmos w=8u l=0.45u ng=2     $ fan-out about 4.7 into xa3
xa2n a2 a1 VSS VSS sg13_hv_nmos w=2.5u l=0.45u ng=1
xa3p OUT a2 VDDH VDDH sg13_hv_pmos w=32u l=0.45u ng=8   $ 0.3 pF; 28u -> 32u: the OUT rise is the slower path now (build/scr/d, then build/a3_sshot)
xa3n OUT a2 VSS VSS sg13_hv_nmos w=15u l=0.45u ng=4     $ 18u -> 15u, same input load as before (build/scr/d, then build/a3_sshot)
* --- OUTB chain from n1; n1's slow edge (its rise, the OUTB fall) is bypassed by xb1d
xb1p b1 n1 VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1     $ 1.35u -> 2u: b1's rise (n1's fast fall) starts the OUTB rise (build/scr/d, then build/a3_sshot)
xb1n b1 n1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1     $ 0.85u -> 0.6u; xb1d does the fast fall (build/scr/d, then build/a3_sshot)
xb1d b1 IN c2 VSS sg13_hv_nmos w=13u l=0.45u ng=2       $ bypass through the cut device (off without VDDL); 13u best of 10-15u (build/scr/d, then build/a3_sshot)
xb2p b2 b1 VDDH VDDH sg13_hv_pmos w=7u l=0.45u ng=2
xb2n b2 b1 VSS VSS sg13_hv_nmos w=2.75u l=0.45u ng=1
xb3p OUTB b2 VDDH VDDH sg13_hv_pmos w=30u l=0.45u ng=8
xb3n OUTB b2 VSS VSS sg13_hv_nmos w=17u l=0.45u ng=4     $ 4 fingers as xa3n (build/scr/d, then build/a3_sshot)
* --- VDDL-absent detector with hysteresis. d1 is pulled up by a replica of the latch's contention:
*     xd1s (1.2u, L 0.45u like xmp1/xmp2) through xd1e while en is low; xd1n (14.4u, gate VDDL) must
*     beat it at a ratio of 12 against the latch's 16 (xmn1 12u over xmp1 0.75u), so the hold lets go
*     only at a VDDL where the latch itself can flip: it lets go at 0.82 to 0.95 V (DC, over the five
*     corners), 0.05 to 0.14 V above the latch's own minimum and at most 0.95 V at sf_cold, under the
*     1.08 V minimum. Once en is high the replica load is off and only xd1w (0.3u/20u, about 1.5 uA)
*     remains: no static current to speak of; the hold comes back if VDDL falls to 0.37 to 0.66 V.
xd1n d1 VDDL VSS VSS sg13_hv_nmos w=14.4u l=0.45u ng=4  $ ratio 12 to xd1s; 4x area for matching
xd1s d1 VSS s1 VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1    $ replica of xmp1/xmp2 (same L); conducts only while VDDL ramps
xd1e s1 en VDDH VDDH sg13_hv_pmos w=4u l=0.45u ng=1     $ switch: wide, so the replica sets the current
xd1w d1 VSS VDDH VDDH sg13_hv_pmos w=0.3u l=20u ng=1    $ weak keeper of d1 high once the replica is off
xd2p en d1 VDDH VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1   $ en drives xmc2 (12u), xd1e and xd3
xd2n en d1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
xd3p det en VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u ng=1
xd3n det en VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* --- hold: full-VDDH gate drive beats the 0.75u PMOS on n1 at any corner
xmf n1 det VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* --- and n2 pulled up while VDDL is absent (en low), so the OUT chain settles at OUT = 0 within a
*     100 ns VDDH ramp: with the 0.75u latch PMOS alone, n2 rose so late that OUT followed VDDH up to
*     2.6 V (startup at tt, VDDH first). Off (gate at VDDH) once VDDL is good.
xmf2 n2 en VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1
.ends lira_ls
