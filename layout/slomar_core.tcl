set pitch 0.48
set slice 12.6
set slices 8
set row_cg 6.6
set right [expr {$slice * $slices}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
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
proc column_vias {x y nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set cx [column $x $nf $k]
        rect metal1 [expr {$cx - 0.13}] [expr {$y + $y1 - 0.06}] [expr {$cx + 0.13}] [expr {$y + $y2 + 0.06}]
        rect via1 [expr {$cx - 0.13}] [expr {$y + $y1}] [expr {$cx + 0.13}] [expr {$y + $y2}]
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
proc stack {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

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
    column_vias $x 0 10 0 -2.3 -0.3
    column_vias $x 0 10 1 0.3 2.3
    column_vias $x $row_cg 24 0 -2.3 -0.3
    column_vias $x $row_cg 24 1 0.3 2.3
}

# gate buses
rect metal1 -1.2 -3.7 $right -2.66
rect metal1 -3.0 [expr {$row_cg + 2.66}] $right [expr {$row_cg + 3.2}]

# source, mid and drain straps
rect metal2 -17.5 -4.6 $right -0.2
rect metal2 0 0.2 $right 6.4
rect metal2 0 [expr {$row_cg + 0.2}] $right [expr {$row_cg + 2.4}]
rect metal3 0 [expr {$row_cg + 0.2}] [expr {$right + 2.2}] 12.7
rect via2 0.3 [expr {$row_cg + 0.4}] [expr {$right - 0.3}] [expr {$row_cg + 2.2}]

# last driver stage, nfet beside the common-source row and pfet above it
set x_inv -11.0
device sky130_fd_pr__nfet_01v8 xlastn $x_inv 0 7
device sky130_fd_pr__pfet_01v8 xlastp $x_inv $row_cg 24
gate_ring $x_inv 0 7 2.66
gate_ring $x_inv $row_cg 24 2.705
rect metal1 [expr {$x_inv - 6.3}] 2.66 [expr {$x_inv + 6.3}] [expr {$row_cg - 2.705}]
column_vias $x_inv 0 7 0 -2.3 -0.3
column_vias $x_inv 0 7 1 0.3 2.3
column_vias $x_inv $row_cg 24 1 -2.3 -0.3
column_vias $x_inv $row_cg 24 0 0.3 2.3
rect nwell -17.5 3.4 -4.5 11.0
tap_x nsubdiff nsubdiffcont 10.3 -16.5 -5.5 1
rect metal2 -17.5 0.2 -0.5 6.4
rect metal2 -17.5 [expr {$row_cg + 0.2}] -4.5 11.0
rect via1 -16.2 10.555 -5.8 10.815

# gate_cs from the inverter output to the common-source gate bus
rect metal1 -1.2 -3.7 -0.6 5.0
rect via1 -1.03 3.0 -0.77 5.0

# gate_cg up to metal5 at the left end, bus over the capacitors' lower edge
stack -3.0 [expr {$row_cg + 2.66}] -1.6 10.4
rect metal4 -3.0 [expr {$row_cg + 2.66}] -1.6 15.0
rect via4 -2.89 13.3 -1.71 14.48
rect metal5 -3.2 12.7 76.0 14.7

# capacitors, bottom plates placed from x = 26 j
set y_plate 14.0
proc capacitor {name j {side 22.2} {y 0}} {
    if {$y == 0} {set y $::y_plate}
    box values [expr {26.0 * $j}]um ${y}um [expr {26.0 * $j}]um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
}

# top plate up to the gate_cg bus
proc plate_stub {j} {
    set x [expr {26.0 * $j}]
    rect metal4 [expr {$x + 2.0}] 12.8 [expr {$x + 20.0}] 15.0
}

proc plate_via {j} {
    set x [expr {26.0 * $j}]
    rect via4 [expr {$x + 2.4}] 12.95 [expr {$x + 19.6}] 14.13
}

# bottom plate up to the substrate ring
proc plate_ground {j} {
    set x [expr {26.0 * $j}]
    rect metal3 [expr {$x + 2.0}] 36.0 [expr {$x + 22.0}] 38.5
    rect metal2 [expr {$x + 2.0}] 37.7 [expr {$x + 22.0}] 38.5
    rect via2 [expr {$x + 2.2}] 37.85 [expr {$x + 21.8}] 38.35
    rect via1 [expr {$x + 2.2}] 37.985 [expr {$x + 21.8}] 38.245
}

capacitor xcgnd0 0
plate_stub 0
plate_via 0
plate_ground 0

capacitor xcgnd1 1
plate_stub 1
plate_via 1
plate_ground 1

# cc, bottom plate straight onto the drain strap
capacitor xcc 2
plate_stub 2
plate_via 2
rect metal3 52.0 12.5 76.06 14.5

# cshunt, top plate down to the drain strap
# smaller than the others, placed so that its bottom plate still reaches the substrate ring
set cshunt_side 15.4
capacitor xcshunt 3 $cshunt_side [expr {$y_plate + 22.2 - $cshunt_side}]
plate_ground 3
rect metal4 80.0 11.6 93.0 [expr {$y_plate + 22.2 - $cshunt_side + 2.0}]
rect via3 80.3 11.9 92.7 12.5

# substrate ring, and the source strap onto it
set ring_left -19.5
set ring_right 104.0
set ring_bottom -4.8
set ring_top 38.5
tap_x psubdiff psubdiffcont $ring_bottom $ring_left $ring_right 1
tap_x psubdiff psubdiffcont $ring_top $ring_left $ring_right -1
tap_y psubdiff psubdiffcont $ring_left $ring_bottom $ring_top 1
tap_y psubdiff psubdiffcont $ring_right $ring_bottom $ring_top -1
rect via1 -17.3 [expr {$ring_bottom + 0.255}] [expr {$right - 0.2}] [expr {$ring_bottom + 0.515}]

# ports
pin drain metal3 [expr {$right + 0.4}] 7.0 [expr {$right + 2.0}] 12.8
pin gate_cg metal4 -2.8 11.0 -1.8 13.3
pin gate_cs metal2 -3.0 0.4 -1.0 6.2
pin drive metal1 [expr {$x_inv - 1.0}] 2.8 [expr {$x_inv + 1.0}] 3.7
pin vdrv metal2 -16.0 9.0 -6.0 10.7
pin vss metal2 -16.0 -4.4 -6.0 -3.0

# inner net, so extraction keeps its name
box values 1.0um 3.0um 3.0um 4.0um
label mid c metal2

select top cell
writeall force
gds write slomar_core
quit -noprompt
