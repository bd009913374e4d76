load inpair

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# tap ring on li and metal1, contacts along the sides only
proc tap {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 0.34
    ring locali $x1 $y1 $x2 $y2 0.34
    set inset 0.085
    set corner 0.6
    rect $contact [expr {$x1 + $corner}] [expr {$y1 + $inset}] [expr {$x2 - $corner}] [expr {$y1 + $inset + 0.17}]
    rect $contact [expr {$x1 + $corner}] [expr {$y2 - $inset - 0.17}] [expr {$x2 - $corner}] [expr {$y2 - $inset}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $corner}] [expr {$x1 + $inset + 0.17}] [expr {$y2 - $corner}]
    rect $contact [expr {$x2 - $inset - 0.17}] [expr {$y1 + $corner}] [expr {$x2 - $inset}] [expr {$y2 - $corner}]
    ring metal1 $x1 $y1 $x2 $y2 0.34
    rect viali [expr {$x1 + $corner}] [expr {$y1 + $inset}] [expr {$x2 - $corner}] [expr {$y1 + $inset + 0.17}]
    rect viali [expr {$x1 + $corner}] [expr {$y2 - $inset - 0.17}] [expr {$x2 - $corner}] [expr {$y2 - $inset}]
    rect viali [expr {$x1 + $inset}] [expr {$y1 + $corner}] [expr {$x1 + $inset + 0.17}] [expr {$y2 - $corner}]
    rect viali [expr {$x2 - $inset - 0.17}] [expr {$y1 + $corner}] [expr {$x2 - $inset}] [expr {$y2 - $corner}]
}

# a 14/2 low-threshold pfet centred on x y, gate contact on top or bottom
proc device {name x y side} {
    if {$side eq "top"} {
        set corner [expr {$y - 7.49}]
        set contacts "topc 1 botc 0"
    } else {
        set corner [expr {$y - 7.32}]
        set contacts "topc 0 botc 1"
    }
    box values [um [expr {$x - 1.47}]] [um $corner] [um [expr {$x - 1.47}]] [um $corner]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w 14 l 2 nf 1 m 1 guard 0 {*}$contacts
}

proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 from a diffusion strip's end to its track, and the via there
proc stub {x from track} {
    rect metal1 [expr {$x - 0.13}] [expr {min($from, $track - 0.2)}] [expr {$x + 0.13}] [expr {max($from, $track + 0.2)}]
    via $x $track
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc pin {name index layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# rows: ABBA BAAB between end dummies, cascodes half a pitch off the pair's strips
set pitch 3.0
set pairy 20.0
set cascodey [expr {$pairy - 19.48}]
set strip 1.145
set pairrow {xd1 xa1 xb1 xb2 xa2 xb3 xa3 xa4 xb4 xd2}
set cascoderow {xca1 7.5 xcb1 10.5 xcb2 16.5 xca2 19.5}

# tracks
set gatep [expr {$pairy + 7.95}]
set gaten [expr {$pairy + 8.65}]
set source [expr {$pairy - 7.65}]
set midp [expr {$pairy - 8.35}]
set midn [expr {$pairy - 9.05}]
set drainp [expr {$pairy - 9.75}]
set drainn [expr {$pairy - 10.45}]
set fold [expr {$cascodey - 7.75}]

# rings: n-tap on WELL inside the well, p-tap on VSS outside it
set left -3.0
set right [expr {9 * $pitch + 3.0}]
set bottom [expr {$fold - 0.95}]
set top [expr {$gaten + 0.9}]
set edge 1.6
set cellleft [expr {$left - $edge}]
set cellright [expr {$right + $edge}]

# pair
set x 0.0
foreach name $pairrow {
    device $name $x $pairy top
    set low [expr {$pairy - 7.18}]
    set side [string index $name 1]
    if {$side eq "d"} {
        # dummy gate strapped to its left strip, which is S
        rect metal1 [expr {$x - 1.26}] [expr {$pairy + 6.7}] [expr {$x - 0.85}] [expr {$pairy + 7.255}]
        stub [expr {$x - $strip}] $low $source
        stub [expr {$x + $strip}] $low $source
    } else {
        stub [expr {$x - $strip}] $low $source
        if {$side eq "a"} {
            stub [expr {$x + $strip}] $low $midp
            stub $x [expr {$pairy + 7.0}] $gatep
        } else {
            stub [expr {$x + $strip}] $low $midn
            stub $x [expr {$pairy + 7.0}] $gaten
        }
    }
    set x [expr {$x + $pitch}]
}

# cascodes
foreach {name x} $cascoderow {
    device $name $x $cascodey bottom
    set high [expr {$cascodey + 7.18}]
    if {[string index $name 2] eq "a"} {
        stub [expr {$x - $strip}] $high $midp
        stub [expr {$x + $strip}] $high $drainp
    } else {
        stub [expr {$x - $strip}] $high $midn
        stub [expr {$x + $strip}] $high $drainn
    }
    stub $x [expr {$cascodey - 7.0}] $fold
}

# ports leave on metal2, gates and source to the left, drains to the right
track $gatep $cellleft [expr {9 * $pitch + 0.5}]
track $gaten $cellleft [expr {9 * $pitch + 0.5}]
track $source $cellleft [expr {9 * $pitch + 1.5}]
track $midp -1.5 [expr {9 * $pitch - 1.0}]
track $midn -1.5 [expr {9 * $pitch - 1.0}]
track $drainp 5.0 $cellright
track $drainn 5.0 $cellright
track $fold $cellleft 21.0

# well and rings, and a tap across the middle for latch-up
rect nwell [expr {$left - 0.4}] [expr {$bottom - 0.4}] [expr {$right + 0.4}] [expr {$top + 0.4}]
tap nsubdiff nsubdiffcont $left $bottom $right $top
set stripe [expr {$cascodey + 7.18 + 0.6}]
rect nsubdiff $left [expr {$stripe - 0.17}] $right [expr {$stripe + 0.17}]
rect locali $left [expr {$stripe - 0.17}] $right [expr {$stripe + 0.17}]
rect nsubdiffcont [expr {$left + 0.6}] [expr {$stripe - 0.085}] [expr {$right - 0.6}] [expr {$stripe + 0.085}]
tap psubdiff psubdiffcont [expr {$left - 1.2}] [expr {$bottom - 1.2}] [expr {$right + 1.2}] [expr {$top + 1.2}]

# labels in the schematic's port order, then the probed inner nets
pin VGP 1 metal2 [expr {$cellleft + 0.2}] $gatep
pin VGN 2 metal2 [expr {$cellleft + 0.2}] $gaten
pin S 3 metal2 [expr {$cellleft + 0.2}] $source
pin DP 4 metal2 [expr {$cellright - 0.2}] $drainp
pin DN 5 metal2 [expr {$cellright - 0.2}] $drainn
pin WELL 6 metal1 [expr {$left + 0.17}] [expr {($bottom + $top) / 2}]
pin VFOLD 7 metal2 [expr {$cellleft + 0.2}] $fold
pin VSS 8 metal1 [expr {$left - 1.2 + 0.17}] [expr {($bottom + $top) / 2}]
box values [um 0] [um [expr {$midp - 0.1}]] [um 0.2] [um [expr {$midp + 0.1}]]
label MIDP c metal2
box values [um 3.0] [um [expr {$midn - 0.1}]] [um 3.2] [um [expr {$midn + 0.1}]]
label MIDN c metal2

writeall force
quit -noprompt
