set root [file normalize [file join [file dirname [info script]] ..]]

# capacitor array, um
set pitch 31.0
set columns 16
set rows 13

# inner units, top row first: a CiP, b CiN, c CxP, d CxN, each capital the bank of
# its group, x dummy
# Each column holds one side, and the sides alternate in pairs of columns. Wherever
# two sides meet, a row puts Cx against the other side's Ci or Ci against its Cx,
# so that no e1 plate faces the other side's e1 in either range. Every group is
# unchanged by a half turn, which puts its centroid on the centre of the array, and
# the always-connected units are spread from the centre to the outer columns. The
# column lines of each side pass under the same count of every other group's units
# as the other side's, so the matched nets see the same couplings.
set map {
    xcBBCCBxxBcCBBCx
    CADDAAddDDAAdDAC
    ACBBCCBDDBcCbBca
    CaDDAaDBbdAADdAC
    aCBbCCBDDbCcBbCA
    cadDaADDDdAADDAC
    AcbBCCBDDBCCBbcA
    CADDAAdDDDAaDdac
    ACbBcCbDDBCCbBCa
    CAdDAAdbBDaADDaC
    acBbCcBDDBCCBBCA
    CADdAADDddAADDAC
    xCBBCcBxxBCCBBcx
}
set top_net {a OUTP A OUTP b OUTN B OUTN c OUTN C OUTN d OUTP D OUTP}
set bottom_net {a virtual_p A ci_bank_p b virtual_n B ci_bank_n c e1_p C cx_bank_p d e1_n D cx_bank_n}

# column lines: metal2 under the bottom plates, three levels below them, TopMetal2 over the top plates.
# A bottom-plate line passes under the other group's units of its column; on metal4 that
# coupled Ci's nets to Cx's by about 1.2 pF a side and cost ota_bq's differential loop 5 deg
set line_offset {
    virtual_p -8 ci_bank_p -3 cx_bank_p 3 e1_p 8
    virtual_n -8 ci_bank_n -3 cx_bank_n 3 e1_n 8
}
set top_offset {OUTN -7 OUTP 7}

# buses below the array
set bus_y {
    e1_p -20 e1_n -25 virtual_p -30 virtual_n -35
    ci_bank_p -40 ci_bank_n -45 cx_bank_p -50 cx_bank_n -55
}
set outp_bus_y -66
set outn_bus_y -78
set bus_west 5
set bus_east [expr {($columns + 1) * $pitch - 5}]
set centre [expr {($columns + 1) * $pitch / 2.0}]

# switch rows below the buses, the p side west of the centre and the n side mirrored
# each row's gate resistors lie below its gate and supply lines
set ci_row_y -96.0
set cx_row_y -148.0

# resistor row below the switches, OTA below the resistor row
# each resistor's p and n strips lie symmetric about the row's centre, so Rb and
# Rfb of both sides share one centroid. Rq has one strip a side, one pitch apart.
set strip_pitch 3.5
set row_x 198.0
set row_y -210.0
set strips {
    {VSS VSS} {OUTP rfb_p1} {OUTN rfb_n1} {rfb_n2 rfb_n1} {rfb_p2 rfb_p1}
    {INP rb_p} {INN rb_n} {e1_p virtual_p} {e1_n virtual_n} {e1_n rb_n}
    {e1_p rb_p} {rfb_p2 rfb_p3} {rfb_n2 rfb_n3} {e1_n rfb_n3} {e1_p rfb_p3}
    {VSS VSS}
}
set north_track {INP 1 e1_n 1 INN 2 e1_p 2 rfb_n2 3 rfb_p2 4}
set south_track {rfb_n1 1 rb_n 1 rfb_n3 1 rfb_p1 2 rb_p 2 rfb_p3 2 virtual_n 3 virtual_p 4}
set west_edge -32.0

# the virtual risers line up with the OTA's inputs, which sit on the centre line
set riser_x [dict create e1_p [expr {$centre - 5}] virtual_n [expr {$centre - 2}] \
    virtual_p [expr {$centre + 2}] e1_n [expr {$centre + 5}]]

# the resistor row's ends of Rfb meet the OTA's outputs on these lines
set out_line_y {OUTP -194.0 OUTN -191.0}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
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

# metal4 from one metal3 line to another, with a via at each end
proc jumper {x y1 y2 {width 1.5}} {
    set half [expr {$width / 2.0}]
    paint_box metal4 [expr {$x - $half}] [expr {min($y1, $y2) - 1}] [expr {$x + $half}] [expr {max($y1, $y2) + 1}]
    foreach y [list $y1 $y2] {
        paint_box via3 [expr {$x - $half + 0.2}] [expr {$y - 0.7}] [expr {$x + $half - 0.2}] [expr {$y + 0.7}]
    }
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
# its script also holds the transistor and via procedures that the switches use
source [file join $root layout ota_bq.tcl]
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

# column lines, with a via stack up to the bottom plate on every unit of the line's own net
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
        foreach layer {metal3 metal4} {
            paint_box $layer [expr {$bx - 1}] [expr {$y - 12.2}] [expr {$bx + 1}] [expr {$y + 12.2}]
        }
        foreach layer {via2 via3 via4} {
            paint_box $layer [expr {$bx - 0.8}] [expr {$y - 12}] [expr {$bx + 0.8}] [expr {$y + 12}]
        }
        paint_box via6 [expr {$tx - 1.5}] [expr {$y - 11}] [expr {$tx + 1.5}] [expr {$y + 11}]
        dict set reach $bottom [expr {$y + 12}]
        dict set reach $top [expr {$y + 12}]
    }
    dict for {net y_top} $reach {
        if {[dict exists $bus_y $net]} {
            set lx [expr {$x + [dict get $line_offset $net]}]
            set by [dict get $bus_y $net]
            paint_box metal2 [expr {$lx - 1}] [expr {$by - 1.5}] [expr {$lx + 1}] $y_top
            paint_box via2 [expr {$lx - 0.8}] [expr {$by - 1.2}] [expr {$lx + 0.8}] [expr {$by + 1.2}]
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
        if {[dict exists $out_line_y $net]} {
            set y [dict get $out_line_y $net]
        } else {
            set y [track_y $net]
        }
        paint_box metal2 [expr {$x - 0.5}] [expr {min($head, $y)}] [expr {$x + 0.5}] [expr {max($head, $y)}]
        via_stack $x $y 0.4 via2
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

# amplifier below the resistor row, inputs on the centre line, stubs facing up
set amp_x [expr {$centre - ([lindex [dict get $amp_pin INP] 0] + [lindex [dict get $amp_pin INN] 0]) / 2}]
set amp_top [expr {$row_y - 18}]
set amp_y [expr {$amp_top - $amp_height}]
put_cell ota_bq $amp_x $amp_y

# e1 and virtual risers on metal4 through the switch rows to the buses
# the virtual risers start on the OTA's input stubs and take the Rq strips' tracks on the way
dict for {net x} $riser_x {
    set track [track_y $net]
    set by [dict get $bus_y $net]
    set low $track
    if {[string match virtual_* $net]} {
        set low [expr {$amp_top + 1}]
        paint_box metal3 [expr {$x - 0.3}] [expr {$amp_top - 0.5}] [expr {$x + 0.3}] [expr {$low + 0.6}]
        paint_box via3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$low + 0.25}]
    }
    paint_box metal4 [expr {$x - 0.4}] [expr {$low - 0.5}] [expr {$x + 0.4}] [expr {$by + 1.2}]
    paint_box via3 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
    paint_box via3 [expr {$x - 0.25}] [expr {$by - 1}] [expr {$x + 0.25}] [expr {$by + 1}]
}

# outputs: up to the lines of the Rfb ends, then on TopMetal1 and TopMetal2 to the buses
# OUTN rises 10 um east of its stub, which keeps its TopMetal1 pad clear of the OUTP riser
foreach net {OUTP OUTN} start {3 6.5} {
    lassign [dict get $amp_pin $net] x - layer
    set x [expr {$amp_x + $x}]
    set y [dict get $out_line_y $net]
    paint_box $layer [expr {$x - 0.7}] [expr {$amp_top - 0.5}] [expr {$x + 0.7}] [expr {$y + 0.5}]
    set riser [expr {$net eq "OUTP" ? $x : $x + 10}]
    paint_box metal3 [expr {$row_x + $start}] [expr {$y - 0.5}] [expr {$riser + 1}] [expr {$y + 0.5}]
    via_stack $riser $y 1.5 metal6
    if {$net eq "OUTP"} {
        via_stack $riser $y 1 {via3 via4 via5}
        paint_box metal6 [expr {$riser - 1}] $y [expr {$riser + 1}] $outp_bus_y
    } else {
        via_stack $riser $y 1 {via3 via4 via5 via6}
        paint_box metal7 [expr {$riser - 1.5}] $y [expr {$riser + 1.5}] $outn_bus_y
    }
}

# bank and hold switches
# every switch has its source strips outside, so the inner drain strips with the
# smaller junction face the virtual ground or e1. Each row's drain and source buses
# run on metal3 over both devices, and metal4 trunks between the array's columns
# carry them up to the buses. Gates, VSS and VDD run on lines below each row.
set gate_drop {RG 11 RGB 13.5}
set vss_drop 16
set vdd_drop 18.5
set via_drop 9.6
set resistor_drop 22.5

proc mirrored {side x} {
    global centre
    return [expr {$side eq "p" ? $x : 2 * $centre - $x}]
}

proc put_switch {name type w l fingers x y gate drain source levels {resistor {}}} {
    global gate_drop vss_drop vdd_drop via_drop ota_ring
    # the long switches take metal2 only near their own bus and contacts over the middle half of each finger,
    # which cuts the coupling of a virtual ground or e1 to its bank, a part of Ci or Cx in the 10 MHz range
    set options [expr {$fingers > 2 ? {viasrc -40 viadrn +40 diffcov 50} : {}}]
    ota_mos $name $type $w $l $x $y [string repeat A $fingers] [list A [list $gate $drain]] $source \
        $levels {} A {} source $options
    set fall [expr {$w / 2.0 + 0.22}]
    set pitch [expr {$l + 0.38}]
    set gate_y [expr {$y - [dict get $gate_drop $gate]}]
    set stub [expr {$x + ($fingers % 2 ? 0 : $pitch / 2.0)}]
    if {$resistor eq {}} {
        paint_box metal3 [expr {$stub - 0.15}] [expr {$gate_y - 0.3}] [expr {$stub + 0.15}] [expr {$y - $fall + 0.15}]
        paint_box via2 [expr {$stub - 0.1}] [expr {$gate_y - 0.1}] [expr {$stub + 0.1}] [expr {$gate_y + 0.1}]
    } else {
        set via_y [expr {$y - $via_drop}]
        paint_box metal3 [expr {$stub - 0.15}] [expr {$via_y - 0.25}] [expr {$stub + 0.15}] [expr {$y - $fall + 0.15}]
        paint_box metal3 [expr {$stub - 0.25}] [expr {$via_y - 0.25}] [expr {$stub + 0.25}] [expr {$via_y + 0.25}]
        ota_stack $stub $via_y 3 4
        gate_resistor $resistor $stub $y $gate [expr {$x < $::centre ? 1 : -1}]
    }
    if {$type eq "sg13_hv_nmos"} {
        set ring_bottom [expr {$y - $w / 2.0 - 0.6}]
        paint_box metal1 [expr {$x - 0.5}] [expr {$y - $vss_drop}] [expr {$x + 0.5}] $ring_bottom
    } else {
        set ring [lindex $ota_ring($name) 0]
        set tie [expr {$y - $w / 2.0}]
        ota_via 2 $ring $tie
        paint_box metal3 [expr {$ring - 0.15}] [expr {$y - $vdd_drop}] [expr {$ring + 0.15}] [expr {$tie + 0.15}]
    }
}

# gate resistor below the lines, 24 strips of 16 um in series, its near head on the
# switch's gate stub and its far head on the gate line
proc gate_resistor {name stub y line direction} {
    global gate_drop via_drop resistor_drop
    set count 24
    set span [expr {($count - 1) * 0.98}]
    set head_y [expr {$y - $resistor_drop}]
    ota_res $name 0.5 16 $count [expr {$stub + $direction * $span / 2.0}] $head_y
    paint_box metal4 [expr {$stub - 0.25}] $head_y [expr {$stub + 0.25}] [expr {$y - $via_drop}]
    set far [expr {$stub + $direction * $span}]
    set line_y [expr {$y - [dict get $gate_drop $line]}]
    paint_box metal4 [expr {$far - 0.25}] $head_y [expr {$far + 0.25}] [expr {$line_y + 0.25}]
    paint_box metal3 [expr {$far - 0.25}] [expr {$line_y - 0.25}] [expr {$far + 0.25}] [expr {$line_y + 0.25}]
    ota_via 2 $far $line_y
    ota_via 3 $far $line_y
}

foreach side {p n} {
    set virtual virtual_$side
    set e1 e1_$side
    set ci_bank ci_bank_$side
    set cx_bank cx_bank_$side
    set ci_out [expr {$side eq "p" ? "OUTP" : "OUTN"}]
    set cx_out [expr {$side eq "p" ? "OUTN" : "OUTP"}]
    set y $ci_row_y
    set levels [list $virtual {4 3} $ci_bank {-4 3}]
    put_switch ci_pmos_$side sg13_hv_pmos 15 0.5 200 [mirrored $side 92] $y RG $virtual $ci_bank $levels \
        ci_pmos_gate_$side
    put_switch ci_nmos_$side sg13_hv_nmos 15 0.6 70 [mirrored $side 219] $y RGB $virtual $ci_bank $levels \
        ci_nmos_gate_$side
    foreach net [list $virtual $ci_bank] dy {4 -4} {
        paint_box metal3 [mirrored $side 4] [expr {$y + $dy - 1.5}] [mirrored $side 253] [expr {$y + $dy + 1.5}]
    }

    # trunks between the columns, alternately virtual ground and bank
    for {set k 0} {$k < 8} {incr k} {
        set x [mirrored $side [expr {$k * $pitch + 13}]]
        set net [expr {$k % 2 ? $ci_bank : $virtual}]
        set dy [expr {$k % 2 ? -4 : 4}]
        jumper $x [expr {$y + $dy}] [dict get $bus_y $net] 3
    }

    set y $cx_row_y
    set levels [list $e1 {4 3} $cx_bank {-4 3}]
    put_switch cx_pmos_$side sg13_hv_pmos 15 0.5 160 [mirrored $side 75] $y RG $e1 $cx_bank $levels \
        cx_pmos_gate_$side
    put_switch cx_nmos_$side sg13_hv_nmos 15 0.6 56 [mirrored $side 177.5] $y RGB $e1 $cx_bank $levels \
        cx_nmos_gate_$side
    foreach net [list $e1 $cx_bank] dy {4 -4} {
        paint_box metal3 [mirrored $side 4] [expr {$y + $dy - 1.5}] [mirrored $side 205] [expr {$y + $dy + 1.5}]
    }
    for {set k 0} {$k < 7} {incr k} {
        set x [mirrored $side [expr {$k * $pitch + 18}]]
        set net [expr {$k % 2 ? $cx_bank : $e1}]
        set dy [expr {$k % 2 ? -4 : 4}]
        jumper $x [expr {$y + $dy}] [dict get $bus_y $net] 3
    }

    # hold switches: drains down to the output lines, sources up to their banks
    set levels [list $ci_out {1.2 1.2} $ci_bank {-1.2 1.2}]
    put_switch ci_hold_nmos_$side sg13_hv_nmos 5 0.6 2 [mirrored $side 212] $y RG $ci_out $ci_bank $levels
    put_switch ci_hold_pmos_$side sg13_hv_pmos 15 0.5 2 [mirrored $side 220] $y RGB $ci_out $ci_bank $levels
    paint_box metal3 [mirrored $side 211.4] [expr {$y + 0.6}] [mirrored $side 220.6] [expr {$y + 1.8}]
    paint_box metal3 [mirrored $side 208] [expr {$y - 1.8}] [mirrored $side 221] [expr {$y - 0.6}]
    jumper [mirrored $side 216] [expr {$y + 1.2}] [dict get $out_line_y $ci_out] 1
    jumper [mirrored $side 209] [expr {$y - 1.2}] [expr {$ci_row_y - 4}] 1

    set levels [list $cx_out {1.2 1.2} $cx_bank {-1.2 1.2}]
    put_switch cx_hold_nmos_$side sg13_hv_nmos 5 0.6 2 [mirrored $side 240] $y RG $cx_out $cx_bank $levels
    put_switch cx_hold_pmos_$side sg13_hv_pmos 15 0.5 2 [mirrored $side 248] $y RGB $cx_out $cx_bank $levels
    paint_box metal3 [mirrored $side 239.4] [expr {$y + 0.6}] [mirrored $side 248.6] [expr {$y + 1.8}]
    paint_box metal3 [mirrored $side 234] [expr {$y - 1.8}] [mirrored $side 249] [expr {$y - 0.6}]
    jumper [mirrored $side 244] [expr {$y + 1.2}] [dict get $out_line_y $cx_out] 1
    jumper [mirrored $side 235] [expr {$y - 1.2}] [dict get $bus_y $cx_bank] 3
}

# gate and supply lines of both rows, joined at the west end, VDD through the OTA's rail
set line_east [expr {2 * $centre - 4}]
set vdd_x [expr {$amp_x + $amp_width - 4.5}]
foreach y [list $ci_row_y $cx_row_y] {
    paint_box metal2 -10.5 [expr {$y - 11.5}] $line_east [expr {$y - 10.5}]
    paint_box metal2 -5.5 [expr {$y - 14}] $line_east [expr {$y - 13}]
    paint_box metal1 -21.5 [expr {$y - $vss_drop - 0.5}] $line_east [expr {$y - $vss_drop + 0.5}]
    paint_box via1 -21.3 [expr {$y - $vss_drop - 0.3}] -20.7 [expr {$y - $vss_drop + 0.3}]
    paint_box metal3 0 [expr {$y - $vdd_drop - 0.75}] $line_east [expr {$y - $vdd_drop + 0.75}]
    paint_box via2 -5.2 [expr {$y - 13.8}] -4.8 [expr {$y - 13.2}]
    paint_box via3 [expr {$vdd_x - 0.6}] [expr {$y - $vdd_drop - 0.5}] [expr {$vdd_x + 0.6}] [expr {$y - $vdd_drop + 0.5}]
}
paint_box metal2 -10.5 [expr {$cx_row_y - 11.5}] -9.5 [expr {$ci_row_y - 10.5}]
paint_box metal3 -5.5 [expr {$cx_row_y - 14}] -4.5 [expr {$ci_row_y - 13}]
set vdd_rail [expr {$amp_y + [lindex [dict get $amp_pin VDD] 1]}]
paint_box metal4 [expr {$vdd_x - 1}] $vdd_rail [expr {$vdd_x + 1}] [expr {$ci_row_y - $vdd_drop + 1}]

# VSS down the west side from the dummies to the switch rows, the resistor ring and the OTA
set vss_y [expr {$amp_y + [lindex [dict get $amp_pin VSS] 1]}]
paint_box metal2 -23 [expr {$vss_y - 1}] -19 2
paint_box metal2 -23 [expr {$row_y - 1}] [expr {$ring_west + 0.4}] [expr {$row_y + 1}]
via_stack $ring_west $row_y 0.4 via1
paint_box metal4 [expr {$amp_x - 5}] [expr {$vss_y - 1.5}] [expr {$amp_x + 1}] [expr {$vss_y + 1.5}]
via_stack [expr {$amp_x - 3}] $vss_y 1 {via2 via3}
paint_box metal2 -23 [expr {$vss_y - 1}] [expr {$amp_x - 2}] [expr {$vss_y + 1}]

# ports
put_label INP metal3 [expr {$west_edge + 0.5}] [track_y INP]
put_label INN metal3 [expr {$west_edge + 0.5}] [track_y INN]
put_label OUTP metal6 [expr {$bus_west + 2}] $outp_bus_y
put_label OUTN metal7 [expr {$bus_west + 2}] $outn_bus_y
put_label RG metal2 -10 [expr {$ci_row_y - 11}]
put_label RGB metal2 -3.5 [expr {$ci_row_y - 13.5}]
put_label VSS metal2 -21 [expr {$row_y / 2}]
foreach net {VOCM IB VDD} {
    lassign [dict get $amp_pin $net] x y layer
    put_label $net $layer [expr {$amp_x + $x}] [expr {$amp_y + $y}]
}

# centroid of each group from the array's centre, in pitches
foreach letter {a A b B c C d D} {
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
