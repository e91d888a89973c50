drc off
snap internal
cellname rename (UNNAMED) int1

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {w 0.4} {h 0.4}} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $layer]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $layer]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    rect $lower [expr {$x - $hw - 0.1}] [expr {$y - $hh - 0.1}] [expr {$x + $hw + 0.1}] [expr {$y + $hh + 0.1}]
    rect $upper [expr {$x - $hw - 0.1}] [expr {$y - $hh - 0.1}] [expr {$x + $hw + 0.1}] [expr {$y + $hh + 0.1}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc stack {x y layers {size 1.2}} {
    foreach layer $layers {via $layer $x $y $size $size}
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {generator instance x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $instance {*}$args
}

# RESISTOR ARRAY
# Two rows of equal res_high_po strips. Every unit has half of its segments in each row, and the
# lower row mirrors the upper one through the array centre, so all units share one centroid.
set seg_l 76.95
set pitch 1.89
set dummies 2
set order {RDP0 RDN0 RDP1 RDN1 RDP2 RDN2 RDP3 RIP RIN RDN3 RDP4 RDN4 RDP5 RDN5 RDP6 RDN6}
set units {
    RIP  {2 inp vgp}   RIN  {2 inn vgn}
    RDP0 {14 d1p0 vgn} RDP1 {14 d1p1 vgn} RDP2 {14 d1p2 vgn} RDP3 {14 d1p3 vgn}
    RDP4 {14 d1p4 vgn} RDP5 {14 d1p5 vgn} RDP6 {14 d1p6 vgn}
    RDN0 {14 d1n0 vgp} RDN1 {14 d1n1 vgp} RDN2 {14 d1n2 vgp} RDN3 {14 d1n3 vgp}
    RDN4 {14 d1n4 vgp} RDN5 {14 d1n5 vgp} RDN6 {14 d1n6 vgp}
}
set active 0
foreach name $order {incr active [expr {[lindex [dict get $units $name] 0] / 2}]}
set columns [expr {$active + 2 * $dummies}]
set tracks [llength $order]

# row geometry relative to the generator's placement point
set head_lo {0.595 2.7}
set head_hi [list [expr {$seg_l + 2.59}] [expr {$seg_l + 4.695}]]
set ring_top [expr {$seg_l + 5.29}]
set track_pitch 0.9
set channel_lo [expr {$ring_top + 0.8}]
set row_up [expr {$channel_lo + $tracks * $track_pitch + 0.6}]

place sky130_fd_pr__res_high_po_1p41 rlower 0 0 l $seg_l nx $columns m 1 guard 1 viagl 100 viagr 100
place sky130_fd_pr__res_high_po_1p41 rupper 0 $row_up l $seg_l nx $columns m 1 guard 1 viagl 100 viagr 100

proc head_x {column} {
    global pitch
    return [expr {0.615 + $pitch * $column}]
}

proc head_y {row end} {
    global head_lo head_hi row_up
    set base [expr {$row eq "upper" ? $row_up : 0}]
    set span [expr {$end eq "top" ? $head_hi : $head_lo}]
    return [list [expr {$base + [lindex $span 0]}] [expr {$base + [lindex $span 1]}]]
}

proc strap {row end from to} {
    lassign [head_y $row $end] y1 y2
    rect m1 [head_x $from] $y1 [expr {[head_x $to] + 1.31}] $y2
}

# serpentine through adjacent columns, entering at the top head of the first
proc serpentine {row first count} {
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
        strap $row $end [expr {$first + $k}] [expr {$first + $k + 1}]
    }
}

# DUMMY STRIPS
# Both heads of every dummy go to the guard ring, which is vss.
set right_ring [expr {[head_x [expr {$columns - 1}]] + 0.655 + 1.27}]
foreach row {lower upper} {
    foreach end {bottom top} {
        lassign [head_y $row $end] y1 y2
        rect m1 -0.115 $y1 [expr {[head_x [expr {$dummies - 1}]] + 1.31}] $y2
        rect m1 [head_x [expr {$columns - $dummies}]] $y1 [expr {$right_ring + 0.115}] $y2
    }
}
foreach x [list -0.115 [expr {$right_ring - 0.115}]] {
    rect m1 $x 0.2 [expr {$x + 0.23}] [expr {$row_up + $ring_top - 0.2}]
}

# UNIT WIRING
# Each unit runs down its block of the upper row, crosses the channel on its own metal2 track, and
# runs down the mirrored block of the lower row. The upper stub takes the left side of its head and
# the lower stub the right side, so two stubs in one column never touch.
set column $dummies
set track 0
set terminals {}
foreach name $order {
    lassign [dict get $units $name] segments driven ground
    set half [expr {$segments / 2}]
    set up_first $column
    set up_last [expr {$column + $half - 1}]
    set low_first [expr {$columns - 1 - $up_last}]
    set low_last [expr {$columns - 1 - $up_first}]
    serpentine upper $up_first $half
    serpentine lower $low_first $half

    set y [expr {$channel_lo + $track * $track_pitch + 0.25}]
    set x_up [expr {[head_x $up_last] + 0.2}]
    set x_low [expr {[head_x $low_first] + 1.11}]
    rect m1 [expr {$x_up - 0.2}] [expr {$y - 0.3}] [expr {$x_up + 0.2}] [lindex [head_y upper bottom] 1]
    rect m1 [expr {$x_low - 0.2}] [lindex [head_y lower top] 0] [expr {$x_low + 0.2}] [expr {$y + 0.3}]
    rect m2 [expr {min($x_up, $x_low) - 0.3}] [expr {$y - 0.25}] [expr {max($x_up, $x_low) + 0.3}] [expr {$y + 0.25}]
    via via1 $x_up $y 0.26 0.26
    via via1 $x_low $y 0.26 0.26

    lappend terminals $driven [expr {[head_x $up_first] + 0.655}] $ground [expr {[head_x $low_last] + 0.655}]
    incr column $half
    incr track
}

# PORTS AND VIRTUAL GROUND BUSES
set top_edge [expr {$row_up + $ring_top + 0.21}]
set bus(vgn) -3.0
set bus(vgp) -5.0
foreach {driven x_driven ground x_ground} $terminals {
    set y_top [lindex [head_y upper top] 0]
    pin $driven m1 [expr {$x_driven - 0.2}] $y_top [expr {$x_driven + 0.2}] [expr {$top_edge + 2.0}]
    rect m1 [expr {$x_ground - 0.2}] [expr {$bus($ground) - 0.3}] [expr {$x_ground + 0.2}] [lindex [head_y lower bottom] 1]
    via via1 $x_ground $bus($ground) 0.26 0.26
}
foreach net {vgp vgn} {
    rect m2 -1.0 [expr {$bus($net) - 0.4}] [expr {$right_ring + 1.0}] [expr {$bus($net) + 0.4}]
}

# INTEGRATING CAPACITORS
# Eight MIM units of C1 in two rows, CP (A) and CN (B) as ABBA over BAAB. The lower row is turned
# by 180 degrees, so a half turn of the whole array swaps the two sides exactly, wiring included.
# Bottom plate stubs sit off the unit centre, upper row to the left and lower row to the right,
# because the two rows of a column reach for opposite fb buses.
# The generator stops at 30 um a side, so its bound is raised to the unit size, which the rules allow.
set cap_side 30.67
set cap_w 32.53
set cap_h 31.07
set cap_pitch 34.0
set cap_width [expr {3 * $cap_pitch + $cap_w}]
set cap_x0 [expr {($right_ring - $cap_width) / 2.0}]
set cap_top -8.0
set upper_y [expr {$cap_top - $cap_h}]
set fb(fbn) [expr {$upper_y - 2.5}]
set fb(fbp) [expr {$upper_y - 4.5}]
set lower_y [expr {$upper_y - 7.0 - $cap_h}]
set bus(south_vgn) [expr {$lower_y - 2.5}]
set bus(south_vgp) [expr {$lower_y - 4.5}]
set cap_rows {
    upper {A B B A}
    lower {B A A B}
}
set sides {A {vgp fbn} B {vgn fbp}}

foreach {row pattern} $cap_rows {
    set y [set ${row}_y]
    for {set column 0} {$column < 4} {incr column} {
        set side [lindex $pattern $column]
        lassign [dict get $sides $side] ground plate
        set x [expr {$cap_x0 + $column * $cap_pitch}]
        set name c${row}$column
        place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $cap_side l $cap_side wmax $cap_side lmax $cap_side
        set xc [expr {$x + $cap_w / 2.0}]
        if {$row eq "upper"} {
            set y_top [expr {$y + 29.0}]
            set y_ground $bus($ground)
            set y_plate [expr {$y + 0.5}]
            set x_plate [expr {$xc - 4.0}]
        } else {
            select cell $name
            upsidedown
            sideways
            set y_top [expr {$y + 2.0}]
            set y_ground $bus(south_$ground)
            set y_plate [expr {$y + $cap_h - 0.5}]
            set x_plate [expr {$xc + 4.0}]
        }
        rect m4 [expr {$xc - 1.0}] [expr {min($y_top, $y_ground)}] [expr {$xc + 1.0}] [expr {max($y_top, $y_ground)}]
        stack $xc $y_ground {via3 via2}
        rect m3 [expr {$x_plate - 1.0}] [expr {min($y_plate, $fb($plate))}] [expr {$x_plate + 1.0}] [expr {max($y_plate, $fb($plate))}]
        stack $x_plate $fb($plate) {via2}
    }
}

# fb buses and the two straps that join the virtual ground buses around the array
set cap_x1 [expr {$cap_x0 + $cap_width}]
foreach net {fbn fbp} {
    pin $net m2 [expr {$cap_x0 + 10.0}] [expr {$fb($net) - 0.6}] [expr {$cap_x1 - 10.0}] [expr {$fb($net) + 0.6}]
}
set strap(vgp) [expr {$cap_x0 - 4.0}]
set strap(vgn) [expr {$cap_x1 + 4.0}]
rect m2 [expr {$strap(vgp) - 1.0}] [expr {$bus(south_vgp) - 0.6}] [expr {$cap_x1 - 10.0}] [expr {$bus(south_vgp) + 0.6}]
rect m2 [expr {$cap_x0 + 10.0}] [expr {$bus(south_vgn) - 0.6}] [expr {$strap(vgn) + 1.0}] [expr {$bus(south_vgn) + 0.6}]
foreach net {vgp vgn} {
    set x $strap($net)
    rect m3 [expr {$x - 1.0}] $bus(south_$net) [expr {$x + 1.0}] $bus($net)
    stack $x $bus($net) {via2}
    stack $x $bus(south_$net) {via2}
}

# OP-AMP
# opamp1 is drawn by its own script and placed right of the resistor array, inputs facing it.
# Its inner labels tail and ctail come out as x1_tail and x1_ctail in the extracted netlist.
source layout/opamp1.tcl
set op_x [expr {$right_ring + 9.0 + 44.37}]
set op_y 0.0
set op_left [expr {$op_x - 44.37}]
box values 0 0 0 0
getcell opamp1 child 0 0 parent ${op_x}um ${op_y}um
identify x1

# virtual grounds up the gap to the op-amp inputs
set rise(vgp) [list [expr {$right_ring + 3.0}] [expr {$op_y + 133.5}]]
set rise(vgn) [list [expr {$right_ring + 5.0}] [expr {$op_y + 134.2}]]
foreach net {vgp vgn} {
    lassign $rise($net) x y
    rect m2 [expr {$right_ring + 0.5}] [expr {$bus($net) - 0.4}] [expr {$x + 0.7}] [expr {$bus($net) + 0.4}]
    rect m3 [expr {$x - 0.4}] $bus($net) [expr {$x + 0.4}] $y
    via via2 $x $bus($net) 0.6 0.6
    via via2 $x $y 0.28 0.28
    rect m2 $x [expr {$y - 0.2}] [expr {$op_left + 0.8}] [expr {$y + 0.2}]
    label $net c m2
}

# bottom ports brought out below the cell
set op_ports {outp cmfb ib vcm sense outn}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$op_x - 2.5 + $i}]
    pin [lindex $op_ports $i] m2 [expr {$x - 0.35}] [expr {$op_y - 6.0}] [expr {$x + 0.35}] [expr {$op_y + 0.5}]
}
pin vdd m2 [expr {$op_x - 10.0}] [expr {$op_y + 178.36}] [expr {$op_x + 10.0}] [expr {$op_y + 180.86}]

# substrate ground from the resistor guard ring to the op-amp rail
rect m1 [expr {$right_ring - 0.115}] [expr {$op_y + 0.4}] [expr {$op_left + 2.0}] [expr {$op_y + 1.4}]
pin vss m1 -0.115 [expr {$row_up + 10}] 0.115 [expr {$row_up + 20}]

# OUTPUT
file mkdir build/gds
gds write build/gds/int1.gds
quit -noprompt
