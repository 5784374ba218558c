# ----------------------------------------------------------------------------
# draw.tcl   drawing procedures shared by the layout scripts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Shapes and vias
# ----------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1_at {x y} {
    global via1_size via1_pad
    set h [expr {$via1_size / 2}]
    set p [expr {$via1_pad / 2}]
    paint_box metal1 [expr {$x - $h}] [expr {$y - $p}] [expr {$x + $h}] [expr {$y + $p}]
    paint_box via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via2_at {x y} {
    set h [expr {$::via2_size / 2}]
    paint_box via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# selection box of one layer inside an area of the edit cell
proc layer_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# ----------------------------------------------------------------------------
# Guard rings and wells
# ----------------------------------------------------------------------------

proc ring_sides {x0 y0 x1 y1 width} {
    return [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
}

# One ring of a device row: p-tap round NMOS (type n), n-tap and n-well
# round PMOS, with tap strips across it at the x positions given
proc draw_ring {type x0 y0 x1 y1 strips} {
    global tap_width contact strap_width well_margin
    if {$type eq "n"} {
        set tap psd
        set tap_contact psc
    } else {
        set tap nsd
        set tap_contact nsc
        paint_box nwell [expr {$x0 - $well_margin}] [expr {$y0 - $well_margin}] \
            [expr {$x1 + $well_margin}] [expr {$y1 + $well_margin}]
    }
    foreach side [ring_sides $x0 $y0 $x1 $y1 $tap_width] {
        paint_box $tap {*}$side
    }

    # contacts stop short of the corners, metal runs round
    set inset [expr {($tap_width - $contact) / 2}]
    set metal_inset [expr {($tap_width - $strap_width) / 2}]
    set a0 [expr {$x0 + $inset}]
    set b0 [expr {$y0 + $inset}]
    set a1 [expr {$x1 - $inset}]
    set b1 [expr {$y1 - $inset}]
    foreach side [ring_sides $a0 $b0 $a1 $b1 $contact] {
        paint_box locali {*}$side
    }
    set ends [expr {$tap_width + 2 * $contact}]
    foreach side [ring_sides $a0 $b0 $a1 $b1 $contact] horizontal {1 1 0 0} {
        lassign $side p0 q0 p1 q1
        if {$horizontal} {
            set side [list [expr {$p0 + $ends}] $q0 [expr {$p1 - $ends}] $q1]
        } else {
            set side [list $p0 [expr {$q0 + $ends}] $p1 [expr {$q1 - $ends}]]
        }
        paint_box $tap_contact {*}$side
        paint_box mcon {*}$side
    }
    foreach x $strips {
        set a [expr {$x - $tap_width / 2}]
        set b [expr {$x + $tap_width / 2}]
        paint_box $tap $a $y0 $b $y1
        paint_box locali [expr {$x - $contact / 2}] $b0 [expr {$x + $contact / 2}] $b1
        paint_box $tap_contact [expr {$x - $contact / 2}] [expr {$y0 + $ends}] \
            [expr {$x + $contact / 2}] [expr {$y1 - $ends}]
    }
    foreach side [ring_sides [expr {$x0 + $metal_inset}] [expr {$y0 + $metal_inset}] \
                      [expr {$x1 - $metal_inset}] [expr {$y1 - $metal_inset}] \
                      $strap_width] {
        paint_box metal1 {*}$side
    }
}
