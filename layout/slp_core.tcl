set root [file normalize [file join [file dirname [info script]] ..]]

# capacitor array, um
set pitch 31.0
set columns 16
set rows 13

# inner units, top row first: a CiP, b CiN, c CxP, d CxN, x dummy
# Each column holds one side, and the sides alternate in pairs of columns. Wherever
# two sides meet, a row puts Cx against the other side's Ci or Ci against its Cx,
# so that no e1 plate faces the other side's e1. Every group is unchanged by a half
# turn, which puts its centroid on the centre of the array.
set map {
    xcbbccbxxbccbbcx
    caddaaddddaaddac
    acbbccbddbccbbca
    caddaadbbdaaddac
    acbbccbddbccbbca
    caddaaddddaaddac
    acbbccbddbccbbca
    caddaaddddaaddac
    acbbccbddbccbbca
    caddaadbbdaaddac
    acbbccbddbccbbca
    caddaaddddaaddac
    xcbbccbxxbccbbcx
}
set top_net {a OUTP b OUTN c OUTN d OUTP}
set bottom_net {a virtual_p b virtual_n c e1_p d e1_n}

# column lines: metal4 under the bottom plates, TopMetal2 over the top plates
set line_offset {virtual_p -6 e1_p 6 virtual_n -6 e1_n 6}
set top_offset {OUTN -7 OUTP 7}

# buses below the array
set bus_y {e1_p -20 virtual_p -25 virtual_n -30 e1_n -35}
set outp_bus_y -46
set outn_bus_y -58
set bus_west 12
set bus_east [expr {($columns + 1) * $pitch - 12}]

# resistor row, north and south terminal of each strip
# each resistor's p and n strips lie symmetric about the row's centre, so Rb and
# Rfb of both sides share one centroid. Rq has one strip a side, one pitch apart.
set strip_pitch 3.5
set row_x 40.0
set row_y -80.0
set strips {
    {VSS VSS} {OUTP rfb_p1} {OUTN rfb_n1} {rfb_n2 rfb_n1} {rfb_p2 rfb_p1}
    {INP rb_p} {INN rb_n} {e1_p virtual_p} {e1_n virtual_n} {e1_n rb_n}
    {e1_p rb_p} {rfb_p2 rfb_p3} {rfb_n2 rfb_n3} {e1_n rfb_n3} {e1_p rfb_p3}
    {VSS VSS}
}
set north_track {INP 1 e1_n 1 INN 2 e1_p 2 rfb_n2 3 rfb_p2 4}
set south_track {rfb_n1 1 rb_n 1 rfb_n3 1 rfb_p1 2 rb_p 2 rfb_p3 2 virtual_n 3 virtual_p 4}
set riser_x {e1_p 100 e1_n 103 virtual_n 106 virtual_p 109}
set west_edge -32.0

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via_stack {x y half layers} {
    foreach layer $layers {
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a label over a subcell's metal needs a speck of that metal in this cell
proc put_label {text layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $text c $layer
}

proc put_cell {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc unit_kind {column row} {
    global map columns rows
    if {$column < 1 || $row < 1 || $column > $columns || $row > $rows} {return x}
    return [string index [lindex $map [expr {$rows - $row}]] [expr {$column - 1}]]
}

proc track_y {net} {
    global north_track south_track row_y
    if {[dict exists $north_track $net]} {return [expr {$row_y + 2 + 2.5 * [dict get $north_track $net]}]}
    return [expr {$row_y - 2 - 2.5 * [dict get $south_track $net]}]
}

# half-turn check, group by group, before anything is drawn
for {set column 1} {$column <= $columns} {incr column} {
    for {set row 1} {$row <= $rows} {incr row} {
        set turned [unit_kind [expr {$columns + 1 - $column}] [expr {$rows + 1 - $row}]]
        if {[unit_kind $column $row] ne $turned} {
            error "capacitor map: unit $column,$row is not matched by a half turn"
        }
    }
}

# amplifier, with its stubs and rails where its own labels are
set amp_file [file join $root layout ota_bq.tcl]
set have_amp [file exists $amp_file]
if {$have_amp} {
    source $amp_file
    load ota_bq
    units microns
    select top cell
    lassign [box values] - - amp_width amp_height
    foreach net {INP INN OUTP OUTN VOCM IB VDD VSS} {
        findlabel $net
        select area label
        lassign [box values] x1 y1 x2 y2
        dict set amp_pin $net [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [setlabel layer]]
        select clear
    }
}

# unit devices
load slp_core
units microns
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim unit_cap w 28.22 l 28.22
set cap_cell [instance list celldef unit_cap]
select cell unit_cap
delete
magic::gencell sg13g2::rppd unit_res w 2 l 3.212 guard 0 bar 0
set res_cell [instance list celldef unit_res]
select cell unit_res
delete
select clear

# capacitor array
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        put_cell $cap_cell [expr {$column * $pitch}] [expr {$row * $pitch}]
    }
}

# dummies, both plates strapped to their neighbours and to VSS
for {set column 0} {$column <= $columns + 1} {incr column} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        if {[unit_kind $column $row] ne "x"} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$column <= $columns && [unit_kind [expr {$column + 1}] $row] eq "x"} {
            foreach layer {metal5 metal6} {
                paint_box $layer [expr {$x + 13}] [expr {$y - 5}] [expr {$x + $pitch - 13}] [expr {$y + 5}]
            }
        }
        if {$row <= $rows && [unit_kind $column [expr {$row + 1}]] eq "x"} {
            foreach layer {metal5 metal6} {
                paint_box $layer [expr {$x - 5}] [expr {$y + 13}] [expr {$x + 5}] [expr {$y + $pitch - 13}]
            }
        }
    }
}
paint_box metal5 -25 -4 -13 4
paint_box metal6 -25 -4 -13 4
via_stack -21 0 2 {via5 via4 via3 via2}

# column lines, with a via array on every unit of the line's own net
for {set column 1} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set reach {}
    for {set row 1} {$row <= $rows} {incr row} {
        set letter [unit_kind $column $row]
        if {$letter eq "x"} continue
        set y [expr {$row * $pitch}]
        set bottom [dict get $bottom_net $letter]
        set top [dict get $top_net $letter]
        set bx [expr {$x + [dict get $line_offset $bottom]}]
        set tx [expr {$x + [dict get $top_offset $top]}]
        paint_box via4 [expr {$bx - 0.8}] [expr {$y - 12}] [expr {$bx + 0.8}] [expr {$y + 12}]
        paint_box via6 [expr {$tx - 1.5}] [expr {$y - 11}] [expr {$tx + 1.5}] [expr {$y + 11}]
        dict set reach $bottom [expr {$y + 12}]
        dict set reach $top [expr {$y + 12}]
    }
    dict for {net y_top} $reach {
        if {[dict exists $bus_y $net]} {
            set lx [expr {$x + [dict get $line_offset $net]}]
            set by [dict get $bus_y $net]
            paint_box metal4 [expr {$lx - 1}] [expr {$by - 1.5}] [expr {$lx + 1}] $y_top
            paint_box via3 [expr {$lx - 0.8}] [expr {$by - 1.2}] [expr {$lx + 0.8}] [expr {$by + 1.2}]
        } else {
            set lx [expr {$x + [dict get $top_offset $net]}]
            set by [expr {$net eq "OUTP" ? $outp_bus_y : $outn_bus_y}]
            paint_box metal7 [expr {$lx - 2}] [expr {$by - 3}] [expr {$lx + 2}] $y_top
            paint_box via6 [expr {$lx - 1.5}] [expr {$by - 2.5}] [expr {$lx + 1.5}] [expr {$by + 2.5}]
        }
    }
}

# buses: bottom plates on metal3, OUTP on TopMetal1, OUTN on TopMetal2
dict for {net y} $bus_y {
    paint_box metal3 $bus_west [expr {$y - 1.5}] $bus_east [expr {$y + 1.5}]
}
paint_box metal6 $bus_west [expr {$outp_bus_y - 3}] $bus_east [expr {$outp_bus_y + 3}]
paint_box metal7 $bus_west [expr {$outn_bus_y - 3}] $bus_east [expr {$outn_bus_y + 3}]

# resistor row
set index 0
foreach ends $strips {
    set x [expr {$row_x + $index * $strip_pitch}]
    put_cell $res_cell $x $row_y
    incr index
    lassign $ends north south
    if {$north eq "VSS"} {
        set side [expr {$index == 1 ? $x - 3.8 : $x + 3.6}]
        foreach y {1.7 -1.99} {
            paint_box metal1 [expr {min($side, $x)}] [expr {$row_y + $y}] [expr {max($side, $x)}] [expr {$row_y + $y + 0.29}]
        }
        continue
    }
    foreach net [list $north $south] sign {1 -1} {
        set head [expr {$row_y + $sign * 1.8}]
        if {$net eq "OUTP"} {
            set y $outp_bus_y
        } elseif {$net eq "OUTN"} {
            set y $outn_bus_y
        } else {
            set y [track_y $net]
        }
        paint_box metal2 [expr {$x - 0.5}] [expr {min($head, $y)}] [expr {$x + 0.5}] [expr {max($head, $y)}]
        if {$net eq "OUTP"} {
            via_stack $x $y 1 {via2 via3 via4 via5}
        } elseif {$net eq "OUTN"} {
            via_stack $x $y 1.5 metal6
            via_stack $x $y 1 {via2 via3 via4 via5 via6}
        } else {
            via_stack $x $y 0.4 via2
        }
    }
}
set row_east [expr {$row_x + ($index - 1) * $strip_pitch}]

# resistor tracks, from a net's first strip to its last, a riser or the west edge
foreach net [dict keys [dict merge $north_track $south_track]] {
    set xs {}
    set index 0
    foreach ends $strips {
        if {$net in $ends} {lappend xs [expr {$row_x + $index * $strip_pitch}]}
        incr index
    }
    if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
    if {$net in {INP INN}} {lappend xs $west_edge}
    set y [track_y $net]
    paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.4}]
}

# risers from the tracks up to the buses
dict for {net x} $riser_x {
    set y [track_y $net]
    set by [dict get $bus_y $net]
    paint_box metal2 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$by + 1}]
    via_stack $x $y 0.4 via2
    via_stack $x $by 0.5 via2
}

# substrate ring around the resistor row
set ring_west [expr {$row_x - 3.8}]
set ring_east [expr {$row_east + 3.6}]
set ring_south [expr {$row_y - 3.4}]
set ring_north [expr {$row_y + 3.4}]
foreach {x1 y1 x2 y2} [list $ring_west $ring_south $ring_east $ring_south \
        $ring_west $ring_north $ring_east $ring_north \
        $ring_west $ring_south $ring_west $ring_north \
        $ring_east $ring_south $ring_east $ring_north] {
    paint_box metal1 [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    paint_box psd [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}
foreach y [list $ring_south $ring_north] {
    paint_box psc [expr {$ring_west - 0.25}] [expr {$y - 0.25}] [expr {$ring_east + 0.25}] [expr {$y + 0.25}]
}
foreach x [list $ring_west $ring_east] {
    paint_box psc [expr {$x - 0.25}] [expr {$ring_south + 1}] [expr {$x + 0.25}] [expr {$ring_north - 1}]
}

# VSS down the west side from the dummies to the resistor ring
paint_box metal2 -23 [expr {$row_y - 1}] -19 2
paint_box metal2 -23 [expr {$row_y - 1}] [expr {$ring_west + 0.4}] [expr {$row_y + 1}]
via_stack $ring_west $row_y 0.4 via1

# ports
put_label INP metal3 [expr {$west_edge + 0.5}] [track_y INP]
put_label INN metal3 [expr {$west_edge + 0.5}] [track_y INN]
put_label OUTP metal6 [expr {$bus_west + 2}] $outp_bus_y
put_label OUTN metal7 [expr {$bus_west + 2}] $outn_bus_y
put_label VSS metal2 -21 [expr {$row_y / 2}]

# amplifier below the buses and right of the resistor row, stubs facing up
if {$have_amp} {
    set amp_x 130.0
    set amp_y [expr {$outn_bus_y - 8 - $amp_height}]
    put_cell ota_bq $amp_x $amp_y
    set amp_top [expr {$amp_y + $amp_height}]
    foreach net {INP INN OUTP OUTN} to {virtual_n virtual_p OUTP OUTN} {
        lassign [dict get $amp_pin $net] x - layer
        set x [expr {$amp_x + $x}]
        set level [expr {$layer eq "metal2" ? 0 : 1}]
        if {$to in {OUTP OUTN}} {
            set y [expr {$to eq "OUTP" ? $outp_bus_y : $outn_bus_y}]
            paint_box $layer [expr {$x - 0.75}] [expr {$amp_top - 0.5}] [expr {$x + 0.75}] $y
            if {$to eq "OUTN"} {via_stack $x $y 1.5 metal6}
            via_stack $x $y 1 [lrange {via2 via3 via4 via5 via6} $level [expr {$to eq "OUTP" ? 3 : 4}]]
        } else {
            set turn [expr {$amp_top + 2}]
            paint_box $layer [expr {$x - 0.3}] [expr {$amp_top - 0.5}] [expr {$x + 0.3}] [expr {$turn + 0.3}]
            if {$level} {via_stack $x $turn 0.3 via2}
            set by [dict get $bus_y $to]
            paint_box metal2 [expr {$x - 0.3}] [expr {$turn - 0.3}] [expr {$x + 0.3}] [expr {$by + 1}]
            via_stack $x $by 0.5 via2
        }
    }

    # its VSS rail out to the west and over to the resistor ring's supply
    set vss_y [expr {$amp_y + [lindex [dict get $amp_pin VSS] 1]}]
    paint_box metal4 [expr {$amp_x - 5}] [expr {$vss_y - 1.5}] [expr {$amp_x + 1}] [expr {$vss_y + 1.5}]
    via_stack [expr {$amp_x - 3}] $vss_y 1 {via2 via3}
    paint_box metal2 -23 [expr {$vss_y - 1}] [expr {$amp_x - 2}] [expr {$vss_y + 1}]
    paint_box metal2 -23 [expr {$vss_y - 1}] -19 [expr {$row_y + 1}]

    foreach net {VOCM IB VDD} {
        lassign [dict get $amp_pin $net] x y layer
        put_label $net $layer [expr {$amp_x + $x}] [expr {$amp_y + $y}]
    }
} else {
    # without the amplifier, the buses are labelled so that the arrays can be checked alone
    dict for {net y} $bus_y {put_label $net metal3 [expr {$bus_west + 1}] $y}
}

# centroid of each group from the array's centre, in pitches
foreach letter {a b c d} {
    set count 0
    set sum_x 0
    set sum_y 0
    for {set column 1} {$column <= $columns} {incr column} {
        for {set row 1} {$row <= $rows} {incr row} {
            if {[unit_kind $column $row] ne $letter} continue
            incr count
            incr sum_x $column
            incr sum_y $row
        }
    }
    puts [format "centroid %s: %d units, %+.4f %+.4f" $letter $count \
        [expr {double($sum_x) / $count - ($columns + 1) / 2.0}] [expr {double($sum_y) / $count - ($rows + 1) / 2.0}]]
}

file mkdir [file join $root build layout]
select top cell
gds write [file join $root build layout slp_core.gds]
quit -noprompt
