# buffer: native source follower with its mirrored sink

# device sizes (per finger)
array set size {
    mf_w 1      mf_l 0.6    mf_fingers 10
    ms_w 10     ms_l 1      ms_left 13  ms_right 14
    mb2_w 10    mb2_l 1     mb2_fingers 3
    mb1_w 8     mb1_l 1     mb1_fingers 1
    dummy_fingers 2
}

units microns
snap internal
drc off
load buffer -silent
box 0 0 0 0

source layout/paint.tcl

# MOS geometry; the 3.3 V device's ring sits 0.1 um further out
proc pitch {l} { return [expr {$l + 0.29}] }
proc half_width {nf l {edge 0.655}} { return [expr {$nf / 2.0 * [pitch $l] + $edge}] }
proc stripe_x {cx nf l j} { return [expr {$cx + ($j - $nf / 2.0) * [pitch $l]}] }
proc gate_x {cx nf l i} { return [expr {$cx + ($i - ($nf - 1) / 2.0) * [pitch $l]}] }
proc edge {type} { return [expr {$type eq "nvt" ? 0.755 : 0.655}] }

# m2 strap over x0..x1 at height y, run on to the net's m3 trunk
proc strap {net x0 y {x1 ""} {h 0.32}} {
    global trunk taps
    if {$x1 eq ""} {set x1 $x0}
    set left [tcl::mathfunc::min [expr {$x0 - 0.13}] [expr {$trunk($net) - 0.2}]]
    set right [tcl::mathfunc::max [expr {$x1 + 0.13}] [expr {$trunk($net) + 0.2}]]
    rect metal2 $left [expr {$y - $h / 2}] $right [expr {$y + $h / 2}]
    via via2 $trunk($net) $y 0.4 [tcl::mathfunc::max 0.4 [expr {$h - 0.1}]]
    lappend taps($net) $y
}

# m3 pad beside a gate spine, for a port that stays off the trunks
proc pad {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.9}] [expr {$y + 0.2}]
    via via2 [expr {$x + 0.7}] $y 0.4 0.4
    rect metal3 [expr {$x + 0.3}] [expr {$y - 0.4}] [expr {$x + 1.1}] [expr {$y + 0.4}]
    return [list [expr {$x + 0.3}] [expr {$y - 0.4}] [expr {$x + 1.1}] [expr {$y + 0.4}]]
}

# One MOS in its guard ring, with gate bars, the gate spine on the right and
# vias from the chosen stripes up to m2 straps. Body tap metal is on the left
# ring side only, so the gate bars can leave on the right. An empty gate net
# leaves the spine without a strap, and sides 1 contacts and bars the gates on
# top only.
proc mos {name type w l nf cx cy gate_net gate_y straps body_net body_y {sides {1 -1}}} {
    array set models {n nfet_01v8 nvt nfet_03v3_nvt p pfet_01v8}
    box -500um -500um -500um -500um
    if {$sides eq "1"} {
        # Without bottom gate contacts the generator's cell is 0.31 um shorter
        # at the bottom, so its box centre sits 0.155 um above the channel.
        magic::gencell sky130::sky130_fd_pr__$models($type) $name w $w l $l nf $nf guard 1 viagl 100 botc 0
        put $name $cx [expr {$cy + 0.155}]
    } else {
        magic::gencell sky130::sky130_fd_pr__$models($type) $name w $w l $l nf $nf guard 1 viagl 100
        put $name $cx $cy
    }
    set pad_top [expr {[string index $type 0] eq "n" ? 0.39 : 0.435}]
    set hw [half_width $nf $l [edge $type]]

    # gate bars above and below the pads
    set bar0 [expr {$w / 2.0 + $pad_top + 0.16}]
    set bar1 [expr {$bar0 + 0.25}]
    set spine [expr {$cx + $hw + 0.6}]
    set first [gate_x $cx $nf $l 0]
    set reach [list [expr {$gate_y - 0.16}] [expr {$gate_y + 0.16}]]
    foreach side $sides {
        for {set i 0} {$i < $nf} {incr i} {
            set gx [gate_x $cx $nf $l $i]
            rect metal1 [expr {$gx - 0.145}] [expr {$cy + $side * ($w / 2.0 + $pad_top - 0.05)}] \
                [expr {$gx + 0.145}] [expr {$cy + $side * $bar0}]
        }
        rect metal1 [expr {$first - 0.145}] [expr {$cy + $side * $bar0}] [expr {$spine + 0.15}] [expr {$cy + $side * $bar1}]
        lappend reach [expr {$side * $bar0}] [expr {$side * $bar1}]
    }
    rect metal1 [expr {$spine - 0.15}] [expr {$cy + [tcl::mathfunc::min {*}$reach]}] \
        [expr {$spine + 0.15}] [expr {$cy + [tcl::mathfunc::max {*}$reach]}]
    if {$gate_net ne ""} {
        via via1 $spine [expr {$cy + $gate_y}]
        strap $gate_net $spine [expr {$cy + $gate_y}]
    }

    # drain and source straps: {net stripe_list y_offset height}
    # A strap named gate is a riser per stripe up to the gate strap.
    foreach {net stripes y h} $straps {
        set xs {}
        foreach j $stripes {
            set sx [stripe_x $cx $nf $l $j]
            via via1 $sx [expr {$cy + $y}]
            lappend xs $sx
            if {$net eq "gate"} {
                rect metal2 [expr {$sx - 0.13}] [expr {$cy + $y - 0.16}] [expr {$sx + 0.13}] [expr {$cy + $gate_y + 0.16}]
            }
        }
        if {$net ne "gate"} {
            strap $net [tcl::mathfunc::min {*}$xs] [expr {$cy + $y}] [tcl::mathfunc::max {*}$xs] $h
        }
    }

    # body tap
    set ring_x [expr {$cx - $hw + 0.085}]
    set by [expr {$cy + $body_y}]
    via via1 $ring_x $by
    strap $body_net $ring_x $by
    return $spine
}

proc evens {nf} { set s {}; for {set j 0} {$j <= $nf} {incr j 2} {lappend s $j}; return $s }
proc odds {nf} { set s {}; for {set j 1} {$j <= $nf} {incr j 2} {lappend s $j}; return $s }
proc all {nf} { set s {}; for {set j 0} {$j <= $nf} {incr j} {lappend s $j}; return $s }

# m3 trunks left of the rows; out gets the wide one
set channel {vdd vss sinkgate out}
array set trunk_w {vdd 0.4 vss 0.4 sinkgate 0.4 out 1.0}
set x 0.5
foreach net $channel {
    set trunk($net) $x
    set taps($net) {}
    set x [expr {$x + 1.2}]
}
set trunk(out) [expr {$trunk(out) + 0.3}]
set rows_x0 [expr {$trunk(out) + 1.5}]

# sink row: MS halves around the MB2 diode, dummies at the outer ends
# Every device has the same orientation. Sources, bodies and dummies go to one
# wide vss strap and the MS drains to one wide out strap above it. The
# sinkgate strap runs over the top gate bars, clear of the out stripes, and
# the diode's drains rise to it. Gates are barred on top only, which keeps
# sinkgate metal away from the lower ends of the out stripes.
set sink_w $size(ms_w)
set sink_l $size(ms_l)
set sink_cy [expr {$sink_w / 2.0 + 1.0}]
set sink_gate [expr {$sink_w / 2.0 + 0.39 + 0.41 - 0.16}]
set riser [expr {$sink_w / 2.0 - 0.5}]
set dummy $size(dummy_fingers)
set sink_row [list \
    xdl $dummy vss -2.5 1 [list vss [all $dummy] -2.5 0.8] \
    xmsa $size(ms_left) sinkgate $sink_gate 1 [list out [odds $size(ms_left)] 2.5 0.8 vss [evens $size(ms_left)] -2.5 0.8] \
    xmb2 $size(mb2_fingers) sinkgate $sink_gate 1 [list gate [odds $size(mb2_fingers)] $riser 0.32 vss [evens $size(mb2_fingers)] -2.5 0.8] \
    xmsb $size(ms_right) sinkgate $sink_gate 1 [list out [odds $size(ms_right)] 2.5 0.8 vss [evens $size(ms_right)] -2.5 0.8] \
    xdr $dummy vss -2.5 1 [list vss [all $dummy] -2.5 0.8]]
set x $rows_x0
foreach {name nf gate_net gate_y sides straps} $sink_row {
    set hw [half_width $nf $sink_l]
    set cx [expr {$x + $hw}]
    mos $name n $sink_w $sink_l $nf $cx $sink_cy $gate_net $gate_y $straps vss -2.5 $sides
    set x [expr {$cx + $hw + 2.0}]
}

# follower and bias row
# MF sits next to the channel, so its out strap is short. Its gate stays off the
# trunks and is contacted on top only, which keeps sh light. sh is a port pad
# on MF's own spine, and vbp gets one on MB1's.
set top_cy [expr {$sink_cy + $sink_w / 2.0 + 1.0 + 2.0 + $size(mb1_w) / 2.0 + 1.0}]
set nf $size(mf_fingers)
set hw [half_width $nf $size(mf_l) [edge nvt]]
set mf_cx [expr {$rows_x0 + $hw}]
set sh_y [expr {$size(mf_w) / 2.0 + 0.39 + 0.41 - 0.16}]
set mf_spine [mos xmf nvt $size(mf_w) $size(mf_l) $nf $mf_cx $top_cy "" $sh_y \
    [list out [odds $nf] 0.25 0.32 vdd [evens $nf] -0.25 0.32] vss [expr {$size(mf_w) / 2.0 + 0.41}] 1]
set sh_pad [pad $mf_spine [expr {$top_cy + $sh_y}]]

set nf $size(mb1_fingers)
set mb1_hw [half_width $nf $size(mb1_l)]
set mb1_cx [expr {$mf_spine + 3.5 + $mb1_hw}]
set mb1_spine [mos xmb1 p $size(mb1_w) $size(mb1_l) $nf $mb1_cx $top_cy "" 0 \
    [list sinkgate [odds $nf] 2.0 0.32 vdd [evens $nf] -2.0 0.32] vdd [expr {$size(mb1_w) / 2.0 + 0.45}]]
set vbp_pad [pad $mb1_spine $top_cy]

# trunks
foreach net $channel {
    set ys [lsort -real $taps($net)]
    set x $trunk($net)
    set half [expr {$trunk_w($net) / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.4}]
}

# port and net labels
proc tag {net layer x0 y0 x1 y1 {index ""}} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    if {$index ne ""} { port make $index }
}

# vbn has no device here; its pad keeps the port order of the schematic
set vbn_y [expr {$top_cy + $size(mb1_w) / 2.0 + 2.0}]
rect metal3 [expr {$trunk(out) - 0.4}] [expr {$vbn_y - 0.4}] [expr {$trunk(out) + 0.4}] [expr {$vbn_y + 0.4}]

tag sh metal3 {*}$sh_pad 1
set index 2
foreach net {out vbn vbp vdd vss} {
    switch $net {
        vbn { tag vbn metal3 [expr {$trunk(out) - 0.4}] [expr {$vbn_y - 0.4}] [expr {$trunk(out) + 0.4}] [expr {$vbn_y + 0.4}] $index }
        vbp { tag vbp metal3 {*}$vbp_pad $index }
        default {
            set x $trunk($net)
            set y0 [lindex [lsort -real $taps($net)] 0]
            tag $net metal3 [expr {$x - 0.2}] [expr {$y0 - 0.3}] [expr {$x + 0.2}] [expr {$y0 + 0.3}] $index
        }
    }
    incr index
}
set y0 [lindex [lsort -real $taps(sinkgate)] 0]
tag sinkgate metal3 [expr {$trunk(sinkgate) - 0.2}] [expr {$y0 - 0.3}] [expr {$trunk(sinkgate) + 0.2}] [expr {$y0 + 0.3}]

# write the cell
select top cell
file mkdir build/gds
gds write build/gds/buffer.gds
quit -noprompt
