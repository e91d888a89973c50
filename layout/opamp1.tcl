namespace eval opamp1 {
    variable rowy      ;# row -> diffusion centre line
    variable rowring   ;# row -> lower and upper ring side
    variable dtrack    ;# row,net -> m2 track over the diffusion
    variable gtrack    ;# row,net -> m2 track in the gate channel
    variable ttrack    ;# net -> m2 track above the resistors
    variable btrack    ;# net -> m2 track between resistors and capacitors
    variable wires     ;# net -> {y x x ...} m2 pieces to join
    variable spine     ;# net -> x of its m3 spine
    variable rings
    variable straps
    variable defs
    array set wires {}
    array set defs {}
}

# PRIMITIVES
proc opamp1::grid {v} {return [expr {round($v * 200) / 200.0}]}

proc opamp1::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc opamp1::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc opamp1::via1 {x y} {
    square m1 $x $y 0.18
    square m2 $x $y 0.18
    square via1 $x $y 0.13
}

proc opamp1::via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc opamp1::via3 {x y} {
    square m3 $x $y 0.21
    square m4 $x $y 0.21
    square via3 $x $y 0.16
}

proc opamp1::wire {net y x} {
    variable wires
    dict lappend wires($net) $y $x
}

# Kit device with its origin at (x, y), mirrored by a leading h or v. Each parameter set is
# generated once.
proc opamp1::device {gen x y args} {
    variable defs
    set orient {}
    if {[lindex $args 0] in {h v}} {
        set orient [lindex $args 0]
        set args [lrange $args 1 end]
    }
    set key [list $gen {*}$args]
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$gen opamp1_tmp {*}$args
        set defs($key) [instance list celldef opamp1_tmp]
        select cell opamp1_tmp
        delete
    }
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $defs($key) {*}$orient child 0 0 parent [grid $x]um [grid $y]um
}

# Tap ring on its centre line
proc opamp1::ring {tap x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $tap]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        if {$a == $c} {
            rect $contact [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        } else {
            rect $contact [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
            rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        }
    }
}

# MOS SEGMENTS
# One generator device (one diffusion) has its fingers shared among devices. regions gives the
# net of every source and drain strip and gates the net of every finger, where "=" marks a
# dummy tied to its outer strip. Strips drop to their net's track over the diffusion and gates
# rise to the gate channel.
proc opamp1::width {w l nf} {return [expr {$nf * $l + ($nf + 1) * 0.29}]}

proc opamp1::segment {row x gen w l regions gates {offset 0}} {
    variable rowy
    variable dtrack
    variable gtrack
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set y [expr {$rowy($row) + $offset}]
    device $gen $x $y w $w l $l nf $nf guard 0
    set top [expr {$y + $w / 2.0}]
    set padmid [expr {[string match *nfet* $gen] ? 0.275 : 0.32}]
    set padlow [expr {$top + $padmid - 0.115}]
    set padhigh [expr {$top + $padmid + 0.115}]

    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set net [lindex $regions $i]
        set ty $dtrack($row,$net)
        if {abs($ty - $y) + 0.18 > $w / 2.0 + $padmid - 0.26} {error "$row: track $net off the diffusion"}
        via1 $sx $ty
        wire $net $ty $sx
    }

    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + ($j - ($nf - 1) / 2.0) * $pitch}]
        set net [lindex $gates $j]
        if {$net eq "="} {
            set side [expr {$j == 0 ? -1 : 1}]
            set sx [expr {$gx + $side * $pitch / 2.0}]
            rect m1 [expr {$sx - 0.115}] [expr {$top - 0.1}] [expr {$sx + 0.115}] $padhigh
            rect m1 [expr {min($sx, $gx)}] $padlow [expr {max($sx, $gx)}] $padhigh
            continue
        }
        set ty $gtrack($row,$net)
        rect m1 [expr {$gx - 0.18}] $padlow [expr {$gx + 0.18}] [expr {$ty + 0.18}]
        via1 $gx $ty
        wire $net $ty $gx
    }
}

# Track positions of a row
proc opamp1::row {name y height strips gates} {
    variable rowy
    variable dtrack
    variable gtrack
    set rowy($name) $y
    set n [llength $strips]
    set i 0
    foreach net $strips {
        set dtrack($name,$net) [expr {$y + ($i - ($n - 1) / 2.0) * 0.7}]
        incr i
    }
    set base [expr {$y + $height / 2.0 + 0.435 + 0.55}]
    set i 0
    foreach net $gates {
        set gtrack($name,$net) [expr {$base + $i * 0.7}]
        incr i
    }
    return [expr {$base + $i * 0.7 - 0.35}]
}

# Segments left to right, 0.6 um apart
proc opamp1::lay {row x specs} {
    set left $x
    foreach spec $specs {
        lassign $spec gen w l regions gates offset
        if {$offset eq ""} {set offset 0}
        set span [width $w $l [llength $gates]]
        segment $row [expr {$x + $span / 2.0}] $gen $w $l $regions $gates $offset
        set x [expr {$x + $span + 0.6}]
    }
    return [list $left [expr {$x - 0.6}]]
}

proc opamp1::span {specs} {
    set total -0.6
    foreach spec $specs {
        lassign $spec gen w l regions gates
        set total [expr {$total + [width $w $l [llength $gates]] + 0.6}]
    }
    return $total
}

# Two-finger units with end dummies
proc opamp1::units {source pattern map} {
    set regions [list $source $source]
    set gates [list =]
    foreach unit $pattern {
        lassign [dict get $map $unit] gate drain
        lappend regions $drain $source
        lappend gates $gate $gate
    }
    lappend regions $source
    lappend gates =
    return [list $regions $gates]
}

proc opamp1::pmos {w l pattern {offset 0}} {
    return [list sky130_fd_pr__pfet_01v8_lvt $w $l {*}$pattern $offset]
}

proc opamp1::nmos {w l pattern {offset 0}} {
    return [list sky130_fd_pr__nfet_01v8 $w $l {*}$pattern $offset]
}

# Row band inside its ring
proc opamp1::band {name bottom height strips gates} {
    variable rowring
    set top [expr {[row $name [expr {$bottom + 0.985 + $height / 2.0}] $height $strips $gates] + 0.4}]
    set rowring($name) [list $bottom $top]
    return $top
}

# Tap ring around part of a row
proc opamp1::guard {name net tap left right} {
    variable rowring
    variable dtrack
    variable rings
    lassign $rowring($name) bottom top
    set x1 [expr {$left - 0.7}]
    set x2 [expr {$right + 0.7}]
    ring $tap $x1 $bottom $x2 $top
    if {$tap eq "nsd"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$bottom - 0.265}] [expr {$x2 + 0.265}] [expr {$top + 0.265}]
    }
    if {$net in {tail ctail}} {
        box values [grid [expr {$x1 - 0.25}]]um [grid $bottom]um [grid [expr {$x1 + 0.25}]]um [grid $top]um
        label $net c m1
    }
    if {[info exists dtrack($name,$net)]} {
        foreach x [list $x1 $x2] {
            via1 $x $dtrack($name,$net)
            wire $net $dtrack($name,$net) $x
        }
    }
    lappend rings [list $x1 $bottom $x2 $top]
}

# RESISTORS
# Every resistor is one res_high_po device, so it carries one end resistance as in the
# schematic. Long ones are the kit's snakes, flipped to bring both heads to the top. Their section
# lengths were chosen so that Magic extracts the schematic's length, because it does not count a
# snake as the sum of its sections. Short ones are straight. top is the upper edge of the heads.
proc opamp1::head {x top w} {
    rect mcon [expr {$x - $w / 2.0 + 0.08}] [expr {$top - 2.075}] [expr {$x + $w / 2.0 - 0.08}] [expr {$top - 0.09}]
    rect m1 [expr {$x - $w / 2.0 + 0.05}] [expr {$top - 2.135}] [expr {$x + $w / 2.0 - 0.05}] [expr {$top - 0.03}]
}

proc opamp1::resistor {x top w l count a b {dir 1}} {
    variable ttrack
    variable btrack
    set gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set pitch [expr {$w + 0.48}]
    set first [expr {$x + $w / 2.0}]
    set last [expr {$first + ($count - 1) * $pitch}]
    if {$dir < 0} {lassign [list $last $first] first last}
    set stub [expr {min(0.18, $w / 2.0 - 0.05)}]
    set ends [list $a $first top]

    if {$count > 1} {
        set middle [expr {($first + $last) / 2.0}]
        device $gen $middle [expr {$top - ($l + 2.68) / 2.0}] v l $l nx $count snake 1 guard 0
        head $first $top $w
        head $last $top $w
        lappend ends $b $last top
    } else {
        set body [expr {$l - 0.16}]
        device $gen $first [expr {$top - 2.16 - $body / 2.0}] l $l guard 0
        set bottom [expr {$top - 4.32 - $body}]
        lappend ends $b $first bottom
    }

    foreach {net column end} $ends {
        if {$end eq "top"} {
            set ty $ttrack($net)
            rect m1 [expr {$column - $stub}] [expr {$top - 0.03}] [expr {$column + $stub}] [expr {$ty + 0.18}]
        } else {
            set ty $btrack($net)
            rect m1 [expr {$column - $stub}] [expr {$ty - 0.18}] [expr {$column + $stub}] [expr {$bottom + 0.03}]
        }
        via1 $column $ty
        wire $net $ty $column
    }
    return [expr {$x + $count * $pitch}]
}

proc opamp1::channel {name y nets} {
    variable $name
    foreach net $nets {
        set ${name}($net) $y
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.35}]
}

# MIM CAPACITORS
# Both plates are brought up on metal4 into the channel above and dropped onto their tracks.
proc opamp1::mim {x y size topnet bottomnet {mirror 0}} {
    variable btrack
    variable straps
    set half [expr {$size / 2.0}]
    if {$mirror} {
        device sky130_fd_pr__cap_mim_m3_1 $x $y h w $size l $size
        set plate [expr {$x + 0.73}]
        set strip [expr {$x - $half - 0.67}]
    } else {
        device sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $size
        set plate [expr {$x - 0.73}]
        set strip [expr {$x + $half + 0.67}]
    }
    foreach {net sx w} [list $topnet $plate 1.2 $bottomnet $strip 0.48] {
        set ty $btrack($net)
        rect m4 [expr {$sx - $w / 2.0}] [expr {$y + $half - 1.0}] [expr {$sx + $w / 2.0}] [expr {$ty + 0.21}]
        via3 $sx $ty
        via2 $sx $ty
        square m3 $sx $ty 0.25
        wire $net $ty $sx
        lappend straps $sx
    }
}

# ROUTING
# Every net but the rails gets one vertical metal3 spine, and each of its metal2 tracks runs
# to it. Spines sit on a 0.8 um grid, one net to a column, away from the capacitor straps.
proc opamp1::spines {ports} {
    variable wires
    variable straps
    variable spine
    set used {}
    foreach net [dict keys $ports] {lappend used [dict get $ports $net]}
    foreach x $straps {lappend used $x}
    foreach net [lsort [array names wires]] {
        if {$net in {vdd vss inp inn}} continue
        if {[dict exists $ports $net]} {
            set spine($net) [dict get $ports $net]
            continue
        }
        set xs [lsort -real [concat {*}[dict values $wires($net)]]]
        set want [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set best {}
        for {set k -60} {$k <= 60} {incr k} {
            set x [expr {0.4 + 0.8 * $k}]
            set free 1
            foreach u $used {if {abs($u - $x) < 0.75} {set free 0; break}}
            if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} {set best $x}
        }
        set spine($net) $best
        lappend used $best
    }
}

proc opamp1::route {left right pinrow} {
    variable wires
    variable spine
    foreach net [array names wires] {
        set ys [lsort -real [dict keys $wires($net)]]
        if {[info exists spine($net)]} {
            set bottom [expr {$net in {outp outn sense cmfb vcm ib} ? $pinrow : [lindex $ys 0]}]
            rect m3 [expr {$spine($net) - 0.2}] [expr {$bottom - 0.2}] [expr {$spine($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
        }
        foreach y $ys {
            set xs [dict get $wires($net) $y]
            if {[info exists spine($net)]} {
                lappend xs $spine($net)
                via2 $spine($net) $y
            }
            switch $net {
                vss {
                    lappend xs $left $right
                    via1 $left $y
                    via1 $right $y
                }
                inp - inn {lappend xs [expr {$left - 0.05}]}
            }
            set xs [lsort -real $xs]
            rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc opamp1::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc opamp1::build {} {
    variable rings
    variable straps
    variable gtrack
    set rings {}
    set straps {}

    # MIM CAPACITORS
    set big 25.3
    set small 8.5
    set y [expr {3.5 + $big / 2.0}]
    set ysmall [expr {$y + ($big - $small) / 2.0}]
    set xsmall [expr {3.5 + $small / 2.0 + 0.93}]
    set xbig [expr {$xsmall + $small / 2.0 + 0.93 + 1.5 + $big / 2.0 + 0.93}]
    set top [channel btrack [expr {$y + $big / 2.0 + 0.9}] {vss o1p zp sense outp outn zn o1n}]
    mim -$xbig $y $big o1p zp
    mim -$xsmall $ysmall $small outp sense
    mim $xsmall $ysmall $small outn sense 1
    mim $xbig $y $big o1n zn 1

    # RESISTOR ARRAY
    # The track channel sits 1.37 um above the heads, so the rows above and the ports stay at
    # their published places.
    set rtop [expr {$top + 0.4 + 22.21 + 2.68}]
    set y [channel ttrack [expr {$rtop + 1.37}] {sense outp bs bb bf vss zp zn sp sn outn}]
    set x [resistor -15.78 $rtop 1.41 21.81 4 bs vss]
    set x [resistor $x $rtop 1.41 22.21 8 bb vss]
    resistor $x $rtop 0.69 19.55 8 bf vss
    set x -15.78
    foreach {w l count a b} {1.41 14.58 1 sp vss 1.41 16.16 1 zp outp 0.69 20.895 6 outp sense} {
        set x [expr {$x - $count * ($w + 0.48)}]
        resistor $x $rtop $w $l $count $a $b
    }
    set x 15.78
    foreach {w l count a b} {1.41 14.58 1 sn vss 1.41 16.16 1 zn outn 0.69 20.895 6 outn sense} {
        set x [resistor [expr {$x + 0.48}] $rtop $w $l $count $a $b -1]
        set x [expr {$x - 0.48}]
    }

    # NMOS ROWS
    set y [expr {$y + 0.5}]
    set y [band n3 $y 6 {fp o1p bf bnc o1n fn} {bnc}]
    set cascodes [list [nmos 6 1 {{fp o1p} {bnc}}] [nmos 2 1 {{bf bnc} {bnc}}] [nmos 6 1 {{o1n fn} {bnc}}]]
    guard n3 vss psd {*}[lay n3 [expr {-[span $cascodes] / 2.0}] $cascodes]

    set y [band n2 $y 9 {cmd outp vss outn cmr ptd} {o1p o1n cmd cmr}]
    set drivers [nmos 9 0.5 {{outp outp vss outn outn} {= o1p o1n =}}]
    set cmloads [nmos 4 1 {{cmd cmd vss cmr cmr} {= cmd cmr =}}]
    set cmmirror [nmos 4 1 {{vss vss ptd} {= cmr}}]
    set left [expr {-[span [list $drivers]] / 2.0 - 0.6 - [span [list $cmloads]]}]
    guard n2 vss psd {*}[lay n2 $left [list $cmloads $drivers $cmmirror]]

    # Fold sinks in two rows, ABBA over BAAB, two fingers to a unit.
    set dummy [nmos 9 4 {{vss vss} {=}}]
    set sinkp [nmos 9 4 {{sp fp sp} {bn bn}}]
    set sinkn [nmos 9 4 {{sn fn sn} {bn bn}}]
    set y [band n1b $y 9 {sp fp vss fn sn} {bn}]
    set core [list $dummy $sinkn $sinkp $sinkp $sinkn $dummy]
    guard n1b vss psd {*}[lay n1b [expr {-[span $core] / 2.0}] $core]
    set y [band n1a $y 13.09 {sp fp bs bb bpc bn vss fn sn} {bn}]
    set core [list $dummy $sinkp $sinkn $sinkn $sinkp $dummy]
    set left [expr {-[span $core] / 2.0 - 0.6 - [width 13.09 4 1]}]
    guard n1a vss psd {*}[lay n1a $left [list [nmos 13.09 4 {{bs bn} {bn}}] {*}$core [nmos 6.55 4 {{bb bpc} {bn}}]]]

    # OWN-WELL PMOS
    set y [band w1 [expr {$y + 2.0}] 10 {tail fp xp o1p cmd ctail cmr o1n xn fn} {inp inn bpc cmfb vcm}]
    set pair [pmos 10 1.5 [units tail {A B B A A B B A A B B A} {A {inp fp} B {inn fn}}]]
    set half [expr {[span [list $pair]] / 2.0}]
    guard w1 tail nsd {*}[lay w1 -$half [list $pair]]
    set cascode [width 10 0.5 1]
    set x [expr {$half + 1.4 + 2.0}]
    guard w1 xp nsd {*}[lay w1 [expr {-$x - $cascode}] [list [pmos 10 0.5 {{xp o1p} {bpc}}]]]
    guard w1 xn nsd {*}[lay w1 $x [list [pmos 10 0.5 {{o1n xn} {bpc}}]]]
    set x [expr {$x + $cascode + 1.4 + 2.0}]
    guard w1 ctail nsd {*}[lay w1 $x [list [pmos 10 1 {{cmd cmd ctail cmr cmr} {= cmfb vcm =}}]]]

    # VDD-WELL PMOS
    set y [band v3 [expr {$y + 2.0}] 10 {xp tail ctail ib bn vdd bpc ptd bnc xn} {ib ptd bpc}]
    set mirror [pmos 10 2 [list \
        {xp xp vdd xp vdd tail vdd ctail vdd tail vdd ib vdd bn vdd tail vdd ctail vdd tail vdd xn vdd xn xn} \
        [list = {*}[lrepeat 22 ib] =]]]
    set cmtail [pmos 10 1 {{ptd ptd vdd tail vdd tail vdd vdd} {= ptd ptd ptd ptd ptd =}}]
    set left [expr {-[span [list $mirror]] / 2.0 - 0.6 - [span [list $cmtail]]}]
    guard v3 vdd nsd {*}[lay v3 $left [list $cmtail $mirror \
        [pmos 10 2 {{vdd vdd bnc bnc} {= ib =}}] [pmos 1 4 {{vdd bpc} {bpc}} 0.7]]]

    set y [band v2 $y 10 {vdd outp outn} {ib}]
    set loads [pmos 10 2 [units vdd {B A B A B A B} {A {ib outp} B {ib outn}}]]
    guard v2 vdd nsd {*}[lay v2 [expr {-[span [list $loads]] / 2.0}] [list $loads]]
    set y [band v1 $y 10 {vdd outp outn} {ib}]
    set loads [pmos 10 2 [units vdd {A B A B A B A} {A {ib outp} B {ib outn}}]]
    guard v1 vdd nsd {*}[lay v1 [expr {-[span [list $loads]] / 2.0}] [list $loads]]
    set v1 [lindex $rings end]

    # OUTER RING, RAILS AND PORTS
    set left [expr {-$xbig - $big / 2.0 - 0.93}]
    set right [expr {-$left}]
    foreach box $rings {
        set left [expr {min($left, [lindex $box 0])}]
        set right [expr {max($right, [lindex $box 2])}]
    }
    set left [expr {$left - 1.6}]
    set right [expr {$right + 1.6}]
    set top [expr {$y + 2.0}]
    ring psd $left 0 $right $top
    set ports {outp -2.5 cmfb -1.5 ib -0.5 vcm 0.5 sense 1.5 outn 2.5}
    spines $ports
    route $left $right 0.9

    foreach {name x} $ports {
        via2 $x 0.9
        pin $name m2 [expr {$x - 0.35}] -0.25 [expr {$x + 0.35}] 1.2
    }
    foreach name {inp inn} {
        set ty $gtrack(w1,$name)
        pin $name m2 [expr {$left - 0.25}] [expr {$ty - 0.2}] [expr {$left + 0.55}] [expr {$ty + 0.2}]
    }
    pin vss m1 [expr {$left - 0.25}] -0.25 [expr {$right + 0.25}] 2.0
    lassign $v1 x1 bottom x2 vtop
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.0}]} {via1 $x $vtop}
    pin vdd m2 [expr {$left - 0.25}] [expr {$vtop - 0.25}] [expr {$right + 0.25}] [expr {$top + 0.25}]
    return [list $left $right $top]
}

# BUILD
# The cell is made in memory, so a stale opamp1.mag on the search path is never read. When
# opamp1_save names a folder, opamp1 and its generated cells are written there.
if {[lsearch [cellname list allcells] opamp1] >= 0} {error "opamp1 is already in memory"}
set opamp1::caller [cellname list self]
set opamp1::snapping [snap]
snap internal
cellname create opamp1
load opamp1
opamp1::build
select clear
snap $opamp1::snapping
if {[info exists opamp1_save]} {
    file mkdir $opamp1_save
    set opamp1::cells [list opamp1 {*}[cellname list children opamp1]]
    foreach cell $opamp1::cells {cellname filepath $cell $opamp1_save}
    writeall force {*}$opamp1::cells
}
if {$opamp1::caller ne "opamp1"} {load $opamp1::caller}
