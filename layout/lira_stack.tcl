# lira_stack: the drawn stack, made by Magic from the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lira_stack.tcl
# run from the project's root (make layout); writes build/layout/lira_stack_magic.gds, to which
# layout/extblock.py adds EXTBlock over each rppd (Magic writes none).
#
# Every size is read from the schematic's device lines (ip/lira_stack.spice: w l ng m of XM1..3,
# w l of XRG1..3 and XRD1..3), so a size changed there is redrawn here.
#
# Floorplan (y up, X at the top; design review R9): device k = 1, 2, 3 in a column from X down to
# S, each an array of its m units, 60 columns by 3 rows (160.8 um x 33.5 um), so that the current
# crosses each array the short way, top to bottom. Every unit is one sg13_hv_nmos of ng fingers
# inside a substrate-tie ring of its own (the model's body resistance 0.002*ng/w is that of one
# ringed unit, design review R8); neighbouring units' rings are drawn on one another. Rows
# alternate upright and flipped, so that the zones of one net face each other across every row
# line and the column reads, from the top: X | M1 | N1 | M2 | N2 | M3 | S, with the source zone of
# device k's bottom row and the drain zone of device k+1's top row both on N_k.
# Each unit, upright: the drain zone (the centre stripe, toward X) in the finger's upper part,
# the source zone (the two outer stripes) in its lower part; in each zone the stripes rise on
# Metal2 with via1 along them, to a Metal2 plate and Metal3, Metal4, Metal5 plates across the
# unit with full via arrays between them, and TopVia1 to a TopMetal1 strip that runs along the
# row (and merges with the next row's strip of the same net). The gate pads at both finger ends
# meet Metal3 gate strips between the rows, which run left to a 2 um Metal4 trunk (GGk) and R_g,k
# beyond it (its far end GRk). TopMetal2 fingers, 6 of 22.6 um with 5 um between them (TM2.bR),
# cross the column: in turn N1 over devices 1 and 2 then S over device 3, and X over device 1
# then N2 over devices 2 and 3, with TopVia2 wherever a finger crosses a TopMetal1 strip of its
# own net; X and S are 20 um TopMetal2 bars above and below, over the TopMetal1 strips of X and S
# (the ports, where lira_core meets Cc and the ground). R_ds,k lies right of the column in a lane
# of its own, straight (the schematic's b = 0), from the X strip's level down (R_ds,3, 343.5 um,
# sets the cell's height), each end on Metal5 to its net's TopMetal1 strip extended over the lanes.
# Why each strap (runs: signoff sim signoff/stack.toml stack --corner tt, Magic's extraction with
# resistance, four-wire ron_dc_ohm, against 1.164 ohm with capacitance only; C_X: signoff sim
# signoff/lira.toml blk_stack --corner tt, cx_off_pf, capacitance only):
#  - the first drawing (a 12 x 15 column per device, Metal4 trunks 0.6 um wide) read 16.71 ohm;
#  - this floorplan with via2 on the stripes only and no Metal2 plate: 1.338 ohm, cx_off_pf 1.469;
#    a Metal2 plate under each zone (via2 over all of it, not on the 0.26 um stripes only) and
#    zones split 0.8 um over and 1.0 um under the centre: 1.314 ohm, cx_off_pf 1.521;
#  - the drain's one stripe with via1 into the gap between the zones (dext), X and S bars 20 um
#    tall (not 10): 1.304 ohm; 14 TopMetal2 fingers 1.310, 10 fingers 1.304, 8 fingers 1.299,
#    6 fingers 1.297 (TopVia2, 1.1 ohm a 0.9 um cut, is the larger part of the fingers' share);
#  - zones 1.0 um over and 0.8 um under the centre, device 1's TopMetal1 0.6 um further back from
#    the gap (tl; 10 fF less from X to N1): 1.2976 ohm, ron_err_pct 1.03, cx_off_pf 1.536 (the first
#    drawing: 1.315). One unit extracted alone with resistance (labels on its TopMetal1 strips)
#    reads 2.73 ohm on the drain side and 2.95 on the source side (3.01 with device 1's TopMetal1
#    set back; split 0.8/1.0 without the Metal2 plates 3.90 and 4.08), of which 1.7 and 2.2 lie
#    under Metal2: the diffusion contacts, Metal1 along the finger and via1.
#    Device 1's Metal2 plates cost about 56 fF from X to N1 and 16 fF to VSS for 2.3 ohm a unit
#    (13 mohm of the stack); they stay, as the budget of 1.3 ohm has no more room.
# The zone gaps (1.8 um) hold TopMetal1's space (TM1.b, 1.64 um); the plates end 0.71 um short
# of the gate strips on Metal3 (nearer, the gate strips couple more to X and N1).
# signoff run signoff/stack.toml (extracted with resistance): ron_dc_ohm 1.059 (sf_cold) to 1.935
# (ss_hot), ron_err_pct 0.84 to 1.61 %. Gate nets, on the same extraction: the Elmore delay from
# GGk to its slowest finger gate with 8.5 pF spread over the 360 fingers is 19 ps (2.2 ohm x 8.5 pF).

set spice ip/lira_stack.spice
set out build/layout
file mkdir $out

# ---- sizes from the schematic
proc um {v} {
    # a SPICE length in metres with a suffix (20u, 0.45u) to microns
    if {[regexp -nocase {^([0-9.eE+-]+)u$} $v -> n]} {return [expr {double($n)}]}
    if {[regexp -nocase {^([0-9.eE+-]+)n$} $v -> n]} {return [expr {$n * 1e-3}]}
    return [expr {double($v) * 1e6}]
}
set dev [dict create]
set fp [open $spice]
while {[gets $fp line] >= 0} {
    if {[regexp {^(X(M|RG|RD)[0-9]+)\s+(.*)$} $line -> name kind rest]} {
        set p [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $rest] {dict set p [string tolower $k] $v}
        dict set dev $name $p
    }
}
close $fp
foreach k {1 2 3} {
    foreach n [list XM$k XRG$k XRD$k] {
        if {![dict exists $dev $n]} {error "lira_stack.tcl: no $n in $spice"}
    }
}

# snap a length in microns to the 5 nm grid
proc g {v} {return [expr {round($v / 0.005) * 0.005}]}
proc bx {x0 y0 x1 y1} {
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
}
proc paintbox {layer x0 y0 x1 y1} {
    bx $x0 $y0 $x1 $y1
    paint $layer
}

set gate_to_diffcont [dict get $sg13g2::ruleset gate_to_diffcont]
set gate_to_polycont [dict get $sg13g2::ruleset gate_to_polycont]

# ---- zones of a unit (y from its centre, the drain zone up; a flipped unit has it down)
# drain zone: via1 and Metal2 on the centre stripe up to zm, Metal3 to Metal5 plates and their via
# arrays from zd0 to zp, TopMetal1 from zd0 + tl to the unit's edge (where the next row's drain
# zone, flipped, meets it); the source zone the same on the outer stripes, from -zm (-zp) up to
# -zs1 (TopMetal1 to -zs1 - tl). Per device (Z(k)): zd0, zs1, tl; m2p 1 puts a Metal2 plate
# under the Metal3 one with via2 over all of it (else via2 on the stripes only); dext 1 lets the
# drain's one stripe take the gap between the zones too (via1 and Metal2 from -zs1 + 0.21, M2.b)
set zm 4.865   ;# Metal2 on a stripe ends 0.21 um short of the gate pads' Metal2 (M2.b)
set zp 4.365   ;# the plates end 0.71 um short of the gate strips on Metal3
set Z(1) [dict create zd0 1.0 zs1 0.8 tl 0.6 m2p 1 dext 1]
set Z(2) [dict create zd0 1.0 zs1 0.8 tl 0.0 m2p 1 dext 1]
set Z(3) $Z(2)

# a y range [a, b] of the upright unit, in the unit drawn with sign s (-1: flipped)
proc yr {s a b} {
    if {$s > 0} {return [list $a $b]}
    return [list [expr {-$b}] [expr {-$a}]]
}

# ---- one unit cell per device and orientation: the generator's device and ring, its zones
proc draw_unit {k p flip} {
    global gate_to_diffcont gate_to_polycont zm zp Z
    dict with Z($k) {}
    set w [um [dict get $p w]]
    set l [um [dict get $p l]]
    set ng [dict get $p ng]
    set wf [expr {$w / $ng}]
    if {$wf < 9.0} {error "lira_stack.tcl: fingers of $wf um leave no room for the zones"}
    load lira_stack_u$k[expr {$flip ? "f" : ""}] -silent
    box values 0 0 0 0
    sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
        [list w $wf l $l nf $ng m 1 guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 100 doports 0]]
    # ring pitch: the tie contacts' centre lines (the ring's contacts are contact_size wide)
    set sc [units]
    units microns
    box values -100um -100um 100um 100um
    select clear
    select area hvpsc
    set rb [select bbox]
    select clear
    set cs [dict get $sg13g2::ruleset contact_size]
    set px [expr {[lindex $rb 2] - [lindex $rb 0] - $cs}]
    set py [expr {[lindex $rb 3] - [lindex $rb 1] - $cs}]
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set s [expr {$flip ? -1 : 1}]
    set x0 [expr {-$px / 2}]
    set x1 [expr {$px / 2}]
    foreach kind {d s} {
        # y ranges: stripes (Metal2, via1), plates (Metal3 to Metal5), TopMetal1
        if {$kind eq "d"} {
            lassign [yr $s [expr {$dext ? -$zs1 + 0.21 : $zd0}] $zm] m0 m1
            lassign [yr $s $zd0 $zp] p0 p1
            lassign [yr $s [expr {$zd0 + $tl}] [expr {$py / 2}]] t0 t1
        } else {
            lassign [yr $s -$zm -$zs1] m0 m1
            lassign [yr $s -$zp -$zs1] p0 p1
            lassign [yr $s [expr {-$py / 2}] [expr {-$zs1 - $tl}]] t0 t1
        }
        set a [expr {max($m0, $p0)}]
        set b [expr {min($m1, $p1)}]
        # stripes of this kind: the centre ones (odd i) are the drain's
        for {set i 0} {$i <= $ng} {incr i} {
            if {($i % 2 == 1) != ($kind eq "d")} continue
            set x [expr {($i - $ng / 2.0) * $pitch}]
            paintbox m2 [expr {$x - 0.13}] $m0 [expr {$x + 0.13}] $m1
            paintbox via1 [expr {$x - 0.1}] [expr {$m0 + 0.05}] [expr {$x + 0.1}] [expr {$m1 - 0.05}]
            if {!$m2p} {paintbox via2 [expr {$x - 0.1}] [expr {$a + 0.05}] [expr {$x + 0.1}] [expr {$b - 0.05}]}
        }
        if {$m2p} {
            paintbox m2 $x0 $a $x1 $b
            paintbox via2 [expr {$x0 + 0.15}] [expr {$a + 0.05}] [expr {$x1 - 0.15}] [expr {$b - 0.05}]
        }
        # plates on Metal3 to Metal5 across the unit (and so along the row), full via arrays
        foreach m {m3 m4 m5} {paintbox $m $x0 $p0 $x1 $p1}
        foreach v {via3 via4} {
            paintbox $v [expr {$x0 + 0.15}] [expr {$p0 + 0.05}] [expr {$x1 - 0.15}] [expr {$p1 - 0.05}]
        }
        # TopMetal1 to the unit's edge, TopVia1 inside the Metal5 plate (TopMetal1 0.32 um around it)
        paintbox m6 $x0 $t0 $x1 $t1
        set v0 [expr {max($p0, $t0 + 0.32)}]
        set v1 [expr {min($p1, $t1 - 0.32)}]
        paintbox via5 [expr {$x0 + 0.15}] $v0 [expr {$x1 - 0.15}] $v1
    }
    # gate pads at both finger ends
    set yg [expr {$wf / 2 + $gate_to_polycont}]
    for {set i 0} {$i < $ng} {incr i} {
        set x [expr {($i + 0.5 - $ng / 2.0) * $pitch}]
        foreach y [list $yg -$yg] {
            paintbox via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            paintbox m3 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
        }
    }
    units {*}$sc
    return [list $px $py $wf $yg]
}

# ---- one resistor cell: the generator's straight rppd, no bends, plain end contacts ('bar 0')
proc draw_res {name p} {
    load $name -silent
    box values 0 0 0 0
    set w [um [dict get $p w]]
    set l [um [dict get $p l]]
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
    # end pads (Metal2) are centred 0.24 um beyond the body's ends
    return [list $w $l [expr {$l / 2 + 0.24}]]
}

proc place {cell x y} {
    bx $x $y $x $y
    getcell $cell child 0 0
}

# a Metal2-to-Metal5 stack centred at (x, y), 0.6 x 0.2 um of cuts on each level
proc via25 {x y} {
    foreach m {m3 m4} {paintbox $m [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]}
    paintbox m5 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    foreach v {via2 via3 via4} {
        paintbox $v [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    }
}

foreach k {1 2 3} {
    set U($k) [draw_unit $k [dict get $dev XM$k] 0]
    draw_unit $k [dict get $dev XM$k] 1
    set RG($k) [draw_res lira_stack_rg$k [dict get $dev XRG$k]]
    set RD($k) [draw_res lira_stack_rd$k [dict get $dev XRD$k]]
}

load lira_stack -silent
units microns

# array shape: the fewest rows, an odd count that divides m, that keep the array at most $aspect
# times as wide as it is tall (the current crosses each array the short way, top to bottom; 5
# gives 60 x 3 units, 160.8 um x 33.5 um; an odd count puts N_k on both sides of each junction)
proc shape {m px py aspect} {
    set best {}
    for {set nr 1} {$nr <= $m} {incr nr 2} {
        if {$m % $nr} continue
        set nc [expr {$m / $nr}]
        if {$nc * $px <= $aspect * $nr * $py} {return [list $nc $nr]}
        set best [list $nc $nr]
    }
    return $best
}

set nets {X N1 N2 S}
set jgap 2.0   ;# ring line to ring line between two devices (their edge gate strips)
set hbar 20.0  ;# X and S bars on TopMetal2
set bgap 2.0   ;# TopMetal2 space (TM2.b)

# the column from X (top) down: device k's rows r = 0 (bottom) .. nr-1, row r upright when even
set y 0.0
set W 0.0
foreach k {1 2 3} {
    lassign $U($k) px py wf yg
    set m [dict get $dev XM$k m]
    lassign [shape $m $px $py 5.0] nc nr
    if {$nr % 2 == 0} {error "lira_stack.tcl: device $k has an even row count"}
    set top $y
    set bot [expr {$top - $nr * $py}]
    set A($k) [list $nc $nr $bot $top]
    set W [expr {max($W, $nc * $px)}]
    set y [expr {$bot - $jgap}]
}
lassign $A(1) - - - ytop
lassign $A(3) - - ybot -

# TopMetal1 strips in the column, as intervals {net y0 y1}: each row's two zones, the X strip
# reaching up under the X bar, the junctions between devices (bridged on TopMetal1: the source
# zone of device k's bottom row and the drain zone of device k+1's top row are both N_k), the S
# strip reaching down under the S bar
set strips {}
foreach k {1 2 3} {
    lassign $U($k) px py wf yg
    lassign $A($k) nc nr bot top
    for {set r 0} {$r < $nr} {incr r} {
        set yc [expr {$bot + ($r + 0.5) * $py}]
        set s [expr {$r % 2 ? -1 : 1}]
        dict with Z($k) {}
        lassign [yr $s [expr {$zd0 + $tl}] [expr {$py / 2}]] a b
        lappend strips [list [lindex $nets [expr {$k - 1}]] [expr {$yc + $a}] [expr {$yc + $b}]]
        lassign [yr $s [expr {-$py / 2}] [expr {-$zs1 - $tl}]] a b
        lappend strips [list [lindex $nets $k] [expr {$yc + $a}] [expr {$yc + $b}]]
    }
    if {$k < 3} {lappend strips [list [lindex $nets $k] [expr {$bot - $jgap}] $bot]}
}
lappend strips [list X $ytop [expr {$ytop + $bgap + $hbar}]]
lappend strips [list S [expr {$ybot - $bgap - $hbar}] $ybot]
# merge touching intervals of one net
set strips [lsort -real -index 1 $strips]
set merged {}
foreach st $strips {
    lassign $st n a b
    if {[llength $merged] && [lindex $merged end 0] eq $n && [lindex $merged end 2] >= $a - 1e-6} {
        lset merged end 2 [expr {max([lindex $merged end 2], $b)}]
    } else {
        lappend merged $st
    }
}
set strips $merged

# TopMetal2 fingers across the column, alternately of column kind A (N1 over devices 1 and 2, S
# over device 3) and B (X over device 1, N2 over devices 2 and 3); each kind breaks for 2 um where
# its net changes. Fingers wider than 5 um keep 5 um apart (TM2.bR, runs over 50 um).
set nf 6   ;# 6, 8, 10, 14 fingers: 1.297, 1.299, 1.304, 1.310 ohm (see the header)
set fs 5.0
set fw [expr {($W - ($nf - 1) * $fs) / $nf}]
if {$fw <= 5.0} {set fs 2.0; set fw [expr {($W - ($nf - 1) * $fs) / $nf}]}
lassign $A(1) - - bot1 top1
lassign $A(2) - - bot2 top2
lassign $A(3) - - bot3 top3
set yxb0 [expr {$ytop + $bgap}]
set yxb1 [expr {$yxb0 + $hbar}]
set ysb1 [expr {$ybot - $bgap}]
set ysb0 [expr {$ysb1 - $hbar}]
set fingers {}
for {set i 0} {$i < $nf} {incr i} {
    set x0 [expr {$i * ($fw + $fs)}]
    set x1 [expr {$x0 + $fw}]
    if {$i % 2 == 0} {
        lappend fingers [list N1 $x0 $x1 $bot2 $top1]
        lappend fingers [list S $x0 $x1 $ysb0 $top3]
    } else {
        lappend fingers [list X $x0 $x1 $bot1 $yxb1]
        lappend fingers [list N2 $x0 $x1 $bot3 $top2]
    }
}
foreach f $fingers {
    lassign $f n x0 x1 y0 y1
    paintbox m7 $x0 $y0 $x1 $y1
    # TopVia2 wherever it crosses a TopMetal1 strip of its own net
    foreach st $strips {
        lassign $st sn a b
        if {$sn ne $n} continue
        set a [expr {max($a, $y0)}]
        set b [expr {min($b, $y1)}]
        if {$b - $a >= 1.9 && $x1 - $x0 >= 1.9} {paintbox via6 $x0 $a $x1 $b}
    }
}
# every TopMetal1 strip 0.5 um past the arrays' sides (TopVia1 near a unit's side, TV1.d)
foreach st $strips {
    lassign $st sn a b
    paintbox m6 -0.5 $a [expr {$W + 0.5}] $b
}
# X and S bars on TopMetal2, their TopMetal1 strips under them (and the junctions' bridges)
paintbox m7 0 $yxb0 $W $yxb1
paintbox m7 0 $ysb0 $W $ysb1
foreach st $strips {
    lassign $st sn a b
    if {($sn eq "X" && $b > $ytop) || ($sn eq "S" && $a < $ybot) || ($a < $ytop && $b > $ybot && (
        ($sn eq "N1" && $a < $bot1 && $b > $bot1 - $jgap) || ($sn eq "N2" && $a < $bot2 && $b > $bot2 - $jgap)))} {
        set e0 [expr {$sn eq "X" ? $ytop : ($sn eq "S" ? $ysb0 : $a)}]
        set e1 [expr {$sn eq "X" ? $yxb1 : ($sn eq "S" ? $ybot : $b)}]
        if {$sn eq "N1"} {set e0 [expr {$bot1 - $jgap}]; set e1 $bot1}
        if {$sn eq "N2"} {set e0 [expr {$bot2 - $jgap}]; set e1 $bot2}
        paintbox m6 0 $e0 $W $e1
    }
}
foreach {n b0 b1} [list X $yxb0 $yxb1 S $ysb0 $ysb1] {
    set st [lsearch -inline -index 0 [lsearch -all -inline -index 0 $strips $n] $n]
    foreach s2 $strips {
        lassign $s2 sn a b
        if {$sn eq $n && $a <= $b0 && $b >= $b1} {paintbox via6 0 $b0 $W $b1}
    }
    bx [expr {$W / 2 - 1}] $b0 [expr {$W / 2 + 1}] $b1
    label $n c m7
}

# gate strips, gate trunks, R_g
set xgt1 -0.9
set xgt0 [expr {$xgt1 - 2.0}]  ;# gate trunk, 2 um of Metal4 (and Metal3 under it)
set xrg [expr {$xgt0 - 10.0}] ;# R_g 10 um left of its trunk: its body (a node of its own) must couple more to its ends than to X
set rgprev {}
foreach k {1 2 3} {
    lassign $U($k) px py wf yg
    lassign $A($k) nc nr bot top
    # gate strips between the rows (and at both edges), left to the gate trunk; the gate pads of
    # facing finger ends joined on Metal2 (one pad alone is under Metal2's least area, M2.d)
    set pitch [expr {[um [dict get $dev XM$k l]] + 2 * $gate_to_diffcont}]
    set ng [dict get $dev XM$k ng]
    for {set r -1} {$r < $nr} {incr r} {
        set yc [expr {$bot + ($r + 0.5) * $py}]
        set y0 [expr {$yc + $yg - 0.145}]
        set y1 [expr {$yc + $py - $yg + 0.145}]
        paintbox m3 $xgt0 $y0 [expr {$nc * $px}] $y1
        paintbox via3 [expr {$xgt0 + 0.05}] [expr {$y0 + 0.05}] [expr {$xgt1 - 0.05}] [expr {$y1 - 0.05}]
        for {set c 0} {$c < $nc} {incr c} {
            for {set i 0} {$i < $ng} {incr i} {
                set x [expr {($c + 0.5) * $px + ($i + 0.5 - $ng / 2.0) * $pitch}]
                paintbox m2 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
            }
        }
    }
    set gt0 [expr {$bot - $py + $yg - 0.145 + 0.5 * $py}]
    set gt1 [expr {$top + 0.5 * $py - $yg + 0.145}]
    # R_g,k left of its trunk, its lower end 1 um over the device's bottom, up to GRk
    lassign $RG($k) w l ye
    set ylo [expr {$bot + 1.0}]
    set ymid [expr {$ylo + $ye}]
    set yhi [expr {$ymid + $ye}]
    if {$rgprev ne {} && $yhi + 2.0 > $rgprev} {error "lira_stack.tcl: R_g$k reaches R_g[expr {$k - 1}]"}
    set rgprev [expr {$ylo - 0.4}]
    place lira_stack_rg$k [g $xrg] [g $ymid]
    paintbox m2 [expr {$xrg - $w / 2 + 0.07}] [expr {$ylo - 0.185}] [expr {$xgt1}] [expr {$ylo + 0.185}]
    via25 [expr {($xgt0 + $xgt1) / 2}] $ylo
    set gt0 [expr {min($gt0, $ylo - 0.3)}]
    paintbox m4 $xgt0 $gt0 $xgt1 $gt1
    bx $xgt0 [expr {($bot + $top) / 2 - 0.5}] $xgt1 [expr {($bot + $top) / 2 + 0.5}]
    label GG$k c m4
    set xgr [expr {$xrg - $w / 2 - 2.0}]
    paintbox m2 $xgr [expr {$yhi - 0.185}] [expr {$xrg + $w / 2 - 0.07}] [expr {$yhi + 0.185}]
    bx $xgr [expr {$yhi - 0.185}] [expr {$xgr + 0.5}] [expr {$yhi + 0.185}]
    label GR$k c m2
}

# R_ds,k in lane k right of the column, from the X strip's level down (straight, the schematic's
# b = 0); each end on Metal5 straight to its net's TopMetal1 strip, extended right over the lanes
set xl0 [expr {$W + 4.0}]
set lanepitch 4.0
set xlend [expr {$xl0 + 3 * $lanepitch}]
# the TopMetal1 strip that each net's lane wires reach: X's under its bar, the junctions, S's
set tap(X) [list $ytop [expr {$ytop + $bgap}]]
set tap(N1) [list [expr {$bot1 - $jgap}] $bot1]
set tap(N2) [list [expr {$bot2 - $jgap}] $bot2]
set tap(S) [list [expr {$ybot - $bgap}] $ybot]
foreach n $nets {
    lassign $tap($n) a b
    paintbox m6 $W $a $xlend $b
}
foreach k {1 2 3} {
    lassign $RD($k) w l ye
    set xl [expr {$xl0 + ($k - 0.5) * $lanepitch}]
    set ymid [expr {$ytop - $ye}]
    place lira_stack_rd$k [g $xl] [g $ymid]
    foreach {yend n} [list [expr {$ymid + $ye}] [lindex $nets [expr {$k - 1}]] [expr {$ymid - $ye}] [lindex $nets $k]] {
        via25 $xl $yend
        lassign $tap($n) a b
        set yt [expr {($a + $b) / 2}]
        paintbox m5 [expr {$xl - 0.4}] [expr {min($yend, $yt) - 0.2}] [expr {$xl + 0.4}] [expr {max($yend, $yt) + 0.2}]
        paintbox via5 [expr {$xl - 0.4}] [expr {$a + 0.32}] [expr {$xl + 0.4}] [expr {$b - 0.32}]
    }
}

# the units, row by row
foreach k {1 2 3} {
    lassign $U($k) px py wf yg
    lassign $A($k) nc nr bot top
    for {set r 0} {$r < $nr} {incr r} {
        set yc [expr {$bot + ($r + 0.5) * $py}]
        set cell lira_stack_u$k[expr {$r % 2 ? "f" : ""}]
        for {set c 0} {$c < $nc} {incr c} {
            place $cell [g [expr {($c + 0.5) * $px}]] [g $yc]
        }
    }
}

# VSS on the tie ring of the bottom left unit of device 3 (Metal1, in the top cell)
lassign $A(3) nc nr bot top
paintbox m1 0.5 [expr {$bot - 0.08}] 2.0 [expr {$bot + 0.08}]
bx 0.5 [expr {$bot - 0.08}] 2.0 [expr {$bot + 0.08}]
label VSS c m1

# ports in the schematic's order
set i 0
foreach n {X S GR1 GR2 GR3 GG1 GG2 GG3 VSS} {
    findlabel $n
    port make [incr i]
}
select clear
puts "lira_stack: arrays [join [lmap k {1 2 3} {lrange $A($k) 0 1}] { }], W $W um, column [expr {$yxb1 - $ysb0}] um, $nf fingers of $fw um"

gds write $out/lira_stack_magic.gds
quit -noprompt
