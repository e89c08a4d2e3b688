# run by make layout, which starts magic in the project's root
cd build/layout
snap internal

# sizes
set base_side 29.0
set base_columns 2
set base_rows 2
set unit_side 3.05
set line_l 7.07
set sections 11
set per_section 4
set line_pitch 1.0

# trim groups: columns and rows of one generator array each, msb first
set groups {{7 8 16} {6 4 16} {5 2 16} {4 1 16} {3 1 8} {2 1 4} {1 1 2} {0 1 1}}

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
set tallest [tcl::mathfunc::max {*}[lmap group $groups {lindex $group 2}]]
set top [expr {$array_bottom + $tallest * ($unit_side + 1.6)}]
set gap 3.0

set base [place_device cbase sky130_fd_pr__cap_mim_m3_1 0 $top [list w $base_side l $base_side nx $base_columns ny $base_rows bconnect 0] ul]
lassign $base left base_bottom right
paint_rect m3 $left $base_bottom $right [expr {$top - 0.6}]

set x [expr {$right + 2 * $gap}]
set trim_x {}
foreach group $groups {
    lassign $group bit columns rows
    set name c$bit
    if {$rows > 1} {
        lassign [place_device $name sky130_fd_pr__cap_mim_m3_1 $x $top [list w $unit_side l $unit_side nx $columns ny $rows bconnect 0] ul] left bottom right
    } else {
        lassign [place_device $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$top - 0.6}] [list w $unit_side l $unit_side bconnect 0] ul] left bottom right
        set strap [expr {$left + 0.2 + $unit_side / 2}]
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
# A multi-finger device is drawn as parallel copies of one finger.
set driver_fast {
    {pf pfet 4 0.15 8 leg_f gpf VREF VREF}
    {nf nfet 0.42 0.18 21 leg_f gnf VSS VSS}
    {nfa nfet 0.42 0.15 1 upf1 UP_F VSS VSS}
    {pfa pfet 0.84 0.15 1 upf1 UP_F VDD VDD}
    {nfb nfet 2 0.15 1 upf2 upf1 VSS VSS}
    {pfb pfet 4 0.15 1 upf2 upf1 VDD VDD}
    {nfc nfet 3 0.15 1 gpf upf2 VSS VSS}
    {pfc pfet 7 0.15 1 gpf upf2 VDD VDD}
    {nfn1 nfet 0.42 0.15 1 dnf1 DN_F VSS VSS}
    {pfn1 pfet 0.84 0.15 1 dnf1 DN_F VDD VDD}
    {nfn2 nfet 0.5 0.15 1 gnf dnf1 VSS VSS}
    {pfn2 pfet 3 0.15 1 gnf dnf1 VREF VREF}
}
set driver_slow {
    {ps pfet 3.2 0.15 1 leg_s gps VREF VREF}
    {ns nfet 0.42 0.18 2 leg_s gns VSS VSS}
    {nsa nfet 0.42 0.15 1 ups1 UP_S VSS VSS}
    {psa pfet 0.84 0.15 1 ups1 UP_S VDD VDD}
    {nsb nfet 0.42 0.15 1 ups2 ups1 VSS VSS}
    {psb pfet 0.84 0.15 1 ups2 ups1 VDD VDD}
    {nsc nfet 0.6 0.15 1 gps ups2 VSS VSS}
    {psc pfet 1.2 0.15 1 gps ups2 VDD VDD}
    {nsn1 nfet 0.42 0.15 1 dns1 DN_S VSS VSS}
    {psn1 pfet 0.84 0.15 1 dns1 DN_S VDD VDD}
    {nsn2 nfet 0.42 0.15 1 gns dns1 VSS VSS}
    {psn2 pfet 0.84 0.15 1 gns dns1 VREF VREF}
}

# supplies run the whole width above both rows, each row's own nets above them
set supplies {VSS VDD VREF}
set track_pitch 0.9

proc track_y {name row_y nets} {
    global track_pitch
    set index [lsearch -exact $nets $name]
    if {$index < 0} { error "no track for $name" }
    return [expr {$row_y + 5.6 + $index * $track_pitch}]
}

proc body_y {name row_y} {
    global supplies track_pitch
    return [expr {$row_y - 5.6 - [lsearch -exact $supplies $name] * $track_pitch}]
}

proc to_track {x y0 y1} {
    paint_rect m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    via_stack $x $y1 2
}

# one row of devices from x0 in direction (1 east, -1 west); returns the x range used
proc driver_row {devices x0 direction row_y nets} {
    set cursor $x0
    foreach entry $devices {
        lassign $entry name type w l copies drain gate source body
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
            to_track [expr {$cx - $lane}] $row_y [track_y $drain $row_y $nets]
            paint_rect m1 [expr {$cx + $inner}] [expr {$row_y - 0.15}] [expr {$cx + $lane + 0.15}] [expr {$row_y + 0.15}]
            to_track [expr {$cx + $lane}] $row_y [track_y $source $row_y $nets]

            set pad [expr {$h + 0.275 + $e}]
            paint_rect m1 [expr {$cx - 0.3}] [expr {$row_y - $pad - 0.115}] [expr {$cx + 0.3}] [expr {$row_y - $pad + 0.115}]
            to_track $cx [expr {$row_y + $pad}] [track_y $gate $row_y $nets]
            set guard [expr {$row_y - $h - 0.785 - $e}]
            to_track $cx $guard [body_y $body $row_y]
        }
    }
    return $cursor
}

proc tracks {names nets row_y west east} {
    foreach name $names {
        set y [track_y $name $row_y $nets]
        paint_rect m2 $west [expr {$y - 0.2}] $east [expr {$y + 0.2}]
    }
}

# core: rcnet, the driver at the line ends, every core port labelled again on top
load core -force
box 0 0 0 0
getcell rcnet

set row_y [expr {$line_y + 6.0}]
set fast_nets [concat $supplies {leg_f gpf gnf upf1 upf2 dnf1 UP_F DN_F}]
set slow_nets [concat $supplies {leg_s gps gns ups1 ups2 dns1 UP_S DN_S}]
set fast_east [expr {$line_x - 6.0}]
set slow_west [expr {$line_east + 6.0}]
set fast_west [driver_row $driver_fast $fast_east -1 $row_y $fast_nets]
set slow_east [driver_row $driver_slow $slow_west 1 $row_y $slow_nets]

tracks [lrange $fast_nets 3 end] $fast_nets $row_y $fast_west [expr {$line_x - 2.25}]
tracks [lrange $slow_nets 3 end] $slow_nets $row_y [expr {$line_east + 2.25}] $slow_east
tracks $supplies $supplies $row_y [expr {$fast_west - 4.0}] [expr {$slow_east + 4.0}]

# body tracks under each row, joined to the supply tracks at the outer ends
foreach {west east outer} [list $fast_west $fast_east [expr {$fast_west - 1.0}] $slow_west $slow_east [expr {$slow_east + 1.0}]] {
    set step [expr {$outer < $west + 1.0 ? -1.0 : 1.0}]
    foreach name $supplies {
        set y [body_y $name $row_y]
        set x [expr {$outer + $step * [lsearch -exact $supplies $name]}]
        paint_rect m2 [expr {min($west, $x) - 0.3}] [expr {$y - 0.2}] [expr {max($east, $x) + 0.3}] [expr {$y + 0.2}]
        set up [track_y $name $row_y $supplies]
        paint_rect m3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $up
        via_stack $x $y 3
        via_stack $x $up 3
    }
}

# legs down to the line ends on metal3, beside the line
foreach {name x} [list leg_f [expr {$line_x - 2.5}] leg_s [expr {$line_east + 2.5}]] {
    set y [track_y $name $row_y [expr {$name eq "leg_f" ? $fast_nets : $slow_nets}]]
    set end [expr {$line_y + 0.28}]
    paint_rect m3 [expr {$x - 0.25}] $end [expr {$x + 0.25}] $y
    via_stack $x $y 3
    via_stack $x $end 3
}

# driver ground to the base plate
set x [expr {$fast_east - 4.0}]
set y [body_y VSS $row_y]
paint_rect m3 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $y
via_stack $x $y 3

foreach name {VSS RC CLR TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7} {
    port_label $name {*}[dict get $rcnet_ports $name]
}
foreach {name nets} [list VDD $supplies VREF $supplies UP_F $fast_nets DN_F $fast_nets UP_S $slow_nets DN_S $slow_nets] {
    set y [track_y $name $row_y $nets]
    set x [expr {[string match *S $name] ? $slow_east : $fast_west}]
    port_label $name m2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
}

save core
writeall force
gds write core.gds
load rcnet
gds write rcnet.gds
quit -noprompt
