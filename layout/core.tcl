# run by make layout, which starts magic in the project's root
cd build/layout
snap internal

# sizes
set base_side 27.8
set base_columns 2
set base_rows 2
set line_l 7.07
set sections 11
set per_section 4
set line_pitch 1.0

# trim groups: columns, rows and unit side of one generator array each, msb first. The small groups
# take larger units because their switch and sheet load a unit more, which the units offset so that
# every trim step is about one unit.
set groups {{7 8 16 3.05} {6 4 16 3.05} {5 2 16 3.05} {4 1 16 3.07} {3 1 8 3.09} {2 1 4 3.13} {1 1 2 3.22} {0 1 1 3.46}}

proc um {value} { return "${value}um" }

proc paint_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    global ports
    paint_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    dict set ports $name [list $layer $x0 $y0 $x1 $y1]
}

proc cell_bbox {name} {
    select clear
    select cell $name
    set values [lmap v [box values] {magic::i2u $v}]
    select clear
    return $values
}

# place a generated device with its bounding box's lower left (or upper left) at x y
proc place_device {name device x y overrides {anchor ll}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $overrides]
    lassign [cell_bbox $name] x0 y0 x1 y1
    if {$anchor eq "ul"} { set y [expr {$y - ($y1 - $y0)}] }
    select cell $name
    move to [um $x] [um $y]
    select clear
    return [cell_bbox $name]
}

# vias from metal1 up to the given metal, centred on x y
proc via_stack {x y top} {
    set h 0.25
    box [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
    sky130::via1_draw
    if {$top >= 3} { sky130::via2_draw }
    if {$top >= 4} { sky130::via3_draw }
}

# nfet switch with its channel centred on cx cy: channel terminals on metal1 at cx -/+ 0.22 and
# cy - 0.155, gate pad above at cy + 0.62, guard ring on metal1 below at cy - 1.13.
# The lower gate pad is left out because it alone is under the metal1 minimum area.
proc nmos_switch {name cx cy} {
    place_device $name sky130_fd_pr__nfet_01v8 [expr {$cx - 1.055}] [expr {$cy - 1.395}] {w 1 l 0.15 botc 0 viagb 100}
}

set ports {}
load rcnet -force
box 0 0 0 0

# capacitor arrays, top edges on one line
set array_bottom 7.0
set tallest [tcl::mathfunc::max {*}[lmap group $groups {expr {[lindex $group 2] * ([lindex $group 3] + 1.6)}}]]
set top [expr {$array_bottom + $tallest}]
set gap 3.0

set base [place_device cbase sky130_fd_pr__cap_mim_m3_1 0 $top [list w $base_side l $base_side nx $base_columns ny $base_rows bconnect 0] ul]
lassign $base left base_bottom right
paint_rect m3 $left $base_bottom $right [expr {$top - 0.6}]

set x [expr {$right + 2 * $gap}]
set trim_x {}
foreach group $groups {
    lassign $group bit columns rows side
    set name c$bit
    if {$rows > 1} {
        lassign [place_device $name sky130_fd_pr__cap_mim_m3_1 $x $top [list w $side l $side nx $columns ny $rows bconnect 0] ul] left bottom right
    } else {
        lassign [place_device $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$top - 0.6}] [list w $side l $side bconnect 0] ul] left bottom right
        set strap [expr {$left + 0.2 + $side / 2}]
        paint_rect m4 [expr {$strap - 0.26}] [expr {($bottom + $top) / 2}] [expr {$strap + 0.26}] $top
    }
    paint_rect m3 $left $bottom $right [expr {$top - 0.6}]
    lappend trim_x [list $bit $left $bottom]
    set x [expr {$right + $gap}]
}
set east $x

# rc bus on metal4 over the top plate straps
paint_rect m4 0 [expr {$top - 0.1}] $east [expr {$top + 2.5}]

# trim switches on a row below the arrays, vss rail below them
set row 3.0
port_label VSS m1 0 0 $east 0.8
foreach entry $trim_x {
    lassign $entry bit left bottom
    set cx [expr {$left + 1.3}]
    set sd [expr {$row - 0.155}]
    nmos_switch s$bit $cx $row
    paint_rect m1 [expr {$cx + 0.105}] [expr {$sd - 0.25}] [expr {$cx + 1.65}] [expr {$sd + 0.25}]
    via_stack [expr {$cx + 1.4}] $sd 3
    paint_rect m3 [expr {$cx + 1.15}] [expr {$sd - 0.25}] [expr {$cx + 1.65}] [expr {$bottom + 0.5}]
    paint_rect m1 [expr {$cx - 1.5}] [expr {$sd - 0.15}] [expr {$cx - 0.105}] [expr {$sd + 0.15}]
    paint_rect m1 [expr {$cx - 1.5}] 0.4 [expr {$cx - 1.2}] [expr {$sd + 0.15}]
    paint_rect m1 [expr {$cx - 0.3}] 0.4 [expr {$cx + 0.3}] [expr {$row - 1.1}]
    port_label TQ$bit m1 [expr {$cx - 0.15}] [expr {$row + 0.5}] [expr {$cx + 0.15}] [expr {$row + 2.0}]
}

# base bottom plate down to the rail
via_stack 10.5 0.4 3
paint_rect m3 10.25 0.15 10.75 [expr {$base_bottom + 0.5}]

# line: vertical devices joined alternately at the top and the bottom
set line_x 20.0
set line_y [expr {$top + 11.5}]
set count [expr {$sections * $per_section}]
for {set i 0} {$i < $count} {incr i} {
    set cx [expr {$line_x + $i * $line_pitch}]
    lassign [place_device r$i sky130_fd_pr__res_high_po_0p35 [expr {$cx - 0.175}] $line_y [list l $line_l guard 0]] x0 y0 x1 y1
    set line_top $y1
}
for {set i 0} {$i < $count - 1} {incr i} {
    set cx [expr {$line_x + $i * $line_pitch}]
    if {$i % 2 == 0} {
        paint_rect m1 [expr {$cx - 0.125}] [expr {$line_top - 0.53}] [expr {$cx + $line_pitch + 0.125}] [expr {$line_top - 0.03}]
    } else {
        paint_rect m1 [expr {$cx - 0.125}] [expr {$line_y + 0.03}] [expr {$cx + $line_pitch + 0.125}] [expr {$line_y + 0.53}]
    }
}
set line_east [expr {$line_x + ($count - 1) * $line_pitch}]
port_label LEG_F m1 [expr {$line_x - 3}] [expr {$line_y + 0.03}] [expr {$line_x + 0.125}] [expr {$line_y + 0.53}]
port_label LEG_S m1 [expr {$line_east - 0.125}] [expr {$line_y + 0.03}] [expr {$line_east + 3}] [expr {$line_y + 0.53}]

# rc tap after the first section, down to the bus
set tap [expr {$line_x + ($per_section - 0.5) * $line_pitch}]
port_label RC m1 [expr {$tap - 0.25}] [expr {$top + 1.75}] [expr {$tap + 0.25}] [expr {$line_y + 0.53}]
via_stack $tap [expr {$top + 2.0}] 4

# clear switch beside the tap, vss from the base plate on metal3
set cx [expr {$tap + 3.0}]
set cy [expr {$top + 5.5}]
set sd [expr {$cy - 0.155}]
nmos_switch sclr $cx $cy
paint_rect m1 [expr {$tap + 0.25}] [expr {$sd - 0.15}] [expr {$cx - 0.105}] [expr {$sd + 0.15}]
paint_rect m1 [expr {$cx + 0.105}] [expr {$sd - 0.25}] [expr {$cx + 1.65}] [expr {$sd + 0.25}]
via_stack [expr {$cx + 1.4}] $sd 3
paint_rect m3 [expr {$cx + 1.15}] [expr {$top - 1.0}] [expr {$cx + 1.65}] $sd
paint_rect m1 [expr {$cx + 1.15}] [expr {$cy - 1.245}] [expr {$cx + 1.65}] $sd
paint_rect m1 [expr {$cx - 0.3}] [expr {$cy - 1.245}] [expr {$cx + 1.65}] [expr {$cy - 1.015}]
port_label CLR m1 [expr {$cx - 0.15}] [expr {$cy + 0.5}] [expr {$cx + 0.15}] [expr {$cy + 2.5}]

save rcnet
set rcnet_ports $ports
set ports {}

# driver devices as in cells/driver.spice: name, type, w, l, copies, drain, gate, source, body.
# A multi-finger device is drawn as fewer, wider parallel copies, which LVS merges. The devices on
# a fingered leg are drawn instead as one generator device each, copies giving its fingers of
# width w, so neighbouring fingers share their drain. Each row starts with its leg devices next to
# the line, then a gap for the clear link, then the gate stages.
set driver_fast {
    {nf nfet 2.1 0.18 2 leg_f gnf VSS VSS}
    {pf pfet 4.4 0.18 6 leg_f gpf VREF VREF}
    {cpf mim 2 2.8 1 leg_f gpfm}
    {cpfa mim 2 2.8 1 gpfm gpfc}
    {nfm nfet 0.42 0.15 1 gpfm CLR VSS VSS}
    {gap}
    {nfu7 nfet 0.42 0.15 1 gpfc gpf VSS VSS}
    {pfu7 pfet 0.84 0.15 1 gpfc gpf vmax vmax}
    {nfu6 nfet 3 0.15 1 gpf ponfs VSS VSS}
    {pfu6 pfet 7 0.15 1 gpf ponfs vmax vmax}
    {nfu5 nfet 1.5 0.15 1 ponfs ponfb VSS VSS}
    {pfu5 pfet 3 0.15 1 ponfs ponfb VDD VDD}
    {pfu4 pfet 1 0.15 1 ponfb ponf VDD VDD}
    {nfu4 nfet 0.5 0.15 1 VSS ponf ponfb VSS}
    {nfu3 nfet 0.42 0.15 1 ponf CLR VSS VSS}
    {nfu1 nfet 0.42 0.15 1 VSS upfb ponf VSS}
    {nfu2 nfet 0.42 0.15 1 ponf DN_F VSS VSS}
    {pfu3 pfet 1.89 0.15 1 ponf2 CLR ponf VDD}
    {pfu2 pfet 1.89 0.15 1 ponf1 DN_F ponf2 VDD}
    {pfu1 pfet 1.89 0.15 1 VDD upfb ponf1 VDD}
    {nfu0 nfet 0.42 0.15 1 upfb UP_F VSS VSS}
    {pfu0 pfet 0.84 0.15 1 upfb UP_F VDD VDD}
    {nfd4 nfet 1.5 0.15 1 gnf nonfb VSS VSS}
    {pfd4 pfet 3 0.15 1 gnf nonfb VREF VREF}
    {nfd3 nfet 0.42 0.15 1 nonfb nonf VSS VSS}
    {pfd3 pfet 2 0.15 1 nonfb nonf VREF VREF}
    {nfd1 nfet 0.42 0.15 1 VSS dnfb nonf VSS}
    {nfd2 nfet 0.42 0.15 1 nonf UP_F VSS VSS}
    {pfd2 pfet 1.26 0.15 1 nonf1 UP_F nonf VDD}
    {pfd1 pfet 1.26 0.15 1 VDD dnfb nonf1 VDD}
    {nfd0 nfet 0.42 0.15 1 dnfb DN_F VSS VSS}
    {pfd0 pfet 0.84 0.15 1 dnfb DN_F VDD VDD}
    {pw1 pfet 1 0.15 1 vmax VDD VREF vmax}
    {pw2 pfet 4 0.15 1 vmax VREF VDD vmax}
}
set driver_slow {
    {ns nfet 0.5 0.18 1 leg_s gns VSS VSS}
    {ps pfet 2.6 0.18 1 leg_s gps VREF VREF}
    {gap}
    {nsu6 nfet 0.6 0.15 1 gps ponss VSS VSS}
    {psu6 pfet 1.2 0.15 1 gps ponss vmax vmax}
    {nsu5 nfet 0.42 0.15 1 ponss ponsb VSS VSS}
    {psu5 pfet 0.84 0.15 1 ponss ponsb VDD VDD}
    {psu4 pfet 0.84 0.15 1 VDD pons ponsb VDD}
    {nsu4 nfet 0.42 0.15 1 ponsb pons VSS VSS}
    {nsu3 nfet 0.42 0.15 1 VSS CLR pons VSS}
    {nsu1 nfet 0.42 0.15 1 pons upsb VSS VSS}
    {nsu2 nfet 0.42 0.15 1 VSS DN_S pons VSS}
    {psu3 pfet 1.26 0.15 1 pons CLR pons2 VDD}
    {psu2 pfet 1.26 0.15 1 pons2 DN_S pons1 VDD}
    {psu1 pfet 1.26 0.15 1 pons1 upsb VDD VDD}
    {nsu0 nfet 0.42 0.15 1 upsb UP_S VSS VSS}
    {psu0 pfet 0.84 0.15 1 upsb UP_S VDD VDD}
    {nsd4 nfet 0.42 0.15 1 gns nonsb VSS VSS}
    {psd4 pfet 0.84 0.15 1 gns nonsb VREF VREF}
    {nsd3 nfet 0.42 0.15 1 nonsb nons VSS VSS}
    {psd3 pfet 0.84 0.15 1 nonsb nons VREF VREF}
    {nsd1 nfet 0.42 0.15 1 nons dnsb VSS VSS}
    {nsd2 nfet 0.42 0.15 1 VSS UP_S nons VSS}
    {psd2 pfet 1.26 0.15 1 nons UP_S nons1 VDD}
    {psd1 pfet 1.26 0.15 1 nons1 dnsb VDD VDD}
    {nsd0 nfet 0.42 0.15 1 dnsb DN_S VSS VSS}
    {psd0 pfet 0.84 0.15 1 dnsb DN_S VDD VDD}
}

# Tracks: the supplies run the whole width above both rows, the body ties below. Each row's own
# nets share the slots above the supplies wherever their spans do not overlap, which keeps the
# stripes of the weak gate-stage nodes short. The legs take their own track between the row and
# the body ties, so no switching track or stripe crosses a leg.
set supplies {VSS VDD VREF vmax}
set fingered {leg_f}
set track_pitch 0.8
set row_y [expr {$line_y + 10.0}]
set leg_y [expr {$row_y - 3.5}]
set drain_y [expr {$row_y - 0.8}]
set source_y [expr {$row_y + 0.5}]
set clear_y [expr {$top + 7.0}]

# slots 0 and 1 lie under the supplies, low enough to pass over the row; a net only takes them
# when every gate it drives has its pad below the slot
proc slot_y {slot} {
    global track_pitch row_y
    return [expr {$row_y + 1.4 + $slot * $track_pitch}]
}

proc body_y {name} {
    global supplies track_pitch row_y
    return [expr {$row_y - 6.0 - [lsearch -exact $supplies $name] * $track_pitch}]
}

# via1 on a source or drain strip, whose own metal1 covers the ends of the cut
proc strip_via {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    paint via1
    paint_rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_rect m2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# one generator device on a fingered leg. Every strip on the leg takes a via to the drain bar,
# the others to a source bar that ends in the lane on the far side. At l=0.18 the generator puts
# the gate contacts of odd fingers at the bottom and of even fingers at the top, so both rows are
# joined by bars and a rail inside the guard ring on the west side.
proc leg_device {name type w l fingers drain gate source body cursor direction} {
    global row_y drain_y source_y
    set e [expr {$type eq "pfet" ? 0.045 : 0.0}]
    set h [expr {$w / 2.0}]
    # metal1 only on the half of each strip that meets its bar, to keep the strips of the leg and of
    # its source apart (the generator's source is on the odd strips, its drain on the even ones)
    set cover [expr {$source eq $drain ? {viasrc 100 viadrn 100} : {viasrc +50 viadrn -50}}]
    lassign [place_device $name sky130_fd_pr__${type}_01v8 0 0 [concat [list w $w l $l nf $fingers viagb 100] $cover]] x0 y0 x1 y1
    set half [expr {($x1 - $x0) / 2.0}]
    set cx [expr {$cursor + $direction * ($half + 1.0)}]
    select cell $name
    move to [um [expr {$cx - $half}]] [um [expr {$row_y - ($y1 - $y0) / 2.0}]]
    select clear
    set cursor [expr {$cursor + $direction * (2 * $half + 2.0)}]

    set pitch 0.48
    set lane [expr {$cx + $direction * ($half + 0.45)}]
    set stripes {}
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        if {$net eq $drain} {
            strip_via $x $drain_y
            lappend stripes [list $drain $x $drain_y via]
        } else {
            strip_via $x $source_y
            lappend sources $x
        }
    }
    if {[llength $sources]} {
        lappend sources $lane
        paint_rect m2 [expr {[tcl::mathfunc::min {*}$sources] - 0.13}] [expr {$source_y - 0.2}] [expr {[tcl::mathfunc::max {*}$sources] + 0.13}] [expr {$source_y + 0.2}]
        strip_via $lane $source_y
        paint_rect m1 [expr {$lane - 0.15}] [expr {$source_y - 0.18}] [expr {$lane + 0.15}] [expr {$source_y + 0.18}]
        lappend stripes [list $source $lane $source_y]
    }

    set pad [expr {$h + 0.275 + $e}]
    if {$fingers > 1} {
        set first [expr {$cx - $fingers / 2.0 * $pitch}]
        set rail [expr {$first - 0.43}]
        set odd [expr {$first + (($fingers - 1) / 2 * 2 + 0.5) * $pitch + 0.145}]
        set even [expr {$first + (($fingers / 2) * 2 - 0.5) * $pitch + 0.145}]
        paint_rect m1 $rail [expr {$row_y - $pad - 0.115}] $odd [expr {$row_y - $pad + 0.115}]
        paint_rect m1 $rail [expr {$row_y + $pad - 0.115}] $even [expr {$row_y + $pad + 0.115}]
        paint_rect m1 $rail [expr {$row_y - $pad - 0.115}] [expr {$rail + 0.16}] [expr {$row_y + $pad + 0.115}]
    } else {
        # the lower pad too is widened, as alone it is under the metal1 minimum area
        foreach side {-1 1} {
            paint_rect m1 [expr {$cx - 0.3}] [expr {$row_y + $side * $pad - 0.115}] [expr {$cx + 0.3}] [expr {$row_y + $side * $pad + 0.115}]
        }
    }
    lappend stripes [list $gate $cx [expr {$row_y + $pad}]]
    lappend stripes [list body:$body $cx [expr {$row_y - $h - 0.785 - $e}]]
    return [list $cursor $stripes]
}

# one row of devices from x0 in direction (1 east, -1 west); returns the far end, the gap's x and
# the stripes still to be drawn as net, x and starting y
proc driver_row {devices x0 direction} {
    global row_y fingered drain_y
    set cursor $x0
    set gap_x {}
    set stripes {}
    set facing {}
    foreach entry $devices {
        lassign $entry name type w l copies drain gate source body
        if {$name eq "gap"} {
            set gap_x [expr {$cursor + $direction * 1.5}]
            set cursor [expr {$cursor + $direction * 3.0}]
            continue
        }
        if {$drain in $fingered && $type ne "mim"} {
            lassign [leg_device $name $type $w $l $copies $drain $gate $source $body $cursor $direction] cursor own
            set stripes [concat $stripes $own]
            set facing {}
            continue
        }

        # a mim stands on its own: top plate down to the leg track on metal4, bottom plate up to its slot on metal3
        if {$type eq "mim"} {
            lassign [place_device $name sky130_fd_pr__cap_mim_m3_1 0 0 [list w $w l $l]] x0 y0 x1 y1
            set half [expr {($x1 - $x0) / 2.0}]
            set clear [expr {$drain in $fingered ? 2.0 : 1.0}]
            set cx [expr {$cursor + $direction * ($half + $clear)}]
            set plate_y [expr {$row_y - 1.7}]
            select cell $name
            move to [um [expr {$cx - $half}]] [um [expr {$plate_y - ($y1 - $y0) / 2.0}]]
            select clear
            if {$drain in $fingered} {
                # the generator puts the bottom plate's metal4 strip on the east side: flip it away from the
                # stack, which stands 2 um off so its metal3 clears the plate
                select cell $name
                sideways
                select clear
                set stack $cursor
                paint_rect m4 [expr {min($cx, $stack) - 0.25}] [expr {$drain_y - 0.25}] [expr {max($cx, $stack) + 0.25}] [expr {$drain_y + 0.25}]
                paint_rect m4 [expr {$cx - 0.25}] $drain_y [expr {$cx + 0.25}] $plate_y
                via_stack $stack $drain_y 4
                lappend stripes [list $drain $stack $drain_y via]
                set bottom_x $cx
            } else {
                # both plates rise to their slots, so their stripes stand apart for the via stacks
                lappend stripes [list $drain [expr {$cx - 0.6}] $plate_y m4]
                set bottom_x [expr {$cx + 0.6}]
            }
            set cursor [expr {$cursor + $direction * (2 * $half + $clear + 1.0)}]
            lappend stripes [list $gate $bottom_x [expr {$plate_y + ($y1 - $y0) / 2.0 - 0.5}] m3]
            set facing {}
            continue
        }

        set e [expr {$type eq "pfet" ? 0.045 : 0.0}]
        set h [expr {$w / 2.0}]
        for {set i 0} {$i < $copies} {incr i} {
            set instance [expr {$copies > 1 ? "$name$i" : $name}]
            lassign [place_device $instance sky130_fd_pr__${type}_01v8 0 0 [list w $w l $l viagb 100]] x0 y0 x1 y1
            set half [expr {($x1 - $x0) / 2.0}]
            set cx [expr {$cursor + $direction * ($half + 1.0)}]
            select cell $instance
            move to [um [expr {$cx - $half}]] [um [expr {$row_y - ($y1 - $y0) / 2.0}]]
            select clear
            set cursor [expr {$cursor + $direction * (2 * $half + 2.0)}]

            set inner [expr {$l / 2 + 0.03}]
            set lane [expr {$half + 0.45}]
            paint_rect m1 [expr {$cx - $lane - 0.15}] [expr {$row_y - 0.15}] [expr {$cx - $inner}] [expr {$row_y + 0.15}]
            paint_rect m1 [expr {$cx + $inner}] [expr {$row_y - 0.15}] [expr {$cx + $lane + 0.15}] [expr {$row_y + 0.15}]
            set pad [expr {$h + 0.275 + $e}]
            paint_rect m1 [expr {$cx - 0.3}] [expr {$row_y - $pad - 0.115}] [expr {$cx + 0.3}] [expr {$row_y - $pad + 0.115}]
            # neighbours that face each other on one net are joined at the row; a series node then needs no track
            set back [expr {$direction < 0 ? $source : $drain}]
            set back_x [expr {$cx + $direction * -1 * $lane}]
            lassign $facing facing_net facing_x
            if {$back eq $facing_net} {
                paint_rect m1 [expr {min($back_x, $facing_x) - 0.15}] [expr {$row_y - 0.15}] [expr {max($back_x, $facing_x) + 0.15}] [expr {$row_y + 0.15}]
                if {[string match *\[12\] $back]} { set stripes [lreplace $stripes $facing_index $facing_index] }
            } else {
                lappend stripes [list $back $back_x $row_y]
            }
            set ahead [expr {$direction < 0 ? $drain : $source}]
            set facing [list $ahead [expr {$cx + $direction * $lane}]]
            set facing_index [llength $stripes]
            lappend stripes [list $ahead [expr {$cx + $direction * $lane}] $row_y]
            lappend stripes [list $gate $cx [expr {$row_y + $pad}]]
            lappend stripes [list body:$body $cx [expr {$row_y - $h - 0.785 - $e}]]
        }
    }
    return [list $cursor $gap_x $stripes]
}

# slots for a row's own nets, lowest first to the weakest nodes: each net takes the lowest slot
# that is free along its span
set slot_order {ponf nonf pons nons upfb dnfb upsb dnsb ponfb nonfb ponsb nonsb ponfs ponss
    gpf gnf gps gns gpfc gpfm UP_F DN_F UP_S DN_S CLR}

proc assign_slots {stripes extra} {
    global supplies slot_order row_y
    set spans {}
    set pads {}
    foreach stripe [concat $stripes $extra] {
        lassign $stripe net x from
        if {$net in $supplies || [string match body:* $net] || [string match leg_* $net]} { continue }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] west east
            dict set spans $net [list [expr {min($west, $x)}] [expr {max($east, $x)}]]
        } else {
            dict set spans $net [list $x $x]
            dict set pads $net $row_y
        }
        if {$from ne "" && $from > [dict get $pads $net]} { dict set pads $net $from }
    }
    set high [expr {2 + [llength $supplies]}]
    set taken {}
    set slots {}
    foreach net $slot_order {
        if {![dict exists $spans $net]} { continue }
        lassign [dict get $spans $net] west east
        set slot [expr {[slot_y 0] > [dict get $pads $net] + 0.3 ? 0 : [slot_y 1] > [dict get $pads $net] + 0.3 ? 1 : $high}]
        while {1} {
            set free 1
            foreach used $taken {
                lassign $used index used_west used_east
                if {$index == $slot && $west < $used_east + 1.5 && $east > $used_west - 1.5} { set free 0 }
            }
            if {$free} break
            incr slot
            if {$slot == 2} { set slot $high }
        }
        lappend taken [list $slot $west $east]
        dict set slots $net [list $slot $west $east]
    }
    if {[dict size $slots] != [dict size $spans]} { error "nets without a slot: [dict keys $spans]" }
    return $slots
}

proc net_y {net slots} {
    global supplies leg_y
    if {[string match leg_* $net]} { return $leg_y }
    if {[string match body:* $net]} { return [body_y [string range $net 5 end]] }
    set index [lsearch -exact $supplies $net]
    if {$index >= 0} { return [slot_y [expr {2 + $index}]] }
    return [slot_y [lindex [dict get $slots $net] 0]]
}

proc draw_row {stripes slots} {
    foreach stripe $stripes {
        lassign $stripe net x y0 layer
        if {$layer eq "via"} { continue }
        set y1 [net_y $net $slots]
        if {$layer eq ""} {
            paint_rect m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
            via_stack $x $y1 2
        } else {
            paint_rect $layer [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
            via_stack $x $y1 [string index $layer 1]
        }
    }
    foreach {net slot} $slots {
        lassign $slot index west east
        set y [slot_y $index]
        paint_rect m2 [expr {$west - 0.3}] [expr {$y - 0.2}] [expr {$east + 0.3}] [expr {$y + 0.2}]
    }
}

# a leg's track at height y through its drain strips, then metal3 straight down to the line's end
proc leg_bar {stripes net end y} {
    global line_y
    set xs [list $end]
    foreach stripe $stripes {
        if {[lindex $stripe 0] eq $net} { lappend xs [lindex $stripe 1] }
    }
    paint_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
    set foot [expr {$line_y + 0.28}]
    paint_rect m3 [expr {$end - 0.25}] $foot [expr {$end + 0.25}] $y
    via_stack $end $y 3
    via_stack $end $foot 3
}

# core: rcnet, the driver at the line ends, every core port labelled again on top
load core -force
box 0 0 0 0
getcell rcnet

set fast_east [expr {$line_x - 6.0}]
set slow_west [expr {$line_east + 6.0}]
lassign [driver_row $driver_fast $fast_east -1] fast_west fast_gap fast_stripes
lassign [driver_row $driver_slow $slow_west 1] slow_east slow_gap slow_stripes
set fast_slots [assign_slots $fast_stripes [list [list CLR $fast_gap]]]
set slow_slots [assign_slots $slow_stripes [list [list CLR $slow_gap]]]
draw_row $fast_stripes $fast_slots
draw_row $slow_stripes $slow_slots

# legs to the line ends, clear from the gaps down to the clear switch's gate
leg_bar $fast_stripes leg_f [expr {$line_x - 2.5}] $drain_y
leg_bar $slow_stripes leg_s [expr {$line_east + 2.5}] $leg_y
paint_rect m2 [expr {$fast_gap - 0.3}] [expr {$clear_y - 0.25}] [expr {$slow_gap + 0.3}] [expr {$clear_y + 0.25}]
foreach {x slots} [list $fast_gap $fast_slots $slow_gap $slow_slots] {
    set y [net_y CLR $slots]
    paint_rect m3 [expr {$x - 0.25}] $clear_y [expr {$x + 0.25}] $y
    via_stack $x $clear_y 3
    via_stack $x $y 3
}
via_stack [expr {$tap + 3.0}] $clear_y 2

set west [expr {$fast_west - 5.0}]
set east [expr {$slow_east + 5.0}]
foreach name $supplies {
    set y [net_y $name {}]
    paint_rect m2 $west [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}

# body tracks under each row, each as long as its ties, joined to the supply tracks at the outer ends
foreach {stripes outer step} [list $fast_stripes [expr {$fast_west - 1.0}] -1.0 $slow_stripes [expr {$slow_east + 1.0}] 1.0] {
    foreach name $supplies {
        set y [body_y $name]
        set x [expr {$outer + $step * [lsearch -exact $supplies $name]}]
        set xs [list $x]
        foreach stripe $stripes {
            if {[lindex $stripe 0] eq "body:$name"} { lappend xs [lindex $stripe 1] }
        }
        paint_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
        set up [net_y $name {}]
        paint_rect m3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $up
        via_stack $x $y 3
        via_stack $x $up 3
    }
}

# vmax decoupling below the west end of the fast row, bottom plate on the vss column
set x_vss [expr {$fast_west - 1.0}]
set x_vmax [expr {$fast_west - 4.0}]
set y_vmax [body_y vmax]
set mim_top [expr {$y_vmax - 2.6}]
lassign [place_device cw sky130_fd_pr__cap_mim_m3_1 [expr {$x_vmax - 11.0}] $mim_top {w 20 l 20}  ul] left bottom right
set mid [expr {($left + $right) / 2.0}]
via_stack $x_vmax $y_vmax 4
paint_rect m4 [expr {min($mid, $x_vmax) - 0.5}] [expr {$y_vmax - 0.5}] [expr {max($mid, $x_vmax) + 0.5}] [expr {$y_vmax + 0.25}]
paint_rect m4 [expr {$mid - 0.5}] [expr {$mim_top - 3.0}] [expr {$mid + 0.5}] $y_vmax
paint_rect m3 [expr {$x_vss - 0.25}] [expr {$mim_top - 0.5}] [expr {$x_vss + 0.25}] [body_y VSS]

# driver ground to the base plate
set x [expr {$fast_east - 4.0}]
set y [body_y VSS]
paint_rect m3 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $y
via_stack $x $y 3

foreach name {VSS RC CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7} {
    port_label $name {*}[dict get $rcnet_ports $name]
}
foreach {name x} [list VDD $west VREF $west] {
    set y [net_y $name {}]
    port_label $name m2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
}
foreach {name slots end} [list UP_F $fast_slots 1 DN_F $fast_slots 1 UP_S $slow_slots 2 DN_S $slow_slots 2] {
    lassign [dict get $slots $name] index
    set x [lindex [dict get $slots $name] $end]
    set y [slot_y $index]
    port_label $name m2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
}

save core
writeall force
gds write core.gds
quit -noprompt
