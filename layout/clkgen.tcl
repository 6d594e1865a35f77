# clkgen layout

# Ports in the order of the subcircuit
set ports {clk y yb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb avdd avss}

# Stages of each non-overlap delay line
set gap_stages 30

# Column: L, fingers, PMOS and NMOS finger widths, gate, PMOS and NMOS strips from the axis outward, strap
proc column {l nf wp wn gate pstrips nstrips {strap {}}} {
    return [list $l $nf $wp $wn $gate $pstrips $nstrips $strap]
}

# Make an inverter, its output strip toward the next stage
proc inverter {l wp wn in out toward {strap {}}} {
    if {$toward eq "out"} {
        return [column $l 1 $wp $wn $in [list avdd $out] [list avss $out] $strap]
    }
    return [column $l 1 $wp $wn $in [list $out avdd] [list $out avss] $strap]
}

# Make a line driver in four fingers, strapped to its port
proc driver {wp wn in out} {
    set nf 4
    return [column 0.45 $nf [expr {double($wp) / $nf}] [expr {double($wn) / $nf}] $in \
        [list avdd $out avdd $out avdd] [list avss $out avss $out avss] $out]
}

# Build the columns of one phase: the top row runs outward, the bottom row inward
proc phase {k} {
    set o [expr {3 - $k}]
    set top {}
    set bottom {}

    # Input buffer, core and early drivers
    if {$k == 1} {
        lappend top [inverter 0.45 2.4 1.2 clk ckb out]
        set clock ckb
    } else {
        lappend top [inverter 0.45 1.2 0.6 ckb ck out]
        set clock ck
    }
    lappend top [column 0.45 1 2.4 0.6 $clock [list avdd a${k}_mid] [list a$k avss]] \
        [column 0.45 1 2.4 0.6 f${o}d [list a${k}_mid a$k] [list avss a$k]] \
        [inverter 0.45 2.4 1.2 a$k a${k}n out] [driver 6 3 a${k}n p$k] \
        [inverter 0.45 2.4 1.2 a${k}n a${k}p out] [driver 8 4 a${k}p p${k}b]

    # Early-to-delayed spacing line
    set in a${k}p
    for {set i 1} {$i <= 8} {incr i} {
        set out [expr {$i < 8 ? "r${k}_$i" : "d$k"}]
        set l [expr {$i < 7 ? 0.8 : 0.45}]
        set w [expr {$i < 8 ? 1.2 : 2.4}]
        lappend top [inverter $l $w [expr {$w / 2}] $in $out out]
        set in $out
    }

    # Delayed drivers
    lappend top [inverter 0.45 2.4 1.2 d$k d${k}n out] [driver 6 3 d${k}n p${k}d] \
        [inverter 0.45 2.4 1.2 d${k}n d${k}p out] [driver 8 4 d${k}p p${k}db]

    # DAC select of phase 2
    if {$k == 2} {
        foreach {bit line mid} {y dp h1_mid yb dn k1_mid} {
            lappend top [column 0.45 1 2.4 2.4 d2 [list ${line}n avdd] [list ${line}n $mid]] \
                [column 0.45 1 2.4 2.4 $bit [list avdd ${line}n] [list $mid avss] $bit] \
                [driver 6 3 ${line}n $line] [inverter 0.45 2.4 1.2 ${line}n ${line}q out] \
                [driver 8 4 ${line}q ${line}b]
        }
    }

    # Non-overlap delay line, from the axis outward
    set last [expr {$::gap_stages - 1}]
    lappend bottom [inverter 0.45 1.2 0.6 g${k}_$last f${k}d in f${k}d]
    for {set i [expr {$last - 1}]} {$i >= 0} {incr i -1} {
        set in [expr {$i > 0 ? "g${k}_$i" : "f$k"}]
        lappend bottom [inverter 0.8 1.2 0.6 $in g${k}_[expr {$i + 1}] in]
    }

    # Feedback from the last lines to turn off
    if {$k == 1} {
        lappend bottom [inverter 0.45 1.2 0.6 p1db f1 in]
    } else {
        lappend bottom [column 0.45 1 1.2 1.8 p2db {f2 avdd} {f2 t2_a}] \
            [column 0.45 1 1.2 1.8 dpb {f2 avdd} {t2_a t2_b}] \
            [column 0.45 1 1.2 1.8 dnb {avdd f2} {t2_b avss}]
    }
    return [list $top $bottom]
}

# Draw in microns on the 5 nm grid
proc r5 {v} {expr {round($v*200.0)/200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

load clkgen
box 0 0 0 0

# Generate each device once
set cells {}
proc device {m w l nf contact} {
    global cells
    set key "$m $w $l $nf $contact"
    if {![dict exists $cells $key]} {
        set top [expr {$contact eq "top"}]
        set name [magic::gencell_makecell sg13g2::$m w $w l $l nf $nf guard 0 \
            topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0]
        load clkgen
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

# Place the columns of both halves, phase 2 right of the axis and phase 1 mirrored left
set axis_gap 1.0
set column_gap 0.5
set rows {{} {}}
set widest 0.0
foreach k {1 2} {
    set side [expr {$k == 1 ? -1 : 1}]
    lassign [phase $k] top bottom
    foreach r {0 1} cols [list $top $bottom] {
        set x [expr {$axis_gap / 2.0}]
        foreach col $cols {
            lassign $col l nf
            set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
            set cx [expr {$x + $half}]
            lset rows $r [concat [lindex $rows $r] [list [list [expr {$side * $cx}] $side {*}$col]]]
            set x [expr {$cx + $half + $column_gap}]
        }
        set widest [expr {max($widest, $x)}]
    }
}


# Give a driver one gate line, over its inner source strip and clear of its output strap,
# because a line beside each drain lead couples the output back onto the input
proc gate_lines {cx side l nf} {
    if {$nf == 1} {return [list $cx]}
    return [list [expr {$cx - $side * $nf / 2.0 * ($l + 0.38)}]]
}

# Collect the pins of each channel: net, x, lead kind
set pins(0) {}
set pins(1) {}
set straps [list [list clk 0.0]]
foreach r {0 1} {
    foreach col [lindex $rows $r] {
        lassign $col cx side l nf wp wn gate pstrips nstrips strap
        set fp [expr {$l + 0.38}]
        foreach xg [gate_lines $cx $side $l $nf] {lappend pins($r) [list $gate $xg gate]}
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$cx + $side * ($i - $nf / 2.0) * $fp}]
            if {[lindex $pstrips $i] ne "avdd"} {lappend pins($r) [list [lindex $pstrips $i] $xs p]}
            if {[lindex $nstrips $i] ne "avss"} {lappend pins($r) [list [lindex $nstrips $i] $xs n]}
        }
        if {$strap ne ""} {lappend straps [list $strap $cx]}
    }
}

# Let each strap land on the tracks of its net in either channel
foreach strap $straps {
    lassign $strap net x
    foreach r {0 1} {
        if {[lsearch -index 0 $pins($r) $net] >= 0} {lappend pins($r) [list $net $x strap]}
    }
}

# Pack the tracks of a channel, NMOS-only nets nearest the NMOS and PMOS-only nets nearest the PMOS
proc pack {pinlist} {
    set spans {}
    foreach pin $pinlist {
        lassign $pin net x kind
        if {![dict exists $spans $net]} {dict set spans $net [list $x $x {}]}
        lassign [dict get $spans $net] lo hi kinds
        if {$kind ni $kinds} {lappend kinds $kind}
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}] $kinds]
    }
    set groups {n {} both {} p {}}
    dict for {net span} $spans {
        lassign $span lo hi kinds
        set group [expr {$kinds in {n p} ? $kinds : "both"}]
        dict lappend groups $group [list $net [expr {$lo - 0.3}] [expr {$hi + 0.3}]]
    }
    set track {}
    set base 0
    foreach group {n both p} {
        set ends {}
        foreach span [lsort -real -index 1 [dict get $groups $group]] {
            lassign $span net lo hi
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + 0.5 > $lo} {incr t}
            if {$t == [llength $ends]} {lappend ends $hi} else {lset ends $t $hi}
            dict set track $net [list [expr {$base + $t}] $lo $hi]
        }
        incr base [llength $ends]
    }
    return [list $base $track]
}

# Check that no NMOS lead meets a PMOS lead of another net under one strip
proc check_leads {pinlist track} {
    foreach a $pinlist {
        lassign $a net x kind
        if {$kind ne "n"} continue
        foreach b $pinlist {
            lassign $b other xb kb
            if {$kb eq "p" && abs($xb - $x) < 0.01 && $other ne $net &&
                [lindex [dict get $track $net] 0] >= [lindex [dict get $track $other] 0]} {
                error "leads of $net and $other cross at $x"
            }
        }
    }
}

# Set the track pitch, the ring width and the clearances of the channels
set pitch 0.8
set ring 1.0
set clear 0.6
set well 0.7
set tap_gap 0.5
foreach r {0 1} {
    lassign [pack $pins($r)] count($r) tracks($r)
    check_leads $pins($r) $tracks($r)
    set channel($r) [expr {max(2 * ($clear + $ring) + 2 * $well, 1.0 + ($count($r) - 1) * $pitch)}]
}

# Tallest finger of each row part
proc tallest {cols index} {
    set h 0.0
    foreach col $cols {set h [expr {max($h, [lindex $col $index])}]}
    return $h
}
set hp0 [tallest [lindex $rows 0] 4]
set hn0 [tallest [lindex $rows 0] 5]
set hp1 [tallest [lindex $rows 1] 4]
set hn1 [tallest [lindex $rows 1] 5]

# Stack from the bottom: ntap ring, PMOS, channel, NMOS, ptap strip, NMOS, channel, PMOS, ntap ring
set yp1 [expr {$ring + $tap_gap + $hp1}]
set yn1 [expr {$yp1 + $channel(1)}]
set ymid [expr {$yn1 + $hn1 + $tap_gap}]
set yn0 [expr {$ymid + $ring + $tap_gap + $hn0}]
set yp0 [expr {$yn0 + $channel(0)}]
set ytop [expr {$yp0 + $hp0 + $tap_gap + $ring}]
set x2 [expr {$widest + $ring}]
set x1 [expr {-$x2}]

# Track heights, counted from the NMOS edge of each channel
proc track_y {r net} {
    global tracks pitch yn0 yn1
    set t [lindex [dict get $tracks($r) $net] 0]
    set d [expr {0.5 + $t * $pitch}]
    return [expr {$r == 0 ? $yn0 + $d : $yn1 - $d}]
}

# Place the devices, tie the rail strips and run the leads to their tracks
set placed 0
foreach r {0 1} {
    set dir [expr {$r == 0 ? 1 : -1}]
    set yn [expr {$r == 0 ? $yn0 : $yn1}]
    set yp [expr {$r == 0 ? $yp0 : $yp1}]
    set ynrail [expr {$r == 0 ? $ymid + $ring - 0.3 : $ymid + 0.3}]
    set yprail [expr {$r == 0 ? $ytop - $ring + 0.3 : $ring - 0.3}]
    foreach col [lindex $rows $r] {
        lassign $col cx side l nf wp wn gate pstrips nstrips
        set fp [expr {$l + 0.38}]

        # NMOS contacts its gate toward the channel, and so does the PMOS
        set ncontact [expr {$r == 0 ? "top" : "bottom"}]
        set pcontact [expr {$r == 0 ? "bottom" : "top"}]
        set ny [expr {$yn - $dir * ($wn / 2.0 - 0.095)}]
        set py [expr {$yp + $dir * ($wp / 2.0 - 0.095)}]
        box 0 0 0 0
        getcell [device sg13_hv_nmos $wn $l $nf $ncontact] child 0 0 parent [r5 $cx]um [r5 $ny]um
        box 0 0 0 0
        getcell [device sg13_hv_pmos $wp $l $nf $pcontact] child 0 0 parent [r5 $cx]um [r5 $py]um
        incr placed 2

        # Strips
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$cx + $side * ($i - $nf / 2.0) * $fp}]
            set pnet [lindex $pstrips $i]
            set nnet [lindex $nstrips $i]
            set nfar [expr {$yn - $dir * ($wn - 0.2)}]
            set pfar [expr {$yp + $dir * ($wp - 0.2)}]
            if {$nnet eq "avss"} {
                rect metal1 [expr {$xs-0.13}] [expr {min($nfar, $ynrail)}] [expr {$xs+0.13}] [expr {max($nfar, $ynrail)}]
            } else {
                set vy [expr {$yn - $dir * 0.22}]
                set ty [track_y $r $nnet]
                via via1 $xs $vy
                rect metal2 [expr {$xs-0.1}] [expr {min($vy, $ty) - 0.15}] [expr {$xs+0.1}] [expr {max($vy, $ty) + 0.15}]
                via via2 $xs $ty
            }
            if {$pnet eq "avdd"} {
                rect metal1 [expr {$xs-0.13}] [expr {min($pfar, $yprail)}] [expr {$xs+0.13}] [expr {max($pfar, $yprail)}]
            } else {
                set vy [expr {$yp + $dir * 0.22}]
                set ty [track_y $r $pnet]
                via via1 $xs $vy
                rect metal2 [expr {$xs-0.1}] [expr {min($vy, $ty) - 0.15}] [expr {$xs+0.1}] [expr {max($vy, $ty) + 0.15}]
                via via2 $xs $ty
            }
        }

        # Join the gate contacts on Metal1 and run one Metal2 line from the NMOS to the PMOS
        set xs [gate_lines $cx $side $l $nf]
        set ends $xs
        foreach i [list 0 [expr {$nf - 1}]] {lappend ends [expr {$cx + ($i + 0.5 - $nf / 2.0) * $fp}]}
        set left [expr {[tcl::mathfunc::min {*}$ends] - 0.15}]
        set right [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
        set ya [expr {$yn + $dir * 0.22}]
        set yb [expr {$yp - $dir * 0.22}]
        foreach y [list $ya $yb] outward [list $dir [expr {-$dir}]] {
            rect metal1 $left [expr {min($y - 0.105 * $outward, $y + 0.35 * $outward)}] \
                $right [expr {max($y - 0.105 * $outward, $y + 0.35 * $outward)}]
        }
        foreach xg $xs {
            via via1 $xg $ya
            via via1 $xg $yb
            rect metal2 [expr {$xg-0.1}] [expr {min($ya, $yb) - 0.15}] [expr {$xg+0.1}] [expr {max($ya, $yb) + 0.15}]
            via via2 $xg [track_y $r $gate]
        }
    }
}

# Draw the Metal3 tracks
foreach r {0 1} {
    dict for {net track} $tracks($r) {
        lassign $track t lo hi
        set ty [track_y $r $net]
        rect metal3 $lo [expr {$ty-0.2}] $hi [expr {$ty+0.2}]
    }
}

# Draw the Metal4 straps, to the top edge for a port
set labels {}
foreach strap $straps {
    lassign $strap net x
    set ys {}
    foreach r {0 1} {
        if {[dict exists $tracks($r) $net]} {lappend ys [track_y $r $net]}
    }
    set port [expr {$net in $ports}]
    set half [expr {$net in {clk y yb f1d f2d} ? 0.3 : 0.5}]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {$port ? $ytop : [tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$x-$half}] $lo [expr {$x+$half}] $hi
    foreach ty $ys {via via3 $x $ty}
    if {$port} {dict set labels $net [list metal4 [expr {$x-0.2}] [expr {$ytop-0.4}] [expr {$x+0.2}] $ytop]}
}

# Draw the guard rings: ntap on avdd around each PMOS row, ptap on avss around both NMOS rows
set rings [list \
    [list hvnsd hvnsc 0.0 [expr {$yp1 + $clear + $ring}] {}] \
    [list hvpsd hvpsc [expr {$yn1 - $clear - $ring}] [expr {$yn0 + $clear + $ring}] $ymid] \
    [list hvnsd hvnsc [expr {$yp0 - $clear - $ring}] $ytop {}]]
foreach ring_def $rings {
    lassign $ring_def tap tapc y1 y2 middle
    set sides [list $x1 $y1 $x2 [expr {$y1+$ring}] $x1 [expr {$y2-$ring}] $x2 $y2 \
            $x1 $y1 [expr {$x1+$ring}] $y2 [expr {$x2-$ring}] $y1 $x2 $y2]
    if {$middle ne ""} {lappend sides $x1 $middle $x2 [expr {$middle+$ring}]}
    foreach {a b c d} $sides {
        rect metal1 [expr {$a+0.2}] [expr {$b+0.2}] [expr {$c-0.2}] [expr {$d-0.2}]
        rect $tap $a $b $c $d
        rect $tapc [expr {$a+0.35}] [expr {$b+0.35}] [expr {$c-0.35}] [expr {$d-0.35}]
    }
    if {$tap eq "hvnsd"} {rect nwell [expr {$x1-$well}] [expr {$y1-$well}] [expr {$x2+$well}] [expr {$y2+$well}]}
}

# Join the two avdd rings on Metal2 up both sides, over the ptap ring
foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
    rect metal2 [expr {$x-0.2}] 0.3 [expr {$x+0.2}] [expr {$ytop-0.3}]
    foreach y [list 0.5 [expr {$yp1 + $clear + 0.5}] [expr {$yp0 - $clear - 0.5}] [expr {$ytop-0.5}]] {
        via via1 $x $y
    }
}
dict set labels avdd [list metal1 -0.2 [expr {$ytop-0.7}] 0.2 [expr {$ytop-0.3}]]
dict set labels avss [list metal1 -0.2 [expr {$ymid+0.3}] 0.2 [expr {$ymid+0.7}]]

# Label the ports
set index 0
foreach net $ports {
    incr index
    lassign [dict get $labels $net] layer a b c d
    box values [r5 $a]um [r5 $b]um [r5 $c]um [r5 $d]um
    label $net c $layer
    port make $index
}

select top cell
puts "clkgen: $placed transistor cells, $count(0) and $count(1) tracks"
puts "clkgen: [box size]"
writeall force
gds write clkgen.gds
quit -noprompt
