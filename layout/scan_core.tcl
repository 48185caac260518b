# ==============================================================================
# scan_core.tcl
# Scan core layout, steering slices and log amplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (W um of a finger, L um, fingers)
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
    bias       {2    4    1}
    tail       {2    4    7}
    pair       {7    1.5  4}
    load       {0.84 6.86 1}
    copy       {0.84 2.29 1}
    mirror     {4    0.5  1}
    feedback   {7    0.35 50}
}

# common-mode resistors (W um, L um, snake segments) and the two MIM
# capacitors (W L um, and the columns and rows of an array)
array set resistor {
    common_mode  {0.35 180 12}
}
array set capacitor {
    feedforward  {4  4}
    compensation {21.5 21.5 2 2}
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
proc device {name type w l nf x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 1 {*}$args
    place $name $x $y
    set ring [cellname property [instance list celldef $name] FIXED_BBOX]
    return [list [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

# Half sizes of a generated cell's ring, from a copy that is drawn and removed
proc cell_half {type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type probe {*}$args
    set ring [cellname property [instance list celldef probe] FIXED_BBOX]
    select cell probe
    delete
    return [list [expr {[lindex $ring 2] / 200.0}] [expr {[lindex $ring 3] / 200.0}]]
}

proc ring_half {type w l nf args} {
    return [cell_half $type w $w l $l nf $nf guard 1 {*}$args]
}

# ------------------------------------------------------------------------------
# Device columns
# ------------------------------------------------------------------------------

# A column stacks devices with their rings 0.27 um apart, joined in local
# interconnect, so each group of rings is one body net. Every source, drain
# and gate leaves sideways on metal 1 to a vertical metal 2 track of its net.
# A group is {well body_net body_side {device ...}}, with a well of "" for
# nfet_01v8, nwell for pfet_01v8 or lvt for pfet_01v8_lvt, and a device is
# {name kind left right gate gate_side ?end?}, drawn as one finger of its
# kind. A left of "bridge" ties the left diffusion to the right one, for the
# shorted dummies. The gate leaves from the upper contact, and a device whose
# end is above or below is drawn with that one gate contact only.
#
# The generator puts the upper gate pad 0.16 to 0.39 um (nfet) or 0.205 to
# 0.435 um (pfet) above the channel, so gate stubs keep to 0.21 to 0.39 um.

set track_pitch  0.6
set track_offset 2.6
set group_gap    2.0

proc track_x {column net side} {
    global tracks track_pitch track_offset
    set offset [expr {[info exists tracks($column,offset)] ? $tracks($column,offset) : $track_offset}]
    set index 0
    foreach names $tracks($column,$side) {
        if {$net in $names} {
            set sign [expr {$side eq "left" ? -1 : 1}]
            return [expr {$tracks($column,x) + $sign * ($offset + $index * $track_pitch)}]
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

# The unused gate contact is too small on metal 1 alone, so it gets a
# wider pad
proc idle_pad {x half y} {
    set half [expr {max($half, 0.25)}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.09}] [expr {$x + $half}] [expr {$y + 0.09}]
}

proc contacts {gate_end} {
    switch -- $gate_end {
        above   { return {botc 0} }
        below   { return {topc 0} }
        default { return {} }
    }
}

proc device_type {well} {
    switch -- $well {
        ""      { return sky130_fd_pr__nfet_01v8 }
        lvt     { return sky130_fd_pr__pfet_01v8_lvt }
        default { return sky130_fd_pr__pfet_01v8 }
    }
}

proc column_height {groups} {
    global size group_gap
    set height [expr {-$group_gap}]
    foreach group $groups {
        lassign $group well - - devices
        set height [expr {$height + $group_gap - 0.44}]
        foreach entry $devices {
            lassign $size([lindex $entry 1]) w l
            lassign [ring_half [device_type $well] $w $l 1 {*}[contacts [lindex $entry 6]]] hx hy
            set height [expr {$height + 2 * $hy + 0.44}]
        }
    }
    return $height
}

proc column {column top groups} {
    global size tracks group_gap gate_at
    set x $tracks($column,x)
    set y $top
    foreach group $groups {
        lassign $group well body body_side devices
        set type [device_type $well]
        set group_top $y
        set first 1
        set widest 0
        foreach entry $devices {
            lassign $entry name kind left right gate gate_side gate_end
            lassign $size($kind) w l
            set options [contacts $gate_end]
            lassign [ring_half $type $w $l 1 {*}$options] hx hy
            if {!$first} {
                set y [expr {$y - 0.44}]
                rect locali [expr {$x - 0.3}] [expr {$y + 0.525}] [expr {$x + 0.3}] [expr {$y - 0.085}]
            }
            set centre [expr {$y - $hy}]
            device $name $type $w $l 1 $x $centre {*}$options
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
            # a single gate contact sits 0.51 um inside the ring's centre line
            switch -- $gate_end {
                above   { set gate_at($name) [expr {$centre + $hy - 0.51}] }
                below   { set gate_at($name) [expr {$centre - $hy + 0.51}] }
                default {
                    set gate_at($name) [expr {$centre + $w / 2.0 + 0.3}]
                    idle_pad $x [expr {$l / 2.0 + 0.13}] [expr {$centre - $w / 2.0 - 0.3}]
                }
            }
            branch $column $gate $gate_side $x $gate_at($name) 0.18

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
# REFLINE and VSS, all on metal 3. Pins leave the slices downwards. SCAN is
# half as wide as the rails, which trims its capacitance.
set slice_pitch 12.6
set scan_y      1.5
set rail_gap    2.5
set rail_width  1.0
set scan_width  0.5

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
# Sense amplifier groups
# ------------------------------------------------------------------------------

# Matched sides alternate in pairs, A B B A A B B A, so that both share one
# centroid. The input pair is spread over four such columns, the inner two
# mirrored, and every matched run has a shorted dummy at both ends. Pair
# gates leave towards the middle of their column, where SCAN crosses.
proc centred {count a b} {
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order {*}[expr {$index % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $order
}

array set fingers {}
proc finger {name kind left right gate side} {
    global fingers
    incr fingers($name)
    return [list $name$fingers($name) $kind $left $right $gate $side]
}

set pair_count [lindex $size(pair) 2]
set load_count [lindex $size(load) 2]
set copy_count [lindex $size(copy) 2]
set tail_count [lindex $size(tail) 2]
if {$pair_count % 4} { error "the pair needs a multiple of four fingers a side" }

set pair_columns {pair1 pair2 pair3 pair4}
foreach column $pair_columns {
    set order [centred [expr {$pair_count / 4}] MIN MIP]
    if {$column in {pair2 pair3}} { set order [lreverse $order] }
    set devices [list [finger DP pair bridge VDD VDD right]]
    foreach side $order index [lsearch -all $order *] {
        set end [expr {$index < [llength $order] / 2 ? "below" : "above"}]
        if {$side eq "MIN"} {
            lappend devices [concat [finger MIN pair X TAIL VREF left] $end]
        } else {
            lappend devices [concat [finger MIP pair Y TAIL SCAN right] $end]
        }
    }
    lappend devices [finger DP pair bridge VDD VDD right]
    set amp_groups($column) [list [list lvt VDD right $devices]]
}

# The loads sit between their copies, X side above Y side
set devices [list [finger DL load bridge VSS VSS right]]
for {set index 0} {$index < $copy_count} {incr index} {
    lappend devices [finger MOX copy OTAOUT VSS X left]
}
foreach side [centred $load_count MLX MLY] {
    lappend devices [finger $side load [expr {$side eq "MLX" ? "X" : "Y"}] VSS CM right]
}
for {set index 0} {$index < $copy_count} {incr index} {
    lappend devices [finger MOY copy P VSS Y left]
}
lappend devices [finger DL load bridge VSS VSS right]
set amp_groups(sink) [list {nwell VDD right {
    {MPD mirror P      VDD P left}
    {MPO mirror OTAOUT VDD P left}
}} [list "" VSS right $devices]]

# the bias diode sits in the middle of the tail fingers
set devices {}
for {set index 0} {$index < $tail_count} {incr index} {
    if {$index == $tail_count / 2} { lappend devices {MB bias VDD IAMP IAMP right} }
    lappend devices [finger MT tail VDD TAIL IAMP right]
}
set amp_groups(source) [list [list nwell VDD left $devices]]

set amp_columns [concat $pair_columns sink source]
foreach column $pair_columns {
    set tracks($column,left)  {X VREF Y}
    set tracks($column,right) {VDD TAIL SCAN}
}
set tracks(sink,left)    {X Y P OTAOUT}
set tracks(sink,right)   {VSS CM VDD}
set tracks(source,left)  {VDD}
set tracks(source,right) {IAMP TAIL}

# Nets shared between columns cross on metal 3 in a band below them
set crossings     {TAIL VREF X Y CM}
set cross_pitch   0.8
set amp_top       [expr {$scan_y - 1.5}]
set amp_bottom    $amp_top
foreach column $amp_columns {
    set amp_bottom [expr {min($amp_bottom, $amp_top - [column_height $amp_groups($column)])}]
}

# The feed-forward capacitor keeps 2 um below the SCAN bus, the feedback
# device sits under it and the common-mode resistors under that.
set feedback_type sky130_fd_pr__pfet_01v8_lvt
lassign $size(feedback) w l nf
lassign [ring_half $feedback_type $w $l $nf] feedback_hx feedback_hy
lassign $capacitor(feedforward) cw cl
set feedforward_y [expr {$scan_y - $scan_width / 2.0 - 2.0 - $cl / 2.0}]
set feedback_y    [expr {$feedforward_y - $cl / 2.0 - 2.2 - $feedback_hy}]
set guard_y       [expr {$feedback_hy + 0.95}]

# Magic extracts a snake of n segments drawn l um long as n (l + 0.13) -
# 4.29 um, so the segments are drawn to make up the schematic length.
lassign $resistor(common_mode) rw rl segments
set rl [expr {($rl + 4.29) / $segments - 0.13}]
set resistor_type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rw]]
lassign [cell_half $resistor_type w $rw l $rl nx $segments snake 1 guard 1] resistor_hx resistor_hy
set resistor_y  [expr {$feedback_y - $guard_y - 1.2 - $resistor_hy}]

# The compensation capacitor hangs from the top of the output columns, its
# MIM plates 1.2 um apart
lassign $capacitor(compensation) cw cl columns rows
set pitch_x     [expr {$cw + 3.1}]
set pitch_y     [expr {$cl + 1.6}]
set cap_bottom  [expr {$amp_top - 0.2 - $rows * $pitch_y + 1.2}]

# The band sits as low as the slices allow, or lower where the amplifier
# needs it
set slice_rail  [expr {-[column_height $slice_groups] - $rail_gap}]
set band_span   [expr {([llength $crossings] - 1) * $cross_pitch}]
set band_top    [expr {min($amp_bottom - 1.0, $resistor_y - $resistor_hy - 1.0, $cap_bottom - 2.0,
                           $slice_rail + 2.0 + $band_span)}]
set band_bottom [expr {$band_top - $band_span}]

# ------------------------------------------------------------------------------
# Steering slice
# ------------------------------------------------------------------------------

load steer_slice
set tracks(slice,x)     0
set tracks(slice,left)  {PIX GS GR SELB SELD SEL NORP VSS}
set tracks(slice,right) {VDD VSS NOR NANDN {SCAN REFLINE}}

set slice_bottom [column slice 0 $slice_groups]
set vdd_y     [expr {min($slice_bottom - $rail_gap, $band_bottom - 2.0)}]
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
# Feedback device and feed-forward capacitor
# ------------------------------------------------------------------------------

# The feedback device sits in its own n-well, whose tap ring is on SCAN.
lassign $size(feedback) w l nf
lassign $capacitor(feedforward) cw cl
set scan_x     [expr {$array_right + 1.5}]
set feedback_x [expr {$scan_x + 2.2 + $feedback_hx + 0.3}]
lassign [device MFB $feedback_type $w $l $nf $feedback_x $feedback_y] hx hy
set pitch [expr {$l + 0.29}]
set first_strip [expr {$feedback_x - $nf * $pitch / 2.0}]
set source_y [expr {$feedback_y + 1.5}]
set drain_y  [expr {$feedback_y - 1.5}]
for {set strip 0} {$strip <= $nf} {incr strip} {
    set x [expr {$first_strip + $strip * $pitch}]
    via1 $x [expr {$strip % 2 == 0 ? $source_y : $drain_y}]
}
set well_x [expr {$feedback_x - $hx}]
set vss_x  [expr {$feedback_x + $hx + 2.0}]
rect metal2 $scan_x [expr {$source_y - 0.16}] [expr {$first_strip + $nf * $pitch}] [expr {$source_y + 0.16}]
rect metal2 $first_strip [expr {$drain_y - 0.16}] $vss_x [expr {$drain_y + 0.16}]
rect metal2 [expr {$scan_x - 0.16}] [expr {$source_y - 0.16}] [expr {$scan_x + 0.16}] $scan_y
mcon $well_x $source_y
via1 $well_x $source_y
rect metal2 [expr {$vss_x - 0.16}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.16}] [expr {$drain_y + 0.16}]
via2 $vss_x $vss_y

# substrate guard ring on VSS, 0.6 um outside the well
set guard_x [expr {$hx + 0.95}]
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

set cap_x [expr {$scan_x + $cw / 2.0 + 3.0}]
set cap_y $feedforward_y
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CFF w $cw l $cl
place CFF $cap_x $cap_y

# top plate on SCAN, taken out past the bottom plate onto the SCAN track
rect metal4 [expr {$cap_x - 1.0}] [expr {$cap_y - 0.2}] $scan_x [expr {$cap_y + 0.2}]
via3 $scan_x $cap_y
via2 $scan_x $cap_y

# bottom plate on VLOG, down to the gate bar
set strip_x [expr {$cap_x + $cw / 2.0 + 0.67}]
rect metal4 [expr {$strip_x - 0.2}] [expr {$cap_y - 0.2}] [expr {$gate_end + 0.2}] [expr {$cap_y + 0.2}]
rect metal4 [expr {$gate_end - 0.2}] $gate_y [expr {$gate_end + 0.2}] [expr {$cap_y + 0.2}]
label_on VLOG metal4 [expr {$gate_end - 0.2}] [expr {$gate_y + 1.0}] [expr {$gate_end + 0.2}] [expr {$gate_y + 1.4}]

# ------------------------------------------------------------------------------
# Sense amplifier columns
# ------------------------------------------------------------------------------

# Tracks clear the widest source and drain strip of a column, and columns
# keep 1.5 um between their outer tracks.
set left_edge [expr {$vss_x + 1.5}]
foreach column $amp_columns {
    set widest 0
    foreach group $amp_groups($column) {
        foreach entry [lindex $group 3] {
            set widest [expr {max($widest, [lindex $size([lindex $entry 1]) 1])}]
        }
    }
    set tracks($column,offset) [expr {max(1.5, $widest / 2.0 + 0.9)}]
    set reach_left  [expr {$tracks($column,offset) + ([llength $tracks($column,left)] - 1) * $track_pitch + 0.16}]
    set reach_right [expr {$tracks($column,offset) + ([llength $tracks($column,right)] - 1) * $track_pitch + 0.16}]
    set tracks($column,x) [expr {$left_edge + $reach_left}]
    set left_edge [expr {$tracks($column,x) + $reach_right + 1.5}]
    column $column $amp_top $amp_groups($column)
}

# SCAN reaches the pair from the source bar of the feedback device, on
# metal 4 across the columns midway between the two rows of its gates
set link_x [expr {$vss_x + 0.75}]
set heights {}
foreach name [array names gate_at MIP*] { lappend heights $gate_at($name) }
set link_y [expr {([tcl::mathfunc::min {*}$heights] + [tcl::mathfunc::max {*}$heights]) / 2.0}]
rect metal2 [expr {$first_strip + $nf * $pitch}] [expr {$source_y - 0.16}] $link_x [expr {$source_y + 0.16}]
rect metal2 [expr {$link_x - 0.16}] $link_y [expr {$link_x + 0.16}] [expr {$source_y + 0.16}]
rect metal4 $link_x [expr {$link_y - 0.15}] [track_x pair4 SCAN right] [expr {$link_y + 0.15}]
via2 $link_x $link_y
via3 $link_x $link_y
foreach column $pair_columns {
    via2 [reach $column SCAN right $link_y] $link_y
    via3 [track_x $column SCAN right] $link_y
}

# ------------------------------------------------------------------------------
# Common-mode resistors, below the feedback device
# ------------------------------------------------------------------------------

# RX runs from X to CM and RY from CM to Y, both snakes with their ends at
# the bottom, in rings on VSS. Their ends and ring taps drop on metal 2.
if {$segments % 2} { error "the resistors need an even number of segments" }
set segment_pitch [expr {$rw + 0.48}]
set end_dx [expr {($segments - 1) / 2.0 * $segment_pitch}]
set end_y  [expr {$resistor_y - $rl / 2.0 + 1.08}]
set resistor_x [expr {$scan_x + $resistor_hx + 1.0}]
array set ends {}
foreach {name left right} {RX X CM RY CM Y} {
    box values 0 0 0 0
    magic::gencell sky130::$resistor_type $name w $rw l $rl nx $segments snake 1 guard 1
    place $name $resistor_x $resistor_y
    foreach net [list $left $right] x [list [expr {$resistor_x - $end_dx}] [expr {$resistor_x + $end_dx}]] {
        mcon $x $end_y
        via1 $x $end_y
        lappend ends($net) $x
    }
    set ring_y [expr {$resistor_y - $resistor_hy}]
    mcon $resistor_x $ring_y
    via1 $resistor_x $ring_y
    rect metal2 [expr {$resistor_x - 0.16}] [expr {$vss_y - 0.2}] [expr {$resistor_x + 0.16}] $ring_y
    via2 $resistor_x $vss_y
    set resistor_x [expr {$resistor_x + 2 * $resistor_hx + 0.6}]
}
if {$resistor_x - $resistor_hx > $vss_x - 1.0} { error "the resistors do not fit below the feedback device" }

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

foreach net {TAIL VREF X Y} {
    set points($net) {}
    foreach column $pair_columns {
        lappend points($net) $column [expr {$net eq "TAIL" ? "right" : "left"}]
    }
}
lappend points(TAIL) source right
lappend points(X) sink left
lappend points(Y) sink left
set points(CM) {sink right}

set y $band_top
foreach net $crossings {
    set xs {}
    foreach {column side} $points($net) {
        lappend xs [reach $column $net $side $y]
    }
    if {[info exists ends($net)]} {
        foreach x $ends($net) {
            rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $end_y
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    rect metal3 [lindex $xs 0] [expr {$y - 0.25}] [lindex $xs end] [expr {$y + 0.25}]
    foreach x $xs { via2 $x $y }
    set y [expr {$y - $cross_pitch}]
}

# ------------------------------------------------------------------------------
# Compensation capacitor, over the output devices and the tail
# ------------------------------------------------------------------------------

# C_C is an array of kit MIM cells, which stop at 30 um a side. No metal 3
# runs under the plates, which keep 1.5 um from unrelated metal 3 and 1.2 um
# from each other as MIM plates must. The top plates join on metal 4 above
# the array, and each column's bottom plates reach the VSS rail on one
# metal 4 strip.
lassign $capacitor(compensation) cw cl columns rows
set otaout_x [track_x sink OTAOUT left]
set first_x  [expr {$otaout_x + 2.0 + $cw / 2.0 + 0.93}]
set first_y  [expr {$amp_top - 0.2 - $cl / 2.0 - 0.2}]
set bar_y    [expr {$amp_top + 0.6}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch_x}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$first_y - $row * $pitch_y}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC$column$row w $cw l $cl
        place XCC$column$row $x $y
    }
    set plate_x [expr {$x - 1.0}]
    set strip_x [expr {$x + $cw / 2.0 + 0.67}]
    rect metal4 [expr {$plate_x - 0.2}] $y [expr {$plate_x + 0.2}] [expr {$bar_y + 0.2}]
    rect metal4 [expr {$strip_x - 0.2}] $vss_y [expr {$strip_x + 0.2}] $first_y
    via3 $strip_x $vss_y
}
rect metal4 $otaout_x [expr {$bar_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$bar_y + 0.2}]
reach sink OTAOUT left $bar_y
via3 $otaout_x $bar_y
via2 $otaout_x $bar_y

# ------------------------------------------------------------------------------
# Buses, rails and pins
# ------------------------------------------------------------------------------

foreach column $pair_columns {
    draw_tracks $column [list VDD,right $vdd_y]
    via2 [track_x $column VDD right] $vdd_y
}
draw_tracks sink [list VSS,right $vss_y VDD,right $vdd_y]
draw_tracks source [list VDD,left $vdd_y]
via2 [track_x sink VSS right] $vss_y
via2 [track_x sink VDD right] $vdd_y
via2 [track_x source VDD left] $vdd_y

set half [expr {$rail_width / 2.0}]
set right_edge [expr {max([track_x source TAIL right], $strip_x) + 1.0}]
rect metal3 $slice_left [expr {$scan_y - $scan_width / 2.0}] [expr {$scan_x + 0.25}] [expr {$scan_y + $scan_width / 2.0}]
via2 $scan_x $scan_y
label_on SCAN metal3 $slice_left [expr {$scan_y - $scan_width / 2.0}] [expr {$slice_left + 1.0}] [expr {$scan_y + $scan_width / 2.0}]
foreach y [list $vdd_y $refline_y $vss_y] {
    rect metal3 $slice_left [expr {$y - $half}] $right_edge [expr {$y + $half}]
}
foreach {name y} [list VDD $vdd_y REFLINE $refline_y VSS $vss_y] {
    label_on $name metal3 $slice_left [expr {$y - $half}] [expr {$slice_left + 1.0}] [expr {$y + $half}]
}
foreach {name column side} {VREF pair1 left IAMP source right OTAOUT sink left} {
    set x [track_x $column $name $side]
    set y [lindex $span($column,$name,$side) 1]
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
