# drawing helpers shared by the block scripts, every coordinate in um

proc um {value} {
    format %.3fum $value
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# the same, mirrored left to right
proc place_flipped {generator name params x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $generator $name {*}$params
    select cell $name
    sideways
    move to [um $x] [um $y]
    select clear
}

# a rectangle and its reflection about the centre line of a block of the
# script's width
proc mirror {layer x0 y0 x1 y1} {
    global width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
}

# a kit device generator placed with its lower-left corner at x y
proc place {generator name params x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $generator $name {*}$params
    select cell $name
    move to [um $x] [um $y]
    select clear
}

# tap ring of diffusion, local interconnect and metal1 around a box
# kind p is a substrate tap, kind n an n-well tap (the well is drawn apart)
proc tap_ring {kind x0 y0 x1 y1 {width 0.34}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set w $width
    foreach side [list \
            [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
            [list $x0 [expr {$y1 - $w}] $x1 $y1] \
            [list $x0 $y0 [expr {$x0 + $w}] $y1] \
            [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        foreach layer [list $diffusion li m1] {rect $layer {*}$side}
    }
    # cuts kept off the corners
    set inset [expr {($w - 0.17) / 2}]
    set cuts [list \
        [list [expr {$x0 + 0.5}] [expr {$y0 + $inset}] [expr {$x1 - 0.5}] [expr {$y0 + $w - $inset}]] \
        [list [expr {$x0 + 0.5}] [expr {$y1 - $w + $inset}] [expr {$x1 - 0.5}] [expr {$y1 - $inset}]] \
        [list [expr {$x0 + $inset}] [expr {$y0 + 0.5}] [expr {$x0 + $w - $inset}] [expr {$y1 - 0.5}]] \
        [list [expr {$x1 - $w + $inset}] [expr {$y0 + 0.5}] [expr {$x1 - $inset}] [expr {$y1 - 0.5}]]]
    foreach cut $cuts {
        rect $contact {*}$cut
        rect mcon {*}$cut
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# magic's full rules, then the gds
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "magic drc: [drc listall count total] errors"
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}
