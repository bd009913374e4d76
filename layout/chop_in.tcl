load chop_in

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# generator outlines, half width and half height
set nfet_half {1.105 4.44}
set pfet_half {1.285 4.5}

# each 32/0.15 device as four 8 um fingers, whose gates and stripes the generator leaves apart
proc place_device {type name xc flip} {
    if {$type eq "n"} {
        set half $::nfet_half
        set device sky130::sky130_fd_pr__nfet_01v8
    } else {
        set half $::pfet_half
        set device sky130::sky130_fd_pr__pfet_01v8
    }
    lassign $half hx hy
    box values [um [expr {$xc - $hx}]] [um [expr {-$hy}]] [um [expr {$xc - $hx}]] [um [expr {-$hy}]]
    magic::gencell $device $name w 8 l 0.15 nf 4 m 1 guard 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

# rows of the strap tracks on metal2
set track_inp {1.7 3.9}
set track_c {-1.1 1.1}
set track_inn {-3.9 -1.7}
set bus_rows {P1 {5.4 5.9} P1B {6.2 6.7} P2 {7.0 7.5} P2B {7.8 8.3}}

set edge_x 11.945
set edge_bottom -5.85
set edge_top 8.94

# source and drain stripes, the input on both ends and the centre
set stripes_in {-0.96 0 0.96}
set stripes_c {-0.48 0.48}

# the generator's stripes are narrower than a via1, so every via gets metal1 of its own
proc strap_stripes {xc stripes track} {
    lassign $track y1 y2
    foreach offset $stripes {
        set x [expr {$xc + $offset}]
        paint_box m1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
        paint_box via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
}

# gate contacts sit on alternate fingers, top and bottom, joined by a metal3 strap to the bus
proc strap_gate {xc flip bus} {
    set s [expr {$flip ? -1 : 1}]
    foreach side {1 -1} {
        set near [expr {$side * 4.16}]
        set far [expr {$side * 4.435}]
        paint_box m1 [expr {$xc - $s * 0.385 * $side}] $near [expr {$xc + $s * 0.865 * $side}] $far
        set yv [expr {$side * 4.295}]
        paint_box m2 [expr {$xc - 0.2}] [expr {$yv - 0.2}] [expr {$xc + 0.2}] [expr {$yv + 0.2}]
        paint_box via1 [expr {$xc - 0.13}] [expr {$yv - 0.13}] [expr {$xc + 0.13}] [expr {$yv + 0.13}]
        paint_box via2 [expr {$xc - 0.14}] [expr {$yv - 0.14}] [expr {$xc + 0.14}] [expr {$yv + 0.14}]
    }
    lassign [dict get $::bus_rows $bus] b1 b2
    set yb [expr {($b1 + $b2) / 2.0}]
    paint_box via2 [expr {$xc - 0.14}] [expr {$yb - 0.14}] [expr {$xc + 0.14}] [expr {$yb + 0.14}]
    paint_box m3 [expr {$xc - 0.2}] -4.5 [expr {$xc + 0.2}] [expr {$yb + 0.2}]
}

# one half of the cell, s = -1 for the CP half on the left and +1 for its mirror image
proc draw_half {s c_net straight crossed} {
    set devices [list \
        n 10.2 P1 $straight \
        n 7.6 P2 $crossed \
        p 4.1 P2B $crossed \
        p 1.5 P1B $straight]
    set flip [expr {$s > 0}]
    foreach {type position gate input} $devices {
        set xc [expr {$s * $position}]
        set name [string tolower "${type}_${input}_${c_net}"]
        place_device $type $name $xc $flip
        if {$input eq "INP"} {
            strap_stripes $xc $::stripes_in $::track_inp
        } else {
            strap_stripes $xc $::stripes_in $::track_inn
        }
        strap_stripes $xc $::stripes_c $::track_c
        strap_gate $xc $flip $gate
    }
    lassign $::track_c y1 y2
    paint_box m2 [expr {$s * 0.3}] $y1 [expr {$s * $::edge_x}] $y2
}

draw_half -1 CP INP INN
draw_half 1 CN INN INP

# input tracks and gate buses across the whole cell
foreach track [list $track_inp $track_inn] {
    lassign $track y1 y2
    paint_box m2 -$edge_x $y1 $edge_x $y2
}
foreach {bus rows} $bus_rows {
    lassign $rows y1 y2
    paint_box m2 -$edge_x $y1 $edge_x $y2
}

# the top input track would otherwise see the nearest clock bus alone, so a VSS shield
# runs between them, as the substrate ring does below the other input track
paint_box m2 -$edge_x 4.95 $edge_x 5.25
foreach x {-11.905 11.645} {
    paint_box via1 $x 4.97 [expr {$x + 0.26}] 5.23
}

# tap rings, with contacts kept clear of the corners
proc tap_ring {diff contact x1 y1 x2 y2} {
    set sides [list \
        $x1 $y1 [expr {$x1 + 0.34}] $y2 v \
        [expr {$x2 - 0.34}] $y1 $x2 $y2 v \
        $x1 $y1 $x2 [expr {$y1 + 0.34}] h \
        $x1 [expr {$y2 - 0.34}] $x2 $y2 h]
    foreach {a1 b1 a2 b2 direction} $sides {
        paint_box $diff $a1 $b1 $a2 $b2
        paint_box li $a1 $b1 $a2 $b2
        if {$direction eq "v"} {
            set xm [expr {($a1 + $a2) / 2.0}]
            paint_box m1 [expr {$xm - 0.145}] $b1 [expr {$xm + 0.145}] $b2
            paint_box $contact [expr {$xm - 0.085}] [expr {$b1 + 0.5}] [expr {$xm + 0.085}] [expr {$b2 - 0.5}]
            paint_box mcon [expr {$xm - 0.085}] [expr {$b1 + 0.5}] [expr {$xm + 0.085}] [expr {$b2 - 0.5}]
        } else {
            set ym [expr {($b1 + $b2) / 2.0}]
            paint_box m1 $a1 [expr {$ym - 0.145}] $a2 [expr {$ym + 0.145}]
            paint_box $contact [expr {$a1 + 0.5}] [expr {$ym - 0.085}] [expr {$a2 - 0.5}] [expr {$ym + 0.085}]
            paint_box mcon [expr {$a1 + 0.5}] [expr {$ym - 0.085}] [expr {$a2 - 0.5}] [expr {$ym + 0.085}]
        }
    }
}

# one n-well for the four pfets, its ring on VDD
paint_box nwell -6.03 -5.225 6.03 5.225
tap_ring nsd nsc -5.845 -5.04 5.845 5.04

# the substrate ring on VSS around the whole cell
tap_ring psd psc -$edge_x $edge_bottom $edge_x $edge_top

# ports in the order of the subcircuit
port_label VDD m1 -0.5 4.725 0.5 5.015 1
port_label VSS m1 -11.92 -1.0 -11.63 1.0 2
lassign $track_inp y1 y2
port_label INP m2 -$edge_x $y1 -11.2 $y2 3
lassign $track_inn y1 y2
port_label INN m2 -$edge_x $y1 -11.2 $y2 4
lassign $track_c y1 y2
port_label CP m2 -$edge_x $y1 -11.2 $y2 5
port_label CN m2 11.2 $y1 $edge_x $y2 6
set index 7
foreach {bus rows} $bus_rows {
    lassign $rows y1 y2
    port_label $bus m2 -$edge_x $y1 -11.2 $y2 $index
    incr index
}

writeall force
quit -noprompt
