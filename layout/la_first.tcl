# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/la_first.tcl

drc off
snap internal
load la_first
box 0um 0um 0um 0um

# GRID AND BOXES
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# contact squares of a size that meets every enclosure rule
proc via1 {x y} { square via1 $x $y 0.32 }
proc via2 {x y} { square via2 $x $y 0.40 }
proc via3 {x y} { square via3 $x $y 0.40 }

# RISERS
# Devices stand in rows, symmetric about x = 0. Every net that leaves a row rises on metal3, and
# every bar of that net runs out to its riser. Nets that stay above the capacitors rise over the
# devices close to the axis, since nothing but the caps uses metal3; nets that pass the caps rise
# beside the rows. Left for the p half.
set edge 30.0
set riser [dict create]
set span [dict create]

proc risers {side start nets} {
    global riser
    set i 0
    foreach net $nets {
        set x [expr {$start + $i}]
        if {$side eq "left"} { set x [expr {-$x}] }
        dict lappend riser $net $x
        incr i
    }
}

risers left 9 {outp sp ctlp top inp}
risers right 9 {outn sn ctln sk inn}
risers left 14 {ibias kd}
risers right 14 {ibias}
risers left 16 {fp sdp}
risers right 16 {fn sdn}
risers left 19 {pkp}
risers right 19 {pkn}
risers left [expr {$edge + 1}] {vss vdd icm vref no1}
risers right [expr {$edge + 1}] {vss vdd nt rs ot pg rep}

proc note_span {net x y} {
    global span
    dict lappend span "$net,$x" $y
}

# BARS
# A bar runs from its row's vias out to its net's risers; bars whose extents keep 0.8 um apart
# share a level.
proc extent {net xs} {
    global riser
    set ends $xs
    if {[dict exists $riser $net]} { lappend ends {*}[dict get $riser $net] }
    return [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

proc levels {taps} {
    set taken [dict create]
    set out [dict create]
    set order {}
    dict for {net xs} $taps { lappend order [list $net {*}[extent $net $xs]] }
    foreach item [lsort -real -index 1 $order] {
        lassign $item net lo hi
        set level 0
        while {[dict exists $taken $level] && [lsearch -exact [lmap span [dict get $taken $level] {
                expr {[lindex $span 1] + 0.8 < $lo || $hi + 0.8 < [lindex $span 0]}}] 0] >= 0} {
            incr level
        }
        dict lappend taken $level [list $lo $hi]
        dict set out $net $level
    }
    return $out
}

proc count {levels} {
    set n 0
    dict for {net level} $levels { set n [expr {max($n, $level + 1)}] }
    return $n
}

proc draw_bars {taps levels y0 step} {
    global riser
    set ys [dict create]
    dict for {net xs} $taps {
        set y [expr {$y0 + [dict get $levels $net] * $step}]
        dict set ys $net $y
        hwire m2 $y {*}[extent $net $xs] 0.32
        if {[dict exists $riser $net]} {
            foreach x [dict get $riser $net] {
                via2 $x $y
                note_span $net $x $y
            }
        }
    }
    return $ys
}

# SUBSTRATE AND WELL TAPS
# A tap strip with metal1 along it, taken at both ends to the net's risers on metal2.
proc tap_strip {x1 x2 y net {ends 1}} {
    global riser
    if {$net eq "vss"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.17}] [expr {$x2 - 0.15}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.115}] [expr {$x2 - 0.3}] [expr {$y + 0.115}]
    rect m1 [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    if {$ends} {
        foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] { via1 $x $y }
        hwire m2 $y {*}[extent $net [list $x1 $x2]] 0.32
        foreach x [dict get $riser $net] {
            via2 $x $y
            note_span $net $x $y
        }
    }
}

proc tap_column {x y1 y2 net} {
    if {$net eq "vss"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $contact [expr {$x - 0.17}] [expr {$y1 + 0.15}] [expr {$x + 0.17}] [expr {$y2 - 0.15}]
    rect mcon [expr {$x - 0.115}] [expr {$y1 + 0.3}] [expr {$x + 0.115}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.2}] [expr {$x + 0.15}] [expr {$y2 - 0.2}]
}

# MOS ROWS
# The kit's MOS generator with one contact row on top (botc 0) puts the diffusion 0.13 um above
# the cell's corner (0.18 and 0.31 um for a pfet, whose well it draws), the fingers l + 0.29 apart
# with 0.23 um strips, and the gate pads 0.16 um above the diffusion (0.205 um for a pfet).
proc mos_geometry {model w l nf} {
    set p [expr {$l + 0.29}]
    if {[string match *pfet* $model]} {
        return [dict create dx 0.18 dy 0.31 pad 0.205 p $p width [expr {$nf * $p + 0.29 + 0.36}]]
    }
    return [dict create dx 0 dy 0.13 pad 0.16 p $p width [expr {$nf * $p + 0.29}]]
}

# devices: {name model w l nf gate source drain}; strips alternate source and drain from the left.
# Returns {left right top bottom} of the row with its bars.
proc mos_row {y_top gap devices {taps vss} {pitch 0.6}} {
    set total [expr {-$gap}]
    foreach d $devices {
        lassign $d name model w l nf
        set total [expr {$total + [dict get [mos_geometry $model $w $l $nf] width] + $gap}]
    }
    set up [dict create]
    set down [dict create]
    set x [expr {-$total / 2.0}]
    set places {}
    set wmax 0
    set padmax 0
    foreach d $devices {
        lassign $d name model w l nf gate source drain
        set g [mos_geometry $model $w $l $nf]
        set x0 [expr {$x + [dict get $g dx] + 0.145}]
        set p [dict get $g p]
        for {set k 0} {$k < $nf} {incr k} { dict lappend up $gate [expr {$x0 + $p / 2.0 + $k * $p}] }
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend down [expr {$k % 2 ? $drain : $source}] [expr {$x0 + $k * $p}]
        }
        lappend places [list $x $d $g]
        set x [expr {$x + [dict get $g width] + $gap}]
        set wmax [expr {max($wmax, $w)}]
        set padmax [expr {max($padmax, [dict get $g pad])}]
    }
    set up_levels [levels $up]
    set down_levels [levels $down]
    set n_up [count $up_levels]

    # diffusion bottoms share one line; the gate bars start 0.45 um above the highest pad
    set bar0 [expr {$y_top - 0.16 - ($n_up - 1) * $pitch}]
    set base [expr {$bar0 - 0.45 - 0.23 - $padmax - $wmax}]
    foreach place $places {
        lassign $place x d g
        lassign $d name model w l nf gate source drain
        box [q $x]um [q [expr {$base - [dict get $g dy]}]]um [q $x]um [q [expr {$base - [dict get $g dy]}]]um
        magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 botc 0
    }
    set up_y [draw_bars $up $up_levels $bar0 $pitch]
    set down_y [draw_bars $down $down_levels [expr {$base - 0.5}] -$pitch]

    foreach place $places {
        lassign $place x d g
        lassign $d name model w l nf gate source drain
        set x0 [expr {$x + [dict get $g dx] + 0.145}]
        set p [dict get $g p]
        set pad_y [expr {$base + $w + [dict get $g pad] + 0.115}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$x0 + $p / 2.0 + $k * $p}]
            vwire m1 $gx $pad_y [dict get $up_y $gate] 0.23
            via1 $gx [dict get $up_y $gate]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            set sx [expr {$x0 + $k * $p}]
            vwire m1 $sx [expr {$base + 0.2}] [dict get $down_y $net] 0.23
            via1 $sx [dict get $down_y $net]
        }
    }

    # vias of one net closer than metal1 spacing allows are joined
    foreach {side ys} [list $up $up_y $down $down_y] {
        dict for {net xs} $side {
            set xs [lsort -real $xs]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < 0.7} { hwire m1 [dict get $ys $net] $a $b 0.32 }
            }
        }
    }

    set left [expr {-$total / 2.0}]
    set right [expr {$total / 2.0}]
    set bottom [expr {$base - 0.5 - ([count $down_levels] - 1) * $pitch - 0.16}]
    if {$taps ne ""} {
        set bottom [expr {$bottom - 0.8}]
        tap_strip [expr {$left - 0.5}] [expr {$right + 0.5}] $bottom $taps
        set bottom [expr {$bottom - 0.25}]
    }
    return [list $left $right $y_top $bottom]
}

# RESISTOR ROWS
# The kit's poly resistor has a 2.15 um head at each end with its metal1 pad; a long resistor is
# drawn as equal straight segments in series, linked on metal1 alternately at the top and bottom.
# chains: {name w l segments bottom_net far_net}; the far net leaves at the top for an odd count.
proc res_row {y_top gap chains} {
    set items {}
    set total [expr {-$gap}]
    set lmax 0
    foreach c $chains {
        lassign $c name w l n
        set total [expr {$total + $n * $w + ($n - 1) * 0.8 + $gap}]
        set lmax [expr {max($lmax, $l / $n)}]
    }
    set up [dict create]
    set down [dict create]
    set x [expr {-$total / 2.0}]
    foreach c $chains {
        lassign $c name w l n near far
        set xs {}
        for {set k 0} {$k < $n} {incr k} { lappend xs [expr {$x + $k * ($w + 0.8) + $w / 2.0}] }
        dict lappend down $near [lindex $xs 0]
        dict lappend [expr {$n % 2 ? "up" : "down"}] $far [lindex $xs end]
        lappend items [list $x $c $xs]
        set x [expr {$x + $n * $w + ($n - 1) * 0.8 + $gap}]
    }
    set up_levels [levels $up]
    set n_up [count $up_levels]
    set bar0 [expr {$y_top - 0.16 - ($n_up - 1) * 0.6}]
    set base [expr {$bar0 - 0.5 - $lmax - 4.3}]
    set up_y [draw_bars $up $up_levels $bar0 0.6]
    set down_levels [levels $down]
    set down_y [draw_bars $down $down_levels [expr {$base - 0.5}] -0.6]

    foreach item $items {
        lassign $item x c xs
        lassign $c name w l n near far
        set seg [q [expr {$l / $n}]]
        set top [expr {$base + $seg + 3.23}]
        set bottom [expr {$base + 1.07}]
        for {set k 0} {$k < $n} {incr k} {
            set sx [lindex $xs $k]
            box [q [expr {$sx - $w / 2.0}]]um [q $base]um [q [expr {$sx - $w / 2.0}]]um [q $base]um
            magic::gencell sky130::sky130_fd_pr__res_generic_po ${name}_$k w $w l $seg guard 0
            if {$k > 0} {
                hwire m1 [expr {$k % 2 ? $top : $bottom}] [lindex $xs [expr {$k - 1}]] $sx 0.5
            }
        }
        vwire m1 [lindex $xs 0] $bottom [dict get $down_y $near] 0.23
        via1 [lindex $xs 0] [dict get $down_y $near]
        if {$n % 2} {
            vwire m1 [lindex $xs end] $top [dict get $up_y $far] 0.23
            via1 [lindex $xs end] [dict get $up_y $far]
        } else {
            vwire m1 [lindex $xs end] $bottom [dict get $down_y $far] 0.23
            via1 [lindex $xs end] [dict get $down_y $far]
        }
    }
    set bottom [expr {$base - 0.5 - ([count $down_levels] - 1) * 0.6 - 0.16}]
    return [list [expr {-$total / 2.0}] [expr {$total / 2.0}] $y_top $bottom]
}

# CAPACITOR ROW
# The kit's MiM cell has its top plate on metal4 over the cap and its bottom plate's metal4 strip
# along one side; both are taken up on metal4 to the bars above the row. The right-hand cap is
# flipped so that the pair mirrors about the axis.
proc cap_row {y_top gap caps} {
    set total [expr {-$gap}]
    set smax 0
    foreach c $caps {
        lassign $c name size
        set total [expr {$total + $size + 1.86 + $gap}]
        set smax [expr {max($smax, $size)}]
    }
    set up [dict create]
    set x [expr {-$total / 2.0}]
    set plans {}
    foreach c $caps {
        lassign $c name size top_net bottom_net flip
        set plate [expr {$flip ? $x + 1.66 + $size / 2.0 : $x + $size / 2.0 + 0.2}]
        set strip [expr {$flip ? $x + 0.26 : $x + $size + 1.6}]
        dict lappend up $top_net $plate
        dict lappend up $bottom_net $strip
        lappend plans [list $x $c $plate $strip]
        set x [expr {$x + $size + 1.86 + $gap}]
    }
    set levels [levels $up]
    set bar0 [expr {$y_top - 0.16 - ([count $levels] - 1) * 0.6}]
    set base [expr {$bar0 - 2.0 - $smax - 0.4}]
    set ys [draw_bars $up $levels $bar0 0.6]
    foreach plan $plans {
        lassign $plan x c plate strip
        lassign $c name size top_net bottom_net flip
        box [q $x]um [q $base]um [q $x]um [q $base]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        if {$flip} {
            select cell $name
            sideways
        }
        vwire m4 $plate [expr {$base + $size}] [dict get $ys $top_net] 1.0
        vwire m4 $strip [expr {$base + $size}] [dict get $ys $bottom_net] 0.48
        foreach {px net} [list $plate $top_net $strip $bottom_net] {
            square m3 $px [dict get $ys $net] 0.6
            via3 $px [dict get $ys $net]
            via2 $px [dict get $ys $net]
        }
    }
    return [list [expr {-$total / 2.0}] [expr {$total / 2.0}] $y_top [expr {$base - 0.2}]]
}

# GUARD RING
# The columns' contacts stop short of the strips' own. Where the two overlapped, Magic cut
# contacts in the corner that the local interconnect did not enclose (li.5).
proc ring {left right top bottom {net vss}} {
    tap_strip $left $right $top $net 0
    tap_strip $left $right $bottom $net
    tap_column [expr {$left + 0.25}] [expr {$bottom + 0.3}] [expr {$top - 0.3}] $net
    tap_column [expr {$right - 0.25}] [expr {$bottom + 0.3}] [expr {$top - 0.3}] $net
    vwire m1 [expr {$left + 0.25}] $bottom $top 0.23
    vwire m1 [expr {$right - 0.25}] $bottom $top 0.23
    hwire m1 $top $left $right 0.23
}

# UNIT ARRAYS
set dummies 0
# A matched pair drawn as units in the order given, one letter a unit: a and b are the two
# devices, d a dummy with every terminal on the bulk net. A pair drawn over several rows numbers
# its units on from the row before, because gencell would reuse an instance of the same name.
proc units {pattern model w l a b {bulk vss} {fingers 1} {first 0}} {
    set out {}
    set i $first
    foreach letter [split $pattern ""] {
        switch $letter {
            a { lassign $a name gate source drain }
            b { lassign $b name gate source drain }
            d {
                global dummies
                set name XDUM[incr dummies]; set gate $bulk; set source $bulk; set drain $bulk
            }
        }
        lappend out [list ${name}_u$i $model $w $l $fingers $gate $source $drain]
        incr i
    }
    return $out
}

set nlvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# SIZES OF THE CORRECTION PATH AND COMMON-MODE LOOP
# A pair is given as its w per finger, fingers per unit and one unit pattern a row. Devices are
# {name model w l nf gate source drain}, resistors {name w l segments near far}, and the
# degeneration resistor {name w l} for its two halves.
set input_w 4
set input_pattern dbaabbaadbbaabbad
set pair_model $plvt
set pair_w 10
set pair_l 0.35
set pair_unit_fingers 2
set pair_rows {dabbaabbaabbad dbaabbaabbaabd}
set pair_p {XMKP ctln sk sp}
set pair_n {XMKN ctlp sk sn}
set tail_rows [list \
    [list \
        [list XMKT_a $plvt 4 0.5 32 kd vdd sk] \
        [list XMKD $plvt 4 0.5 8 kd vdd kd] \
        [list XMKT_b $plvt 4 0.5 32 kd vdd sk]] \
    [list \
        [list XMKT_c $plvt 4 0.5 32 kd vdd sk] \
        [list XMRK $plvt 4 0.5 2 kd vdd rk] \
        [list XMRC $plvt 7.5 0.35 1 ctln rk rs] \
        [list XMKT_d $plvt 4 0.5 32 kd vdd sk]]]
set mirror_unit [list XMKS $nfet 2 0.5 2 ibias vss kd]
set replica_input [list XMRI $nlvt 0.875 0.15 1 icm rs rep]
set main_tail_fingers 32
set degeneration {XRS 2 8}
set common_drop {XRCM 4 16.4 1 top vdd}
set replica_load {XRRP 0.5 265.8 6 vdd rep}
set reference_top {XRDT 0.4 131.7 3 vdd vref}

# LOADS, DEGENERATION AND INPUT COMMON-MODE SENSE
# The degeneration resistor is split in two halves beside the loads, joined over the top. The
# sense resistors stand at the ends of this row, so that the inputs stay short and never run
# beside a bias net.
set y 0
lassign $degeneration name w l
set half [expr {$l / 2.0}]
lassign [res_row $y 1.2 [list \
    {XRIP 0.5 100 4 inp icm} \
    [list ${name}_a $w $half 1 sp mid] \
    {XRLP 2 20.2 1 outp top} \
    $common_drop \
    {XRLN 2 20.2 1 outn top} \
    [list ${name}_b $w $half 1 sn mid] \
    {XRIN 0.5 100 4 inn icm}]] - - - y

# INPUT PAIR
# Common centroid in one row inside its own guard ring. Seven units a side allow no mirror-image
# order, so a dummy stands on the axis and the units about it are chosen for equal centroids.
set ring_top [expr {$y - 1.0}]
lassign [mos_row [expr {$ring_top - 0.8}] 0.6 \
    [units $input_pattern $nlvt $input_w 0.15 {XM1 inp sp outn} {XM2 inn sn outp}] ""] left right - y
ring [expr {$left - 1.6}] [expr {$right + 1.6}] $ring_top [expr {$y - 0.6}]
set y [expr {$y - 1.0}]

# CORRECTION PAIR, ITS TAIL AND MIRROR
# The pfet pair stands in two rows of common centroid inside an n-well ring on vdd. Its tail is
# drawn below in the same well in four parts over two rows, with the mirror diode between the
# first two and the replica's injection between the other two. The pair drains into the split
# tails' source nodes and shares their risers.
set well_top [expr {$y - 1.4}]
set ring_top [expr {$well_top - 1.0}]
set y [expr {$ring_top - 0.8}]
set first 0
set well_left 0
set well_right 0
foreach pattern $pair_rows {
    lassign [mos_row $y 0.6 [units $pattern $pair_model $pair_w $pair_l $pair_p $pair_n \
        vdd $pair_unit_fingers $first] ""] left right - y
    set well_left [expr {min($well_left, $left - 1.6)}]
    set well_right [expr {max($well_right, $right + 1.6)}]
    incr first [string length $pattern]
    set y [expr {$y - 1.0}]
}
ring $well_left $well_right $ring_top [expr {$y + 0.4}] vdd
set y [expr {$y - 0.6}]

foreach devices $tail_rows {
    set taps [expr {$devices eq [lindex $tail_rows end] ? "vdd" : ""}]
    lassign [mos_row [expr {$y - 1.0}] 1.0 $devices $taps] left right - y
    set well_left [expr {min($well_left, $left - 0.5)}]
    set well_right [expr {max($well_right, $right + 0.5)}]
}
rect nwell [expr {$well_left - 0.6}] [expr {$y - 0.6}] [expr {$well_right + 0.6}] $well_top
set y [expr {$y - 0.6}]

# TAILS
lassign [mos_row [expr {$y - 1.0}] 1.0 [list \
    [list XMTP $nfet 2 0.5 $main_tail_fingers nt vss sp] \
    [list XMTN $nfet 2 0.5 $main_tail_fingers nt vss sn]]] - - - y

# BIAS MIRRORS
# mirrored about the axis: detector tails outside, the diodes in the middle
lassign [mos_row [expr {$y - 1.0}] 1.0 [list \
    [list XMTDP $nfet 2 0.5 3 ibias vss sdp] \
    [list XMTBP $nfet 2 0.5 2 ibias vss fp] \
    [list XMB $nfet 2 0.5 1 ibias vss ibias] \
    [list XMOT $nfet 2 0.5 1 ibias vss ot] \
    $mirror_unit \
    [list XMBT $nfet 2 0.5 2 nt vss nt] \
    [list XMRT $nfet 2 0.5 1 nt vss rs] \
    [list XMTBN $nfet 2 0.5 2 ibias vss fn] \
    [list XMTDN $nfet 2 0.5 3 ibias vss sdn]]] - - - y

# DETECTOR FOLLOWERS
# Each side's always-on copy and peak follower interleaved, the n side mirroring the p side. The
# detector rows space their bars 1 um apart, so that the held nodes couple less to the fast ones.
lassign [mos_row [expr {$y - 1.0}] 0.6 [concat \
    [units dabbaabbad $nlvt 5 0.15 {XMBP outp fp vdd} {XMFP outp pkp vdd}] \
    [units dbaabbaabd $nlvt 5 0.15 {XMBN outn fn vdd} {XMFN outn pkn vdd}]] vss 1.0] - - - y

# STEERING PAIRS
lassign [mos_row [expr {$y - 1.0}] 0.6 [concat \
    [units dabbaabbad $nlvt 4 0.5 {XMSP fp sdp pkp} {XMRP pkp sdp vdd}] \
    [units dbaabbaabd $nlvt 4 0.5 {XMSN fn sdn pkn} {XMRN pkn sdn vdd}]] vss 1.0] - - - y

# CHARGE-CANCELLING DUMMIES
lassign [mos_row [expr {$y - 1.0}] 0.6 [concat \
    [units daaaad $nfet 10 0.15 {XDXP outn pkp pkp} {}] \
    [units daaaad $nfet 10 0.15 {XDXN outp pkn pkn} {}]] vss 1.0] - - - y

# HOLD AND COMMON-MODE CAPACITORS
lassign [cap_row [expr {$y - 1.0}] 2.0 {
    {XCHP 14 pkp vss 0}
    {XCPG 20 pg vdd 0}
    {XCHN 14 pkn vss 1}
}] - - - y

# COMMON-MODE AMPLIFIER
lassign [mos_row [expr {$y - 1.0}] 0.6 [concat \
    [units dabd $nfet 2 0.5 {XMO1 vref ot no1} {XMO2 rep ot pg}] \
    [list $replica_input]]] - - - y

# well for the loads of the amplifier and the tail source
set well_top [expr {$y - 1.0}]
lassign [mos_row [expr {$well_top - 1.2}] 1.0 [list \
    [list XMO3 $plvt 2 0.5 1 no1 vdd no1] \
    [list XMO4 $plvt 2 0.5 1 no1 vdd pg] \
    [list XMPC $plvt 4 1 1 pg vdd nt]] vdd] left right - y
rect nwell [expr {$left - 1.5}] [expr {$y - 0.6}] [expr {$right + 1.5}] $well_top
set y [expr {$y - 0.6}]

# COMMON-MODE REPLICA AND REFERENCE
lassign [res_row [expr {$y - 1.5}] 1.2 [list \
    $replica_load \
    $reference_top \
    {XRDB 0.4 395 5 vref vss}]] - - - y

# RISERS AND PORTS
dict for {key ys} $span {
    lassign [split $key ,] net x
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}
set ports {inp inn outp outn ctlp ctln pkp pkn ibias vdd vss}
foreach net $ports {
    set x [lindex [dict get $riser $net] 0]
    set top [tcl::mathfunc::max {*}[dict get $span "$net,$x"]]
    box [q [expr {$x - 0.2}]]um [q [expr {$top - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$top + 0.2}]]um
    label $net c metal3
    port make
}

# OUTPUT
select top cell
file mkdir build/layout

gds write build/layout/la_first.gds
foreach fb [feedback list] { puts "FEEDBACK $fb" }
quit -noprompt
