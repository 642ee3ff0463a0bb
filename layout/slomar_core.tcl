set pitch 0.48
set slice 12.6
set slices 8
set row_cg 6.6
set right [expr {$slice * $slices}]

# capacitor sizes (um), as in circuit/slomar_core.spice
set cg_w 22.2
set cg_l 22.2
set cc_w 22.2
set cc_l 22.2
set cshunt_w 18.0
set cshunt_l 18.0

# strap widths (um), read by scripts/strap_currents.py
set gate_bus_width 2.0
set feed_width 7.8
set vss_bus_width 5.0
set return_width 4.0
set drain_width 5.9
set drain_metal4_width 5.5
set mid_width 6.2
set vdrv_width 4.2
set gate_cg_width 2.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# a via row that carries a strap's current, noted for the current table
# A long row goes in pieces of at most 4 um with 0.4 um gaps, because Magic's resistance
# extraction joins one contact area to its metals at its centre only.
proc via_row {strap layer x1 y1 x2 y2} {
    set horizontal [expr {$x2 - $x1 >= $y2 - $y1}]
    set length [expr {$horizontal ? $x2 - $x1 : $y2 - $y1}]
    set pieces [expr {int(ceil(($length + 0.4) / 4.4))}]
    set step [expr {($length + 0.4) / $pieces}]
    for {set k 0} {$k < $pieces} {incr k} {
        set start [expr {round($k * $step * 200) / 200.0}]
        set end [expr {$k == $pieces - 1 ? $length : round((($k + 1) * $step - 0.4) * 200) / 200.0}]
        if {$horizontal} {
            rect $layer [grid [expr {$x1 + $start}]] $y1 [grid [expr {$x1 + $end}]] $y2
        } else {
            rect $layer $x1 [grid [expr {$y1 + $start}]] $x2 [grid [expr {$y1 + $end}]]
        }
    }
    lappend ::vias [list $strap $layer $x1 $y1 $x2 $y2]
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc device {model name x y nf} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name w 5 l 0.15 nf $nf guard 0
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move to [expr {round($x * 200) - ($x2 - $x1) / 2}] [expr {round($y * 200) - ($y2 - $y1) / 2}]
    select clear
}

# x of diffusion column k of a device centred at x
proc column {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * $::pitch}]
}

# via1 on every other column, between y1 and y2 above the centre
# The columns' contacts are noted under strap, so that their cuts can be counted.
proc column_vias {x y nf parity y1 y2 {strap ""}} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set cx [column $x $nf $k]
        rect metal1 [expr {$cx - 0.13}] [expr {$y + $y1 - 0.06}] [expr {$cx + 0.13}] [expr {$y + $y2 + 0.06}]
        if {$strap eq ""} {
            rect via1 [expr {$cx - 0.13}] [expr {$y + $y1}] [expr {$cx + 0.13}] [expr {$y + $y2}]
        } else {
            via_row $strap via1 [expr {$cx - 0.13}] [expr {$y + $y1}] [expr {$cx + 0.13}] [expr {$y + $y2}]
            lappend ::vias [list $strap mcon [expr {$cx - 0.13}] [expr {$y - 2.5}] [expr {$cx + 0.13}] [expr {$y + 2.5}]]
        }
    }
}

# gate straps above and below the fingers, joined at both ends
# pad is the distance from the centre to the inner edge of the gate contacts
proc gate_ring {x y nf pad} {
    set edge [expr {$nf / 2.0 * $::pitch + 0.115}]
    set x1 [expr {$x - $edge - 0.46}]
    set x2 [expr {$x + $edge + 0.46}]
    rect metal1 $x1 [expr {$y + $pad}] $x2 [expr {$y + $pad + 0.54}]
    rect metal1 $x1 [expr {$y - $pad - 0.54}] $x2 [expr {$y - $pad}]
    rect metal1 $x1 [expr {$y - $pad}] [expr {$x - $edge - 0.16}] [expr {$y + $pad}]
    rect metal1 [expr {$x + $edge + 0.16}] [expr {$y - $pad}] $x2 [expr {$y + $pad}]
}

# tap along x, contacts on the line y and metal1 offset by side (1 up, -1 down)
proc tap_x {diff contact y x1 x2 side} {
    rect $diff [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect locali $x1 [expr {min($y - 0.085, $y + $side * 0.6)}] $x2 [expr {max($y + 0.085, $y + $side * 0.6)}]
    rect mcon [expr {$x1 + 0.3}] [expr {min($y + $side * 0.3, $y + $side * 0.47)}] [expr {$x2 - 0.3}] [expr {max($y + $side * 0.3, $y + $side * 0.47)}]
    rect metal1 [expr {$x1 + 0.2}] [expr {min($y + $side * 0.24, $y + $side * 0.53)}] [expr {$x2 - 0.2}] [expr {max($y + $side * 0.24, $y + $side * 0.53)}]
}

proc tap_y {diff contact x y1 y2 side} {
    rect $diff [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect locali [expr {min($x - 0.085, $x + $side * 0.6)}] $y1 [expr {max($x + 0.085, $x + $side * 0.6)}] $y2
    rect mcon [expr {min($x + $side * 0.3, $x + $side * 0.47)}] [expr {$y1 + 0.3}] [expr {max($x + $side * 0.3, $x + $side * 0.47)}] [expr {$y2 - 0.3}]
    rect metal1 [expr {min($x + $side * 0.24, $x + $side * 0.53)}] [expr {$y1 + 0.2}] [expr {max($x + $side * 0.24, $x + $side * 0.53)}] [expr {$y2 - 0.2}]
}

# via1 to via3 on one spot, metal1 to metal4
proc stack {strap x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    foreach layer {via1 via2 via3} {
        via_row $strap $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

set vias {}
file delete -force build/layout
file mkdir build/layout
cd build/layout
load slomar_core -force
snap internal

# switch slices: common source below, common gate above, mid node between on metal2
for {set i 0} {$i < $slices} {incr i} {
    set x [expr {($i + 0.5) * $slice}]
    device sky130_fd_pr__nfet_01v8_lvt xcs$i $x 0 10
    device sky130_fd_pr__nfet_01v8 xcg$i $x $row_cg 24
    gate_ring $x 0 10 2.66
    gate_ring $x $row_cg 24 2.66
    column_vias $x 0 10 0 -2.3 -0.3 vss
    column_vias $x 0 10 1 0.3 2.3 mid
    column_vias $x $row_cg 24 0 -2.3 -0.3 mid_cg
    column_vias $x $row_cg 24 1 0.3 2.3 drain
}

# gate buses
set gate_bus_top -2.66
set gate_bus_bottom [expr {$gate_bus_top - $gate_bus_width}]
set feed_right -0.6
set feed_left [expr {$feed_right - $feed_width}]
rect metal1 $feed_left $gate_bus_bottom $right $gate_bus_top
rect metal1 -3.0 [expr {$row_cg + 2.66}] $right [expr {$row_cg + 3.2}]

# vss bus over the common-source row, metal2 to metal4
set vss_top -0.2
set vss_bottom [expr {$vss_top - $vss_bus_width}]
set ring_left -19.5
set left_strap [expr {$ring_left + 0.8}]

# capacitor slots, bottom plates from y_plate
# Slots are placed by index and not one after another, so a capacitor left out moves no other part.
set y_plate 14.0
set cap_pitch [expr {max($cg_w, $cc_w, $cshunt_w) + 3.8}]
set cap_top [expr {$y_plate + max($cg_l, $cc_l, $cshunt_l) + 0.4}]
set cshunt_x [expr {3 * $cap_pitch}]
set right_strap [expr {max($cshunt_x + $cshunt_w + 1.86, $right + 2.2) + 0.5}]
set right_strap_end [expr {$right_strap + $return_width}]

rect metal2 -17.5 [expr {$vss_bottom - 0.2}] $right_strap_end $vss_top
rect metal3 $left_strap $vss_bottom $right_strap_end $vss_top
rect metal4 $left_strap $vss_bottom $right_strap_end $vss_top
via_row vss via2 -17.3 [expr {$vss_bottom + 0.65}] [expr {$right_strap_end - 0.2}] -2.55
via_row vss via3 [expr {$left_strap + 0.2}] -2.4 [expr {$right_strap_end - 0.2}] [expr {$vss_top - 0.2}]

# mid and drain straps
rect metal2 0 0.2 $right [expr {0.2 + $mid_width}]
rect metal2 0 [expr {$row_cg + 0.2}] $right [expr {$row_cg + 2.4}]
rect metal3 0 [expr {$row_cg + 0.2}] [expr {$right + 2.2}] [expr {$row_cg + 0.2 + $drain_width}]
rect metal4 0 [expr {$row_cg + 0.2}] [expr {$right + 2.2}] [expr {$row_cg + 0.2 + $drain_metal4_width}]
via_row drain via2 0.3 [expr {$row_cg + 0.4}] [expr {$right - 0.3}] [expr {$row_cg + 2.2}]
via_row drain via3 0.3 [expr {$row_cg + 2.6}] [expr {$right + 1.9}] [expr {$row_cg + $drain_metal4_width}]

# last driver stage, nfet beside the common-source row and pfet above it
set x_inv -11.0
device sky130_fd_pr__nfet_01v8 xlastn $x_inv 0 7
device sky130_fd_pr__pfet_01v8 xlastp $x_inv $row_cg 24
gate_ring $x_inv 0 7 2.66
gate_ring $x_inv $row_cg 24 2.705
rect metal1 [expr {$x_inv - 6.3}] 2.66 [expr {$x_inv + 6.3}] [expr {$row_cg - 2.705}]
column_vias $x_inv 0 7 0 -2.3 -0.3 vss
column_vias $x_inv 0 7 1 0.3 2.3
column_vias $x_inv $row_cg 24 1 -2.3 -0.3
column_vias $x_inv $row_cg 24 0 0.3 2.3 vdrv
rect nwell -17.5 3.4 -4.5 11.0
tap_x nsubdiff nsubdiffcont 10.3 -16.5 -5.5 1
rect metal2 -17.5 0.2 -0.5 6.4
rect metal2 -17.5 [expr {$row_cg + 0.2}] -4.5 [expr {$row_cg + 0.2 + $vdrv_width}]
rect via1 -16.2 10.555 -5.8 10.815

# gate_cs feed, from the inverter output strap (metal2) down to the common-source gate bus
rect metal1 $feed_left $gate_bus_bottom $feed_right 2.3
via_row gate_cs via1 [expr {$feed_left + 0.2}] 0.4 [expr {$feed_right - 0.2}] 2.2

# gate_cg up to metal5 at the left end, bus over the capacitors' lower edge
# The stack carries the whole gate_cg current (about 2.8 mA rms at ff_cold), so it is wide enough for many cuts.
stack gate_cg -3.8 [expr {$row_cg + 2.66}] -1.0 11.4
rect metal4 -3.8 [expr {$row_cg + 2.66}] -1.0 15.0
rect metal4 -3.8 12.7 -0.4 15.0
via_row gate_cg via4 -3.8 12.7 -0.4 14.7
rect metal5 -3.8 12.7 [expr {2 * $cap_pitch + $cc_w + 1.8}] [expr {12.7 + $gate_cg_width}]

# capacitors, each at the lower left of its slot
proc capacitor {name j w l} {
    set x [expr {$::cap_pitch * $j}]
    box values ${x}um ${::y_plate}um ${x}um ${::y_plate}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

# top plate up to the gate_cg bus
proc plate_stub {j w} {
    set x [expr {$::cap_pitch * $j}]
    rect metal4 [expr {$x + 2.0}] 12.8 [expr {$x + $w - 2.2}] 15.0
}

proc plate_via {j w} {
    set x [expr {$::cap_pitch * $j}]
    rect via4 [expr {$x + 2.4}] 12.95 [expr {$x + $w - 2.6}] 14.13
}

# bottom plate up to the vss return strap, from the plate's own via3 column on its right edge
proc plate_ground {j w l} {
    set x [expr {$::cap_pitch * $j + $w + 1.36}]
    rect metal4 $x [expr {$::y_plate + 0.06}] [expr {$x + 2.14}] [expr {$::cap_top + 0.5}]
}

capacitor xcgnd0 0 $cg_w $cg_l
plate_stub 0 $cg_w
plate_via 0 $cg_w
plate_ground 0 $cg_w $cg_l

capacitor xcgnd1 1 $cg_w $cg_l
plate_stub 1 $cg_w
plate_via 1 $cg_w
plate_ground 1 $cg_w $cg_l

# cc, bottom plate straight onto the drain strap
capacitor xcc 2 $cc_w $cc_l
plate_stub 2 $cc_w
plate_via 2 $cc_w
rect metal3 [expr {2 * $cap_pitch}] 12.5 [expr {2 * $cap_pitch + $cc_w + 1.86}] 14.5

# cshunt, top plate down to the drain strap, bottom plate across to the right return strap
capacitor xcshunt 3 $cshunt_w $cshunt_l
rect metal4 [expr {$cshunt_x + 2.0}] 11.6 [expr {$cshunt_x + $cshunt_w - 2.2}] 15.0
via_row cshunt via3 [expr {$cshunt_x + 2.3}] 11.9 [expr {$cshunt_x + $cshunt_w - 2.5}] 12.5
rect metal4 [expr {$cshunt_x + $cshunt_w + 1.36}] [expr {$y_plate + 0.06}] $right_strap [expr {$y_plate + $cshunt_l + 0.34}]

# vss return straps over the capacitors and down both sides to the bus
set return_bottom [expr {$cap_top + 0.5}]
set return_top [expr {$return_bottom + $return_width}]
rect metal4 $left_strap $return_bottom $right_strap_end $return_top
rect metal4 $left_strap $vss_bottom [expr {$left_strap + $return_width}] $return_top
rect metal4 $right_strap $vss_bottom $right_strap_end $return_top

# substrate ring, and the source strap onto it
set ring_right [expr {$right_strap_end + 0.8}]
set ring_bottom [expr {$vss_bottom - 0.4}]
set ring_top [expr {$return_top + 0.8}]
tap_x psubdiff psubdiffcont $ring_bottom $ring_left $ring_right 1
tap_x psubdiff psubdiffcont $ring_top $ring_left $ring_right -1
tap_y psubdiff psubdiffcont $ring_left $ring_bottom $ring_top 1
tap_y psubdiff psubdiffcont $ring_right $ring_bottom $ring_top -1
rect via1 -17.3 [expr {$ring_bottom + 0.255}] [expr {$right_strap_end - 0.2}] [expr {$ring_bottom + 0.515}]

# ports
pin drain metal3 [expr {$right + 0.4}] 7.0 [expr {$right + 2.0}] 12.5
pin gate_cg metal4 -2.8 11.0 -1.8 13.3
pin gate_cs metal2 -3.0 0.4 -1.0 6.2
pin drive metal1 [expr {$x_inv - 1.0}] 2.8 [expr {$x_inv + 1.0}] 3.7
pin vdrv metal2 -16.0 9.0 -6.0 10.7
pin vss metal4 $left_strap $vss_bottom $right_strap_end $vss_top

# inner net, so extraction keeps its name
box values 1.0um 3.0um 3.0um 4.0um
label mid c metal2

# via rows of the straps, for scripts/strap_currents.py
set stream [open slomar_core_vias.txt w]
foreach row $vias {
    puts $stream $row
}
close $stream

select top cell
writeall force
gds write slomar_core
quit -noprompt
