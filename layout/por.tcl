# Power-on reset cell por, drawn for the sky130A kit

# Device sizes: name model W L
set sizes {
    MPS    pfet_01v8      0.42  20
    MPM    pfet_01v8      0.42  20
    MNS    nfet_01v8      0.42  9
    MNA1   nfet_01v8      0.42  12
    MNA2   nfet_01v8      0.42  12
    MNB1   nfet_01v8      0.42  15
    MNB2   nfet_01v8      0.42  15
    MNB3   nfet_01v8      0.42  15
    MNB4   nfet_01v8      0.42  15
    MNI    nfet_01v8      0.5   1
    MNH    nfet_01v8      0.42  0.15
    MNL    nfet_01v8      0.42  0.5
    MPX    pfet_01v8_lvt  0.42  1
    MNX    nfet_01v8      0.42  0.15
    MPT1A  pfet_01v8      0.42  20
    MPT1B  pfet_01v8      0.42  20
    MPT2A  pfet_01v8      0.42  20
    MPT2B  pfet_01v8      0.42  20
    MND1   nfet_01v8      0.42  0.5
    MND2   nfet_01v8      0.42  0.5
    MP1A   pfet_01v8_lvt  0.42  1
    MP1B   pfet_01v8_lvt  0.42  1
    MP1C   pfet_01v8_lvt  0.42  1
    MN1A   nfet_01v8      0.42  0.15
    MN1B   nfet_01v8      0.42  0.15
    MN1C   nfet_01v8      0.42  0.5
    MP2A   pfet_01v8_lvt  0.42  1
    MP2B   pfet_01v8_lvt  0.42  1
    MP2C   pfet_01v8_lvt  0.42  1
    MN2A   nfet_01v8      0.42  0.15
    MN2B   nfet_01v8      0.42  0.15
    MN2C   nfet_01v8      0.42  0.5
    MPP    pfet_01v8      0.42  0.5
    MNP    nfet_01v8      0.42  0.5
    MPG1   pfet_01v8      0.42  1
    MPG2   pfet_01v8      0.42  1
    MNG1   nfet_01v8      0.42  0.5
    MNG2   nfet_01v8      0.42  0.5
    MPO    pfet_01v8_lvt  1     1
    MNO    nfet_01v8      0.42  0.15
}

# Terminals: name drain gate source body
set pins {
    MPS    sense      sense      vdd         vdd
    MPM    vdd_ok     sense      vdd         vdd
    MNS    sense      ibias      vss         vss
    MNA1   vdd_ok     ibias      pull_mid    vss
    MNA2   pull_mid   ibias      vss         vss
    MNB1   hyst       ibias      hyst_mid1   vss
    MNB2   hyst_mid1  ibias      hyst_mid2   vss
    MNB3   hyst_mid2  ibias      hyst_mid3   vss
    MNB4   hyst_mid3  ibias      vss         vss
    MNI    limit      ibias      vss         vss
    MNH    vdd_ok     vdd_low    hyst        vss
    MNL    vdd_ok     vss        vss         vss
    MPX    vdd_low    vdd_ok     vdd         vdd
    MNX    vdd_low    vdd_ok     vss         vss
    MPT1A  timer1_mid vbp_local  vdd         vdd
    MPT1B  timer1     vbp_local  timer1_mid  vdd
    MPT2A  timer2_mid vbp_local  vdd         vdd
    MPT2B  timer2     vbp_local  timer2_mid  vdd
    MND1   timer1     vdd_low    vss         vss
    MND2   timer2     rst_early  vss         vss
    MP1A   s1p        timer1     vdd         vdd
    MP1B   rst_early  timer1     s1p         vdd
    MP1C   vss        rst_early  s1p         vdd
    MN1A   s1n        timer1     vss         vss
    MN1B   rst_early  timer1     s1n         vss
    MN1C   vdd        rst_early  s1n         vss
    MP2A   s2p        timer2     vdd         vdd
    MP2B   rst_late   timer2     s2p         vdd
    MP2C   vss        rst_late   s2p         vdd
    MN2A   s2n        timer2     vss         vss
    MN2B   rst_late   timer2     s2n         vss
    MN2C   vdd        rst_late   s2n         vss
    MPP    por_n      rst_late   vdd         vdd
    MNP    por_n      rst_late   vss         vss
    MPG1   nor_mid    hold       vdd         vdd
    MPG2   drive_n    rst_early  nor_mid     vdd
    MNG1   drive_n    rst_early  vss         vss
    MNG2   drive_n    hold       vss         vss
    MPO    loop_rst   drive_n    vdd         vdd
    MNO    loop_rst   drive_n    limit       vss
}

# Resistor: name, bottom end, top end, segment length, segments (odd, ends on opposite sides)
set resistors {
    {RVBP vbp vbp_local 12 25}
}

# MIM capacitors: name, top plate, bottom plate, side
set capacitors {
    C1  timer1    vss  26
    C2  timer2    vss  28
    CL  loop_rst  vss  11
}

# Ports in the subcircuit's order, by the edge they leave on
set ports {hold loop_rst por_n ibias vbp vdd vss}
set top_ports {hold loop_rst por_n}

# Rows from the bottom up
# The nfets on ibias share one row in one orientation, and so do the two
# timer pairs. MPS and MPM sit side by side at the start of their row.
set rows {
    {RVBP}
    {MNS MNA1 MNA2 MNB1 MNB2 MNB3 MNB4 MNI}
    {MNH MNL MNX MND1 MN1A MN1B MN1C MND2 MN2A MN2B MN2C MNP MNG1 MNG2 MNO}
    {MPS MPM MPX MP1A MP1B MP1C MP2A MP2B MP2C MPP MPG1 MPG2 MPO}
    {MPT1A MPT1B MPT2A MPT2B}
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
    box -500um -500um -500um -500um
    magic::gencell sky130::$cell $name {*}$params
    select cell $name
    set bb [select bbox]
    set dx [on_grid [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) * 0.0025}]]
    set dy [on_grid [expr {$cy - ([lindex $bb 1] + [lindex $bb 3]) * 0.0025}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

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

# Row items
foreach {name model w l} $sizes {
    set size($name) [list $model $w $l]
}
foreach {name d g s b} $pins {
    set pin($name) [list $d $g $s $b]
}

set row_items {}
foreach row $rows {
    set items {}
    foreach name $row {
        set resistor [lsearch -inline -index 0 $resistors $name]
        if {$resistor ne ""} {
            lassign $resistor rname first last seg_l segments
            lappend items [dict create name $rname kind res l [expr {double($seg_l)}] nx $segments \
                down $first up $last b vss]
            continue
        }
        lassign $size($name) model w l
        lassign $pin($name) d g s b
        lappend items [dict create name $name kind mos model $model w [expr {double($w)}] \
            l [expr {double($l)}] nf 1 \
            d $d g $g s $s b $b]
    }
    lappend row_items $items
}

# Half extent and terminals of each item, relative to its centre. The offsets are
# those of the kit's generators with guard 1. Stubs run down from diffusion, guard
# ring and resistor bottom, and up from gates and resistor top.
proc item_shape {item} {
    if {[dict get $item kind] eq "res"} {
        set l [dict get $item l]
        set span [expr {([dict get $item nx] - 1) * 0.83 / 2}]
        set end [expr {$l / 2 + 1.0}]
        set ring [expr {-($l / 2 + 2.62) + 0.16}]
        set stubs [list \
            [list [dict get $item down] [expr {-$span}] [expr {-$end}] down y] \
            [list [dict get $item b] [expr {-$span - 0.74}] $ring down y] \
            [list [dict get $item up] $span $end up y]]
        return [list [expr {$span + 1.005}] [expr {$l / 2 + 2.91}] $stubs]
    }
    set w [dict get $item w]
    set l [dict get $item l]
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

# Spine nets: ports, capacitor plates, vdd_ok for its label, and every net
# seen in two track groups
set spine_nets [concat $ports vdd_ok]
foreach {cname top bottom side} $capacitors {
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
set y_top $y

load por
snap internal

# Devices and their stubs
set r 0
foreach items $row_items {
    set x $row_x0
    foreach item $items {
        lassign [item_shape $item] hx hy stubs
        set cx [expr {$x + $hx}]
        set cy $row_y($r)
        set name [dict get $item name]
        if {[dict get $item kind] eq "res"} {
            set l [dict get $item l]
            set nx [dict get $item nx]
            place $name sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l nx $nx guard 1] $cx $cy

            # series joints in m1 across the outer part of the pads, alternating ends
            for {set j 0} {$j < $nx - 1} {incr j} {
                set side [expr {$j % 2 == 0 ? 1 : -1}]
                set jx [expr {$cx + ($j - ($nx - 1) / 2.0) * 0.83}]
                rect metal1 [expr {$jx - 0.125}] [expr {$cy + $side * ($l / 2.0 + 1.45)}] \
                    [expr {$jx + 0.83 + 0.125}] [expr {$cy + $side * ($l / 2.0 + 2.05)}]
            }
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

# Capacitor plates onto the spine
# The plate straps follow the kit's sheet: the bottom plate in metal3 from the
# left, the top plate through metal4 to a via 2 um off the sheet, which keeps
# the metal3 1.2 um from the bottom plate and 1.34 um from the capm edge.
proc bottom_strap {net sheet_left y} {
    global spine_x spine_y
    rect metal3 [expr {$spine_x($net) - 0.3}] [expr {$y - 0.3}] [expr {$sheet_left + 0.5}] [expr {$y + 0.3}]
    via2_at $spine_x($net) $y
    lappend spine_y($net) $y
}

proc top_strap {net via_x y} {
    global spine_x spine_y
    via3_at $via_x $y
    rect metal3 [expr {$spine_x($net) - 0.3}] [expr {$y - 0.3}] [expr {$via_x + 0.3}] [expr {$y + 0.3}]
    via2_at $spine_x($net) $y
    lappend spine_y($net) $y
}

foreach {cname top bottom side} $capacitors {
    set cap($cname) [list $top $bottom $side]
}

# C1 and C2 side by side over the resistor and the bias row, far from the
# outputs at the top; their bottom plates join in metal3
set cap_x [expr {$row_x0 + 1.0}]
set cap_y [expr {max($row_y(0) - [lindex $row_half 0], 2.5)}]
set via_x [expr {$cap_x - 2.0}]
set low_y [expr {$cap_y - 2.0}]

lassign $cap(C1) top bottom side
set c1_x [expr {$cap_x + $side / 2.0 + 0.93}]
set c1_y [expr {$cap_y + $side / 2.0 + 0.2}]
place C1 sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $c1_x $c1_y
bottom_strap $bottom $cap_x [expr {$c1_y - $side / 2.0 + 1.3}]
set ty [expr {$c1_y + $side / 2.0 - 1.3}]
rect metal4 [expr {$via_x - 0.3}] [expr {$ty - 0.3}] [expr {$c1_x - $side / 2.0 + 0.5}] [expr {$ty + 0.3}]
top_strap $top $via_x $ty
set c1_right [expr {$c1_x + $side / 2.0 + 0.93}]
set c1_top [expr {$c1_y + $side / 2.0 + 0.2}]

# C2's top plate leaves downwards and runs under C1 in metal4
lassign $cap(C2) top bottom side
set c2_left [expr {$c1_right + 1.2}]
set c2_x [expr {$c2_left + $side / 2.0 + 0.93}]
set c2_y [expr {$cap_y + $side / 2.0 + 0.2}]
place C2 sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $c2_x $c2_y
rect metal3 [expr {$c1_right - 0.2}] [expr {$cap_y + 2.0}] [expr {$c2_left + 0.2}] [expr {$cap_y + 4.0}]
set drop_x [expr {$c2_x - 0.73}]
rect metal4 [expr {$drop_x - 0.3}] [expr {$low_y - 0.3}] [expr {$drop_x + 0.3}] [expr {$c2_y - $side / 2.0 + 1.5}]
rect metal4 [expr {$via_x - 0.3}] [expr {$low_y - 0.3}] [expr {$drop_x + 0.3}] [expr {$low_y + 0.3}]
top_strap $top $via_x $low_y

# CL, the load of loop_rst, above C1
lassign $cap(CL) top bottom side
set cl_x [expr {$cap_x + $side / 2.0 + 0.93}]
set cl_y [expr {$c1_top + 1.5 + $side / 2.0 + 0.2}]
place CL sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $cl_x $cl_y
bottom_strap $bottom $cap_x [expr {$cl_y - $side / 2.0 + 1.3}]
set ty [expr {$cl_y + $side / 2.0 - 1.3}]
rect metal4 [expr {$via_x - 0.3}] [expr {$ty - 0.3}] [expr {$cl_x - $side / 2.0 + 0.5}] [expr {$ty + 0.3}]
top_strap $top $via_x $ty

# Spines; the outputs leave at the top edge, the inputs and supplies at the bottom
set index 1
foreach net $spine_nets {
    set ys [lsort -real $spine_y($net)]
    set x $spine_x($net)
    set y0 [expr {[lindex $ys 0] - 0.3}]
    set y1 [expr {[lindex $ys end] + 0.3}]
    if {$net in $top_ports} {
        set y1 $y_top
        set label_y [expr {$y_top - 0.2}]
    } elseif {$net in $ports} {
        set y0 0.0
        set label_y 0.2
    } else {
        set label_y [expr {$y0 + 0.2}]
    }
    rect metal2 [expr {$x - $spine_width / 2}] $y0 [expr {$x + $spine_width / 2}] $y1
    if {$net in $ports || $net eq "vdd_ok"} {
        box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$label_y - 0.1}]]um \
            [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$label_y + 0.1}]]um
        label $net c metal2
        if {$net in $ports} { port make [expr {[lsearch $ports $net] + 1}] }
    }
}

select top cell
file mkdir build/gds
gds write build/gds/por.gds
quit -noprompt
