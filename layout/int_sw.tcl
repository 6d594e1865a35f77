# int_sw layout

# Switch rows from the bottom: P-path nets, N-path nets, NMOS gate, PMOS gate
set rows {
    {S1 {bpp inp} {bpn inn} p1d p1db}
    {S2 {tpp vcm} {tpn vcm} p1 p1b}
    {S3 {tpp sump} {tpn sumn} p2 p2b}
    {S4 {bpp refp} {bpn refn} dp dpb}
    {S5 {bpp refn} {bpn refp} dn dnb}
    {S6 {outp sump} {outn sumn} rst rstb}
}

# Strip tracks below each row, nets sharing a track in P and N halves
# In S5 refp and refn cross at the axis. Each passes one half on the lower
# track and takes the strips of the other half on the upper one, so that
# both paths see the same neighbours.
set strip_tracks {
    {{bpp bpn} {inp inn}}
    {{tpp tpn} {vcm}}
    {{tpp tpn} {sump sumn}}
    {{bpp bpn} {refp refn}}
    {{bpp bpn} {cross refp refn}}
    {{sump sumn} {outp outn}}
}

# Ports in the order of the subcircuit
set ports {inp inn refp refn vcm bpp bpn tpp tpn sump sumn outp outn p1 p1b p1d p1db
    p2 p2b p2d p2db dp dpb dn dnb rst rstb avdd avss}

# Spines outside the rings, outermost first, mirrored on the N side
set spines_p {refp bpp tpp sump}
set spines_n {refn bpn tpn sumn}

set nmos_width 4
set pmos_width 8
set length 0.45

# Draw in microns on the 5 nm grid
proc r5 {v} {expr {round($v*200.0)/200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

load int_sw
box 0 0 0 0

# Generate both devices and measure them
proc device {m w} {
    global length
    set name [magic::gencell_makecell sg13g2::$m w $w l $length nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
    load int_sw
    getcell $name child 0 0 parent 0 0
    set bb [box values]
    delete
    return [list $name {*}$bb]
}
lassign [device sg13_hv_nmos $nmos_width] nname
lassign [device sg13_hv_pmos $pmos_width] pname px1 py1 px2 py2
set row_height [expr {$py2 - $py1}]

# Set the columns: spines, N-well ring, PMOS, P-tap ring, two NMOS, N-well ring, PMOS, spines
set half_diff 0.565
set spine_pitch 1.2
set ring_in [expr {1.0 + 2.0}]
set xring_p [expr {[llength $spines_p] * $spine_pitch + 1.5}]
set xpmos_p [expr {$xring_p + $ring_in + $half_diff}]
set xring_c [expr {$xpmos_p + $half_diff + $ring_in + 4.0}]
set xnmos_p [expr {$xring_c + $ring_in + $half_diff}]
set xnmos_n [expr {$xnmos_p + 2 * $half_diff + 2.0}]
set axis [expr {($xnmos_p + $xnmos_n) / 2.0}]
set width [expr {2 * $axis}]
proc mirror {x} {global axis; expr {2 * $axis - $x}}

set spinex {}
set x 0.9
foreach p $spines_p n $spines_n {
    dict set spinex $p $x
    dict set spinex $n [mirror $x]
    set x [expr {$x + $spine_pitch}]
}

# Columns of one row: model, centre, strip nets from left to right, path
proc columns {pnets nnets} {
    global xpmos_p xnmos_p nname pname
    lassign $pnets pa pb
    lassign $nnets na nb
    return [list \
        [list $pname $xpmos_p [list $pa $pb] p] \
        [list $nname $xnmos_p [list $pa $pb] n] \
        [list $nname [mirror $xnmos_p] [list $nb $na] n] \
        [list $pname [mirror $xpmos_p] [list $nb $na] p]]
}

# Add a track, reaching the left edge for a P-half net and the right edge for an N-half net
set tracks {}
proc track {net y xs} {
    global tracks width
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set where [dict get $::side $net]
    if {$where in {p both}} {set lo 0.0}
    if {$where in {n both}} {set hi $width}
    lappend tracks [list $net [r5 $y] [r5 $lo] [r5 $hi]]
}

# Cross two nets at the axis, the P net jogging on Metal4 and the N net on Metal2
proc cross {pnet nnet ya cols} {
    global tracks axis width pitch
    set yb [expr {$ya + $pitch}]
    set xs_p {}
    set xs_n {}
    foreach col $cols {
        lassign $col cell cx nets
        foreach k {0 1} {
            set x [expr {$cx + ($k - 0.5) * 0.83}]
            if {[lindex $nets $k] eq $pnet} {lappend xs_p $x}
            if {[lindex $nets $k] eq $nnet} {lappend xs_n $x}
        }
    }
    set xl [expr {$axis - 0.5}]
    set xr [expr {$axis + 0.5}]
    lappend tracks [list $pnet [r5 $ya] 0.0 [r5 [expr {$xl + 0.3}]]] \
        [list $nnet [r5 $ya] [r5 [expr {$xr - 0.3}]] [r5 $width]] \
        [list $pnet [r5 $yb] [r5 [expr {$xr - 0.3}]] [r5 [expr {[tcl::mathfunc::max {*}$xs_p] + 0.3}]] jog] \
        [list $nnet [r5 $yb] [r5 [expr {[tcl::mathfunc::min {*}$xs_n] - 0.3}]] [r5 [expr {$xl + 0.3}]] jog]
    via via3 $xl $ya
    rect metal4 [expr {$xl-0.3}] [expr {$ya-0.3}] [expr {$xr+0.3}] [expr {$yb+0.3}]
    via via3 $xr $yb
    via via2 $xr $ya
    rect metal2 [expr {$xl-0.15}] [expr {$ya-0.15}] [expr {$xr+0.15}] [expr {$yb+0.15}]
    via via2 $xl $yb
}

# Record which half each net leaves the cell on
set side {}
foreach net {inp refp bpp tpp sump outp} {dict set side $net p}
dict set side vcm both
foreach net {inn refn bpn tpn sumn outn} {dict set side $net n}
foreach row $rows {
    foreach gate [lrange $row 3 4] {dict set side $gate both}
}

set pitch 0.9
set y 1.5
set placed {}
set lower {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] name pnets nnets ngate pgate
    set cols [columns $pnets $nnets]

    # Place the gate tracks of the row below
    set t [expr {$y + 0.8}]
    foreach {net xs} $lower {
        track $net $t $xs
        set t [expr {$t + $pitch}]
    }
    if {$lower ne ""} {set t [expr {$t + 0.6}]}

    # Place the strip tracks of this row and drop each strip to its track
    set oy [expr {$t + ([llength [lindex $strip_tracks $r]] - 1) * $pitch + 1.4 + $row_height / 2.0}]
    set ys {}
    foreach group [lindex $strip_tracks $r] {
        if {[lindex $group 0] eq "cross"} {
            cross {*}[lrange $group 1 2] $t $cols
            dict set ys [lindex $group 1] [expr {$t + $pitch}]
            dict set ys [lindex $group 2] [expr {$t + $pitch}]
            set t [expr {$t + 2 * $pitch}]
            continue
        }
        foreach net $group {
            set xs {}
            foreach col $cols {
                lassign $col cell cx nets
                foreach k {0 1} {
                    if {[lindex $nets $k] eq $net} {lappend xs [expr {$cx + ($k - 0.5) * 0.83}]}
                }
            }
            track $net $t $xs
            dict set ys $net $t
        }
        set t [expr {$t + $pitch}]
    }

    # Place the devices and run their strips down and their gates up
    set glist {}
    foreach col $cols {
        lassign $col cell cx nets type
        set w [expr {$type eq "n" ? $nmos_width : $pmos_width}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [r5 $cx]um [r5 $oy]um
        lappend placed $cell
        foreach k {0 1} {
            set sx [expr {$cx + ($k - 0.5) * 0.83}]
            set ty [dict get $ys [lindex $nets $k]]
            via via1 $sx [expr {$oy - $w/2.0 + 0.125}]
            rect metal2 [expr {$sx-0.1}] [expr {$ty-0.15}] [expr {$sx+0.1}] [expr {$oy - $w/2.0 + 0.275}]
            via via2 $sx $ty
        }
        dict lappend glist [expr {$type eq "n" ? $ngate : $pgate}] [list $cx [expr {$oy + $w/2.0 + 0.125}]]
    }
    set lower {}
    set gate_leads {}
    dict for {net leads} $glist {
        set xs {}
        foreach lead $leads {lappend xs [lindex $lead 0]}
        lappend lower $net $xs
        lappend gate_leads $net $leads
    }
    set pending_leads($r) $gate_leads
    set y [expr {$oy + $row_height / 2.0}]
}

# Place the gate tracks of the top row, then the unused p2d and p2db stubs
set t [expr {$y + 0.8}]
foreach {net xs} $lower {
    track $net $t $xs
    set t [expr {$t + $pitch}]
}
lappend tracks [list p2d [r5 $t] 0.0 2.0] [list p2db [r5 $t] [r5 [expr {$width - 2.0}]] [r5 $width]]
set ytop [expr {$t + 0.5 + 2.0}]

# Run each gate lead up to its track
proc track_y {net} {
    foreach tr $::tracks {if {[lindex $tr 0] eq $net} {return [lindex $tr 1]}}
}
for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach {net leads} $pending_leads($r) {
        set ty [track_y $net]
        foreach lead $leads {
            lassign $lead gx gy
            rect metal2 [expr {$gx-0.1}] $gy [expr {$gx+0.1}] [expr {$ty+0.15}]
            via via2 $gx $ty
        }
    }
}

# Draw the Metal3 tracks and join the tracks of each net on a Metal4 spine
set span {}
foreach tr $tracks {
    lassign $tr net ty lo hi jog
    rect metal3 $lo [expr {$ty-0.2}] $hi [expr {$ty+0.2}]
    if {$jog eq ""} {dict lappend span $net $ty}
}
dict for {net sx} $spinex {
    set ys [dict get $span $net]
    rect metal4 [expr {$sx-0.3}] [expr {[tcl::mathfunc::min {*}$ys]-0.3}] [expr {$sx+0.3}] [expr {[tcl::mathfunc::max {*}$ys]+0.3}]
    foreach ty $ys {via via3 $sx $ty}
}

# Draw an N-well ring on avdd around each PMOS column and a P-tap ring on avss around the NMOS
set rings [list \
    [list hvnsd hvnsc avdd $xring_p [expr {$xpmos_p + $half_diff + $ring_in}]] \
    [list hvpsd hvpsc avss $xring_c [mirror $xring_c]] \
    [list hvnsd hvnsc avdd [mirror [expr {$xpmos_p + $half_diff + $ring_in}]] [mirror $xring_p]]]
foreach ring $rings {
    lassign $ring tap tapc rail x1 x2
    set y1 0.0
    set y2 $ytop
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+1}] $x1 [expr {$y2-1}] $x2 $y2 \
            $x1 $y1 [expr {$x1+1}] $y2 [expr {$x2-1}] $y1 $x2 $y2] {
        rect metal1 [expr {$a+0.2}] [expr {$b+0.2}] [expr {$c-0.2}] [expr {$d-0.2}]
        rect $tap $a $b $c $d
        rect $tapc [expr {$a+0.35}] [expr {$b+0.35}] [expr {$c-0.35}] [expr {$d-0.35}]
    }
    if {$tap eq "hvnsd"} {rect nwell [expr {$x1-1.0}] [expr {$y1-1.0}] [expr {$x2+1.0}] [expr {$y2+1.0}]}

    # Tie the ring to its rail strap on the top or bottom side
    set ty [expr {$rail eq "avdd" ? $y2 - 0.5 : $y1 + 0.5}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2} {set x [expr {$x + 1.0}]} {
        via via1 $x $ty
        via metal2 $x $ty 0.2
        via via2 $x $ty
    }
    if {$rail eq "avdd"} {set ypos $ty} else {set yneg $ty}
}

# Draw the rail straps on Metal3 across the ring sides
rect metal3 0.0 [expr {$ypos-0.3}] $width [expr {$ypos+0.3}]
rect metal3 0.0 [expr {$yneg-0.3}] $width [expr {$yneg+0.3}]
lappend tracks [list avdd $ypos 0.0 $width] [list avss $yneg 0.0 $width]

# Label each port at the outer end of its first track
set index 0
foreach net $ports {
    incr index
    foreach tr $tracks {
        lassign $tr name ty lo hi
        if {$name ne $net} continue
        set lx [expr {$lo == 0.0 ? 0.2 : $hi - 0.2}]
        box values [r5 [expr {$lx-0.2}]]um [r5 [expr {$ty-0.2}]]um [r5 [expr {$lx+0.2}]]um [r5 [expr {$ty+0.2}]]um
        label $net c metal3
        port make $index
        break
    }
}

select top cell
puts "int_sw: [llength $placed] transistor cells, [llength $tracks] tracks"
puts "int_sw: [box size]"
writeall force
gds write int_sw.gds
quit -noprompt
