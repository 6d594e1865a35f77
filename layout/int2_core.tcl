# int2_core layout

# CMFB switches, the N side mirroring the P side: name, type, w, l, drain, gate, source
set cmfb_switches {
    SApn n 1 0.45 rbp p1 outp
    SApp p 2 0.45 rbp p1b outp
    SBpp p 0.5 0.45 rap p1b cmc
    SCpn n 1 0.45 rbp p2 vcm
    SCpp p 2 0.45 rbp p2b vcm
    SDpp p 0.5 0.45 rap p2b cmref
    SRpn n 4 0.45 outp rst vcm
    SRpp p 8 0.45 outp rstb vcm
    SRCp p 0.5 0.45 cmc rstb cmref
    SRnp p 8 0.45 outn rstb vcm
    SRnn n 4 0.45 outn rst vcm
    SDnp p 0.5 0.45 ran p2b cmref
    SCnp p 2 0.45 rbn p2b vcm
    SCnn n 1 0.45 rbn p2 vcm
    SBnp p 0.5 0.45 ran p1b cmc
    SAnp p 2 0.45 rbn p1b outn
    SAnn n 1 0.45 rbn p1 outn
}

# Strip tracks of the switch rows, in mirrored order about vcm
set switch_tracks {rbp rap outp cmc vcm cmref outn ran rbn}

# Ports in the order of the subcircuit
set ports {bpp bpn tpp tpn sump sumn gatep gaten outp outn vcm ib p1 p1b p2 p2b
    rst rstb pd pdb avdd avss cmc cmref}

# Integrator capacitor unit, 1.5 fF/um2, and the CMFB capacitor sizes in um
set cunit 12.9
set sense 14
set refresh 8.2

# Make row items: model, finger w, l, fingers, even strips, odd strips, gate
proc unit {m w l nf even odd gate} {
    return [list [list $m $w $l $nf $even $odd $gate]]
}

# Interleave two device lists in the given order of A and B
proc weave {order a b} {
    set items {}
    foreach c [split $order ""] {
        if {$c eq "A"} {lappend items {*}$a} else {lappend items {*}$b}
    }
    return $items
}

proc dummy {m w l rail} {unit $m $w $l 1 $rail $rail $rail}

set n sg13_hv_nmos
set p sg13_hv_pmos

# Build the NMOS rows, each sink and cascode split in halves
set nd [dummy $n 10.3 4 avss]
set row_sinks [concat $nd \
    [weave ABBA [unit $n 10.3 4 3 avss foldp ib] [unit $n 10.3 4 3 avss foldn ib]] $nd]
set row_nbias [concat \
    [unit $n 10 4 1 avss ib ib] [unit $n 10 4 1 vbp avss ib] [unit $n 10 4 1 vcasp avss ib] \
    [unit $n 10 4 4 avss cmref ib] [unit $n 3 4 1 rn avss vcasn] [unit $n 4 1 1 vcasn rn vcasn] \
    [weave ABBA [unit $n 12.5 1 1 foldp outp vcasn] [unit $n 12.5 1 1 foldn outn vcasn]] \
    [unit $n 1 0.45 1 ib avss pd] [unit $n 1 0.45 1 vcasn avss pd]]
set row_nswitch {}
set row_pswitch {}
foreach {name type w l drain gate source} $cmfb_switches {
    lappend row_${type}switch {*}[unit [set $type] $w $l 1 $drain $source $gate]
}

# Build the PMOS rows on avdd, cascodes and top sources split in halves
set row_top [concat [unit $p 20 2 8 avdd tail vbp] \
    [weave ABBA [unit $p 20 2 1 avdd topp cmc] [unit $p 20 2 1 avdd topn cmc]]]
set row_casc [weave ABBA [unit $p 12.5 1 2 topp outp vcasp] [unit $p 12.5 1 2 topn outn vcasp]]
set row_pbias [concat \
    [unit $p 20 2 1 vbp avdd vbp] [unit $p 20 2 1 vcasn avdd vbp] [unit $p 20 2 1 rp avdd vcasp] \
    [unit $p 20 2 4 avdd cmref cmref] [unit $p 6 1 1 vcasp rp vcasp] \
    [unit $p 1 0.45 1 vbp avdd pdb] [unit $p 1 0.45 1 vcasp avdd pdb] \
    [unit $p 1 0.45 1 cmc avdd pdb] [unit $p 1 0.45 1 cmref avdd pdb]]

# Cross the input pair over two rows, common centroid with dummies
# Finger pairs share their drain, to keep the fold nodes light
set m1 [unit $p 10 0.5 2 tail foldp gatep]
set m2 [unit $p 10 0.5 2 tail foldn gaten]
set pd [dummy $p 10 0.5 tail]
set row_pair1 [concat $pd [weave AB $m1 $m2] $pd]
set row_pair2 [concat $pd [weave BA $m1 $m2] $pd]

# List the regions from the bottom: tap, tap contact, rail, rows
set regions [list \
    [list hvpsd hvpsc avss [list $row_nswitch $row_nbias $row_sinks]] \
    [list hvnsd hvnsc tail [list $row_pair1 $row_pair2]] \
    [list hvnsd hvnsc avdd [list $row_casc $row_top $row_pbias $row_pswitch]]]

# List the capacitor tiers from the bottom, each mirrored about the axis
# A tier holds its P columns (size, units, top net, bottom net) and its P tracks from the bottom
set tiers [list \
    [list [list [list $cunit 4 tpp bpp] [list $cunit 4 sump outp] [list $cunit 4 sump outp]] {outp sump tpp bpp}] \
    [list [list [list $sense 1 cmc outp] [list $refresh 1 rap rbp]] {rap rbp outp cmc}]]

# Mirror each tier, the N columns and tracks in reverse order
proc twin {net} {regsub {p$} $net n}
set mirrored {}
foreach tier $tiers {
    lassign $tier columns pnets
    foreach col [lreverse $columns] {
        lassign $col size count top bottom
        lappend columns [list $size $count [twin $top] [twin $bottom]]
    }
    set nets $pnets
    foreach net [lreverse $pnets] {if {[twin $net] ni $nets} {lappend nets [twin $net]}}
    lappend mirrored [list $columns $nets]
}
set tiers $mirrored

# Draw in microns on the 5 nm grid
proc r5 {v} {expr {round($v*200.0)/200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [r5 [expr {min($x1, $x2)}]]um [r5 $y1]um [r5 [expr {max($x1, $x2)}]]um [r5 $y2]um
    paint $layer
}
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

load int2_core
box 0 0 0 0

# Generate each device once and measure it
set cells {}
proc device {m w l nf} {
    global cells
    set key "$m $w $l $nf"
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sg13g2::$m w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
        load int2_core
        getcell $name child 0 0 parent 0 0
        set bb [box values]
        delete
        dict set cells $key [list $name {*}$bb]
    }
    return [dict get $cells $key]
}

proc gate_nets {row} {
    set nets {}
    foreach it $row {if {[lindex $it 6] ni $nets} {lappend nets [lindex $it 6]}}
    return $nets
}
proc strip_nets {row} {
    global switch_tracks
    set nets {}
    foreach it $row {foreach k {4 5} {if {[lindex $it $k] ni $nets} {lappend nets [lindex $it $k]}}}
    set ordered [lmap net $switch_tracks {if {$net ni $nets} continue; set net}]
    if {[llength $ordered] == [llength $nets]} {return $ordered}
    return [shield $nets]
}

# Keep avss between the two fold nodes, whose coupling slows settling
proc shield {nets} {
    if {"foldp" in $nets && "foldn" in $nets && "avss" in $nets} {
        set nets [lsearch -all -inline -not -exact $nets avss]
        set nets [linsert $nets [expr {[lsearch $nets foldp] + 1}] avss]
    }
    return $nets
}

# Add a channel: gate tracks of the row below, then strip tracks of the row above
set pitch 0.9
set tracks {}
set middle {}
set nchannel 0
proc channel {y lower upper} {
    global pitch tracks nchannel middle
    set t [expr {$y + 0.8}]
    foreach net $lower {dict set tracks "$nchannel $net low" [r5 $t]; set t [expr {$t + $pitch}]}
    dict set middle $nchannel [r5 [expr {$t + 0.3 - $pitch/2.0}]]
    set t [expr {$t + 0.6}]
    foreach net $upper {dict set tracks "$nchannel $net high" [r5 $t]; set t [expr {$t + $pitch}]}
    incr nchannel
    return [expr {$t + 0.5}]
}

# Stack the transistor regions
set y 0.0
set widest 0.0
set placed {}
set rings {}
foreach region $regions {
    lassign $region tap tapc rail rows
    set ybot $y
    set c0 $nchannel
    set width 0.0
    set y [channel [expr {$y + 3.5}] {} [strip_nets [lindex $rows 0]]]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set hmax 0
        foreach it $row {
            lassign [device {*}[lrange $it 0 3]] name bx1 by1 bx2 by2
            set hmax [expr {max($hmax, $by2 - $by1)}]
        }
        set oy [r5 [expr {$y + $hmax/2.0}]]
        set x 0.0
        foreach it $row {
            lassign [device {*}[lrange $it 0 3]] name bx1 by1 bx2 by2
            set ox [r5 [expr {$x - $bx1}]]
            lappend placed [list $name $ox $oy [expr {$nchannel - 1}] $nchannel $it]
            set x [expr {$ox + $bx2 + 0.6}]
        }
        set width [expr {max($width, $x)}]
        set next {}
        if {$r + 1 < [llength $rows]} {set next [strip_nets [lindex $rows $r+1]]}
        set y [channel [expr {$y + $hmax}] [gate_nets $row] $next]
    }
    set y [expr {$y + 3.5}]
    lappend rings [list $tap $tapc $rail $ybot $y $c0 $nchannel $width]
    set widest [expr {max($widest, $width)}]
    set y [expr {$y + 4.0}]
}

# Place a channel under each capacitor tier
proc column_width {col} {expr {[lindex $col 0] + 2.6}}
set capchannels {}
foreach tier $tiers {
    lassign $tier columns capnets
    set height 0.0
    foreach col $columns {
        set height [expr {max($height, [lindex $col 1] * ([lindex $col 0] + 2.0) - 0.8)}]
    }
    set ycap [expr {[channel $y {} $capnets] + 4.0}]
    lappend capchannels [list [expr {$nchannel - 1}] $ycap]
    set y [expr {$ycap + $height + 2.0}]
}

# Give each net a Metal4 spine left of the regions, fold nodes nearest
set nets {}
dict for {key ty} $tracks {
    set net [lindex $key 1]
    if {$net ni $nets} {lappend nets $net}
}
set nets [concat [lsearch -all -inline -not -regexp $nets {^(foldp|foldn|avss)$}] {foldp avss foldn}]
set spinex {}
set sx 1.0
foreach net $nets {
    set step [expr {$net in {foldp avss foldn} ? 2.0 : 1.2}]
    dict set spinex $net [expr {$sx + $step - 1.2}]
    set sx [expr {$sx + $step}]
}
set ringx [expr {$sx + 1.0}]
set x0 [expr {$ringx + 4.5}]

# Run leads from the strips down and from the gates up to their tracks
# Strips carry Metal1 only and take their Via1 at the lower end, to keep the fold nodes light
set reach {}
proc lead {net c group x yend} {
    global tracks reach
    set ty [dict get $tracks "$c $net $group"]
    if {$group eq "high"} {
        rect metal2 [expr {$x-0.1}] [expr {$ty-0.15}] [expr {$x+0.1}] $yend
    } else {
        rect metal2 [expr {$x-0.1}] $yend [expr {$x+0.1}] [expr {$ty+0.15}]
    }
    via via2 $x $ty
    set key "$c $net $group"
    if {![dict exists $reach $key] || [dict get $reach $key] < $x} {dict set reach $key $x}
}

foreach pl $placed {
    lassign $pl name ox oy below above it
    lassign $it m w l nf even odd gate
    set ox [expr {$ox + $x0}]
    box 0 0 0 0
    getcell $name child 0 0 parent ${ox}um ${oy}um
    set fp [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        set x [expr {$ox + ($k - $nf/2.0) * $fp}]
        via via1 $x [expr {$oy - $w/2.0 + 0.125}]
        lead $net $below high $x [expr {$oy - $w/2.0 + 0.275}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lead $gate $above low [expr {$ox + ($k + 0.5 - $nf/2.0) * $fp}] [expr {$oy + $w/2.0 + 0.125}]
    }
}

# Centre each tier on the axis of the widest
set axis 0.0
foreach tier $tiers {
    set span 0.0
    foreach col [lindex $tier 0] {set span [expr {$span + [column_width $col]}]}
    set axis [expr {max($axis, $x0 + ($span - 1.4) / 2.0)}]
    lappend spans $span
}

# Bring each column down, bottom plate on Metal5 and top plate on TopMetal1
set ncolumns 0
foreach tier $tiers span $spans capch $capchannels {
    lassign $capch capchannel ycap
    set x [expr {$axis - ($span - 1.4) / 2.0}]
    foreach col [lindex $tier 0] {
        lassign $col size count top bottom
        set half [expr {$size/2.0 + 0.6}]
        set cx [r5 [expr {$x + $half}]]
        set cname [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
        load int2_core
        set step [expr {$size + 2.0}]
        for {set j 0} {$j < $count} {incr j} {
            set cy [r5 [expr {$ycap + $half + $j * $step}]]
            box 0 0 0 0
            getcell $cname child 0 0 parent ${cx}um ${cy}um
        }
        set ytop [expr {$ycap + 2 * $half + ($count - 1) * $step}]
        rect metal5 [expr {$cx-$half}] $ycap [expr {$cx+$half}] $ytop
        set inner [expr {$size/2.0 - 0.2}]
        rect metal6 [expr {$cx-$inner}] [expr {$ycap+$half-$inner}] [expr {$cx+$inner}] [expr {$ytop-$half+$inner}]

        # Mirror the plate leads of the N columns
        set s [expr {$cx > $axis ? -1 : 1}]
        rect metal5 [expr {$cx-$s*2.5}] [expr {$ycap-2.5}] [expr {$cx-$s*1.5}] [expr {$ycap+0.5}]
        via via4 [expr {$cx-$s*2.0}] [expr {$ycap-2.0}]
        rect metal6 [expr {$cx+$s*1.0}] [expr {$ycap-3.8}] [expr {$cx+$s*3.0}] [expr {$ycap+$half}]
        rect metal5 [expr {$cx+$s*1.5}] [expr {$ycap-3.3}] [expr {$cx+$s*2.5}] [expr {$ycap-2.3}]
        via via5 [expr {$cx+$s*2.0}] [expr {$ycap-2.8}] 0.31
        via via4 [expr {$cx+$s*2.0}] [expr {$ycap-2.8}]
        foreach net [list $bottom $top] dx {-2.0 2.0} yv {-2.0 -2.8} {
            set lx [expr {$cx + $s*$dx}]
            set ty [dict get $tracks "$capchannel $net high"]
            rect metal4 [expr {$lx-0.3}] [expr {$ty-0.3}] [expr {$lx+0.3}] [expr {$ycap + $yv + 0.3}]
            via via3 $lx $ty
            set key "$capchannel $net high"
            if {![dict exists $reach $key] || [dict get $reach $key] < $lx} {dict set reach $key $lx}
        }
        set x [expr {$cx + $half + 1.4}]
        incr ncolumns
    }

    # Run each P track as far as its N twin, so that both sides carry the same wire
    dict for {key lx} $reach {
        lassign $key c net
        if {$c != $capchannel || ![regexp {^(.*)p$} $net -> stem]} continue
        set twin "$c ${stem}n high"
        if {![dict exists $reach $twin]} continue
        set far [expr {max($lx, [dict get $reach $twin])}]
        dict set reach $key $far
        dict set reach $twin $far
    }
}

# Draw the Metal3 tracks and the Metal4 spines
set span {}
dict for {key ty} $tracks {
    set net [lindex $key 1]
    set sx [dict get $spinex $net]
    rect metal3 [expr {$sx-0.3}] [expr {$ty-0.2}] [expr {[dict get $reach $key]+0.3}] [expr {$ty+0.2}]
    dict lappend span $net $ty
}
dict for {net ys} $span {
    if {[llength $ys] < 2} continue
    set sx [dict get $spinex $net]
    rect metal4 [expr {$sx-0.3}] [expr {[tcl::mathfunc::min {*}$ys]-0.3}] [expr {$sx+0.3}] [expr {[tcl::mathfunc::max {*}$ys]+0.3}]
    foreach ty $ys {via via3 $sx $ty}
}

# Draw the guard rings, 1 um taps tied to their rail where its tracks cross the left side
foreach ring $rings {
    lassign $ring tap tapc rail y1 y2 c0 c1 width
    set x1 $ringx
    set x2 [expr {$x0 + $width + 2.9}]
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
            via via1 [expr {$x1+0.5}] $ty
            via metal2 [expr {$x1+0.5}] $ty 0.2
            via via2 [expr {$x1+0.5}] $ty
        }
    }
}

# Label each port on its first track
set index 0
foreach net $ports {
    incr index
    set ty [lindex [dict get $span $net] 0]
    set sx [dict get $spinex $net]
    box values [r5 [expr {$sx-0.2}]]um [r5 [expr {$ty-0.2}]]um [r5 [expr {$sx+0.2}]]um [r5 [expr {$ty+0.2}]]um
    label $net c metal3
    port make $index
}

select top cell
puts "int2_core: [llength $placed] transistor cells, $ncolumns capacitor columns in [llength $tiers] tiers"
puts "int2_core: [box size]"
writeall force
gds write int2_core.gds
quit -noprompt
