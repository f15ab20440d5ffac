# shaper: CR differentiator into an OTA integrator

# device sizes (per finger for MOS, per unit for resistors and capacitors)
array set size {
    pair_w 5    pair_l 0.5  pair_fingers 2
    mt_w 4      mt_l 1      mt_fingers 4
    m3_w 4      m3_l 0.5    m3_fingers 1
    m5_w 4      m5_l 0.5    m5_fingers 2
    m7_w 8      m7_l 1      m7_fingers 8
    mr1_w 4     mr1_l 1     mr1_fingers 2
    mr2_w 1     mr2_l 0.6   mr2_fingers 4
    mr3_w 1.4   mr3_l 1.75  mr3_fingers 1
    r_l 30
    rf_l 440    rf_seg 11
    c1 3.9      c2 3.6      cf 22
    c_rows 4    c_columns 7 c2_row 1  c2_column 5
}

units microns
snap internal
drc off
load shaper -silent
box 0 0 0 0

source layout/paint.tcl

# MOS geometry; the 3.3 V device's ring sits 0.1 um further out
proc pitch {l} { return [expr {$l + 0.29}] }
proc half_width {nf l {edge 0.655}} { return [expr {$nf / 2.0 * [pitch $l] + $edge}] }
proc stripe_x {cx nf l j} { return [expr {$cx + ($j - $nf / 2.0) * [pitch $l]}] }
proc gate_x {cx nf l i} { return [expr {$cx + ($i - ($nf - 1) / 2.0) * [pitch $l]}] }
proc edge {type} { return [expr {$type eq "nvt" ? 0.755 : 0.655}] }

# m2 strap over x0..x1 at height y, run on to the net's m3 trunk
proc strap {net x0 y {x1 ""}} {
    global trunk taps
    if {$x1 eq ""} {set x1 $x0}
    set left [tcl::mathfunc::min [expr {$x0 - 0.13}] [expr {$trunk($net) - 0.2}]]
    set right [tcl::mathfunc::max [expr {$x1 + 0.13}] [expr {$trunk($net) + 0.2}]]
    rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
    via via2 $trunk($net) $y 0.4 0.4
    lappend taps($net) $y
}

proc strap4 {net x y} {
    global trunk taps
    rect metal4 $x [expr {$y - 0.25}] $trunk($net) [expr {$y + 0.25}]
    via via3 $trunk($net) $y 0.4 0.4
    rect metal4 [expr {$trunk($net) - 0.3}] [expr {$y - 0.25}] [expr {$trunk($net) + 0.3}] [expr {$y + 0.25}]
    lappend taps($net) $y
}

# One MOS in its guard ring, with gate bars, the gate spine on the right and
# vias from the chosen stripes up to m2 straps. Body tap metal is on the left
# ring side only, so the gate bars can leave on the right.
proc mos {name type w l nf cx cy gate_net gate_y straps body_net body_y} {
    array set models {n nfet_01v8 nlvt nfet_01v8_lvt nvt nfet_03v3_nvt p pfet_01v8 plvt pfet_01v8_lvt}
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__$models($type) $name w $w l $l nf $nf guard 1 viagl 100
    put $name $cx $cy
    set pad_top [expr {[string index $type 0] eq "n" ? 0.39 : 0.435}]
    set hw [half_width $nf $l [edge $type]]

    # gate bars above and below the pads
    set bar0 [expr {$w / 2.0 + $pad_top + 0.16}]
    set bar1 [expr {$bar0 + 0.25}]
    set spine [expr {$cx + $hw + 0.6}]
    set first [gate_x $cx $nf $l 0]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate_x $cx $nf $l $i]
        foreach side {1 -1} {
            rect metal1 [expr {$gx - 0.145}] [expr {$cy + $side * ($w / 2.0 + $pad_top - 0.05)}] \
                [expr {$gx + 0.145}] [expr {$cy + $side * $bar0}]
        }
    }
    foreach side {1 -1} {
        rect metal1 [expr {$first - 0.145}] [expr {$cy + $side * $bar0}] [expr {$spine + 0.15}] [expr {$cy + $side * $bar1}]
    }
    rect metal1 [expr {$spine - 0.15}] [expr {$cy - $bar1}] [expr {$spine + 0.15}] [expr {$cy + $bar1}]
    via via1 $spine [expr {$cy + $gate_y}]
    strap $gate_net $spine [expr {$cy + $gate_y}]

    # drain and source straps: {net stripe_list y_offset}
    foreach {net stripes y} $straps {
        set xs {}
        foreach j $stripes {
            set sx [stripe_x $cx $nf $l $j]
            via via1 $sx [expr {$cy + $y}]
            lappend xs $sx
        }
        strap $net [tcl::mathfunc::min {*}$xs] [expr {$cy + $y}] [tcl::mathfunc::max {*}$xs]
    }

    # body tap
    set ring_x [expr {$cx - $hw + 0.085}]
    set by [expr {$cy + $body_y}]
    via via1 $ring_x $by
    strap $body_net $ring_x $by
    return [expr {$spine + 0.15}]
}

proc evens {nf} { set s {}; for {set j 0} {$j <= $nf} {incr j 2} {lappend s $j}; return $s }
proc odds {nf} { set s {}; for {set j 1} {$j <= $nf} {incr j 2} {lappend s $j}; return $s }
proc all {nf} { set s {}; for {set j 0} {$j <= $nf} {incr j} {lappend s $j}; return $s }

# poly resistor array in one guard ring; returns the x of each resistor
set res_pitch 0.83
proc res_array {name l nx cx cy} {
    global res_pitch
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx guard 1
    put $name $cx $cy
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$cx + ($k - ($nx - 1) / 2.0) * $res_pitch}] }
    return $xs
}

# m1 bar across the outer part of a row of resistor pads (side 1 top, -1 bottom)
proc pad_bar {x0 x1 cy l side} {
    rect metal1 [expr {$x0 - 0.125}] [expr {$cy + $side * ($l / 2.0 + 1.45)}] \
        [expr {$x1 + 0.125}] [expr {$cy + $side * ($l / 2.0 + 2.05)}]
}

# MIM unit placed by the centre of its top plate
proc mim {inst side cx cy} {
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $side l $side
    put $inst [expr {$cx + 0.73}] $cy
}

# Device rows, bottom up: {name type w l nf gate_net gate_y straps body_y}
# Straps run left to the trunks, so every net in a row has its own height
# wherever a strap passes over another device of that row.
set rows [list \
    [list \
        [list xm7 n $size(m7_w) $size(m7_l) $size(m7_fingers) nm 0 \
            [list nm [odds $size(m7_fingers)] 1.5 vss [evens $size(m7_fingers)] -1.5] 4.41] \
        [list xm8 n $size(m7_w) $size(m7_l) $size(m7_fingers) nm 0 \
            [list sh [odds $size(m7_fingers)] 2.5 vss [evens $size(m7_fingers)] -1.5] 4.41]] \
    [list \
        [list xmr1 p $size(mr1_w) $size(mr1_l) $size(mr1_fingers) vbp -1.5 \
            [list vrep [odds $size(mr1_fingers)] 1.5 vdd [evens $size(mr1_fingers)] -1.0] 2.45] \
        [list xm6 plvt $size(m5_w) $size(m5_l) $size(m5_fingers) n2 -2.2 \
            [list sh [odds $size(m5_fingers)] -0.5 vdd [evens $size(m5_fingers)] -1.0] 2.45] \
        [list xm5 plvt $size(m5_w) $size(m5_l) $size(m5_fingers) n1 -2.7 \
            [list nm [odds $size(m5_fingers)] 0.0 vdd [evens $size(m5_fingers)] -1.0] 2.45] \
        [list xm3 plvt $size(m3_w) $size(m3_l) $size(m3_fingers) n1 -2.7 \
            [list n1 [odds $size(m3_fingers)] 0.5 vdd [evens $size(m3_fingers)] -1.0] 2.45] \
        [list xm4 plvt $size(m3_w) $size(m3_l) $size(m3_fingers) n2 -2.2 \
            [list n2 [odds $size(m3_fingers)] 1.0 vdd [evens $size(m3_fingers)] -1.0] 2.45]] \
    [list \
        [list xmr3 nlvt $size(mr3_w) $size(mr3_l) $size(mr3_fingers) vlow 0.3 \
            [list vlow [odds $size(mr3_fingers)] 0.3 vss [evens $size(mr3_fingers)] -0.3] 1.11] \
        [list xmt n $size(mt_w) $size(mt_l) $size(mt_fingers) vbn -2.0 \
            [list tail [odds $size(mt_fingers)] -1.2 vss [evens $size(mt_fingers)] 1.11] 2.41]] \
    [list \
        [list xmr2 nvt $size(mr2_w) $size(mr2_l) $size(mr2_fingers) vrep 0.25 \
            [list vrep [odds $size(mr2_fingers)] 0.25 vlow [evens $size(mr2_fingers)] -0.25] 0.91]] \
]

# input pair row: dummies at both ends, M1 (A) and M2 (B) as ABBA
# M1's gate strap is the only one that runs right, towards the summing node.
set pair {}
foreach {name kind} {xd0 d xm1a a xm2a b xm2b b xm1b a xd1 d} {
    set w $size(pair_w)
    set l $size(pair_l)
    set nf $size(pair_fingers)
    switch $kind {
        a { set item [list $name nlvt $w $l $nf sum -2.75 [list n1 [odds $nf] 1.5 tail [evens $nf] -0.5] 2.91] }
        b { set item [list $name nlvt $w $l $nf vref -2.0 [list n2 [odds $nf] 0.5 tail [evens $nf] -0.5] 2.91] }
        d { set item [list $name nlvt $w $l $nf vss -1.5 [list vss [all $nf] -1.5] 2.91] }
    }
    lappend pair $item
}
lappend rows $pair

# m3 trunks left of the rows
set channel {vref vrep sh vdd vbp nm n1 n2 tail vss vbn vlow}
set pitch_trunk 1.2
# RF's segments at the left edge, CF beside them
set rf_half [expr {$size(rf_seg) * $res_pitch / 2.0}]
set rf_cx [expr {1.425 + $rf_half}]
set cf_cx [expr {$rf_cx + $rf_half + 3.425 + $size(cf) / 2.0 + 0.93}]
set channel_x [expr {$cf_cx + $size(cf) / 2.0 + 2.5}]
set i 0
foreach net $channel {
    set trunk($net) [expr {$channel_x + $i * $pitch_trunk}]
    incr i
}
set rows_x0 [expr {$channel_x + [llength $channel] * $pitch_trunk + 1.0}]
foreach net [concat $channel sum mid fb] { set taps($net) {} }

# row heights and widths
set row_y {}
set y 0.0
set width 0
foreach row $rows {
    set half 0
    set x $rows_x0
    foreach item $row {
        lassign $item name type w l nf
        set half [expr {max($half, $w / 2.0 + 1.0)}]
        set x [expr {$x + 2 * [half_width $nf $l [edge $type]] + 2.0}]
    }
    set width [expr {max($width, $x)}]
    lappend row_y [expr {$y + $half}]
    set y [expr {$y + 2 * $half + 2.0}]
}
set rows_top [expr {$y - 2.0}]

# summing node trunk and the R1/R2 array right of the rows
set trunk(sum) [expr {$width + 0.5}]
set res_l $size(r_l)
set res_cy [expr {$rows_top - $res_l / 2.0 - 2.91}]

# R1/R2 units, left to right: bottom pad, top pad
# R1 runs from mid (bottom) to sum (top); R2 winds from sum to fb through its
# joints. Units on one net side by side share an m1 bar; sum, mid and fb are
# strapped to their trunks.
set units {
    vss  vss
    mid  sum
    mid  sum
    mid  sum
    mid  sum
    fb1  sum
    fb1  fb2
    fb3  fb2
    fb3  fb4
    fb5  fb4
    fb5  fb6
    fb7  fb6
    fb7  fb
    vss  vss
}
set nx [expr {[llength $units] / 2}]
set res_cx [expr {$trunk(sum) + 1.8 + ($nx - 1) * $res_pitch / 2.0}]
set xs [res_array xr $res_l $nx $res_cx $res_cy]
set trunk(mid) [expr {[lindex $xs end] + 2.6}]
set trunk(fb) [expr {[lindex $xs end] + 1.2}]
array set lane {sum 1.0 fb 2.2 mid 1.0}
foreach {side column} {-1 0 1 1} {
    set start 0
    for {set k 0} {$k < $nx} {incr k} {
        set net [lindex $units [expr {2 * $k + $column}]]
        if {$net ne [lindex $units [expr {2 * $k + 2 + $column}]]} {
            if {$k > $start} {
                pad_bar [lindex $xs $start] [lindex $xs $k] $res_cy $res_l $side
            }
            set start [expr {$k + 1}]
        }
        set x [lindex $xs $k]
        if {[info exists lane($net)]} {
            set py [expr {$res_cy + $side * ($res_l / 2.0 + $lane($net))}]
            via via1 $x $py
            strap $net $x $py
        } elseif {$net eq "vss"} {
            # dummy ends tied to the guard ring in li
            set ring [expr {$k == 0 ? $x - 0.74 : $x + 0.74}]
            set py [expr {$res_cy + $side * ($res_l / 2.0 + 1.0)}]
            rect locali $ring [expr {$py - 0.3}] $x [expr {$py + 0.3}]
        }
    }
}

# MOS rows
set r 0
foreach row $rows {
    set cy [lindex $row_y $r]
    set x $rows_x0
    foreach item $row {
        lassign $item name type w l nf gate_net gate_y straps body_y
        set hw [half_width $nf $l [edge $type]]
        set cx [expr {$x + $hw}]
        set body [expr {[string index $type 0] eq "p" ? "vdd" : "vss"}]
        mos $name $type $w $l $nf $cx $cy $gate_net $gate_y $straps $body $body_y
        set x [expr {$cx + $hw + 2.0}]
    }
    incr r
}

# C1 array with C2 in its second row, every unit alike
# Bottom plates (pre) join in m3 along the rows and up the outer columns. Top
# plates (mid) join in m4 through the row gaps. C2 gets neither: its plates
# leave in m5, fb straight down from the strip to R2's end and sum to the left
# over a C1 unit, so the two never run side by side.
set s $size(c1)
set gap_x 1.2
set gap_y 1.4
set pitch_x [expr {$s + 1.86 + $gap_x}]
set pitch_y [expr {$s + 0.4 + $gap_y}]
set x_c [expr {$trunk(fb) - $size(c2) / 2.0 - 1.4}]
set y_drop [expr {$res_cy + $res_l / 2.0 + 4.0}]
set y_bus [expr {$y_drop + 2.8}]
set y_c0 [expr {$y_bus + $gap_y / 2.0 + 0.2 + $s / 2.0}]
set n 1
for {set row 0} {$row < $size(c_rows)} {incr row} {
    for {set column 0} {$column < $size(c_columns)} {incr column} {
        set cx [expr {$x_c + ($column - $size(c2_column)) * $pitch_x}]
        set cy [expr {$y_c0 + $row * $pitch_y}]
        set is_c2 [expr {$row == $size(c2_row) && $column == $size(c2_column)}]
        if {$is_c2} {
            mim xc2 $size(c2) $cx $cy
            continue
        }
        mim xc1_$n $s $cx $cy
        incr n

        # top plate links into the row gaps
        rect metal4 [expr {$cx - 0.5}] [expr {$cy - $pitch_y / 2.0 - 0.25}] \
            [expr {$cx + 0.5}] [expr {$cy + $pitch_y / 2.0 + 0.25}]

        # bottom plate bridges, right along the row and up the outer columns
        set right_c2 [expr {$row == $size(c2_row) && $column + 1 == $size(c2_column)}]
        if {$column + 1 < $size(c_columns) && !$right_c2} {
            rect metal3 [expr {$cx + $s / 2.0 + 1.66}] [expr {$cy - 1.0}] \
                [expr {$cx + $s / 2.0 + 0.2 + $gap_x + 1.66}] [expr {$cy + 1.0}]
        }
        if {($column == 0 || $column + 1 == $size(c_columns)) && $row + 1 < $size(c_rows)} {
            rect metal3 [expr {$cx - $s / 2.0 - 0.2}] [expr {$cy + $s / 2.0}] \
                [expr {$cx - $s / 2.0 + 1.0}] [expr {$cy + $pitch_y - $s / 2.0}]
        }
    }
}
set array_left [expr {$x_c - $size(c2_column) * $pitch_x}]
set array_right [expr {$x_c + ($size(c_columns) - 1 - $size(c2_column)) * $pitch_x}]

# The row gap lines below C2 stop short of the fb drop, so fb never crosses
# mid. The units right of the drop reach the rest through the lines above.
set fb_x $trunk(fb)
for {set row 0} {$row <= $size(c_rows)} {incr row} {
    set gy [expr {$y_c0 + ($row - 0.5) * $pitch_y}]
    if {$row <= $size(c2_row)} {
        rect metal4 [expr {$array_left - 0.5}] [expr {$gy - 0.25}] [expr {$fb_x - 1.2}] [expr {$gy + 0.25}]
        rect metal4 [expr {$fb_x + 1.2}] [expr {$gy - 0.25}] [expr {$array_right + 0.5}] [expr {$gy + 0.25}]
    } else {
        rect metal4 [expr {$array_left - 0.5}] [expr {$gy - 0.25}] [expr {$array_right + 0.5}] [expr {$gy + 0.25}]
    }
}

# mid drops to its trunk below the array, clear of the bottom plates
rect metal4 $array_right [expr {$y_bus - 0.25}] $trunk(mid) [expr {$y_bus + 0.25}]
strap4 mid $trunk(mid) [expr {$y_bus - 1.5}]
rect metal4 [expr {$trunk(mid) - 0.3}] [expr {$y_bus - 1.5}] [expr {$trunk(mid) + 0.3}] $y_bus

# pre leaves the array at the lower left corner
set pre_x [expr {$array_left - $s / 2.0 - 0.2}]
rect metal3 [expr {$pre_x - 1.5}] [expr {$y_c0 - 1.0}] $pre_x [expr {$y_c0 + 1.0}]

# sum from C2's top plate left over its neighbour, then down to its trunk
set c2_y [expr {$y_c0 + $size(c2_row) * $pitch_y}]
set sum_x [expr {$x_c - $pitch_x}]
via4 $x_c $c2_y
rect metal5 [expr {$sum_x - 0.8}] [expr {$c2_y - 0.8}] [expr {$x_c + 0.8}] [expr {$c2_y + 0.8}]
rect metal5 [expr {$sum_x - 0.8}] $y_drop [expr {$sum_x + 0.8}] $c2_y
via4 $sum_x $y_drop
strap4 sum $sum_x $y_drop

# fb from C2's bottom plate strip straight down to its trunk
set fb_y [expr {$y_drop + 1.5}]
via4 $fb_x $c2_y
rect metal5 [expr {$fb_x - 0.8}] $fb_y [expr {$fb_x + 0.8}] $c2_y
via4 $fb_x $fb_y
rect metal4 [expr {$fb_x - 0.25}] $y_drop [expr {$fb_x + 0.25}] $fb_y
via via3 $fb_x $y_drop 0.4 0.4
lappend taps(fb) $y_drop

# reference filter: CF flipped so that its top plate strap leaves to the right,
# the bottom plate strip led over the top to vss
set side $size(cf)
set cf_cy [expr {$side / 2.0 + 0.2}]
box -500um -500um -500um -500um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf w $side l $side
select cell xcf
sideways
select clear
put xcf $cf_cx $cf_cy
strap4 vref [expr {$cf_cx + 0.73 + $side / 2.0 - 0.7}] $cf_cy
set strip [expr {$cf_cx - $side / 2.0 - 0.67}]
set over [expr {$cf_cy + $side / 2.0 + 1.2}]
rect metal4 [expr {$strip - 0.24}] [expr {$cf_cy + $side / 2.0}] [expr {$strip + 0.24}] [expr {$over + 0.25}]
strap4 vss [expr {$strip - 0.24}] $over

# RF as an odd string of segments, vrep at the bottom and vref at the top
set nx $size(rf_seg)
set l [expr {double($size(rf_l)) / $nx}]
set rf_cy [expr {$l / 2.0 + 3.0}]
set rxs [res_array xrf $l $nx $rf_cx $rf_cy]
for {set k 0} {$k < $nx - 1} {incr k} {
    pad_bar [lindex $rxs $k] [lindex $rxs [expr {$k + 1}]] $rf_cy $l [expr {$k % 2 == 0 ? 1 : -1}]
}
set py [expr {$rf_cy - $l / 2.0 - 1.0}]
via via1 [lindex $rxs 0] $py
strap vrep [lindex $rxs 0] $py
set py [expr {$rf_cy + $l / 2.0 + 1.0}]
via via1 [lindex $rxs end] $py
strap vref [lindex $rxs end] $py

# trunks
foreach net [concat $channel sum mid fb] {
    set ys [lsort -real $taps($net)]
    set x $trunk($net)
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

# port and net labels
proc tag {net layer x0 y0 x1 y1 {index ""}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    if {$index ne ""} { port make $index }
}
tag pre metal3 [expr {$pre_x - 1.4}] [expr {$y_c0 - 0.5}] [expr {$pre_x - 0.6}] [expr {$y_c0 + 0.5}] 1
set index 2
foreach net {sh fb vbn vbp vdd vss} {
    if {$net eq "fb"} {
        tag fb metal5 [expr {$fb_x - 0.5}] [expr {$c2_y - 0.5}] [expr {$fb_x + 0.5}] [expr {$c2_y + 0.5}] $index
    } else {
        set x $trunk($net)
        set y0 [lindex [lsort -real $taps($net)] 0]
        tag $net metal3 [expr {$x - 0.2}] [expr {$y0 - 0.3}] [expr {$x + 0.2}] [expr {$y0 + 0.3}] $index
    }
    incr index
}
foreach net {sum mid vref vrep vlow tail n1 n2 nm} {
    set x $trunk($net)
    set y0 [lindex [lsort -real $taps($net)] 0]
    tag $net metal3 [expr {$x - 0.2}] [expr {$y0 - 0.3}] [expr {$x + 0.2}] [expr {$y0 + 0.3}]
}

# write the cell
select top cell
file mkdir build/gds
gds write build/gds/shaper.gds
quit -noprompt
