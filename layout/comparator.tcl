# comparator layout

# Mirror pairs, the outm side left of the axis
set partner {}
set left_side {}
foreach {left right} {inp inn xm xp outm outp sm rm setb resetb q qb n1_mid n2_mid} {
    dict set partner $left $right
    dict set partner $right $left
    lappend left_side $left
}
proc swap {net} {
    if {[dict exists $::partner $net]} {return [dict get $::partner $net]}
    return $net
}

# Ports in the order of the subcircuit
set ports {inp inn clk q qb avdd avss}

# Spines left of the rings from the outside in, mirrored on the right with
# each net taking its partner. A net on both halves has a spine on each side.
set spines {clk q setb sm qb avss inp xm outm inn xp outp}

# Make row items: model, finger w, l, fingers, even strips, odd strips, gate
proc unit {m w l nf even odd gate} {
    return [list [list $m $w $l $nf $even $odd $gate]]
}
proc dummy {m w l rail} {unit $m $w $l 1 $rail $rail $rail}

# Mirror a list of items about the axis, each net taking its partner
proc flip {items} {
    set out {}
    foreach it [lreverse $items] {
        lassign $it m w l nf even odd gate
        if {$nf % 2} {lassign [list $odd $even] even odd}
        lappend out [list $m $w $l $nf [swap $even] [swap $odd] [swap $gate]]
    }
    return $out
}

# Interleave a matched pair over two rows, ABAB over BABA between dummies,
# so that each row is its own mirror image and both devices share a centroid
proc quad {a rail} {
    lassign [lindex $a 0] m w l
    set b [flip $a]
    set d [dummy $m $w $l $rail]
    return [list [concat $d $a $b [flip [concat $d $a $b]]] [concat $d $b $a [flip [concat $d $b $a]]]]
}

set n sg13_hv_nmos
set p sg13_hv_pmos

# Build the StrongARM NMOS rows: tail, input pair, latch
set row_tail [unit $n 2 0.45 2 avss tail clk]
lassign [quad [unit $n 1.5 1 2 tail xm inp] avss] row_pair1 row_pair2
lassign [quad [unit $n 0.75 0.8 1 xm outm outp] avss] row_latch_n1 row_latch_n2

# Build the PMOS rows: latch, precharge, buffers and NAND latch
lassign [quad [unit $p 0.5 0.6 1 avdd outm outp] avdd] row_latch_p1 row_latch_p2
set half [concat [unit $p 1 0.45 1 avdd xm clk] [unit $p 1 0.45 1 avdd outm clk]]
set row_precharge [concat $half [flip $half]]
set half [concat [unit $p 1 0.45 1 avdd q qb] [unit $p 1 0.45 1 q avdd setb] \
    [unit $p 1 0.45 1 avdd setb sm] [unit $p 0.5 0.45 1 avdd sm outm]]
set row_logic_p [concat $half [flip $half]]

# Build the NMOS row of the buffers and NAND latch
set half [concat [unit $n 1 0.45 1 avss n1_mid qb] [unit $n 1 0.45 1 n1_mid q setb] \
    [unit $n 1 0.45 1 avss setb sm] [unit $n 1 0.45 1 avss sm outm]]
set row_logic_n [concat $half [flip $half]]

# List the regions from the bottom: tap, tap contact, rail, rows
set regions [list \
    [list hvpsd hvpsc avss [list $row_tail $row_pair1 $row_pair2 $row_latch_n1 $row_latch_n2]] \
    [list hvnsd hvnsc avdd [list $row_latch_p1 $row_latch_p2 $row_precharge $row_logic_p]] \
    [list hvpsd hvpsc avss [list $row_logic_n]]]

# Draw in microns on the 5 nm grid
proc r5 {v} {expr {round($v*200.0)/200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

load comparator
box 0 0 0 0

# Generate each device once and measure it
set cells {}
proc device {m w l nf} {
    global cells
    set key "$m $w $l $nf"
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sg13g2::$m w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
        load comparator
        getcell $name child 0 0 parent 0 0
        set bb [box values]
        delete
        dict set cells $key [list $name {*}$bb]
    }
    return [dict get $cells $key]
}

# Lay out each row from its centre, items 0.6 um apart
set layouts {}
set widest 0.0
foreach region $regions {
    foreach row [lindex $region 3] {
        set x 0.0
        set offsets {}
        foreach it $row {
            lassign [device {*}[lrange $it 0 3]] name bx1 by1 bx2 by2
            lappend offsets [expr {$x - $bx1}]
            set x [expr {$x - $bx1 + $bx2 + 0.6}]
        }
        set width [expr {$x - 0.6}]
        set centred {}
        foreach ox $offsets {lappend centred [expr {$ox - $width/2.0}]}
        lappend layouts $centred
        set widest [expr {max($widest, $width)}]
    }
}

# Set the columns: spines, ring, rows about the axis, ring, spines
set spine_pitch 1.6
set x1 [expr {2.0 + [llength $spines] * $spine_pitch}]
set axis [r5 [expr {$x1 + 4.0 + $widest/2.0}]]
set x2 [expr {2 * $axis - $x1}]
proc mirror {x} {expr {2 * $::axis - $x}}
set spinex [dict create tail [list $axis]]
set sx 1.0
foreach net $spines {
    dict lappend spinex $net $sx
    dict lappend spinex [swap $net] [mirror $sx]
    set sx [expr {$sx + $spine_pitch}]
}

# List the pairs that cross between the rings, those with a spine on each side
set crossings {}
foreach net $spines {
    if {$net in $left_side && [swap $net] in $spines} {lappend crossings $net}
}

# Name the half track that a net takes at x: its own half, the other half, or all
proc part {net x} {
    if {[swap $net] eq $net} {return all}
    if {($x < $::axis) == ($net in $::left_side)} {return home}
    return visit
}

# Collect the strip and gate positions of each net in a row
proc positions {row offsets} {
    set strips {}
    set gates {}
    foreach it $row ox $offsets {
        lassign $it m w l nf even odd gate
        set cx [expr {$::axis + $ox}]
        set fp [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend strips [expr {$k % 2 ? $odd : $even}] [expr {$cx + ($k - $nf/2.0) * $fp}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            dict lappend gates $gate [expr {$cx + ($k + 0.5 - $nf/2.0) * $fp}]
        }
    }
    return [list $strips $gates]
}

# Order the tracks of a group. No track crosses the axis, so a pair shares
# one track for the halves of its own side and another for the far halves,
# which are kept apart to keep the pair's own coupling low.
proc slots {group} {
    set out {}
    set home {}
    set visit {}
    set done {}
    dict for {net xs} $group {
        if {$net in $done} continue
        set other [swap $net]
        lappend done $net $other
        if {$other eq $net} {
            lappend out [list [list $net all]]
            continue
        }
        foreach which {home visit} {
            set slot {}
            foreach member [list $net $other] {
                if {![dict exists $group $member]} continue
                foreach x [dict get $group $member] {
                    if {[part $member $x] eq $which} {lappend slot [list $member $which]; break}
                }
            }
            if {$slot ne ""} {lappend $which $slot}
        }
    }
    return [concat $home $out $visit]
}

# Add a channel: gate tracks of the row below, then strip tracks of the row above
set pitch 0.9
set tracks {}
set groups {}
set middle {}
set nchannel 0
proc channel {y lower upper} {
    global pitch tracks groups nchannel middle
    set t [expr {$y + 0.8}]
    foreach slot [slots $lower] {
        foreach member $slot {dict set tracks "$nchannel [lindex $member 0] low [lindex $member 1]" [r5 $t]}
        set t [expr {$t + $pitch}]
    }
    dict set middle $nchannel [r5 [expr {$t + 0.3 - $pitch/2.0}]]
    set t [expr {$t + 0.6}]
    foreach slot [slots $upper] {
        foreach member $slot {dict set tracks "$nchannel [lindex $member 0] high [lindex $member 1]" [r5 $t]}
        set t [expr {$t + $pitch}]
    }
    dict set groups "$nchannel low" $lower
    dict set groups "$nchannel high" $upper
    incr nchannel
    return [expr {$t + 0.5}]
}

# Stack the transistor regions
set y 0.0
set placed {}
set rings {}
set index 0
foreach region $regions {
    lassign $region tap tapc rail rows
    set ybot $y
    set c0 $nchannel
    set rowpos {}
    foreach row $rows {
        lappend rowpos [positions $row [lindex $layouts $index]]
        incr index
    }
    set y [channel [expr {$y + 3.5}] {} [lindex $rowpos 0 0]]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set hmax 0
        foreach it $row {
            lassign [device {*}[lrange $it 0 3]] name bx1 by1 bx2 by2
            set hmax [expr {max($hmax, $by2 - $by1)}]
        }
        set oy [r5 [expr {$y + $hmax/2.0}]]
        foreach it $row ox [lindex $layouts [expr {$index - [llength $rows] + $r}]] {
            set name [lindex [device {*}[lrange $it 0 3]] 0]
            lappend placed [list $name [r5 [expr {$axis + $ox}]] $oy [expr {$nchannel - 1}] $nchannel $it]
        }
        set next {}
        if {$r + 1 < [llength $rows]} {set next [lindex $rowpos $r+1 0]}
        set y [channel [expr {$y + $hmax}] [lindex $rowpos $r 1] $next]
    }
    set y [expr {$y + 3.5}]
    lappend rings [list $tap $tapc $rail $ybot $y $c0 $nchannel]
    set y [expr {$y + 4.0}]

    # Leave room for the crossings above the StrongARM NMOS
    if {[llength $rings] == 1} {
        set ycross $y
        set y [expr {$y + [llength $crossings] * (2 * $pitch + 0.6) + 1.0}]
    }
}

# Find the reach of each track, mirrored so that both nets of a pair match
proc reach {key} {
    global groups spinex x1 x2 axis
    lassign $key c net group which
    if {$net in {avss avdd}} {
        set xs [list $x1 $x2]
        if {[dict exists $spinex $net]} {lappend xs {*}[dict get $spinex $net]}
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set members [dict get $groups "$c $group"]
    set other [swap $net]
    set xs {}
    foreach x [dict get $members $net] {
        if {[part $net $x] eq $which} {lappend xs $x}
    }
    if {[dict exists $members $other]} {
        foreach x [dict get $members $other] {
            if {[part $other $x] eq $which} {lappend xs [mirror $x]}
        }
    }
    if {$which eq "all"} {foreach x $xs {lappend xs [mirror $x]}}
    set left [expr {[lindex $xs 0] < $axis}]
    if {[dict exists $spinex $net]} {
        foreach sx [dict get $spinex $net] {
            if {$which eq "all" || ($sx < $axis) == $left} {lappend xs $sx}
        }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Run leads from the strips down and from the gates up to their tracks
proc lead {net c group x yend} {
    set ty [dict get $::tracks "$c $net $group [part $net $x]"]
    if {$group eq "high"} {
        rect metal2 [expr {$x-0.1}] [expr {$ty-0.15}] [expr {$x+0.1}] $yend
    } else {
        rect metal2 [expr {$x-0.1}] $yend [expr {$x+0.1}] [expr {$ty+0.15}]
    }
    via via2 $x $ty
}

foreach pl $placed {
    lassign $pl name ox oy below above it
    lassign $it m w l nf even odd gate
    box 0 0 0 0
    getcell $name child 0 0 parent ${ox}um ${oy}um
    set fp [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$ox + ($k - $nf/2.0) * $fp}]
        via via1 $x [expr {$oy - $w/2.0 + 0.125}]
        lead [expr {$k % 2 ? $odd : $even}] $below high $x [expr {$oy - $w/2.0 + 0.275}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lead $gate $above low [expr {$ox + ($k + 0.5 - $nf/2.0) * $fp}] [expr {$oy + $w/2.0 + 0.125}]
    }
}

# Draw the Metal3 tracks, noting where each meets a spine of its net
set span {}
proc track {net ty lo hi} {
    global span spinex
    rect metal3 [expr {$lo-0.3}] [expr {$ty-0.2}] [expr {$hi+0.3}] [expr {$ty+0.2}]
    if {![dict exists $spinex $net]} return
    foreach sx [dict get $spinex $net] {
        if {$sx >= $lo - 0.01 && $sx <= $hi + 0.01} {dict lappend span "$net $sx" $ty}
    }
}
dict for {key ty} $tracks {
    track [lindex $key 1] $ty {*}[reach $key]
}

# Cross the pairs between the rings, the left net jogging on Metal4 and the
# right net on Metal2 at the axis
set t [expr {$ycross + 0.3}]
set xl [expr {$axis - 0.5}]
set xr [expr {$axis + 0.5}]
foreach net $crossings {
    set other [swap $net]
    lassign [dict get $spinex $net] sl sr
    lassign [dict get $spinex $other] or ol
    set ya $t
    set yb [expr {$t + $pitch}]
    track $net $ya $sl $xl
    track $net $yb $xr $sr
    track $other $ya $xr $or
    track $other $yb $ol $xl
    via via3 $xl $ya
    rect metal4 [expr {$xl-0.3}] [expr {$ya-0.3}] [expr {$xr+0.3}] [expr {$yb+0.3}]
    via via3 $xr $yb
    via via2 $xr $ya
    rect metal2 [expr {$xl-0.15}] [expr {$ya-0.15}] [expr {$xr+0.15}] [expr {$yb+0.15}]
    via via2 $xl $yb
    set t [expr {$t + 2 * $pitch + 0.6}]
}

# Join the tracks of each net on its Metal4 spines
dict for {key ys} $span {
    set sx [lindex $key 1]
    rect metal4 [expr {$sx-0.3}] [expr {[tcl::mathfunc::min {*}$ys]-0.3}] [expr {$sx+0.3}] [expr {[tcl::mathfunc::max {*}$ys]+0.3}]
    foreach ty $ys {via via3 $sx $ty}
}

# Draw the guard rings, 1 um taps tied to their rail on both sides
foreach ring $rings {
    lassign $ring tap tapc rail y1 y2 c0 c1
    set sides [list $x1 $y1 $x2 [expr {$y1+1}] $x1 [expr {$y2-1}] $x2 $y2 \
            $x1 $y1 [expr {$x1+1}] $y2 [expr {$x2-1}] $y1 $x2 $y2]

    # Tap across every inner channel, to keep each device within 20 um of a tie
    for {set c [expr {$c0 + 1}]} {$c < $c1 - 1} {incr c} {
        set ym [dict get $middle $c]
        lappend sides $x1 [expr {$ym-0.5}] $x2 [expr {$ym+0.5}]
    }
    foreach {a b c d} $sides {
        rect metal1 [expr {$a+0.2}] [expr {$b+0.2}] [expr {$c-0.2}] [expr {$d-0.2}]
        rect $tap $a $b $c $d
        rect $tapc [expr {$a+0.35}] [expr {$b+0.35}] [expr {$c-0.35}] [expr {$d-0.35}]
    }
    if {$tap eq "hvnsd"} {rect nwell [expr {$x1-1.0}] [expr {$y1-1.0}] [expr {$x2+1.0}] [expr {$y2+1.0}]}
    dict for {key ty} $tracks {
        lassign $key c net
        if {$c >= $c0 && $c < $c1 && $net eq $rail} {
            foreach tx [list [expr {$x1+0.5}] [expr {$x2-0.5}]] {
                via via1 $tx $ty
                via metal2 $tx $ty 0.2
                via via2 $tx $ty
            }
        }
    }
}

# Label each port on its first track, at its own spine or at the ring tie
set index 0
foreach net $ports {
    incr index
    if {[dict exists $spinex $net]} {
        set lx [lindex [dict get $spinex $net] 0]
        foreach sx [dict get $spinex $net] {
            if {[part $net $sx] eq "home"} {set lx $sx}
        }
        set ty [lindex [dict get $span "$net $lx"] 0]
    } else {
        set lx [expr {$x1+0.5}]
        foreach {key y} $tracks {if {[lindex $key 1] eq $net} {set ty $y; break}}
    }
    box values [r5 [expr {$lx-0.2}]]um [r5 [expr {$ty-0.2}]]um [r5 [expr {$lx+0.2}]]um [r5 [expr {$ty+0.2}]]um
    label $net c metal3
    port make $index
}

select top cell
puts "comparator: [llength $placed] transistor cells, [dict size $tracks] tracks"
puts "comparator: [box size]"
writeall force
gds write comparator.gds
quit -noprompt
