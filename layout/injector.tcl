# injector: binary 1-2-4 MIM array, one switch copy per unit

array set size {
    unit 4.12   hold 1.5   sink 10   down 5   start 5
    cell_x 17.5 cell_y 8.8
    trunk 0.8   track 0.9
}

units microns
snap internal
drc off
load injector -silent
box 0 0 0 0

source layout/paint.tcl

# MOS geometry, one finger
proc half_width {l} { return [expr {($l + 0.29) / 2.0 + 0.655}] }
proc half_height {w} { return [expr {$w / 2.0 + 1.0}] }

# m2 strap from x at height y to the net's trunk on one side, via2 on the trunk
proc wire {net side x y} {
    global trunk taps
    set t $trunk($side,$net)
    if {$side eq "L"} {
        rect metal2 [expr {$t - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$t + 0.2}] [expr {$y + 0.16}]
    }
    via via2 $t $y 0.4 0.4
    lappend taps($side,$net) $y
}

# m4 strap from x to the net's trunk, via3 on the trunk
proc wire4 {net side x y} {
    global trunk taps
    set t $trunk($side,$net)
    rect metal4 $x [expr {$y - 0.25}] $t [expr {$y + 0.25}]
    rect metal4 [expr {$t - 0.3}] [expr {$y - 0.25}] [expr {$t + 0.3}] [expr {$y + 0.25}]
    via via3 $t $y 0.4 0.4
    lappend taps($side,$net) $y
}

# One single-finger MOS in its guard ring. The gate bars join a spine on the
# right; the gate leaves at +0.6, both stripes at 0 and the body tap (left ring
# side) at -0.6, each as {net side}. Two stripes on one net share one strap.
proc mos {name type w l cx cy gate left right body} {
    array set models {n nfet_01v8 p pfet_01v8}
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__$models($type) $name w $w l $l nf 1 guard 1 viagl 100
    put $name $cx $cy
    set hw [half_width $l]
    set pad_top [expr {$type eq "n" ? 0.39 : 0.435}]

    # gate bars above and below the pads
    set bar0 [expr {$w / 2.0 + $pad_top + 0.16}]
    set bar1 [expr {$bar0 + 0.25}]
    set spine [expr {$cx + $hw + 0.6}]
    foreach side {1 -1} {
        rect metal1 [expr {$cx - 0.145}] [expr {$cy + $side * ($w / 2.0 + $pad_top - 0.05)}] \
            [expr {$cx + 0.145}] [expr {$cy + $side * $bar0}]
        rect metal1 [expr {$cx - 0.145}] [expr {$cy + $side * $bar0}] [expr {$spine + 0.15}] [expr {$cy + $side * $bar1}]
    }
    rect metal1 [expr {$spine - 0.15}] [expr {$cy - $bar1}] [expr {$spine + 0.15}] [expr {$cy + $bar1}]
    via via1 $spine [expr {$cy + 0.6}]
    wire {*}$gate $spine [expr {$cy + 0.6}]

    # stripes
    set left_x [expr {$cx - ($l + 0.29) / 2.0}]
    set right_x [expr {$cx + ($l + 0.29) / 2.0}]
    via via1 $left_x $cy
    via via1 $right_x $cy
    if {$left eq $right} {
        wire {*}$right $left_x $cy
    } else {
        wire {*}$left $left_x $cy
        wire {*}$right $right_x $cy
    }

    # body tap
    set ring_x [expr {$cx - $hw + 0.085}]
    via via1 $ring_x [expr {$cy - 0.6}]
    wire {*}$body $ring_x [expr {$cy - 0.6}]
    return $spine
}

# MIM from the kit's generator, placed by the centre of its top plate
proc mim {inst side cx cy} {
    box -500um -500um -500um -500um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $side l $side
    put $inst [expr {$cx + 0.73}] $cy
}

# The generator stops at 2 um, so the 1.5 um hold caps are painted with the
# generator's own geometry: bottom plate contact strip on the right.
proc small_mim {side cx cy} {
    set h [expr {$side / 2.0}]
    rect metal3 [expr {$cx - $h - 0.2}] [expr {$cy - $h - 0.2}] [expr {$cx + $h + 1.66}] [expr {$cy + $h + 0.2}]
    rect mimcap [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect metal4 [expr {$cx - $h + 0.195}] [expr {$cy - $h + 0.195}] [expr {$cx + $h - 0.195}] [expr {$cy + $h - 0.195}]
    rect mimcapcontact [expr {$cx - $h + 0.2}] [expr {$cy - $h + 0.2}] [expr {$cx + $h - 0.2}] [expr {$cy + $h - 0.2}]
    rect metal4 [expr {$cx + $h + 1.16}] [expr {$cy - $h - 0.14}] [expr {$cx + $h + 1.64}] [expr {$cy + $h + 0.14}]
    rect via3 [expr {$cx + $h + 1.24}] [expr {$cy - $h - 0.06}] [expr {$cx + $h + 1.56}] [expr {$cy + $h + 0.06}]
}

# Two bands of m4 tracks. The shared column, bit 1 and bit 0 hang below band B.
# Bit 2 hangs below band A, between the bands, and the array lines come down
# to band A from above. Per-bit nets of one kind share a track, because each
# bit's columns sit together in one row.
# vbn and vbp are the channel's bias nets, and a strobe edge coupled into them
# shows at the output (fire_b beside vbn cost 10% of code 7). They sit with the
# local references between supply tracks. The plates keep vss or another
# plate beside them, because a plate lifted by vdd or vkeep at power-up
# settles through its nA sink long after the preamp's loop is released.
set per_bit {plate hold ramp clamp holdlim sink up down pre fire_b}
set switching {hold ramp clamp holdlim sink up down pre fire_b inj_en_b}
set bands(B) [concat $switching {vdd:1 vbn vbp vsink vdown vstart vss vkeep vdd vinj plate0 vss:3 plate1 vss:2}]
set bands(A) [concat $switching {vdd:1 vbn vbp vsink vdown vstart vss vdd vinj plate2 vss:2
    a:plate2 a:plate1 a:plate0 a:vss a:vkeep a:vdd}]

# trunk order across a column, quiet nets between vdd and vss
set order {hold ramp clamp holdlim sink up down pre fire_b inj_fire inj_en_b inj_en refresh por_n
    keepsink keepsrc vstartlow vdd vbn vbp vsink vdown vstart vss vkeep vinj plate}
proc rank {net} {
    global order
    set i [lsearch $order [string trimright $net 012]]
    return [expr {$i < 0 ? [llength $order] : $i}]
}
proc by_rank {a b} { return [expr {[rank $a] - [rank $b]}] }

proc bit_net {net bit} {
    global per_bit
    return [expr {[lsearch $per_bit $net] >= 0 ? "$net$bit" : $net}]
}

proc band_at {name y0} {
    global bands track_y size band_top
    set k 0
    foreach net $bands($name) {
        set track_y($name/$net) [expr {$y0 + ($k + 0.5) * $size(track)}]
        incr k
    }
    set band_top($name) [expr {$y0 + $k * $size(track)}]
}

# track of a net in a band, as band/name
proc track_of {band net} {
    global track_y
    if {[info exists track_y($band/$net)]} { return $band/$net }
    set kind [string trimright $net 012]
    if {$kind ne "plate" && [info exists track_y($band/$kind)]} { return $band/$kind }
    return ""
}

# Long devices sit at the column's left edge under the left trunks, which
# only cross them in m3, so a long device adds no width to the trunks.
proc is_long {l} { return [expr {$l >= 4}] }

# height a column takes below its band
proc depth {devices caps} {
    set y 1.5
    foreach device $devices { set y [expr {$y + [lindex $device 2] + 4.0}] }
    foreach cap $caps { set y [expr {$y + [lindex $cap 1] + 3.0}] }
    return $y
}

# One column of devices hanging below the current band, trunks left and right,
# caps at the bottom. Devices: {name type w l gate left right}; caps: {name
# side top} with the bottom plate on vss.
proc column {x0 devices caps} {
    global trunk taps size track_y track_x spot band band_y
    array unset trunk
    array unset taps

    # trunk order: gates, left stripes and bodies left; right stripes right
    set left {}
    set right {}
    set wide 0
    set long 0
    foreach device $devices {
        lassign $device name type w l gate a b
        foreach net [list $gate $a [expr {$type eq "n" ? "vss" : "vdd"}]] {
            if {[lsearch $left $net] < 0} { lappend left $net }
        }
        if {[lsearch $right $b] < 0} { lappend right $b }
        set span [expr {2 * [half_width $l] + 0.75}]
        if {[is_long $l]} {
            set long [expr {max($long, $span)}]
        } else {
            set wide [expr {max($wide, $span)}]
        }
    }
    foreach cap $caps {
        lassign $cap name side top
        if {[lsearch $left $top] < 0} { lappend left $top }
        if {[lsearch $right vss] < 0} { lappend right vss }
        set wide [expr {max($wide, $side + 2.6)}]
    }
    set left [lsort -command by_rank $left]
    set right [lsort -command by_rank $right]
    set x [expr {$x0 + 0.2}]
    foreach net $left {
        set trunk(L,$net) $x
        set taps(L,$net) {}
        set x [expr {$x + $size(trunk)}]
    }
    set dev_x [expr {$x + 1.2}]
    set long_x [expr {$x0 + 0.2}]
    set x [expr {max($dev_x + $wide, $long_x + $long) + 1.3}]
    foreach net $right {
        set trunk(R,$net) $x
        set taps(R,$net) {}
        set x [expr {$x + $size(trunk)}]
    }
    set x1 [expr {$x - $size(trunk) + 0.2}]

    # devices, top down
    set y [expr {$band_y($band) - 1.5}]
    foreach device $devices {
        lassign $device name type w l gate a b
        set half [half_height $w]
        set cy [expr {$y - $half}]
        set body [expr {$type eq "n" ? "vss" : "vdd"}]
        set left_edge [expr {[is_long $l] ? $long_x : $dev_x}]
        mos $name $type $w $l [expr {$left_edge + [half_width $l]}] $cy \
            [list $gate L] [list $a L] [list $b R] [list $body L]
        set y [expr {$cy - $half - 2.0}]
    }

    # caps: top plate strapped left in m4, bottom plate strip right
    foreach cap $caps {
        lassign $cap name side top
        set cy [expr {$y - $side / 2.0 - 0.5}]
        set cx [expr {$dev_x + 0.5 + $side / 2.0}]
        if {$side < 2} {
            small_mim $side $cx $cy
        } else {
            mim $name $side $cx $cy
        }
        wire4 $top L [expr {$cx - $side / 2.0 + 0.2}] $cy
        wire4 vss R [expr {$cx + $side / 2.0 + 1.64}] $cy
        set y [expr {$cy - $side / 2.0 - 2.5}]
    }

    # trunks up to their tracks
    foreach key [array names taps] {
        lassign [split $key ,] side net
        set ys $taps($key)
        set t $trunk($key)
        set name [track_of $band $net]
        if {$name ne ""} {
            lappend ys $track_y($name)
            via via3 $t $track_y($name) 0.4 0.4
            lappend track_x($band/$net) $t
        }
        set ys [lsort -real $ys]
        rect metal3 [expr {$t - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$t + 0.2}] [expr {[lindex $ys end] + 0.3}]
        set spot($net) [list $t [lindex $ys 0]]
    }
    return $x1
}

# switch copy, one per unit of the bit
set copy_devices {
    pass     n 0.42 0.15 ramp     vinj   plate
    fire     n 0.42 0.15 hold     vss    plate
    release  n 0.42 0.15 hold     clamp  plate
    clamp    n 0.42 0.15 ramp     clamp  ramp
    sink     n 0.42 16   vsink    sink   plate
    drain    n 0.42 0.15 inj_en_b sink   vss
    holdlim  n 0.42 0.3  vbn      hold   holdlim
    holdp    p 0.42 0.15 fire_b   hold   vdd
    up       p 0.42 4    vbp      up     vdd
    upen     p 0.42 0.15 inj_en_b up     ramp
    steer    n 0.42 0.15 inj_en_b up     vss
    down     n 0.42 0.15 inj_en_b down   ramp
    downlim  n 0.42 0.15 vdown    down   vss
    pre      n 0.42 0.15 vstart   pre    ramp
    preen    p 0.42 0.15 inj_en_b pre    vdd
    ramp     n 1.2  1.2  ramp     vss    vss
}

proc copy_list {bit unit} {
    global copy_devices
    set devices {}
    foreach {name type w l gate a b} $copy_devices {
        lappend devices [list xm$name$bit$unit $type $w $l [bit_net $gate $bit] [bit_net $a $bit] [bit_net $b $bit]]
    }
    return $devices
}

proc switch_copy {x0 bit unit} {
    global size
    return [column $x0 [copy_list $bit $unit] [list [list xchold$bit$unit $size(hold) hold$bit]]]
}

# fire inverter and the hold pull-down, once per bit
proc bit_head {x0 bit} {
    set devices [list \
        [list xmfireinvn$bit n 0.42 0.15 inj_fire$bit fire_b$bit vss] \
        [list xmfireinvp$bit p 0.84 0.15 inj_fire$bit fire_b$bit vdd] \
        [list xmholdn$bit n 0.42 0.15 fire_b$bit holdlim$bit vss]]
    return [column $x0 $devices {}]
}

# shared part: enable inverter, references and keeper control
set shared {
    xminvn      n 0.42 0.15 inj_en    inj_en_b  vss
    xminvp      p 0.84 0.15 inj_en    inj_en_b  vdd
    xmsinksrc   p 0.42 20   vbp       vsink     vdd
    xmsinkref   n 6    1    vsink     vsink     vss
    xmdownsrc   p 0.42 20   vbp       vdown     vdd
    xmdownref   n 0.42 0.15 vdown     vdown     vss
    xmstartsrc  p 0.42 20   vbp       vstart    vdd
    xmstarttop  n 0.42 0.15 vstart    vstartlow vstart
    xmstartref  n 0.42 0.15 vstartlow vstartlow vss
    xmkeepon    n 0.42 0.15 refresh   vkeep     keepsink
    xmkeepsink  n 0.42 1    vbn       vss       keepsink
    xmkeepoff   p 0.42 0.15 refresh   vkeep     keepsrc
    xmkeeplim   p 0.42 4    vbp       vdd       keepsrc
    xmkeepup    p 0.42 0.15 por_n     vkeep     vdd
}

# Band B at the bottom and band A just above the bit 2 row. Jumpers beside
# bit 2 join the two bands, and row B starts under them.
set jumpers {inj_en_b vdd vbn vbp vsink vdown vstart vss vkeep vinj plate0 vss plate1 vss plate2 vss}
set band_y(B) 0
band_at B 0
set row_depth [depth [copy_list 2 a] [list [list - $size(hold) -]]]
set band_y(A) [expr {$band_top(B) + $row_depth + 0.5}]
band_at A $band_y(A)

# row B: shared column, then bit 1 and bit 0, each bit's head first
set band B
set devices {}
foreach {name type w l gate a b} $shared { lappend devices [list $name $type $w $l $gate $a $b] }
set x [column 0 $devices [list \
    [list xcsink $size(sink) vsink] [list xcdown $size(down) vdown] [list xcstart $size(start) vstart]]]
set inputs(inj_en) $spot(inj_en)
set inputs(refresh) $spot(refresh)
set inputs(por_n) $spot(por_n)

# The shared column's left trunks run on up as the jumpers of their nets,
# so a jumper takes the trunk's place where there is one.
set jumper_x {}
set x_next 0
foreach net $jumpers {
    if {[info exists trunk(L,$net)] && ![info exists taken($net)]} {
        set x_next $trunk(L,$net)
        set taken($net) 1
    }
    lappend jumper_x $x_next
    set x_next [expr {$x_next + $size(trunk)}]
}
set row_a_left [expr {$x_next - 0.2}]
foreach {bit units} {1 {a b} 0 a} {
    set x [bit_head [expr {$x + 1.2}] $bit]
    set inputs(inj_fire$bit) $spot(inj_fire$bit)
    foreach unit $units {
        set x [switch_copy [expr {$x + 1.2}] $bit $unit]
    }
}

# row A: bit 2
set band A
set x [bit_head $row_a_left 2]
set inputs(inj_fire2) $spot(inj_fire2)
foreach unit {a b c d} {
    set x [switch_copy [expr {$x + 1.2}] 2 $unit]
}

# Unit array: 5 x 5 MIMs at one pitch, the seven units in the 3 x 3 core with
# bit 0 in the middle, bit 1 on a diagonal and bit 2 on the cross, dummies in
# the two free corners of the core and all round it.
set core {
    {1 1} 1a  {2 1} 2a  {3 1} -
    {1 2} 2b  {2 2} 0a  {3 2} 2c
    {1 3} -   {2 3} 2d  {3 3} 1b
}
set lines {vkeep vdd vss plate0 plate1 plate2}
set array_x0 [expr {$row_a_left + 12.26}]
set array_y0 [expr {$band_top(A) + 4.5}]
proc cell_x {i} { global array_x0 size; return [expr {$array_x0 + $i * $size(cell_x)}] }
proc cell_y {j} { global array_y0 size; return [expr {$array_y0 + $j * $size(cell_y)}] }
foreach i {1 2 3} {
    set k 0
    foreach net $lines {
        set line($i,$net) [expr {[cell_x $i] + 4.4 + 5.4 + $k * $size(trunk)}]
        set line_taps($i,$net) {}
        incr k
    }
}

# One unit with its series gate above and its keeper below, every unit alike.
# The bottom plate runs into an m3 riser beside the plate, which takes the
# gate and the keeper's drain.
proc unit_cell {i j bit unit} {
    global size trunk taps line line_taps lines
    set cx [cell_x $i]
    set cy [cell_y $j]
    set bottom bottom$bit$unit
    mim xcunit$bit$unit $size(unit) $cx $cy

    array unset trunk
    array unset taps
    set riser [expr {$cx + 3.9}]
    set trunk(L,$bottom) $riser
    foreach net $lines { set trunk(R,$net) $line($i,$net); set taps(R,$net) {} }
    set dev_x [expr {$cx + 4.4}]
    set gate_y [expr {$cy + 2.46}]
    set keep_y [expr {$cy - 2.46}]
    mos xmgate$bit$unit n 1.42 1.4 [expr {$dev_x + [half_width 1.4]}] $gate_y \
        [list $bottom L] [list plate$bit R] [list plate$bit R] {vss R}
    mos xmkeep$bit$unit p 0.42 2 [expr {$dev_x + [half_width 2]}] $keep_y \
        {vkeep R} [list $bottom L] {vdd R} {vdd R}
    rect metal3 [expr {$riser - 0.2}] [expr {$keep_y - 0.3}] [expr {$riser + 0.2}] [expr {$gate_y + 0.9}]
    box [expr {$riser - 0.2}]um [expr {$cy - 0.3}]um [expr {$riser + 0.2}]um [expr {$cy + 0.3}]um
    label $bottom c metal3
    foreach net $lines { foreach y $taps(R,$net) { lappend line_taps($i,$net) $y } }

    # top plate up to m5 for the in bridges
    via4 $cx $cy
}

# dummy: top plate shorted to its bottom plate strip in m4
proc dummy_cell {i j} {
    global size
    set cx [cell_x $i]
    set cy [cell_y $j]
    mim xcdummy${i}$j $size(unit) $cx $cy
    rect metal4 [expr {$cx + 1.8}] [expr {$cy - 0.5}] [expr {$cx + 3.3}] [expr {$cy + 0.5}]
}

array set role {}
foreach {position name} $core { set role([join $position ,]) $name }
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        set name [expr {[info exists role($i,$j)] ? $role($i,$j) : "-"}]
        if {$name eq "-"} {
            dummy_cell $i $j
        } else {
            unit_cell $i $j [string index $name 0] [string index $name 1]
        }
    }
}

# dummies joined in m4: round the ring, and the two core dummies out to it
foreach j {0 4} {
    for {set i 0} {$i < 4} {incr i} {
        rect metal4 [expr {[cell_x $i] + 3.2}] [expr {[cell_y $j] - 0.5}] [expr {[cell_x [expr {$i + 1}]] - 1.7}] [expr {[cell_y $j] + 0.5}]
    }
}
foreach i {0 4} {
    rect metal4 [expr {[cell_x $i] - 0.5}] [cell_y 0] [expr {[cell_x $i] + 0.5}] [cell_y 4]
}
rect metal4 [expr {[cell_x 1] - 0.5}] [cell_y 3] [expr {[cell_x 1] + 0.5}] [cell_y 4]
rect metal4 [expr {[cell_x 3] - 0.5}] [cell_y 0] [expr {[cell_x 3] + 0.5}] [cell_y 1]

# in: every unit has the same m5 cross out to its cell's edges, so the arms
# of neighbouring units meet and each unit sees the same m5 over its own
# bottom plate. An m4 shield on vss covers the lines under the arms.
foreach position [array names role] {
    if {$role($position) eq "-"} continue
    lassign [split $position ,] i j
    set cx [cell_x $i]
    set cy [cell_y $j]
    rect metal5 [expr {$cx - 2.5}] [expr {$cy - 0.8}] [expr {$cx + $size(cell_x) - 2.5}] [expr {$cy + 0.8}]
    rect metal5 [expr {$cx - 0.8}] [expr {$cy - $size(cell_y) / 2.0}] [expr {$cx + 0.8}] [expr {$cy + $size(cell_y) / 2.0}]
}
foreach i {1 2 3} {
    rect metal4 [expr {$line($i,vkeep) - 0.5}] [expr {[cell_y 1] - $size(cell_y) / 2.0}] \
        [expr {$line($i,plate2) + 0.5}] [expr {[cell_y 4] + 0.5}]
}

# array lines down to their own tracks
foreach i {1 2 3} {
    foreach net $lines {
        set x $line($i,$net)
        set ys [lsort -real $line_taps($i,$net)]
        if {$ys eq ""} continue
        set y $track_y(A/a:$net)
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
        via via3 $x $y 0.4 0.4
        lappend track_x(A/a:$net) $x
    }
}

# dummies to vss through the lower left one's bottom plate
set x [cell_x 0]
set y $track_y(A/a:vss)
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {[cell_y 0] - 2.0}]
via via3 $x $y 0.4 0.4
lappend track_x(A/a:vss) $x

# Jumpers left of row A join each net's tracks in both bands, in the same
# order as the tracks, so that the bias lines run between vdd and vss here too.
foreach band {A B} {
    set band_right($band) 0
    foreach key [array names track_x $band/*] {
        set band_right($band) [tcl::mathfunc::max $band_right($band) {*}$track_x($key)]
    }
}
foreach net $jumpers x $jumper_x {
    set ys {}
    foreach key [array names track_y] {
        lassign [split $key /] band name
        if {[regsub {:[0-9]+$} [regsub {^a:} $name {}] {}] ne $net} continue
        lappend ys $track_y($key)
        via via3 $x $track_y($key) 0.4 0.4
        lappend track_x($key) $x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
}
foreach band {A B} {
    foreach name {vdd:1 vss:2 vss:3} {
        if {[info exists track_y($band/$name)]} { lappend track_x($band/$name) $band_right($band) }
    }
}

# tracks
foreach key [array names track_x] {
    lassign [split $key /] band net
    set name [track_of $band $net]
    set xs [lsort -real $track_x($key)]
    set y $track_y($name)
    rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
    if {$band eq "B" || ![info exists track_left($net)]} { set track_left($net) [list [lindex $xs 0] $y] }
}

# port and net labels
proc tag {net layer x y {index ""}} {
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $net c $layer
    if {$index ne ""} { port make $index }
}
tag in metal5 [cell_x 2] [cell_y 2] 1
set index 2
foreach net {vinj inj_en inj_fire0 inj_fire1 inj_fire2 refresh por_n vbn vbp vdd vss} {
    if {[info exists inputs($net)]} {
        tag $net metal3 {*}$inputs($net) $index
    } else {
        tag $net metal4 {*}$track_left($net) $index
    }
    incr index
}
foreach net [array names track_left] {
    if {[string match *:* $net] || [lsearch {vinj vbn vbp vdd vss} $net] >= 0} continue
    tag $net metal4 {*}$track_left($net)
}

# write the cell
select top cell
file mkdir build/gds
gds write build/gds/injector.gds
quit -noprompt
