# Feedback bias cell fbbias, drawn for the sky130A kit

# Device sizes: name model W L nf
set sizes {
    XMF    pfet_01v8      4     0.18  1
    XMR1   nfet_01v8      7.5   0.25  3
    XMRC   nfet_01v8      1.25  0.35  1
    XMR2   pfet_01v8      4.8   1     1
    XMR3   pfet_01v8_lvt  0.5   0.35  1
    XMR4   nfet_01v8      0.43  1     1
    XMR5   nfet_01v8      0.42  0.5   1
    XMN1a  nfet_01v8      0.42  4     1
    XMN1b  nfet_01v8      0.42  4     1
    XMN1c  nfet_01v8      0.42  4     1
    XMN2   pfet_01v8      18    4     18
    XMN3   pfet_01v8      1     4     1
    XMN4   nfet_01v8      1     4     1
    XMN5   nfet_01v8      1     4     1
    XMB0   nfet_01v8      4     1     1
    XMB1   nfet_01v8      4     1     1
    XMB2   pfet_01v8      8     1     1
    XMB3   nfet_01v8      2.6   1     1
    XMB4   pfet_01v8_lvt  5     0.35  1
    XMB5   pfet_01v8      2     1     1
    XMB6   nfet_01v8      0.42  2.5   1
    XMSW   nfet_01v8      4     0.15  1
}
# The replica units XMR10..XMR17 and the array dummies take the size of XMF.

# Resistors: name, ends, W, L, series segments (odd, so the ends land on opposite sides)
set resistors {
    {XRB6 vss vcnsrc 0.35 45 5}
    {XRB4 vdd srcb4 0.35 78 3}
}

# MIM capacitors: name, top plate, bottom plate, W, L
set capacitors {
    XCR   vrep   vss  30  30
    XCB0  ibias  vss  22  22
    XCF1  vfb    vss  16  16
}

# Terminals: name drain gate source body
set pins {
    XMF    pre    vfb    in      in
    XMR1   xdrain vrep   vss     vss
    XMRC   xrep   vcn    xdrain  vss
    XMR2   xrep   vbp    vdd     vdd
    XMR3   vrep   vcp    xrep    vdd
    XMR4   rload  ibias  vss     vss
    XMR5   vrep   vcn    rload   vss
    XMN1a  nap    ibias  nas1    vss
    XMN1b  nas1   ibias  nas2    vss
    XMN1c  nas2   ibias  vss     vss
    XMN2   nap    nap    vdd     vdd
    XMN3   nan    nap    vdd     vdd
    XMN4   nan    nan    vss     vss
    XMN5   vfb    nan    vss     vss
    XMB0   ibias  ibias  vss     vss
    XMB1   vbp    ibias  vss     vss
    XMB2   vbp    vbp    vdd     vdd
    XMB3   vcp    ibias  vss     vss
    XMB4   vcp    vcp    srcb4   vdd
    XMB5   vcn    vbp    vdd     vdd
    XMB6   vcn    vcn    vcnsrc  vss
    XMSW   pre    loop_rst in      vss
}
set ports {in pre ibias vbp vdd vss vcp vcn}

# Rows from the bottom up
set rows {
    {XRB6 XRB4}
    {XMB0 XMB1 XMB3 XMR4 XMR5 XMR1 XMRC XMB6}
    {XMB2 XMB4 XMB5 XMR2 XMR3}
    {XMN1a XMN1b XMN1c XMN4 XMN5}
    {XMN2 XMN3}
}

# Common-centroid array, bottom row first. Mf sits in the middle and every
# unit and dummy has its own well island, so all 25 see the same well edges.
set array {
    {D  D      D      D      D}
    {D  XMR10  XMR11  XMR12  D}
    {D  XMR13  XMF    XMR14  D}
    {D  XMR15  XMR16  XMR17  D}
    {D  D      D      D      D}
}

set device_gap 1.4
set track_pitch 0.56
set track_width 0.3
set spine_pitch 0.7
set spine_width 0.4

# Geometry helpers
proc on_grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc place {name cell params cx cy} {
    box 0 0 0 0
    magic::gencell sky130::$cell $name {*}$params
    select cell $name
    set bb [select bbox]
    set dx [on_grid [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) * 0.0025}]]
    set dy [on_grid [expr {$cy - ([lindex $bb 1] + [lindex $bb 3]) * 0.0025}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# Via1 on a device terminal, stretched along the terminal's own metal
proc terminal_via {x y along} {
    if {$along eq "x"} {
        # a gate pad alone is under the metal1 minimum area, so the patch grows away from the channel
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Device list with terminals
foreach {name model w l nf} $sizes {
    set size($name) [list $model $w $l $nf]
}
foreach {name d g s b} $pins {
    set pin($name) [list $d $g $s $b]
}
for {set i 0} {$i < 8} {incr i} {
    set size(XMR1$i) $size(XMF)
    set pin(XMR1$i) {vfb vfb vrep vrep}
}
set size(D) $size(XMF)
set pin(D) {vdd vdd vdd vdd}

proc add_unit {row_list name model w l nf d g s b} {
    upvar $row_list items
    lappend items [dict create name $name kind mos model $model w $w l $l nf $nf \
        d $d g $g s $s b $b]
}

set row_items {}
foreach row $rows {
    set items {}
    foreach name $row {
        set resistor [lsearch -inline -index 0 $resistors $name]
        if {$resistor ne ""} {
            lassign $resistor rname first last rw rl segments
            set seg_l [expr {double($rl) / $segments}]
            set below $first
            for {set k 0} {$k < $segments} {incr k} {
                set top [expr {$k == $segments - 1 ? $last : "${rname}_[expr {$k + 1}]"}]
                # series segments alternate between top and bottom joints
                if {$k % 2 == 0} {
                    set up $top
                    set down $below
                } else {
                    set up $below
                    set down $top
                }
                lappend items [dict create name ${rname}_$k kind res w $rw l $seg_l \
                    up $up down $down b vss]
                set below $top
            }
            continue
        }
        lassign $size($name) model w l nf
        lassign $pin($name) d g s b

        # short multi-finger devices are drawn finger by finger, because the
        # generator staggers their gate contacts
        if {$nf > 1 && $l < 0.4} {
            for {set k 0} {$k < $nf} {incr k} {
                add_unit items ${name}_$k $model [expr {double($w) / $nf}] $l 1 $d $g $s $b
            }
        } else {
            add_unit items $name $model [expr {double($w) / $nf}] $l $nf $d $g $s $b
        }
    }
    lappend row_items $items
}
foreach array_row $array {
    set items {}
    set column 0
    foreach name $array_row {
        lassign $size($name) model w l nf
        lassign $pin($name) d g s b
        set unit_name [expr {$name eq "D" ? "XDUM[llength $row_items]_$column" : $name}]
        add_unit items $unit_name $model [expr {double($w) / $nf}] $l $nf $d $g $s $b
        incr column
    }
    lappend row_items $items
}

# The loop reset switch continues Mf's row outside the dummy ring, so its pre and in
# stubs join Mf's own tracks in the channel below. It is no taller than an array
# unit, which keeps the array pitch.
set switch_row [expr {[llength $rows] + [llength $array] / 2}]
set items [lindex $row_items $switch_row]
lassign $size(XMSW) model w l nf
lassign $pin(XMSW) d g s b
for {set k 0} {$k < $nf} {incr k} {
    add_unit items XMSW_$k $model [expr {double($w) / $nf}] $l 1 $d $g $s $b
}
lset row_items $switch_row $items

# Half extent and terminals of each item, relative to its centre. The offsets are
# those of the kit's generators with guard 1. Stubs run down from diffusion, guard
# ring and resistor bottom, and up from gates and resistor top.
proc item_shape {item} {
    set w [dict get $item w]
    set l [dict get $item l]
    if {[dict get $item kind] eq "res"} {
        set end [expr {$l / 2 + 1.0}]
        set ring [expr {-($l / 2 + 2.62) + 0.16}]
        set stubs [list \
            [list [dict get $item down] 0 [expr {-$end}] down y] \
            [list [dict get $item b] -0.74 $ring down y] \
            [list [dict get $item up] 0 $end up y]]
        return [list 1.005 [expr {$l / 2 + 2.91}] $stubs]
    }
    set nf [dict get $item nf]
    set pitch [expr {$l + 0.29}]
    set gate_y [expr {$w / 2 + ([string match pfet* [dict get $item model]] ? 0.32 : 0.275)}]
    set half [expr {$nf * $pitch / 2}]
    set stubs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [dict get $item [expr {$k % 2 == 0 ? "s" : "d"}]]
        lappend stubs [list $net [expr {$k * $pitch - $half}] [expr {0.16 - $w / 2}] down y]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend stubs [list [dict get $item g] [expr {($k + 0.5) * $pitch - $half}] $gate_y up x]
        lappend stubs [list {} [expr {($k + 0.5) * $pitch - $half}] [expr {-$gate_y}] none x]
    }
    lappend stubs [list [dict get $item b] [expr {-($half + 0.57)}] \
        [expr {0.16 - $gate_y - 0.485}] down y]
    return [list [expr {$half + 0.835}] [expr {$gate_y + 0.775}] $stubs]
}

# Channel contents: channel i lies below row i
set row_count [llength $row_items]
for {set c 0} {$c <= $row_count} {incr c} {
    set lower($c) {}
    set upper($c) {}
}
set row_half {}
set r 0
foreach items $row_items {
    set hmax 0
    foreach item $items {
        lassign [item_shape $item] hx hy stubs
        set hmax [expr {max($hmax, $hy)}]
        foreach stub $stubs {
            lassign $stub net sx sy direction
            if {$direction eq "none"} {
                continue
            } elseif {$direction eq "down"} {
                if {$net ni $upper($r)} { lappend upper($r) $net }
            } else {
                set c [expr {$r + 1}]
                if {$net ni $lower($c)} { lappend lower($c) $net }
            }
        }
    }
    lappend row_half $hmax
    incr r
}

# Put pre at the end of its channel beside vdd only. Its coupling to in adds to Cf,
# and coupling to vfb moves the gate of Mf with every pulse. The switch's vss track
# runs the whole width from the spine, so it goes farthest from in.
for {set c 0} {$c <= $row_count} {incr c} {
    foreach group {lower upper} {
        set nets [set ${group}($c)]
        if {"in" in $nets && "pre" in $nets} {
            set rest [concat [lsearch -all -inline -exact $nets vss] \
                [lsearch -all -inline -not -regexp $nets {^(in|pre|vdd|vss)$}]]
            set ${group}($c) [concat $rest in vdd pre]
            if {$group eq "upper" && "vdd" in $lower($c)} {
                set lower($c) [concat [lsearch -all -inline -not -exact $lower($c) vdd] vdd]
            }
        }
    }
}

# Spine nets: ports, capacitor plates and every net seen in two track groups.
# The spine order also keeps vdd between in and pre.
set spine_nets {in vdd pre ibias vbp vss vcp vcn}
foreach {cname top bottom cw cl} $capacitors {
    foreach net [list $top $bottom] {
        if {$net ni $spine_nets} { lappend spine_nets $net }
    }
}
for {set c 0} {$c <= $row_count} {incr c} {
    foreach net [concat $lower($c) $upper($c)] {
        incr seen($net)
    }
}
foreach net [lsort [array names seen]] {
    if {$seen($net) > 1 && $net ni $spine_nets} { lappend spine_nets $net }
}
set k 0
foreach net $spine_nets {
    set spine_x($net) [expr {0.5 + $k * $spine_pitch}]
    incr k
}
set row_x0 [expr {0.5 + $k * $spine_pitch + 1.5}]

# Vertical plan
set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    set count [expr {[llength $lower($c)] + [llength $upper($c)]}]
    set height [expr {max(2.0, 1.2 + ($count - 1) * $track_pitch)}]
    set i 0
    foreach net $lower($c) {
        set track_y($c,lower,$net) [expr {$y + 0.6 + $i * $track_pitch}]
        incr i
    }
    set i 0
    foreach net $upper($c) {
        set track_y($c,upper,$net) [expr {$y + $height - 0.6 - $i * $track_pitch}]
        incr i
    }
    set y [expr {$y + $height}]
    if {$c < $row_count} {
        set half [lindex $row_half $c]
        set row_y($c) [expr {$y + $half}]
        set y [expr {$y + 2 * $half}]
    }
}

load fbbias
snap internal

# Array columns clear the capacitor stack
set cap_width 0
foreach {cname top bottom cw cl} $capacitors {
    set cap_width [expr {max($cap_width, $cw + 1.86)}]
}
set array_x0 [expr {$row_x0 + 1.0 + $cap_width + 1.5}]

# Devices and their stubs
set r 0
foreach items $row_items {
    set x [expr {$r < [llength $rows] ? $row_x0 : $array_x0}]
    foreach item $items {
        lassign [item_shape $item] hx hy stubs
        set cx [expr {$x + $hx}]
        set cy $row_y($r)
        set name [dict get $item name]
        if {[dict get $item kind] eq "res"} {
            place $name sky130_fd_pr__res_high_po_0p35 [list w [dict get $item w] \
                l [dict get $item l] guard 1 viagl 100] $cx $cy
        } else {
            place $name sky130_fd_pr__[dict get $item model] [list w [dict get $item w] \
                l [dict get $item l] nf [dict get $item nf] guard 1 viagl 100] $cx $cy
        }
        foreach stub $stubs {
            lassign $stub net sx sy direction along
            set px [expr {$cx + $sx}]
            set py [expr {$cy + $sy}]

            # the unused lower gate contact only needs its metal1 area
            if {$direction eq "none"} {
                rect metal1 [expr {$px - 0.16}] [expr {$py - 0.19}] [expr {$px + 0.16}] [expr {$py + 0.13}]
                continue
            }
            terminal_via $px $py $along
            if {$direction eq "down"} {
                set ty $track_y($r,upper,$net)
                rect metal2 [expr {$px - 0.13}] [expr {$ty - 0.16}] [expr {$px + 0.13}] [expr {$py + 0.16}]
                lappend taps($r,upper,$net) $px
            } else {
                set c [expr {$r + 1}]
                set ty $track_y($c,lower,$net)
                rect metal2 [expr {$px - 0.13}] [expr {$py - 0.16}] [expr {$px + 0.13}] [expr {$ty + 0.16}]
                lappend taps($c,lower,$net) $px
            }
            via1_at $px $ty
        }
        set x [expr {$cx + $hx + $device_gap}]
    }
    incr r
}

# Channel tracks
foreach key [array names taps] {
    lassign [split $key ,] c group net
    set ty $track_y($c,$group,$net)
    set xs [lsort -real $taps($key)]
    set left [expr {[lindex $xs 0] - 0.16}]
    set right [expr {[lindex $xs end] + 0.16}]
    if {[info exists spine_x($net)]} {
        set left [expr {$spine_x($net) - 0.2}]
        via1_at $spine_x($net) $ty
        lappend spine_y($net) $ty
    }
    rect metal1 $left [expr {$ty - $track_width / 2}] $right [expr {$ty + $track_width / 2}]
}

# Capacitors stacked over the bias rows, plates tapped onto the spine
set cap_x [expr {$row_x0 + 1.0}]
set cap_y [expr {$row_y(0) - [lindex $row_half 0]}]
foreach {cname top bottom cw cl} $capacitors {
    set cx [expr {$cap_x + $cw / 2.0 + 0.93}]
    set cy [expr {$cap_y + $cl / 2.0 + 0.2}]
    place $cname sky130_fd_pr__cap_mim_m3_1 [list w $cw l $cl] $cx $cy
    set sheet_left [expr {$cx - $cw / 2.0 - 0.93}]

    set by [expr {$cy - $cl / 2.0 + 1.3}]
    rect metal3 [expr {$spine_x($bottom) - 0.3}] [expr {$by - 0.3}] [expr {$sheet_left + 0.5}] [expr {$by + 0.3}]
    via2_at $spine_x($bottom) $by
    lappend spine_y($bottom) $by

    # The top plate drops to metal3 2 um off the bottom plate, which needs 1.2 um
    # to other metal3 and 1.34 um from the capm edge.
    set ty [expr {$cy + $cl / 2.0 - 1.3}]
    set via_x [expr {$sheet_left - 2.0}]
    rect metal4 [expr {$via_x - 0.3}] [expr {$ty - 0.3}] [expr {$cx - $cw / 2.0 + 0.5}] [expr {$ty + 0.3}]
    via3_at $via_x $ty
    rect metal3 [expr {$spine_x($top) - 0.3}] [expr {$ty - 0.3}] [expr {$via_x + 0.3}] [expr {$ty + 0.3}]
    via2_at $spine_x($top) $ty
    lappend spine_y($top) $ty
    set cap_y [expr {$cy + $cl / 2.0 + 0.2 + 1.5}]
}

# Spine and port labels
foreach net $spine_nets {
    set ys [lsort -real $spine_y($net)]
    set x $spine_x($net)
    set top [expr {[lindex $ys end] + 0.3}]
    rect metal2 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$x + $spine_width / 2}] $top
    if {$net in $ports} {
        box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$top - 0.3}]]um \
            [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$top - 0.1}]]um
        label $net c metal2
        port make
    }
}

# loop_rst port on the switch's gate stub
set c [expr {$switch_row + 1}]
set ty $track_y($c,lower,loop_rst)
set x [lindex [lsort -real $taps($c,lower,loop_rst)] end]
rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.6}]
box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$ty + 0.3}]]um \
    [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$ty + 0.5}]]um
label loop_rst c metal2
port make

select top cell
file mkdir build/gds
gds write build/gds/fbbias.gds
quit -noprompt
