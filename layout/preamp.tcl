# preamp: folded-cascode charge amplifier

# device sizes (per finger for MOS, per segment for filter resistors)
array set size {
    m1_w 2.5   m1_l 0.25  m1_rows 8  m1_fingers 42
    mc_w 1.25  mc_l 0.35  mc_fingers 14
    m2_w 4.5   m2_l 0.5   m2_rows 4  m2_fingers 18
    m3_w 5     m3_l 0.35  m3_fingers 12
    m4_w 4     m4_l 1     m4_fingers 8
    m5_w 2     m5_l 0.5   m5_fingers 26
    mp0_w 4.5  mp0_l 0.5
    mn0_w 8    mn0_l 1
    mp1_w 4    mp1_l 1
    mn1_w 8    mn1_l 1
    rs2_l 19.3  rs2_count 72
    rs4_l 14    rs4_count 8
    rvbp_l 400  rvcp_l 100  rvcn_l 300  rvbn_l 300
    rvbp_seg 16  rvcp_seg 20  rvcn_seg 20  rvbn_seg 20
    cfilter 30  cf 14  ccomp 4.5  cbyp 12
}

units microns
snap internal
drc off
load preamp -silent
box 0 0 0 0

source layout/paint.tcl

# MOS geometry
proc pitch {l} { return [expr {$l + 0.29}] }
proc half_width {nf l} { return [expr {$nf / 2.0 * [pitch $l] + 0.655}] }
proc stripe_x {cx nf l j} { return [expr {$cx + ($j - $nf / 2.0) * [pitch $l]}] }
proc gate_x {cx nf l i} { return [expr {$cx + ($i - ($nf - 1) / 2.0) * [pitch $l]}] }

# m3 trunks
# drain, fold, pre, cf and src2 get their own short trunks beside the input,
# cascode and source devices. Every other net runs up a shared channel on the right.
set nets {load src4 srcp srcn vbpf vcpf vcnf vbnf vbpl vbnl vdd vss vbn vbp vcp vcn}
set channel_x 92.0
set pitch_trunk 1.2
set i 0
foreach net $nets {
    set trunk($net) [expr {$channel_x + $i * $pitch_trunk}]
    incr i
}
set m1_width [expr {2 * [half_width [expr {$size(m1_fingers) + 2}] $size(m1_l)]}]
set trunk(drain) [expr {$m1_width + 2.4}]
set mc_cx [expr {$trunk(drain) + 1.2 + [half_width $size(mc_fingers) $size(mc_l)]}]
set mc_spine [expr {$mc_cx + [half_width $size(mc_fingers) $size(mc_l)] + 0.6}]
set trunk(fold) [expr {$mc_spine + 1.5}]
set trunk(pre) [expr {$trunk(fold) + 3.0 + 2 * [half_width $size(m3_fingers) $size(m3_l)]}]
set channel_count [llength $nets]
set trunk(cf) [expr {$trunk(pre) + 1.5}]
set trunk(src2) -1.6
lappend nets drain fold pre cf src2
foreach net $nets { set taps($net) {} }

# m2 strap over x0..x1 at height y, run on to the net's trunk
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

# MIM beside the cf trunk, one plate strapped left and the other led over the top
proc stacked_mim {inst side cy left right} {
    global trunk
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $side l $side
    set cx [expr {$trunk(cf) + 3.0 + $side / 2.0}]
    put $inst $cx $cy
    strap4 $left [expr {$cx - $side / 2.0 - 0.035}] $cy
    set strip [expr {$cx + $side / 2.0 + 0.67}]
    set over [expr {$cy + $side / 2.0 + 1.2}]
    rect metal4 [expr {$strip - 0.24}] [expr {$cy + $side / 2.0}] [expr {$strip + 0.24}] [expr {$over + 0.25}]
    strap4 $right [expr {$strip + 0.24}] $over
    return $over
}

# Place one MOS with its guard ring, and draw gate bars, the gate spine on the
# right and vias from the chosen stripes up to m2 straps.  Body tap metal is on
# the left ring side only, so the gate bars can leave on the right.
proc mos {name type w l nf cx cy gate_net gate_y straps body_net body_y {pads all}} {
    set model [expr {$type eq "n" ? "nfet_01v8" : ($type eq "plvt" ? "pfet_01v8_lvt" : "pfet_01v8")}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 viagl 100
    put $name $cx $cy
    set pad_top [expr {$type eq "n" ? 0.39 : 0.435}]
    set ring [expr {$w / 2.0 + ($type eq "n" ? 0.785 : 0.83)}]

    # gate bars above and below the pads
    set bar0 [expr {$w / 2.0 + $pad_top + 0.16}]
    set bar1 [expr {$bar0 + 0.25}]
    set right [expr {$cx + [half_width $nf $l]}]
    set spine [expr {$right + 0.6}]
    set first 1e9
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate_x $cx $nf $l $i]
        foreach side {1 -1} {
            if {$pads eq "alternate"} {
                if {($i % 2 == 0) != ($side < 0)} continue
                if {$i == 0 || $i == $nf - 1} continue
            }
            rect metal1 [expr {$gx - 0.145}] [expr {$cy + $side * ($w / 2.0 + $pad_top - 0.05)}] \
                [expr {$gx + 0.145}] [expr {$cy + $side * $bar0}]
            if {$gx < $first} {set first $gx}
        }
    }
    foreach side {1 -1} {
        rect metal1 [expr {$first - 0.145}] [expr {$cy + $side * $bar0}] [expr {$spine + 0.15}] [expr {$cy + $side * $bar1}]
    }
    rect metal1 [expr {$spine - 0.15}] [expr {$cy - $bar1}] [expr {$spine + 0.15}] [expr {$cy + $bar1}]
    if {$gate_net ne ""} {
        via via1 $spine [expr {$cy + $gate_y}]
        strap $gate_net $spine [expr {$cy + $gate_y}]
    }

    # drain and source straps: {net stripe_list y_offset}
    # A strap named body stays inside the ring and lands on the body tap, which
    # keeps a second long strap away from the drain strap.
    set ring_x [expr {$cx - [half_width $nf $l] + 0.085}]
    foreach {net stripes y} $straps {
        set xs {}
        foreach j $stripes {
            set sx [stripe_x $cx $nf $l $j]
            via via1 $sx [expr {$cy + $y}]
            lappend xs $sx
        }
        if {$net eq "body"} {
            via via1 $ring_x [expr {$cy + $y}]
            rect metal2 [expr {$ring_x - 0.13}] [expr {$cy + $y - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$cy + $y + 0.16}]
        } else {
            strap $net [tcl::mathfunc::min {*}$xs] [expr {$cy + $y}] [tcl::mathfunc::max {*}$xs]
        }
    }

    # body tap
    set by [expr {$cy + $body_y}]
    via via1 $ring_x $by
    strap $body_net $ring_x $by
    return $spine
}

proc evens {nf} { set s {}; for {set j 0} {$j <= $nf} {incr j 2} {lappend s $j}; return $s }
proc odds {nf} { set s {}; for {set j 1} {$j <= $nf} {incr j 2} {lappend s $j}; return $s }

# poly resistor array in one guard ring; returns the x of each resistor
proc res_array {name l nx cx cy} {
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx guard 1
    put $name $cx $cy
    set xs {}
    for {set k 0} {$k < $nx} {incr k} { lappend xs [expr {$cx + ($k - ($nx - 1) / 2.0) * 0.83}] }
    return $xs
}

# m1 bar across the outer part of a row of resistor pads (side 1 top, -1 bottom)
proc pad_bar {x0 x1 cy l side} {
    rect metal1 [expr {$x0 - 0.125}] [expr {$cy + $side * ($l / 2.0 + 1.45)}] \
        [expr {$x1 + 0.125}] [expr {$cy + $side * ($l / 2.0 + 2.05)}]
}

set y 0.0

# input device rows, each with its share of the input cascode beside it
# Each input row has a dummy finger at both ends, tied to the outer source stripe.
# The drain strap runs straight on into the cascode's sources at the same height,
# which keeps the node between them short and wide.
set nf [expr {$size(m1_fingers) + 2}]
set m1_cx [half_width $nf $size(m1_l)]
set drain_stripes {}
for {set j 2} {$j <= $nf - 2} {incr j 2} {lappend drain_stripes $j}
set vss_stripes [concat 0 [odds $nf] $nf]
set m1_w $size(m1_w)
set m1_l $size(m1_l)
for {set row 0} {$row < $size(m1_rows)} {incr row} {
    set cy [expr {$y + $row * 4.74}]
    set spine [mos xm1_$row n $m1_w $m1_l $nf $m1_cx $cy "" 0 \
        [list drain $drain_stripes 0.3 body $vss_stripes -0.5] vss [expr {$m1_w / 2.0 + 0.41}] alternate]
    set pad [expr {$m1_w / 2.0 + 0.39}]
    set s0 [stripe_x $m1_cx $nf $m1_l 0]
    set g0 [gate_x $m1_cx $nf $m1_l 0]
    rect metal1 [expr {$s0 - 0.115}] [expr {$cy - $pad}] [expr {$s0 + 0.115}] [expr {$cy - $m1_w / 2.0}]
    rect metal1 [expr {$s0 - 0.115}] [expr {$cy - $pad}] [expr {$g0 + 0.145}] [expr {$cy - $pad + 0.23}]
    set s1 [stripe_x $m1_cx $nf $m1_l $nf]
    set g1 [gate_x $m1_cx $nf $m1_l [expr {$nf - 1}]]
    rect metal1 [expr {$s1 - 0.115}] [expr {$cy + $m1_w / 2.0}] [expr {$s1 + 0.115}] [expr {$cy + $pad}]
    rect metal1 [expr {$g1 - 0.145}] [expr {$cy + $pad - 0.23}] [expr {$s1 + 0.115}] [expr {$cy + $pad}]

    set mc_nf $size(mc_fingers)
    mos xmc_$row n $size(mc_w) $size(mc_l) $mc_nf $mc_cx $cy "" 0 \
        [list drain [evens $mc_nf] 0.3 fold [odds $mc_nf] -0.3] vss [expr {$size(mc_w) / 2.0 + 0.41}]
}
set in_bottom [expr {$y - $m1_w / 2.0 - 0.9}]
set in_top [expr {$y + ($size(m1_rows) - 1) * 4.74 + $m1_w / 2.0 + 0.9}]
rect metal1 [expr {$spine - 0.15}] $in_bottom [expr {$spine + 0.15}] $in_top
box [expr {$spine - 0.15}]um ${in_bottom}um [expr {$spine + 0.15}]um [expr {$in_bottom + 1}]um
label in c metal1
port make 1

# cascode gate rail, fed from vcnf above the top row
set mc_bar [expr {$size(mc_w) / 2.0 + 0.39 + 0.41}]
set mc_tap [expr {$in_top + 0.45}]
rect metal1 [expr {$mc_spine - 0.15}] [expr {$y - $mc_bar}] [expr {$mc_spine + 0.15}] [expr {$mc_tap + 0.25}]
via via1 $mc_spine $mc_tap
strap vcnf $mc_spine $mc_tap
set y [expr {$in_top + 4.0}]

# cascodes between the fold and pre trunks, Cf above the load cascode
# M5 sits 3 um below M3 so that the gate and body straps of M3 pass above it.
set nf $size(m3_fingers)
set cy3 [expr {$y + $size(m3_w) / 2.0 + 4.0}]
set x3 [expr {$trunk(fold) + 1.5 + [half_width $nf $size(m3_l)]}]
mos xm3 plvt $size(m3_w) $size(m3_l) $nf $x3 $cy3 vcpf 0 \
    [list pre [evens $nf] 1.0 fold [odds $nf] -1.0] vdd [expr {$size(m3_w) / 2.0 + 0.45}]
set nf $size(m5_fingers)
set cy5 [expr {$cy3 - 3.0}]
set x5 [expr {$trunk(pre) + 2.0 + [half_width $nf $size(m5_l)]}]
mos xm5 n $size(m5_w) $size(m5_l) $nf $x5 $cy5 vcnf 0 \
    [list pre [evens $nf] 0.55 load [odds $nf] -0.55] vss [expr {$size(m5_w) / 2.0 + 0.41}]

set over [stacked_mim xcf $size(cf) [expr {$cy3 + $size(m3_w) / 2.0 + 2.5 + $size(cf) / 2.0}] cf pre]

# supply compensation above Cf, top plate on pre and bottom plate on vdd
set over [stacked_mim xccomp $size(ccomp) [expr {$over + 2.0 + $size(ccomp) / 2.0}] pre vdd]

# fold bypass across M3 above Ccomp, top plate on pre and bottom plate on the fold
set over [stacked_mim xcbyp $size(cbyp) [expr {$over + 2.0 + $size(cbyp) / 2.0}] pre fold]
set y [expr {$over + 2.0}]

# source array: M2 rows around MP0, MN1 at the end of the middle row
# The row pitch follows the taller MN1, so the wells keep the spacing of the middle row.
set nf $size(m2_fingers)
set hw2 [half_width $nf $size(m2_l)]
set body [expr {$size(m2_w) / 2.0 + 0.45}]
set step [expr {max($size(m2_w), $size(mn1_w)) + 4.5}]
set cy [expr {$y + $size(m2_w) / 2.0 + 1.5}]
for {set row 0} {$row < $size(m2_rows)} {incr row} {
    if {$row == $size(m2_rows) / 2} {
        mos xmp0 p $size(mp0_w) $size(mp0_l) 1 $hw2 $cy vbpl -2.0 \
            [list vbpl 0 1.25 srcp 1 -1.25] vdd $body
        mos xmn1 p $size(mn1_w) $size(mn1_l) 1 [expr {$trunk(pre) + 6.0}] $cy vbp 1.75 \
            [list vbnl 0 3.4 vdd 1 -3.4] vdd [expr {$size(mn1_w) / 2.0 + 0.45}]
        set cy [expr {$cy + $step}]
    }
    mos xm2_$row p $size(m2_w) $size(m2_l) $nf $hw2 $cy vbpf 0 \
        [list fold [evens $nf] 1.0 src2 [odds $nf] -1.0] vdd $body
    set cy [expr {$cy + $step}]
}
set y [expr {$cy - $step + $size(m2_w) / 2.0 + 3.0}]

# source degeneration: Rp0 in the middle of the Rs2 units
set nx [expr {$size(rs2_count) + 1}]
set l $size(rs2_l)
set cy [expr {$y + $l / 2.0 + 3.0}]
set xs [res_array xrs2 $l $nx [expr {($nx - 1) * 0.83 / 2.0 + 1.5}] $cy]
set mid [expr {$nx / 2}]
pad_bar [lindex $xs 0] [lindex $xs end] $cy $l 1
via via1 [lindex $xs end] [expr {$cy + $l / 2.0 + 1.75}]
strap vdd [lindex $xs end] [expr {$cy + $l / 2.0 + 1.75}]
pad_bar [lindex $xs 0] [lindex $xs [expr {$mid - 1}]] $cy $l -1
pad_bar [lindex $xs [expr {$mid + 1}]] [lindex $xs end] $cy $l -1
via via1 [lindex $xs [expr {$mid - 1}]] [expr {$cy - $l / 2.0 - 1.75}]
via via1 [lindex $xs end] [expr {$cy - $l / 2.0 - 1.75}]
strap src2 [lindex $xs [expr {$mid - 1}]] [expr {$cy - $l / 2.0 - 1.75}] [lindex $xs end]
via via1 [lindex $xs $mid] [expr {$cy - $l / 2.0 - 0.4}]
strap srcp [lindex $xs $mid] [expr {$cy - $l / 2.0 - 0.4}]
set y [expr {$cy + $l / 2.0 + 4.0}]

# sink row: M4 halves around the MN0 reference
set nf $size(m4_fingers)
set cy [expr {$y + $size(mn0_w) / 2.0 + 1.0}]
set hw4 [half_width $nf $size(m4_l)]
set hw0 [half_width 1 $size(mn0_l)]
set x4a $hw4
set x0 [expr {$x4a + $hw4 + 2.0 + $hw0}]
set x4b [expr {$x0 + $hw0 + 2.0 + $hw4}]
foreach {inst cx} [list xm4a $x4a xm4b $x4b] {
    mos $inst n $size(m4_w) $size(m4_l) $nf $cx $cy vbnf 0 \
        [list load [evens $nf] 1.0 src4 [odds $nf] -1.0] vss [expr {$size(m4_w) / 2.0 + 0.41}]
}
mos xmn0 n $size(mn0_w) $size(mn0_l) 1 $x0 $cy vbnl -2.4 \
    [list vbnl 0 3.0 srcn 1 -3.0] vss [expr {$size(mn0_w) / 2.0 + 0.41}]
set y [expr {$cy + $size(mn0_w) / 2.0 + 3.0}]

# sink degeneration: Rn0 in the middle of the Rs4 units
set nx [expr {$size(rs4_count) + 1}]
set l $size(rs4_l)
set cy [expr {$y + $l / 2.0 + 3.0}]
set xs [res_array xrs4 $l $nx 20.0 $cy]
set mid [expr {$nx / 2}]
pad_bar [lindex $xs 0] [lindex $xs end] $cy $l -1
via via1 [lindex $xs end] [expr {$cy - $l / 2.0 - 1.75}]
strap vss [lindex $xs end] [expr {$cy - $l / 2.0 - 1.75}]
pad_bar [lindex $xs 0] [lindex $xs [expr {$mid - 1}]] $cy $l 1
pad_bar [lindex $xs [expr {$mid + 1}]] [lindex $xs end] $cy $l 1
via via1 [lindex $xs [expr {$mid - 1}]] [expr {$cy + $l / 2.0 + 1.75}]
via via1 [lindex $xs end] [expr {$cy + $l / 2.0 + 1.75}]
strap src4 [lindex $xs [expr {$mid - 1}]] [expr {$cy + $l / 2.0 + 1.75}]
via via1 [lindex $xs $mid] [expr {$cy + $l / 2.0 + 0.4}]
strap srcn [lindex $xs $mid] [expr {$cy + $l / 2.0 + 0.4}]
set y [expr {$cy + $l / 2.0 + 4.0}]

# vbn unit
set cy [expr {$y + $size(mp1_w) / 2.0 + 1.0}]
mos xmp1 n $size(mp1_w) $size(mp1_l) 1 [half_width 1 $size(mp1_l)] $cy vbn 0 \
    [list vbpl 0 1.0 vss 1 -1.0] vss [expr {$size(mp1_w) / 2.0 + 0.41}]
set y [expr {$cy + $size(mp1_w) / 2.0 + 4.0}]

# bias filter resistors, each an odd number of segments joined by m1
# An odd count puts the two ends on opposite sides, so the strings can share
# the via levels on their end pads.
set cy [expr {$y + 15.0}]
set x 2.0
set level 0
foreach {name from to} {rvbp vbpl vbpf rvcp vcp vcpf rvcn vcn vcnf rvbn vbnl vbnf} {
    set l $size(${name}_seg)
    set nx [expr {int(round($size(${name}_l) / $l))}]
    set cx [expr {$x + ($nx - 1) * 0.83 / 2.0 + 1.0}]
    set xs [res_array x$name $l $nx $cx $cy]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        pad_bar [lindex $xs $k] [lindex $xs [expr {$k + 1}]] $cy $l $side
    }
    set ty [expr {$l / 2.0 + 0.3 + $level * 0.5}]
    via via1 [lindex $xs 0] [expr {$cy - $ty}]
    strap $from [lindex $xs 0] [expr {$cy - $ty}]
    via via1 [lindex $xs end] [expr {$cy + $ty}]
    strap $to [lindex $xs end] [expr {$cy + $ty}]
    set x [expr {$cx + ($nx - 1) * 0.83 / 2.0 + 2.5}]
    incr level
}
set y_top [expr {$cy + 15.0}]

# MIM capacitors, right of the channel
# The bottom plate is reached through the kit's m4 strip on the right edge,
# which is led over the top of the capacitor to keep clear of the top plate strap.
set cap_x [expr {$channel_x + $channel_count * $pitch_trunk + 4.0}]
set y 0.0
foreach {name top bottom side} [list xcvbp vbpf vdd $size(cfilter) \
        xcvbp2 vbpf vdd $size(cfilter) xcvbp3 vbpf vdd $size(cfilter) \
        xcvcp vcpf vdd $size(cfilter) xcvcn vcnf vss $size(cfilter) xcvbn vbnf vss $size(cfilter)] {
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    set cx [expr {$cap_x + $side / 2.0 + 1.0}]
    set cy [expr {$y + $side / 2.0 + 1.0}]
    put $name $cx $cy
    set left [expr {$cx - $side / 2.0 - 0.535}]
    strap4 $top [expr {$left + 0.5}] $cy
    set strip [expr {$cx + $side / 2.0 + 0.67}]
    set over [expr {$cy + $side / 2.0 + 1.2}]
    rect metal4 [expr {$strip - 0.24}] [expr {$cy + $side / 2.0}] [expr {$strip + 0.24}] [expr {$over + 0.25}]
    strap4 $bottom [expr {$strip + 0.24}] $over
    set y [expr {$over + 2.0}]
}

# trunks and port labels
foreach net $nets {
    set ys [lsort -real $taps($net)]
    set x $trunk($net)
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}
set index 2
foreach net {cf pre vdd vss vbn vbp vcp vcn} {
    set x $trunk($net)
    set y0 [lindex [lsort -real $taps($net)] 0]
    box [expr {$x - 0.2}]um [expr {$y0 - 0.3}]um [expr {$x + 0.2}]um [expr {$y0 + 0.3}]um
    label $net c metal3
    port make $index
    incr index
}
foreach net {drain fold src2 vbpf vcpf vcnf vbnf load} {
    set x $trunk($net)
    set y0 [lindex [lsort -real $taps($net)] 0]
    box [expr {$x - 0.2}]um [expr {$y0 - 0.3}]um [expr {$x + 0.2}]um [expr {$y0 + 0.3}]um
    label $net c metal3
}

# write the cell
select top cell
file mkdir build/gds
gds write build/gds/preamp.gds
quit -noprompt
