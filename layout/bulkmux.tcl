load bulkmux

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${kind}_draw
}

proc place {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# pass rows
# gencell places a cell by its lower-left corner, so each corner below is the wanted origin less
# the generated extent. The rows' contact columns start at x = -17.16 um on a 4.29 um pitch, even
# ones drains. The upper row is flipped in place so that both rows' drains face the well bus.
set pitch 4.29
set first -17.16
place -17.485 -0.82
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt togen w 1 l 4 nf 8 m 1 guard 0 topc 0 botc 1
place -17.485 1.17
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt tos w 1 l 4 nf 8 m 1 guard 0 topc 0 botc 1
select cell tos
upsidedown
select clear

# select inverter
place -19.545 1.17
magic::gencell sky130::sky130_fd_pr__pfet_01v8 invertp w 1 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0
place -20.815 1.895
magic::gencell sky130::sky130_fd_pr__nfet_01v8 invertn w 0.5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0

# boot capacitor
# The generator silently clips w and l to 30 um unless wmax and lmax allow more.
place -29.83 5.0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 boot w 54 l 54 wmax 60 lmax 60

# shared well and its VDD tap
rect nwell -19.65 -1.46 17.7 3.0
box values -19.3um -1.275um 17.3um -1.105um
paint nsc
box grow e 0.08um
box grow w 0.08um
paint li
box grow e 0.04um
box grow w 0.04um
paint nsd
box values -19.3um -1.275um 17.3um -1.105um
sky130::mcon_draw horz
rect metal1 -19.335 -1.305 17.36 -1.075

# substrate tap
box values -21.385um 1.6um -21.215um 2.9um
sky130::subconn_draw
box values -21.385um 1.6um -21.215um 2.9um
sky130::mcon_draw vert

# gate bars
rect metal1 -20.595 2.685 17.0 2.915
rect metal1 -18.895 -0.755 17.0 -0.525

# well bus and drains
rect metal1 -17.275 0.88 17.275 1.28
for {set k 0} {$k <= 8} {incr k 2} {
    set x [expr {$first + $k * $pitch}]
    rect metal1 [expr {$x - 0.115}] 0.68 [expr {$x + 0.115}] 0.88
    rect metal1 [expr {$x - 0.115}] 1.28 [expr {$x + 0.115}] 1.48
}

# source buses
rect metal2 -13.0 -0.02 13.0 0.38
rect metal2 -13.0 1.78 13.0 2.18
for {set k 1} {$k < 8} {incr k 2} {
    set x [expr {$first + $k * $pitch}]
    via 1 $x 0.18
    via 1 $x 1.98
}

# inverter wiring
rect metal1 -19.335 -1.075 -19.105 1.48
rect metal1 -18.895 -0.525 -18.665 1.48
rect metal1 -21.415 2.025 -20.785 2.525
via 1 -20.23 2.275
via 1 -18.78 2.275
rect metal2 -20.36 2.095 -18.65 2.455

# S to the top plate
# Metal3 that is not the bottom plate must stay 1.2 um from it (capm.2b_a), so S climbs to metal4
# below the capacitor.
via 2 0.0 1.98
rect metal3 -0.21 1.815 0.21 3.66
via 3 0.0 3.5
rect metal4 -0.3 3.335 0.3 5.6

# WELL to the bottom plate
via 1 17.16 1.08
via 2 17.16 1.08
rect metal3 16.97 0.915 17.35 5.3

# ports and the inner net
pin VDD metal1 -10.0 -1.305 -9.0 -1.075 1
pin VSS metal1 -21.415 1.6 -21.185 2.0 2
pin FBB metal1 -20.0 2.685 -19.5 2.915 3
pin S metal2 -6.0 1.78 -5.0 2.18 4
pin GEN metal2 -6.0 -0.02 -5.0 0.38 5
pin WELL metal1 -6.0 0.88 -5.0 1.28 6
pin inverted metal1 -18.0 -0.755 -17.5 -0.525

writeall force
quit -noprompt
