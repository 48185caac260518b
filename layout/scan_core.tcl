# ==============================================================================
# scan_core.tcl
# Scan core layout, steering slices and log amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (W um, L um, fingers)
# ------------------------------------------------------------------------------

array set size {
    switch     {4    0.15 1}
    delay_p    {0.42 2    1}
    delay_n    {0.42 2    1}
    nor_p      {1    0.15 1}
    nor_n      {0.42 0.15 1}
    drive_p    {1    0.15 1}
    drive_n    {0.42 0.15 1}
    nand_p     {0.84 0.15 1}
    nand_n     {0.84 0.15 1}
    bias       {4    1    1}
    pair       {10   0.35 1}
    mirror     {0.5  0.5  1}
    feedback   {7    0.35 50}
}

# input pair fingers per side, and the two MIM capacitors (W L um)
set pair_fingers 4
array set capacitor {
    feedforward  {4 4}
    compensation {5 5}
}

set output_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]

# ------------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ------------------------------------------------------------------------------

drc off
snap internal

proc unit {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [unit [expr {min($x1, $x2)}]] [unit [expr {min($y1, $y2)}]] \
               [unit [expr {max($x1, $x2)}]] [unit [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.40; square metal3 $x $y 0.50; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.50; square metal4 $x $y 0.50; square via3 $x $y 0.32 }

proc mcon {x y} {
    square locali $x $y 0.17
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.17
}

# Ring of substrate taps on local interconnect, 0.17 um wide and centred on
# the given half sizes. Contacts stop short of the corners.
proc tap_ring {x y half_x half_y} {
    set x1 [expr {$x - $half_x}]
    set x2 [expr {$x + $half_x}]
    set y1 [expr {$y - $half_y}]
    set y2 [expr {$y + $half_y}]
    foreach layer {psubdiff locali} {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    rect psubdiffcont [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    rect psubdiffcont [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    rect psubdiffcont [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    rect psubdiffcont [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
}

proc label_on {name layer x1 y1 x2 y2 {port 1}} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $name c $layer
    if {$port} { port make }
}

# Moves an instance so that its bounding box is centred on (x, y)
proc place {name x y} {
    select cell $name
    set bounds [box values]
    set dx [expr {[unit $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[unit $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# Places a kit device with its guard ring centred on (x, y) and returns the
# half width and half height of the ring's centre line
proc device {name type w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 1
    place $name $x $y
    set ring [cellname property [instance list celldef $name] FIXED_BBOX]
    return [list [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

# Half sizes of a device's ring, from a copy that is drawn and removed
proc ring_half {type w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::$type probe w $w l $l nf $nf guard 1
    set ring [cellname property [instance list celldef probe] FIXED_BBOX]
    select cell probe
    delete
    return [list [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

# ------------------------------------------------------------------------------
# Device columns
# ------------------------------------------------------------------------------

# A column stacks devices with their rings 0.27 um apart, joined in local
# interconnect, so each group of rings is one body net. Every source, drain
# and gate leaves sideways on metal 1 to a vertical metal 2 track of its net.
# A group is {well body_net body_side {device ...}} and a device is
# {name kind left right gate gate_side}. A left of "bridge" ties the left
# diffusion to the right one, for the shorted dummies.
#
# The generator puts the upper gate pad 0.16 to 0.39 um (nfet) or 0.205 to
# 0.435 um (pfet) above the channel, so gate stubs keep to 0.21 to 0.39 um.

set track_pitch  0.6
set track_offset 2.6
set group_gap    2.0

proc track_x {column net side} {
    global tracks track_pitch track_offset
    set index 0
    foreach names $tracks($column,$side) {
        if {$net in $names} {
            set sign [expr {$side eq "left" ? -1 : 1}]
            return [expr {$tracks($column,x) + $sign * ($track_offset + $index * $track_pitch)}]
        }
        incr index
    }
    error "no $side track for $net in $column"
}

proc reach {column net side y} {
    global span
    set key $column,$net,$side
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set span($key) [list $y $y]
    }
    return [track_x $column $net $side]
}

proc branch {column net side x y {height 0.23}} {
    set end [reach $column $net $side $y]
    set half [expr {$height / 2.0}]
    rect metal1 $x [expr {$y - $half}] $end [expr {$y + $half}]
    via1 $end $y
}

# The unused lower gate contact is too small on metal 1 alone, so it gets
# a wider pad
proc bottom_pad {x half y} {
    set half [expr {max($half, 0.25)}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.39}] [expr {$x + $half}] [expr {$y - 0.21}]
}

proc device_type {well} {
    return [expr {$well eq "" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
}

proc column_height {groups} {
    global size group_gap
    set height [expr {-$group_gap}]
    foreach group $groups {
        lassign $group well - - devices
        set height [expr {$height + $group_gap - 0.44}]
        foreach entry $devices {
            lassign $size([lindex $entry 1]) w l nf
            lassign [ring_half [device_type $well] $w $l $nf] hx hy
            set height [expr {$height + 2 * $hy + 0.44}]
        }
    }
    return $height
}

proc column {column top groups} {
    global size tracks group_gap
    set x $tracks($column,x)
    set y $top
    foreach group $groups {
        lassign $group well body body_side devices
        set type [device_type $well]
        set group_top $y
        set first 1
        set widest 0
        foreach entry $devices {
            lassign $entry name kind left right gate gate_side
            lassign $size($kind) w l nf
            lassign [ring_half $type $w $l $nf] hx hy
            if {!$first} {
                set y [expr {$y - 0.44}]
                rect locali [expr {$x - 0.3}] [expr {$y + 0.525}] [expr {$x + 0.3}] [expr {$y - 0.085}]
            }
            set centre [expr {$y - $hy}]
            device $name $type $w $l $nf $x $centre
            set widest [expr {max($widest, $hx)}]
            if {$first} {
                mcon $x $y
                branch $column $body $body_side $x $y
            }

            set strip [expr {$l / 2.0 + 0.145}]
            if {$left eq "bridge"} {
                rect metal1 [expr {$x - $strip}] [expr {$centre - 0.115}] [expr {$x + $strip}] [expr {$centre + 0.115}]
            } else {
                branch $column $left left [expr {$x - $strip}] $centre
            }
            branch $column $right right [expr {$x + $strip}] $centre
            branch $column $gate $gate_side $x [expr {$centre + $w / 2.0 + 0.3}] 0.18
            bottom_pad $x [expr {$l / 2.0 + 0.13}] [expr {$centre - $w / 2.0}]

            set y [expr {$centre - $hy}]
            set first 0
        }
        if {$well ne ""} {
            set edge [expr {$widest + 0.265}]
            rect nwell [expr {$x - $edge}] [expr {$group_top + 0.265}] [expr {$x + $edge}] [expr {$y - 0.265}]
        }
        set y [expr {$y - $group_gap}]
    }
    return [expr {$y + $group_gap}]
}

# Paints every track of a column over its reach, after adding the extra
# reaches given as {net,side y ...}
proc draw_tracks {column {extra {}}} {
    global span
    foreach {key y} $extra {
        lassign [split $key ,] net side
        reach $column $net $side $y
    }
    foreach key [array names span $column,*] {
        lassign [split $key ,] - net side
        lassign $span($key) low high
        set x [track_x $column $net $side]
        rect metal2 [expr {$x - 0.16}] [expr {$low - 0.16}] [expr {$x + 0.16}] [expr {$high + 0.16}]
    }
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# SCAN runs above the slices, the rails below them, from the top VDD,
# REFLINE and VSS, all on metal 3. Pins leave the slices downwards.
set slice_pitch 12.6
set scan_y      1.5
set rail_gap    2.5
set rail_width  1.0

set slice_groups {
    {"" VSS right {
        {MSW  switch PIX SCAN GS left}
    }}
    {nwell VDD right {
        {MDP1 delay_p SELB VDD SEL  left}
        {MDP2 delay_p SELD VDD SELB left}
        {MOP1 nor_p   NORP VDD SEL  left}
        {MOP2 nor_p   NORP NOR SELD left}
        {MSP  drive_p GS   VDD NOR  right}
        {MAP1 nand_p  GR   VDD SEL  left}
        {MAP2 nand_p  GR   VDD SELD left}
    }}
    {"" VSS right {
        {MDN1 delay_n SELB VSS     SEL  left}
        {MDN2 delay_n SELD VSS     SELB left}
        {MON1 nor_n   VSS  NOR     SEL  left}
        {MON2 nor_n   VSS  NOR     SELD left}
        {MSN  drive_n GS   VSS     NOR  right}
        {MAN1 nand_n  GR   NANDN   SEL  left}
        {MAN2 nand_n  VSS  NANDN   SELD left}
        {MRW  switch  PIX  REFLINE GR   left}
    }}
}

# ------------------------------------------------------------------------------
# Steering slice
# ------------------------------------------------------------------------------

load steer_slice
set tracks(slice,x)     0
set tracks(slice,left)  {PIX GS GR SELB SELD SEL NORP VSS}
set tracks(slice,right) {VDD VSS NOR NANDN {SCAN REFLINE}}

set slice_bottom [column slice 0 $slice_groups]
set vdd_y     [expr {$slice_bottom - $rail_gap}]
set refline_y [expr {$vdd_y - 1.6}]
set vss_y     [expr {$refline_y - 1.6}]
set pin_y     [expr {$vss_y - 2.0}]

draw_tracks slice [list VDD,right $vdd_y VSS,right $vss_y VSS,left $vss_y REFLINE,right $refline_y \
                        SCAN,right $scan_y PIX,left $pin_y SEL,left $pin_y]
foreach {net side y} [list SCAN right $scan_y VDD right $vdd_y VSS right $vss_y VSS left $vss_y \
                          REFLINE right $refline_y] {
    via2 [track_x slice $net $side] $y
}

# gate nets named for probes
foreach net {GS GR} {
    set x [track_x slice $net left]
    set y [lindex $span(slice,$net,left) 0]
    label_on $net metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0
}
set slice_left [expr {[track_x slice VSS left] - 0.4}]

# ------------------------------------------------------------------------------
# Top cell, seventeen slices in a row
# ------------------------------------------------------------------------------

load scan_core
for {set position 0} {$position < 17} {incr position} {
    set origin [expr {$position * $slice_pitch}]
    box values [unit $origin] 0 [unit $origin] 0
    getcell steer_slice child 0 0
    identify slice$position
    set pin [expr {$position == 16 ? "ITRIM" : "PIX$position"}]
    foreach {net name} [list PIX $pin SEL SEL$position] {
        set x [expr {$origin + [track_x slice $net left]}]
        rect metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.5}]
        label_on $name metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.5}]
    }
}
set array_right [expr {16 * $slice_pitch + [track_x slice SCAN right] + 0.4}]

# ------------------------------------------------------------------------------
# Log amplifier columns
# ------------------------------------------------------------------------------

# The input pair is split over two columns, each A B B A (A on VREF, B on
# SCAN) with a shorted dummy at its outer end, so both halves share one
# centroid. The mirror is interdigitated. Nets shared by the columns cross
# on metal 3 above them.
if {$pair_fingers % 4} { error "the pair needs a multiple of four fingers a side" }
array set count {A 0 B 0}
proc pair_half {} {
    global pair_fingers count
    set half {}
    for {set index 0} {$index < $pair_fingers / 2} {incr index} {
        foreach side [expr {$index % 2 ? {B A} : {A B}}] {
            incr count($side)
            if {$side eq "A"} {
                lappend half [list MIN$count(A) pair DIODE TAIL VREF left]
            } else {
                lappend half [list MIP$count(B) pair OTAOUT TAIL SCAN right]
            }
        }
    }
    return $half
}
set first_half  [linsert [pair_half] 0 {MD1 pair bridge TAIL TAIL right}]
set second_half [concat [pair_half] [list {MD2 pair bridge TAIL TAIL right}]]

set amp_groups(amp1) [list \
    {nwell VDD left {
        {MB bias VDD IAMP IAMP right}
        {MT bias VDD TAIL IAMP right}
    }} \
    [list nwell TAIL right $first_half]]
set amp_groups(amp2) [list \
    [list nwell TAIL right $second_half] \
    {"" VSS right {
        {MLD1 mirror DIODE  VSS DIODE left}
        {MLO1 mirror OTAOUT VSS DIODE left}
        {MLD2 mirror DIODE  VSS DIODE left}
        {MLO2 mirror OTAOUT VSS DIODE left}
    }}]

set amp_x [expr {$array_right + 5.0}]
set tracks(amp1,x)     $amp_x
set tracks(amp1,left)  {VDD DIODE OTAOUT VREF}
set tracks(amp1,right) {TAIL IAMP SCAN}
set tracks(amp2,x)     [expr {$amp_x + 8.6}]
set tracks(amp2,left)  {DIODE OTAOUT VREF}
set tracks(amp2,right) {TAIL VSS SCAN}

set amp_top $scan_y
foreach column {amp1 amp2} {
    set amp_top [expr {max($amp_top, $vdd_y + $rail_gap + [column_height $amp_groups($column)])}]
}
foreach column {amp1 amp2} {
    column $column $amp_top $amp_groups($column)
}

set crossing [expr {$amp_top + 1.0}]
foreach {net from to} {TAIL right right DIODE left left OTAOUT left left VREF left left} {
    set start [reach amp1 $net $from $crossing]
    set end   [reach amp2 $net $to $crossing]
    rect metal3 $start [expr {$crossing - 0.25}] $end [expr {$crossing + 0.25}]
    via2 $start $crossing
    via2 $end $crossing
    set crossing [expr {$crossing + 0.8}]
}

# ------------------------------------------------------------------------------
# Feedback device and feed-forward capacitor
# ------------------------------------------------------------------------------

# The feedback device sits in its own n-well, whose tap ring is on SCAN.
lassign $size(feedback) w l nf
set feedback_x [expr {[track_x amp2 SCAN right] + 2.2 + [lindex [ring_half sky130_fd_pr__pfet_01v8_lvt $w $l $nf] 0] + 0.3}]
set feedback_y -20.0
lassign [device MFB sky130_fd_pr__pfet_01v8_lvt $w $l $nf $feedback_x $feedback_y] hx hy
set pitch [expr {$l + 0.29}]
set first_strip [expr {$feedback_x - $nf * $pitch / 2.0}]
set source_y [expr {$feedback_y + 1.5}]
set drain_y  [expr {$feedback_y - 1.5}]
for {set strip 0} {$strip <= $nf} {incr strip} {
    set x [expr {$first_strip + $strip * $pitch}]
    via1 $x [expr {$strip % 2 == 0 ? $source_y : $drain_y}]
}
set scan_x [track_x amp2 SCAN right]
set well_x [expr {$feedback_x - $hx}]
set vss_x  [expr {$feedback_x + $hx + 2.0}]
rect metal2 $scan_x [expr {$source_y - 0.16}] [expr {$first_strip + $nf * $pitch}] [expr {$source_y + 0.16}]
rect metal2 $first_strip [expr {$drain_y - 0.16}] $vss_x [expr {$drain_y + 0.16}]
reach amp2 SCAN right $source_y
mcon $well_x $source_y
via1 $well_x $source_y
rect metal2 [expr {$vss_x - 0.16}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.16}] [expr {$drain_y + 0.16}]
via2 $vss_x $vss_y

# substrate guard ring on VSS, 0.6 um outside the well
set guard_x [expr {$hx + 0.95}]
set guard_y [expr {$hy + 0.95}]
tap_ring $feedback_x $feedback_y $guard_x $guard_y
mcon [expr {$feedback_x + $guard_x}] $drain_y
via1 [expr {$feedback_x + $guard_x}] $drain_y

# gate bar on VLOG, lifted to metal 4
set gate_y [expr {$feedback_y + $w / 2.0 + 0.3}]
set gate_end [expr {$first_strip + ($nf - 0.5) * $pitch}]
rect metal1 [expr {$first_strip + 0.5 * $pitch}] [expr {$gate_y - 0.09}] $gate_end [expr {$gate_y + 0.09}]
rect metal1 [expr {$first_strip + 0.5 * $pitch}] [expr {$feedback_y - $w / 2.0 - 0.39}] $gate_end [expr {$feedback_y - $w / 2.0 - 0.21}]
via1 $gate_end $gate_y
via2 $gate_end $gate_y
via3 $gate_end $gate_y

lassign $capacitor(feedforward) cw cl
set cap_x [expr {$feedback_x - 2.0}]
set cap_y [expr {$feedback_y + $hy + 2.0 + $cl / 2.0 + 0.2}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CFF w $cw l $cl
place CFF $cap_x $cap_y

# top plate on SCAN, taken out past the bottom plate to the SCAN track
set plate_x [expr {$cap_x - $cw / 2.0 - 3.0}]
rect metal4 [expr {$cap_x - 1.0}] [expr {$cap_y - 0.2}] $plate_x [expr {$cap_y + 0.2}]
via3 $plate_x $cap_y
via2 $plate_x $cap_y
rect metal2 $scan_x [expr {$cap_y - 0.2}] $plate_x [expr {$cap_y + 0.2}]
reach amp2 SCAN right $cap_y

# bottom plate on VLOG, down to the gate bar
set strip_x [expr {$cap_x + $cw / 2.0 + 0.67}]
rect metal4 [expr {$strip_x - 0.2}] [expr {$cap_y - 0.2}] [expr {$gate_end + 0.2}] [expr {$cap_y + 0.2}]
rect metal4 [expr {$gate_end - 0.2}] $gate_y [expr {$gate_end + 0.2}] [expr {$cap_y + 0.2}]
label_on VLOG metal4 [expr {$gate_end - 0.2}] [expr {$gate_y + 1.0}] [expr {$gate_end + 0.2}] [expr {$gate_y + 1.4}]

# ------------------------------------------------------------------------------
# Compensation capacitor, below the VSS rail
# ------------------------------------------------------------------------------

# The bottom plate keeps 1.5 um from the rail, as MIM plates must from
# unrelated metal 3, and reaches it through its own metal 4 strip.
lassign $capacitor(compensation) cw cl
set otaout_x [track_x amp1 OTAOUT left]
set cap_x [expr {$amp_x + 1.5}]
set cap_y [expr {$vss_y - $rail_width / 2.0 - 1.5 - $cl / 2.0 - 0.2}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w $cw l $cl
place CC $cap_x $cap_y
rect metal4 [expr {$cap_x - 1.0}] [expr {$cap_y - 0.2}] $otaout_x [expr {$cap_y + 0.2}]
via3 $otaout_x $cap_y
via2 $otaout_x $cap_y
set strip_x [expr {$cap_x + $cw / 2.0 + 0.67}]
rect metal4 [expr {$strip_x - 0.2}] $cap_y [expr {$strip_x + 0.2}] $vss_y
via3 $strip_x $vss_y

# ------------------------------------------------------------------------------
# Buses, rails and pins
# ------------------------------------------------------------------------------

draw_tracks amp1 [list SCAN,right $scan_y VDD,left $vdd_y OTAOUT,left $cap_y]
draw_tracks amp2 [list SCAN,right $scan_y VSS,right $vss_y]
via2 [track_x amp1 SCAN right] $scan_y
via2 $scan_x $scan_y
via2 [track_x amp1 VDD left] $vdd_y
via2 [track_x amp2 VSS right] $vss_y

set half [expr {$rail_width / 2.0}]
set right_edge [expr {$vss_x + 1.0}]
rect metal3 $slice_left [expr {$scan_y - $half}] [expr {$scan_x + 0.2}] [expr {$scan_y + $half}]
foreach y [list $vdd_y $refline_y $vss_y] {
    rect metal3 $slice_left [expr {$y - $half}] $right_edge [expr {$y + $half}]
}
foreach {name y} [list SCAN $scan_y VDD $vdd_y REFLINE $refline_y VSS $vss_y] {
    label_on $name metal3 $slice_left [expr {$y - $half}] [expr {$slice_left + 1.0}] [expr {$y + $half}]
}
foreach {name side} {VREF left IAMP right OTAOUT left} {
    set x [track_x amp1 $name $side]
    set y [lindex $span(amp1,$name,$side) 1]
    label_on $name metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir $output_dir
select top cell
puts "scan_core bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write $output_dir/scan_core.gds
quit -noprompt
