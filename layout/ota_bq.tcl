proc ota_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc ota_paint {layer x1 y1 x2 y2} {
    box values [ota_um [expr {min($x1, $x2)}]] [ota_um [expr {min($y1, $y2)}]] \
        [ota_um [expr {max($x1, $x2)}]] [ota_um [expr {max($y1, $y2)}]]
    paint $layer
}

proc ota_horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    ota_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc ota_vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    ota_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# via from metal n to metal n+1, cut area dx by dy centred on x y
proc ota_via {n x y {dx 0.2} {dy 0.2}} {
    set half_x [expr {$dx / 2.0}]
    set half_y [expr {$dy / 2.0}]
    box values [ota_um [expr {$x - $half_x}]] [ota_um [expr {$y - $half_y}]] \
        [ota_um [expr {$x + $half_x}]] [ota_um [expr {$y + $half_y}]]
    # the via procs of the kit read the box in internal units
    set saved [units]
    units internal
    sg13g2::via${n}_draw
    units {*}$saved
}

# via stack with landing pads large enough for the metal area rules
proc ota_stack {x y low high} {
    for {set n $low} {$n < $high} {incr n} {
        ota_via $n $x $y
        if {$n > $low} {
            ota_paint m$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
    ota_paint m$high [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# generated cell placed with its origin at x y
proc ota_place {name cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ota_um $x] [ota_um $y]
    identify $name
}

# finger order A B B A A B B A ... over count gates
proc ota_abba {count} {
    set pattern ""
    for {set i 0} {$i < $count} {incr i} {
        append pattern [expr {(($i + 1) / 2) % 2 ? "B" : "A"}]
    }
    return $pattern
}

# one row of fingers in a guard ring.  pattern holds a letter per finger,
# roles maps a letter to {gate drain}, and X marks a dummy.  Each source or
# drain net gets a metal3 bus along the row (levels: net -> {dy width}), and
# the gates of the letters in top and bottom get a bus above or below.  The
# ring joins the bus of net ring, when one is named.  outer names the net of
# the strips at the ends of the row, the first finger's drain or the source.
# options go to the generator as they are.
proc ota_mos {name type w l x y pattern roles source levels top bottom ring {outer drain} {options {}}} {
    global ota_bus ota_ring
    set fingers [string length $pattern]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers \
        guard 1 gate_ring 0 conn_gates 0 viagate 100 doports 0 \
        viagl 100 viagr 100 full_metal 1 {*}$options]
    ota_place $name $cell $x $y

    set pitch [expr {$l + 0.38}]
    set x_first [expr {$x - $fingers * $pitch / 2.0}]
    set x_last [expr {$x_first + $fingers * $pitch}]

    # net of each source and drain strip
    set strips {}
    set first [string first [string trimleft $pattern X] $pattern]
    set previous [lindex [dict get $roles [string index $pattern $first]] 1]
    if {$outer eq "source"} {set previous $source}
    for {set i 0} {$i <= $first} {incr i} {lappend strips $previous}
    for {set i $first} {$i < $fingers} {incr i} {
        set letter [string index $pattern $i]
        if {$letter ne "X"} {
            set drain [lindex [dict get $roles $letter] 1]
            if {$previous ne $source && $previous ne $drain} {
                error "$name: finger $i would share the drain strip $previous"
            }
            set previous [expr {$previous eq $source ? $drain : $source}]
        }
        lappend strips $previous
    }

    set ring_left [expr {$x_first - 0.51}]
    set ring_right [expr {$x_last + 0.51}]
    set ota_ring($name) [list $ring_left $ring_right]

    # source and drain buses
    dict for {net level} $levels {
        lassign $level dy width
        set y_bus [expr {$y + $dy}]
        set xs {}
        for {set j 0} {$j <= $fingers} {incr j} {
            if {[lindex $strips $j] eq $net} {
                set x_strip [expr {$x_first + $j * $pitch}]
                lappend xs $x_strip
                ota_via 2 $x_strip $y_bus 0.2 [expr {$width - 0.1}]
            }
        }
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set x1 [expr {min([lindex $xs 0] - 0.15, $middle - 0.6)}]
        set x2 [expr {max([lindex $xs end] + 0.15, $middle + 0.6)}]
        if {$net eq $ring} {
            set x1 $ring_left
            set x2 $ring_right
            ota_via 2 $ring_left $y_bus 0.2 [expr {$width - 0.1}]
            ota_via 2 $ring_right $y_bus 0.2 [expr {$width - 0.1}]
        }
        ota_horizontal m3 $y_bus $x1 $x2 $width
        set ota_bus($name,$net) [list $y_bus $x1 $x2 $width]
    }

    # gate buses
    set half_pad [expr {($l - 0.22) / 2.0}]
    foreach side {top bottom} sign {1 -1} {
        set y_gate [expr {$y + $sign * ($w / 2.0 + 0.22)}]
        set xs {}
        for {set i 0} {$i < $fingers} {incr i} {
            set letter [string index $pattern $i]
            set x_gate [expr {$x_first + ($i + 0.5) * $pitch}]
            # the gate pads from the generator fall short of the metal2 area rule
            ota_paint m2 [expr {$x_gate - $half_pad}] [expr {$y_gate - $sign * 0.145}] \
                [expr {$x_gate + $half_pad}] [expr {$y_gate + $sign * 0.445}]
            if {[lsearch [set $side] $letter] >= 0} {
                lappend xs $x_gate
                ota_via 2 $x_gate $y_gate
            } elseif {$letter eq "X" && $side eq "top"} {
                # dummy gate to its outer strip, so LVS drops the dummy as shorted
                set x_end [expr {$i == 0 ? $x_first : $x_last}]
                set y_edge [expr {$y + $w / 2.0}]
                ota_paint m2 [expr {$x_end - 0.1}] [expr {$y_edge - 0.2}] \
                    [expr {$x_end + 0.1}] [expr {$y_edge + 0.365}]
                ota_paint m2 $x_end [expr {$y_edge + 0.075}] $x_gate [expr {$y_edge + 0.365}]
            }
        }
        if {$xs ne {}} {
            set x1 [expr {[lindex $xs 0] - 0.15}]
            set x2 [expr {[lindex $xs end] + 0.15}]
            ota_horizontal m3 $y_gate $x1 $x2 0.3
            set ota_bus($name,$side) [list $y_gate $x1 $x2 0.3]
        }
    }
}

# rppd strips side by side, joined in series on metal1 at alternate ends so
# that both terminals of an even count sit on the top heads at y_top
proc ota_res {name w l count x y_top} {
    global ota_pin
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l nx $count \
        bar 0 guard 0 vias 0 doports 0]
    set y_head [expr {$l / 2.0 + 0.24}]
    set y [expr {$y_top - $y_head}]
    ota_place $name $cell $x $y
    set pitch [expr {$w + 0.48}]
    set x_first [expr {$x - ($count - 1) * $pitch / 2.0}]
    set half [expr {$w / 2.0 - 0.02}]
    set y_inner [expr {$l / 2.0 + 0.095}]
    set y_outer [expr {$l / 2.0 + 0.385}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set sign [expr {$k % 2 ? 1 : -1}]
        ota_paint m1 [expr {$x_first + $k * $pitch - $half}] [expr {$y + $sign * $y_inner}] \
            [expr {$x_first + ($k + 1) * $pitch + $half}] [expr {$y + $sign * $y_outer}]
    }
    foreach k [list 0 [expr {$count - 1}]] terminal {a b} {
        set x_strip [expr {$x_first + $k * $pitch}]
        ota_stack $x_strip $y_top 1 4
        set ota_pin($name,$terminal) [list $x_strip $y_top]
    }
}

# mim capacitor centred on x y.  The bottom plate leaves on a metal5 tab and
# the top plate on a topmetal1 tab over a metal5 island, each down to a metal4
# pad on its lane (an x beside the capacitor).
proc ota_cap {name side x y bottom_lane top_lane} {
    global ota_pin
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
    ota_place $name $cell $x $y
    set half_bottom [expr {$side / 2.0 + 0.6}]
    set half_top [expr {$side / 2.0 - 0.2}]

    set sign [expr {$bottom_lane < $x ? -1 : 1}]
    ota_paint m5 [expr {$x + $sign * ($half_bottom - 0.2)}] [expr {$y - 1.0}] \
        [expr {$bottom_lane + $sign * 0.5}] [expr {$y + 1.0}]
    ota_via 4 $bottom_lane $y 0.5 0.5
    ota_paint m4 [expr {$bottom_lane - 0.3}] [expr {$y - 0.4}] [expr {$bottom_lane + 0.3}] [expr {$y + 0.4}]
    set ota_pin($name,bottom) [list $bottom_lane $y]

    set sign [expr {$top_lane < $x ? -1 : 1}]
    ota_paint m6 [expr {$x + $sign * ($half_top - 0.5)}] [expr {$y - 1.0}] \
        [expr {$top_lane + $sign * 1.0}] [expr {$y + 1.0}]
    ota_paint m5 [expr {$top_lane - 1.0}] [expr {$y - 1.0}] [expr {$top_lane + 1.0}] [expr {$y + 1.0}]
    ota_via 5 $top_lane $y 0.62 0.62
    ota_via 4 $top_lane $y 0.5 0.5
    ota_paint m4 [expr {$top_lane - 0.3}] [expr {$y - 0.4}] [expr {$top_lane + 0.3}] [expr {$y + 0.4}]
    set ota_pin($name,top) [list $top_lane $y]
}

# vertical metal4 line at x through metal3 stops, each a {row net} key of
# ota_bus or the y of a channel track, optionally running on to y_end
proc ota_trunk {x width stops {y_end {}}} {
    global ota_bus
    set ys {}
    foreach stop $stops {
        if {[string is double -strict $stop]} {
            set y_stop $stop
            set height 0.5
        } else {
            lassign $ota_bus([join $stop ,]) y_stop x1 x2 height
        }
        lappend ys $y_stop
        ota_via 3 $x $y_stop [expr {max(0.2, $width - 0.1)}] [expr {max(0.2, $height - 0.1)}]
    }
    if {$y_end ne {}} {lappend ys $y_end}
    ota_vertical m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $width
}

proc ota_label {net layer x y} {
    box values [ota_um [expr {$x - 0.1}]] [ota_um [expr {$y - 0.1}]] \
        [ota_um [expr {$x + 0.1}]] [ota_um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

proc ota_bq_draw {} {
    global ota_bus ota_pin ota_ring
    array unset ota_bus
    array unset ota_pin
    array unset ota_ring
    cellname create ota_bq
    load ota_bq
    select clear

    set width 223.0
    set height 111.5

    # row centres
    set y_drive2 12.0
    set y_drive1 28.0
    set y_nmos 43.0
    set y_pair2 72.0
    set y_pair1 84.5
    set y_pmos 99.7

    # second-stage drivers, common centroid over two rows
    set drive [ota_abba 51]
    set roles {A {first_p OUTP} B {first_n OUTN}}
    set levels {OUTP {4 2.5} VSS {0 2.5} OUTN {-4 2.5}}
    ota_mos drive1 sg13_hv_nmos 13 2 159.6 $y_drive1 $drive $roles VSS $levels A B VSS
    ota_mos drive2 sg13_hv_nmos 13 2 159.6 $y_drive2 [string map {A B B A} $drive] \
        $roles VSS $levels A B VSS

    # first-stage loads, bias mirror, common-mode amplifier
    ota_mos load sg13_hv_nmos 10 2 144.6 $y_nmos [ota_abba 26] \
        {A {first_cm first_p} B {first_cm first_n}} VSS \
        {first_p {3 1.5} VSS {0 1.5} first_n {-3 1.5}} {A B} {} VSS
    ota_mos bias sg13_hv_nmos 6 2 183.6 $y_nmos [ota_abba 4] \
        {A {IB IB} B {IB pbias}} VSS \
        {IB {1.9 1.2} VSS {0 1.2} pbias {-1.9 1.2}} {A B} {} VSS
    ota_mos cmtail sg13_hv_nmos 6 2 198.8 $y_nmos AAAAAA \
        {A {IB cm_tail}} VSS {cm_tail {0 1.2} VSS {-1.9 1.2}} A {} VSS
    ota_mos cmpair sg13_hv_nmos 10 1 214.8 $y_nmos [ota_abba 8] \
        {A {VOCM cm_gate} B {sense_cm cm_other}} cm_tail \
        {cm_gate {3 1.5} cm_tail {0 1.5} cm_other {-3 1.5}} A B {}

    # input pair in its own well on the tail, ABBA over BAAB in pairs of fingers
    # that share a drain.  The rows then end on tail strips, so the dummy at each
    # end has drain, gate and source on the tail and adds no junction to first_p
    # or first_n, which Magic would otherwise load with the whole shared drain.
    set pair X[string map {A AA B BB} [ota_abba 70]]X
    set roles {A {INP first_p} B {INN first_n}}
    set levels {first_p {3 2} tail {0 2} first_n {-3 2}}
    ota_mos pair1 sg13_hv_pmos 10 0.7 144.0 $y_pair1 $pair $roles tail $levels A B tail source
    ota_mos pair2 sg13_hv_pmos 10 0.7 144.0 $y_pair2 [string map {A B B A} $pair] \
        $roles tail $levels A B tail source

    # tail source, bias diode, second-stage sources, common-mode loads
    ota_mos tail sg13_hv_pmos 10 1 120.0 $y_pmos [string repeat A 36] \
        {A {pbias tail}} VDD {tail {2.5 2} VDD {-2.5 2}} A {} VDD
    ota_mos pdiode sg13_hv_pmos 10 1 149.5 $y_pmos AA \
        {A {pbias pbias}} VDD {pbias {2.5 2} VDD {-2.5 2}} A {} VDD
    ota_mos source sg13_hv_pmos 6 0.5 182.4 $y_pmos [ota_abba 64] \
        {A {cm_gate OUTP} B {cm_gate OUTN}} VDD \
        {OUTP {1.9 1.2} VDD {0 1.2} OUTN {-1.9 1.2}} {A B} {} VDD
    ota_mos cmload sg13_hv_pmos 6 0.5 214.8 $y_pmos AB \
        {A {cm_gate cm_gate} B {cm_other cm_other}} VDD \
        {cm_gate {1.9 1.2} VDD {0 1.2} cm_other {-1.9 1.2}} A B VDD

    # resistors, p side mirrored into n side about x = 48
    ota_res rsensep 1 28.75 4 14.2 47.0
    ota_res rzerop 2 10 2 20.7 47.0
    ota_res rfirstp 0.5 16 24 36.0 47.0
    ota_res rfirstn 0.5 16 24 60.0 47.0
    ota_res rzeron 2 10 2 75.3 47.0
    ota_res rsensen 1 28.75 4 81.8 47.0

    # capacitors, p column mirrored into n column about x = 32
    ota_cap cfirstp 12 16.4 67.2 6.2 27.2
    ota_cap csensep 14 16.4 82.2 4.8 28.6
    ota_cap cmillerp 16 16.4 99.2 3.4 30.0
    ota_cap cfirstn 12 47.6 67.2 57.8 36.8
    ota_cap csensen 14 47.6 82.2 59.2 35.4
    ota_cap cmillern 16 47.6 99.2 60.6 34.0

    # supply rails
    ota_paint m4 0 0 $width 3.0
    ota_paint m4 0 [expr {$height - 3.0}] $width $height
    set y_vdd [expr {$height - 1.5}]

    # channel tracks between the nmos rows and the input pair
    set track [dict create]
    foreach net {zero first_p first_n first_cm sense_cm OUTP OUTN} k {0 1 2 3 4 5 6} {
        dict set track $net [expr {51.0 + 1.3 * $k}]
    }
    foreach {net x1 x2} {
        zero 3.1 19.8  zero 60.3 76.9  first_p 21.6 150.4  first_n 36.5 153.4
        first_cm 5.9 120.3  sense_cm 4.5 215.1  OUTP 11.6 170.8  OUTN 33.7 173.8
    } {
        ota_horizontal m3 [dict get $track $net] $x1 $x2 0.6
    }

    # passives up and down to their tracks
    foreach {pin net} {
        rsensep,a OUTP  rsensep,b sense_cm  rzerop,a zero  rzerop,b first_p
        rfirstp,a first_p  rfirstp,b first_cm  rfirstn,a first_cm  rfirstn,b first_n
        rzeron,a first_n  rzeron,b zero  rsensen,a sense_cm  rsensen,b OUTN
        cfirstp,bottom first_cm  cfirstp,top first_p  csensep,bottom sense_cm  csensep,top OUTP
        cmillerp,bottom zero  cmillerp,top OUTP  cfirstn,bottom first_cm  cfirstn,top first_n
        csensen,bottom sense_cm  csensen,top OUTN  cmillern,bottom zero  cmillern,top OUTN
    } {
        lassign $ota_pin($pin) x y
        ota_trunk $x 0.6 [list [dict get $track $net]] $y
    }

    # first-stage outputs
    ota_trunk 150.0 0.8 [list {pair1 first_p} {pair2 first_p} {load first_p} \
        {drive1 top} {drive2 top} [dict get $track first_p]]
    ota_trunk 153.0 0.8 [list {pair1 first_n} {pair2 first_n} {load first_n} \
        {drive1 bottom} {drive2 bottom} [dict get $track first_n]]

    # outputs and inputs up to the top edge
    set y_port [expr {$height - 4.0}]
    ota_trunk 170.0 1.5 [list {drive2 OUTP} {drive1 OUTP} {source OUTP} \
        [dict get $track OUTP]] $y_port
    ota_trunk 173.0 1.5 [list {drive2 OUTN} {drive1 OUTN} {source OUTN} \
        [dict get $track OUTN]] $y_port
    ota_trunk 80.0 0.6 [list {pair2 top} {pair1 top}] $y_port
    ota_trunk 84.0 0.6 [list {pair2 bottom} {pair1 bottom}] $y_port

    # tail
    foreach x {100.0 115.0 130.0} {
        ota_trunk $x 1.0 [list {pair2 tail} {pair1 tail} {tail tail}]
    }

    # first-stage midpoint
    ota_trunk 120.0 0.5 [list {load top} [dict get $track first_cm]]

    # bias: tail gate and pmos diode on one bus above the sources, fed by MPSINK
    lassign $ota_bus(pdiode,top) y_pbias
    ota_horizontal m3 $y_pbias 140.0 184.0 0.3
    ota_trunk 150.7 0.5 [list {pdiode pbias} {pdiode top}]
    ota_trunk 183.6 0.5 [list {bias pbias} $y_pbias]
    ota_trunk 181.0 0.5 [list {bias IB} {bias top}]
    lassign $ota_bus(bias,top) y_ib
    ota_horizontal m3 $y_ib 187.0 193.5 0.3

    # common-mode loop
    lassign $ota_bus(cmload,cm_gate) y_cm_gate
    lassign $ota_bus(cmload,cm_other) y_cm_other
    lassign $ota_bus(cmload,top) y_cm_top
    lassign $ota_bus(cmload,bottom) y_cm_bottom
    ota_horizontal m3 $y_cm_gate 212.0 214.0 1.2
    ota_horizontal m3 $y_cm_top 210.0 214.5 0.3
    ota_horizontal m3 $y_cm_other 215.5 217.8 1.2
    ota_horizontal m3 $y_cm_bottom 215.0 217.8 0.3
    ota_trunk 212.26 0.5 [list {cmpair cm_gate} {cmload cm_gate} {cmload top}]
    ota_trunk 217.5 0.5 [list {cmpair cm_other} {cmload cm_other} {cmload bottom}]
    ota_trunk 214.8 0.5 [list {cmpair bottom} [dict get $track sense_cm]]
    lassign $ota_bus(cmtail,cm_tail) y_cm_tail
    ota_horizontal m3 $y_cm_tail 206.0 210.8 1.2

    # the cmpair ring has no VSS bus of its own and is tied to the cmtail ring on metal1
    ota_horizontal m1 [expr {$y_nmos - 1.0}] [lindex $ota_ring(cmtail) 1] [lindex $ota_ring(cmpair) 0] 0.5

    # VOCM and IB out to the right edge
    lassign $ota_bus(cmpair,top) y_vocm
    ota_horizontal m3 $y_vocm 214.0 $width 0.3
    set y_ib_out [expr {$y_nmos + 6.2}]
    ota_trunk 205.0 0.5 [list {cmtail top} $y_ib_out]
    ota_horizontal m3 $y_ib_out 204.7 $width 0.3

    # ground
    foreach x {102.0 108.0 210.0 216.0} {
        ota_trunk $x 1.0 [list {drive1 VSS} {drive2 VSS}] 1.5
    }
    foreach x {116.0 126.0 136.0 143.0 160.0 165.0} {
        ota_trunk $x 1.0 [list {load VSS} {drive1 VSS} {drive2 VSS}] 1.5
    }
    ota_trunk 186.5 1.0 [list {bias VSS} {drive1 VSS} {drive2 VSS}] 1.5
    foreach x {195.0 200.0} {
        ota_trunk $x 1.0 [list {cmtail VSS} {drive1 VSS} {drive2 VSS}] 1.5
    }

    # supply
    foreach x {98.0 108.0 122.0 138.0} {
        ota_trunk $x 1.0 [list {tail VDD}] $y_vdd
    }
    ota_trunk 149.5 0.8 [list {pdiode VDD}] $y_vdd
    foreach x {158.0 165.0 178.0 190.0 200.0 207.0} {
        ota_trunk $x 1.0 [list {source VDD}] $y_vdd
    }
    ota_trunk 214.8 0.5 [list {cmload VDD}] $y_vdd

    # signal ports on metal3 stubs that pass under the VDD rail to the top edge
    foreach {net x stub} {INP 80.0 0.6 INN 84.0 0.6 OUTP 170.0 1.4 OUTN 173.0 1.4} {
        ota_via 3 $x $y_port [expr {$stub - 0.1}] 0.5
        ota_vertical m3 $x [expr {$y_port - 0.4}] $height $stub
        ota_label $net m3 $x [expr {$height - 0.3}]
    }
    ota_label VOCM m3 [expr {$width - 0.3}] $y_vocm
    ota_label IB m3 [expr {$width - 0.3}] $y_ib_out
    ota_label VDD m4 1.0 $y_vdd
    ota_label VSS m4 1.0 1.5

    select clear
}

# drawing leaves ota_bq loaded, so a parent cell must be loaded again afterwards
if {[cellname list exists ota_bq] eq 0} {
    ota_bq_draw
}
