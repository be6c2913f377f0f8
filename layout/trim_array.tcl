# Trim array of abbcal_subdrive, drawn by Magic in batch (make layout)

# Grid slots, top row first: the bit of each unit, D for the centre dummy.
# Bit 6 is on the checkerboard, and every other bit sits on pairs of slots
# mirrored through the centre, chosen so that each bit's mean squared
# distance from the centre is near the grid's own in both axes.
set placement {
    4656365656464656
    6261656565656565
    5636462636564636
    6565656D64646465
    5646464606565656
    6364656362646365
    5656565656561626
    6564646565636564
}

set pitch_x 23.0
set pitch_y 51.0
set columns 18
set rows 10
set width [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y}]

units microns
snap internal
crashbackups stop

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a via with its pads on both metals, centred on x y
proc via {layer x y {w 0.26} {h 0.26}} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    set grow [dict get {via1 0.06 via2 0.05 via3 0.06 via4 0.12} $layer]
    rect $below [expr {$x - $w / 2 - $grow}] [expr {$y - $h / 2 - $grow}] [expr {$x + $w / 2 + $grow}] [expr {$y + $h / 2 + $grow}]
    rect $above [expr {$x - $w / 2 - $grow}] [expr {$y - $h / 2 - $grow}] [expr {$x + $w / 2 + $grow}] [expr {$y + $h / 2 + $grow}]
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# li to m1 on a guard ring, which is exactly one contact wide
proc ring_tap {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Devices from the kit's generator. The source's middle and end stripes are
# its source (VDD), the other two its drain, as the schematic's junctions assume.
# The source's guard ring has contacts on a fifth of each side only, because
# every contact on VDD is a node of the resistance extraction.
load trim_devices -quiet
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt source w 40 l 4 nf 4 rlcov 20 tbcov 20
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt switch w 6 l 0.35 nf 1
set source_cell [instance list celldef source]
set switch_cell [instance list celldef switch]

# The channel above each row (y in the unit), from the bottom: the vbp track,
# a VDD track and the code tracks in m2, then the vsrc rail in m3. The VDD
# track and the m3 over it keep the code lines off vbp, whose 1.1 nF of gates
# would otherwise take a kick from every code edge and hold it for microseconds.
set vsrc_landing 39.9
set vbp_track 42.9
set shield_track 44.15
proc code_track {bit} { return [expr {45.35 + 0.8 * $bit}] }

# One unit: the source centred at (10, 21.5), its switch beside it at (21.27, 37.5)
proc unit {name dummy} {
    global source_cell switch_cell pitch_x pitch_y shield_track
    load $name -quiet
    rect nwell 0 0 $pitch_x $pitch_y
    getcell $source_cell child 0 0 parent 10 21.5
    getcell $switch_cell child 0 0 parent 21.27 37.5

    # gate bar over the four source fingers, and the switch's lower gate pad at its minimum area
    rect metal1 1.585 41.705 18.415 41.935
    rect metal1 21.115 33.98 21.425 34.295

    # VDD: m2 straps over the end and middle stripes and the guard rings, then m3, m4 and m5
    foreach y {4 10 16 22 28 39} {
        rect metal2 0.6 [expr {$y - 0.4}] 19.4 [expr {$y + 0.4}]
        foreach x {0.85 1.42 10.0 18.58 19.15} { via via1 $x $y }
        ring_tap 0.85 $y
        ring_tap 19.15 $y
        foreach x {3.5 8.0 12.0 16.5} { via via2 $x $y 1.0 0.3 }
    }
    rect metal2 19.4 38.6 20.6 39.4
    via via1 20.38 39
    ring_tap 20.38 39
    rect metal3 0.7 1.0 19.3 44.65
    rect metal4 0.7 0 19.3 $pitch_y
    rect metal5 0 1.0 $pitch_x 42.0
    foreach x {5 15} {
        foreach y {8 21.5 35} {
            via via3 $x $y 0.32 0.32
            via via4 $x $y 1.18 1.18
        }
        via via2 $x $shield_track 0.28 0.28
    }

    # source drain to switch
    rect metal2 5.4 34.9 21.2 35.7
    foreach x {5.71 14.29 20.95} { via via1 $x 35.3 }
    via via1 21.59 39.9

    if {$dummy} {
        # every terminal at VDD, so that LVS drops the dummy
        rect metal1 0.705 41.705 1.585 41.935
        ring_tap 0.85 41.82
        via via1 5.71 4
        via via1 14.29 4
        rect metal1 20.235 40.705 21.425 40.935
        ring_tap 20.38 40.82
        rect metal2 20.5 38.6 21.78 40.09
    } else {
        # gate risers up to the channel, and the drain's m3 up to the vsrc rail
        rect metal1 9.86 41.705 10.14 43.2
        rect metal1 21.13 40.705 21.41 [expr {[code_track 6] + 0.2}]
        rect metal3 21.44 39.7 21.74 45.5
    }
    save $name
}
unit trim_unit 0
unit trim_dummy 1

load trim_array -quiet
box values 0 0 0 0
rect nwell 0 0 $width $height

# units and ring dummies
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit D
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            set bit [string index [lindex $placement [expr {$rows - 2 - $row}]] [expr {$column - 1}]]
        }
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        getcell [expr {$bit eq "D" ? "trim_dummy" : "trim_unit"}] child 0 0 parent $x $y
        if {$bit ne "D"} {
            via via2 [expr {$x + 21.59}] [expr {$y + $vsrc_landing}] 0.3 0.3
            via via1 [expr {$x + 10.0}] [expr {$y + $vbp_track}]
            via via1 [expr {$x + 21.27}] [expr {$y + [code_track $bit]}]
        }
    }
}

# Rows: vsrc rail in m3 between its two spines, vbp and code tracks in m2
# out to their spines on the left, with a VDD spine between vbp and the code lines
set spines {vbp code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6}
proc spine {index} { return [expr {$index ? -13 - 2 * $index : -11}] }
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal3 -8 [expr {$y + 45.05}] [expr {$width + 8}] [expr {$y + 50.8}]
    rect metal2 -9.5 [expr {$y + $shield_track - 0.4}] $width [expr {$y + $shield_track + 0.4}]
    foreach net $spines track [list $vbp_track {*}[lmap bit {0 1 2 3 4 5 6} {code_track $bit}]] index {0 1 2 3 4 5 6 7} {
        set left [spine $index]
        set h [expr {$net eq "vbp" ? 0.25 : 0.2}]
        rect metal2 $left [expr {$y + $track - $h}] $width [expr {$y + $track + $h}]
        via via2 [expr {$left + 0.5}] [expr {$y + $track}] 0.3 0.28
    }
}

# spines and their labels at the bottom
foreach net $spines index {0 1 2 3 4 5 6 7} {
    set left [spine $index]
    rect metal3 $left -20 [expr {$left + 1}] [expr {($rows - 1) * $pitch_y}]
    box values $left -20 [expr {$left + 1}] -19
    label $net c metal3
}
rect metal3 -13 0 -12 [expr {($rows - 1) * $pitch_y}]
for {set y 10} {$y < ($rows - 1) * $pitch_y} {incr y 50} {
    via via3 -12.5 $y 0.32 0.32
}
rect metal3 -8 -14 -2 [expr {($rows - 1) * $pitch_y}]
rect metal3 [expr {$width + 2}] -14 [expr {$width + 8}] [expr {($rows - 1) * $pitch_y}]
rect metal3 -8 -14 [expr {$width + 8}] -8
box values [expr {$width / 2 - 1}] -14 [expr {$width / 2 + 1}] -8
label vsrc c metal3

# VDD: the m5 row straps run out to side bars, which are fed at their middle
# by a trunk from the one VDD port, so that both sides of the mesh see the
# same feed. Side bars, trunk and top bar are met4 and met5 joined by via4.
proc bar {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    if {min($x2 - $x1, $y2 - $y1) < 6} {
        return
    } elseif {$x2 - $x1 > $y2 - $y1} {
        for {set x [expr {$x1 + 10}]} {$x < $x2 - 5} {set x [expr {$x + 20}]} {
            via via4 $x [expr {($y1 + $y2) / 2.0}] 4 [expr {$y2 - $y1 - 4}]
        }
    } else {
        for {set y [expr {$y1 + 10}]} {$y < $y2 - 5} {set y [expr {$y + 20}]} {
            via via4 [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1 - 4}] 4
        }
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal5 -22 [expr {$y + 1.0}] 0 [expr {$y + 42.0}]
    rect metal5 $width [expr {$y + 1.0}] [expr {$width + 22}] [expr {$y + 42.0}]
}
set middle [expr {$height / 2}]
set top [expr {$height + 48}]
bar -22 0 -2 $height
bar [expr {$width + 2}] 0 [expr {$width + 22}] $height

# Magic marks the middle of a top cell over 500 um wide as low tap density,
# so the trunk stays inside that width.
bar -42 [expr {$middle - 9}] -24 $top
bar [expr {$width + 24}] [expr {$middle - 9}] [expr {$width + 42}] $top
bar -24 [expr {$middle - 9}] -22 [expr {$middle + 9}]
bar [expr {$width + 22}] [expr {$middle - 9}] [expr {$width + 24}] [expr {$middle + 9}]
bar -24 [expr {$height + 8}] [expr {$width + 24}] $top
box values [expr {$width / 2 - 2}] [expr {$top - 4}] [expr {$width / 2 + 2}] $top
label VDD c metal5

# Antenna jumpers on code_b0. Its one switch gate would otherwise carry the
# whole met3 spine while met3 is etched (a sidewall ratio near 386 against the
# kit's 400). We cut the spine on both sides of the gate's track and bridge
# each cut in met4, through a hole in the VDD side bar between its via4 rows.
set gate_row [expr {$rows - 2 - [lsearch -regexp $placement 0]}]
set gate_track [expr {$gate_row * $pitch_y + [code_track 0]}]
set x [expr {[spine 1] + 0.5}]
foreach cut [list [expr {20 * floor(($gate_track - 3) / 20)}] [expr {20 * ceil(($gate_track + 3) / 20)}]] {
    box values [expr {$x - 0.5}] [expr {$cut - 0.5}] [expr {$x + 0.5}] [expr {$cut + 0.5}]
    erase metal3
    box values [expr {$x - 0.7}] [expr {$cut - 1.8}] [expr {$x + 0.7}] [expr {$cut + 1.8}]
    erase metal4
    rect metal4 [expr {$x - 0.3}] [expr {$cut - 1.4}] [expr {$x + 0.3}] [expr {$cut + 1.4}]
    via via3 $x [expr {$cut - 1.0}] 0.32 0.32
    via via3 $x [expr {$cut + 1.0}] 0.32 0.32
}

save trim_array
writeall force
gds write trim_array
puts "LAYOUT WRITTEN"
quit -noprompt
