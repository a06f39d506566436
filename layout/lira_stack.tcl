# lira_stack: the drawn stack, made by Magic from the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lira_stack.tcl
# run from the project's root (make layout); writes build/layout/lira_stack_magic.gds, to which
# layout/extblock.py adds EXTBlock over each rppd (Magic writes none).
#
# Every size is read from the schematic's device lines (ip/lira_stack.spice: w l ng m of XM1..3,
# w l of XRG1..3 and XRD1..3), so a size changed there is redrawn here.
#
# Floorplan (y up, X at the top): device k = 1, 2, 3 in a column from X down to S, each an array of
# its m units; every unit is one sg13_hv_nmos of ng fingers inside a substrate-tie ring of its own
# (the model's body resistance 0.002*ng/w is that of one ringed unit); neighbouring units' rings
# are drawn on one another, so each unit is enclosed and the array has no gaps. Inside a unit the
# centre stripes (toward X, the model's smaller drain area) rise to Metal2 in the finger's upper
# half and the outer stripes in its lower half; a Metal3 strip of each kind runs along every row,
# and the gate pads at both finger ends meet Metal3 strips between the rows. Metal4 trunks, one of
# each kind every 4 columns, take the centre strips up to the bar above the array and the outer
# strips down to the bar below; bars: X (wide, with Metal5), N1, N2, S (wide, with Metal5). The gate
# strips run left to a Metal4 gate trunk (GGk) and R_g,k beyond it (its far end GRk); R_ds,k lies
# right of the arrays in a lane of its own, straight (the schematic's b = 0), centred on its device,
# with Metal4 from its ends to its two bars (R_ds,3, 343.5 um, reaches past its 168 um device).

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

# ---- one unit cell per device: the generator's device and ring, its stripes' vias and Metal3
proc draw_unit {k p} {
    global gate_to_diffcont gate_to_polycont
    set w [um [dict get $p w]]
    set l [um [dict get $p l]]
    set ng [dict get $p ng]
    set wf [expr {$w / $ng}]
    if {$wf < 3.0} {error "lira_stack.tcl: fingers of $wf um leave no room for the strips"}
    load lira_stack_u$k -silent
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
    puts "unit $k: tie ring contacts [join $rb { }] um"
    set cs [dict get $sg13g2::ruleset contact_size]
    set px [expr {[lindex $rb 2] - [lindex $rb 0] - $cs}]
    set py [expr {[lindex $rb 3] - [lindex $rb 1] - $cs}]
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    # each stripe rises to Metal2 only in its own zone, the centre stripes (odd i; toward X) in the
    # upper half of the finger, the outer ones (even i) in the lower half, 1.65 um long (four cuts,
    # V1.c1 and V2.c1 end margins): Metal2 of one net never runs beside the other's, which held
    # 1.3 fF of the 2.7 fF from drain to source in one unit with the generator's full-length stripes
    set zc [expr {$wf / 4.0}]
    set yd0 [expr {$zc - 0.825}]
    set yd1 [expr {$zc + 0.825}]
    for {set i 0} {$i <= $ng} {incr i} {
        set x [expr {($i - $ng / 2.0) * $pitch}]
        foreach v {via1 via2} {
            if {$i % 2} {paintbox $v [expr {$x - 0.1}] $yd0 [expr {$x + 0.1}] $yd1} \
            else {paintbox $v [expr {$x - 0.1}] -$yd1 [expr {$x + 0.1}] -$yd0}
        }
    }
    # Metal3: each kind's strip spans the unit, ring line to ring line, and so the whole row
    paintbox m3 [expr {-$px / 2}] $yd0 [expr {$px / 2}] $yd1
    paintbox m3 [expr {-$px / 2}] -$yd1 [expr {$px / 2}] -$yd0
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
    return [list $px $py $wf $yd0 $yd1 $yg]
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

# a Metal2-Metal3-Metal4 stack centred at (x, y), 0.6 x 0.2 um of cuts (Metal3 0.7 x 0.4, M3.d)
proc via24 {x y} {
    paintbox m3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    paintbox via2 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    paintbox via3 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

foreach k {1 2 3} {
    set U($k) [draw_unit $k [dict get $dev XM$k]]
    set RG($k) [draw_res lira_stack_rg$k [dict get $dev XRG$k]]
    set RD($k) [draw_res lira_stack_rd$k [dict get $dev XRD$k]]
}

load lira_stack -silent
units microns

# array shape: the largest number of columns that divides m and is at most sqrt(m)
proc columns {m} {
    for {set c [expr {int(sqrt($m))}]} {$c > 1} {incr c -1} {
        if {$m % $c == 0} {return $c}
    }
    return 1
}

set hwide 8.0 ;# X and S straps
set hbar 3.0  ;# N1, N2
set gap 1.0   ;# array ring to bar
set tw 0.3    ;# half width of the Metal4 trunks

# vertical stack from the top (X) down
set y 0.0
set bar(0) [list [expr {$y - $hwide}] $y]
set y [expr {$y - $hwide - $gap}]
set xmax 0.0
foreach k {1 2 3} {
    lassign $U($k) px py wf yd0 yd1 yg
    set m [dict get $dev XM$k m]
    set nc [columns $m]
    set nr [expr {$m / $nc}]
    set top $y
    set bot [expr {$top - $nr * $py}]
    set A($k) [list $nc $nr $bot $top]
    set xmax [expr {max($xmax, $nc * $px)}]
    set hb [expr {$k == 3 ? $hwide : $hbar}]
    set bar($k) [list [expr {$bot - $gap - $hb}] [expr {$bot - $gap}]]
    set y [expr {$bot - $gap - $hb - $gap}]
}

# right-hand lanes for R_ds, left-hand lane for R_g
set xlane0 [expr {$xmax + $tw + 2.0}]
set lanepitch 4.0
set xgt0 [expr {-$tw - 0.6 - 1.0}] ;# gate trunk, 1 um wide
set xgt1 [expr {-$tw - 0.6}]
set xrg [expr {$xgt0 - 3.0}]

foreach k {1 2 3} {
    lassign $U($k) px py wf yd0 yd1 yg
    lassign $A($k) nc nr bot top
    set up [expr {$k - 1}]
    # units
    for {set r 0} {$r < $nr} {incr r} {
        set yc [expr {$bot + ($r + 0.5) * $py}]
        for {set c 0} {$c < $nc} {incr c} {
            place lira_stack_u$k [g [expr {($c + 0.5) * $px}]] [g $yc]
        }
    }
    set ytop [expr {[lindex $bar($up) 0] + 0.5}]
    set ybot [expr {[lindex $bar($k) 1] - 0.5}]
    set yc0 [expr {$bot + 0.5 * $py}]
    set ycn [expr {$top - 0.5 * $py}]
    # the strips run the whole row, so one trunk of each kind every 4 columns is enough; the two
    # kinds alternate 1.5 columns apart (Metal4 trunks of X and N1 side by side on every column held
    # 0.9 fF per unit from drain to source)
    set dcols {}
    for {set c 1} {$c < $nc} {incr c 4} {lappend dcols $c}
    if {$dcols eq {}} {set dcols 0}
    set slines {}
    for {set c 3} {$c <= $nc} {incr c 4} {lappend slines $c}
    if {$slines eq {}} {set slines $nc}
    # centre (toward X) trunks, up to the bar above; vias on each row's centre strip
    foreach c $dcols {
        set x [expr {($c + 0.5) * $px}]
        paintbox m4 [expr {$x - $tw}] [expr {$yc0 + $yd0}] [expr {$x + $tw}] $ytop
        for {set r 0} {$r < $nr} {incr r} {
            set yc [expr {$bot + ($r + 0.5) * $py}]
            paintbox via3 [expr {$x - $tw}] [expr {$yc + $yd0}] [expr {$x + $tw}] [expr {$yc + $yd1}]
        }
    }
    # outer trunks on ring lines, down to the bar below
    foreach c $slines {
        set x [expr {$c * $px}]
        paintbox m4 [expr {$x - $tw}] $ybot [expr {$x + $tw}] [expr {$ycn - $yd0}]
        for {set r 0} {$r < $nr} {incr r} {
            set yc [expr {$bot + ($r + 0.5) * $py}]
            paintbox via3 [expr {$x - $tw}] [expr {$yc - $yd1}] [expr {$x + $tw}] [expr {$yc - $yd0}]
        }
    }
    # gate strips between the rows (and at both edges), left to the gate trunk; the gate pads of
    # facing finger ends joined on Metal2 (one pad alone is under Metal2's least area, M2.d)
    set pitch [expr {[um [dict get $dev XM$k l]] + 2 * $gate_to_diffcont}]
    set ng [dict get $dev XM$k ng]
    for {set r -1} {$r < $nr} {incr r} {
        set yc [expr {$bot + ($r + 0.5) * $py}]
        set y0 [expr {$yc + $yg - 0.145}]
        set y1 [expr {$yc + $py - $yg + 0.145}]
        paintbox m3 $xgt0 $y0 [expr {$nc * $px}] $y1
        paintbox via3 $xgt0 $y0 $xgt1 $y1
        for {set c 0} {$c < $nc} {incr c} {
            for {set i 0} {$i < $ng} {incr i} {
                set x [expr {($c + 0.5) * $px + ($i + 0.5 - $ng / 2.0) * $pitch}]
                paintbox m2 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
            }
        }
    }
    # R_g,k left of its device, centred on it; its lower end to the gate trunk, its upper end is GRk
    lassign $RG($k) w l ye
    set ymid [expr {($bot + $top) / 2}]
    if {$l + 1.0 > $top - $bot} {error "lira_stack.tcl: R_g$k is longer than its device"}
    place lira_stack_rg$k [g $xrg] [g $ymid]
    set ylo [expr {$ymid - $ye}]
    set yhi [expr {$ymid + $ye}]
    paintbox m2 [expr {$xrg - $w / 2 + 0.07}] [expr {$ylo - 0.185}] [expr {$xgt1}] [expr {$ylo + 0.185}]
    via24 [expr {($xgt0 + $xgt1) / 2}] $ylo
    set gt0 [expr {min($ylo - 0.3, $bot + 0.5 * $py - $py + $yg - 0.145)}]
    set gt1 [expr {$top - 0.5 * $py + $py - $yg + 0.145}]
    paintbox m4 $xgt0 $gt0 $xgt1 $gt1
    bx $xgt0 [expr {$ymid - 0.5}] $xgt1 [expr {$ymid + 0.5}]
    label GG$k c m4
    set xgr [expr {$xrg - $w / 2 - 2.0}]
    paintbox m2 $xgr [expr {$yhi - 0.185}] [expr {$xrg + $w / 2 - 0.07}] [expr {$yhi + 0.185}]
    bx $xgr [expr {$yhi - 0.185}] [expr {$xgr + 0.5}] [expr {$yhi + 0.185}]
    label GR$k c m2
    # R_ds,k in lane k, centred on its device, Metal4 from each end to its bar
    lassign $RD($k) w l ye
    set xl [expr {$xlane0 + ($k - 1) * $lanepitch}]
    place lira_stack_rd$k [g $xl] [g $ymid]
    set ylo [expr {$ymid - $ye}]
    set yhi [expr {$ymid + $ye}]
    if {$yhi > [lindex $bar([expr {$k - 2 < 0 ? 0 : $k - 2}]) 0] && $k > 1} {
        error "lira_stack.tcl: R_ds$k reaches past the bar above its own"
    }
    via24 $xl $ylo
    via24 $xl $yhi
    paintbox m4 [expr {$xl - $tw}] [expr {min($yhi - 0.1, [lindex $bar($up) 0])}] \
        [expr {$xl + $tw}] [expr {max($yhi + 0.1, [lindex $bar($up) 1])}]
    paintbox m4 [expr {$xl - $tw}] [expr {min($ylo - 0.1, [lindex $bar($k) 0])}] \
        [expr {$xl + $tw}] [expr {max($ylo + 0.1, [lindex $bar($k) 1])}]
    set xbar($up,r) [expr {$xl + $tw}]
    set xbar($k,r) [expr {$xl + $tw}]
}

# bars: X, N1, N2, S; X and S also on Metal5
set names {X N1 N2 S}
foreach b {0 1 2 3} {
    lassign $bar($b) y0 y1
    set x1 [expr {max($xbar($b,r), $xmax + $tw)}]
    paintbox m4 -$tw $y0 $x1 $y1
    set n [lindex $names $b]
    if {$b == 0 || $b == 3} {
        paintbox via4 -$tw [expr {$y0 + 0.2}] $x1 [expr {$y1 - 0.2}]
        paintbox m5 -$tw $y0 $x1 $y1
        bx 0 $y0 2 $y1
        label $n c m5
    } else {
        bx 0 $y0 2 $y1
        label $n c m4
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

gds write $out/lira_stack_magic.gds
quit -noprompt
