set rows 16
set width 13.04
# The pitch was set by a 5.5 um unit, its 0.14 um of met3 and the 1.34 um that Magic keeps
# between a MIM and the next row's met3 (capm.11); the 5.0 um unit keeps it.
set pitch 7.0

# x of the bit lines and the supply straps, y of the foot
set bit_x {1.295 3.375}
set vdda_x 10.3
set vss_x 11.1
set foot -8.95

# The strap runs to the top of row 15's pitch, so row 15's plate sees the same strap as the others.
set top [expr {$rows * $pitch - 0.10}]

# A block drawn as the column's mirror image sets mirror to 1, and every x is taken from the
# other edge. Coordinates stay those of the column.
set mirror 0

# drawing origin
proc origin {x y} {
    set ::ox $x
    set ::oy $y
}

proc rect {layer x0 y0 x1 y1} {
    set x0 [expr {$::ox + $x0}]
    set x1 [expr {$::ox + $x1}]
    if {$::mirror} {
        lassign [list [expr {$::width - $x1}] [expr {$::width - $x0}]] x0 x1
    }
    box [format %.3fum $x0] [format %.3fum [expr {$::oy + $y0}]] \
        [format %.3fum $x1] [format %.3fum [expr {$::oy + $y1}]]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# A diffusion strip with gates across it. Segments come as kind and length, where kind is
# c for a contacted region, s for plain diffusion and g for a gate.
proc mos {diff contact x y w segments} {
    set edges [list $x]
    foreach {kind length} $segments { lappend edges [expr {[lindex $edges end] + $length}] }
    rect $diff $x $y [lindex $edges end] [expr {$y + $w}]
    if {$w < 0.5} {
        set c0 [expr {$y + $w / 2 - 0.085}]
        set c1 [expr {$c0 + 0.17}]
    } else {
        set c0 [expr {$y + 0.1}]
        set c1 [expr {$y + $w - 0.1}]
    }
    set last [expr {[llength $segments] / 2 - 1}]
    set i 0
    foreach {kind length} $segments {
        set a [lindex $edges $i]
        set b [lindex $edges [expr {$i + 1}]]
        if {$kind eq "g"} {
            rect poly $a [expr {$y - 0.13}] $b [expr {$y + $w + 0.13}]
        } elseif {$kind eq "c"} {
            if {$i == 0} {
                set a [expr {$b - 0.24}]
            } elseif {$i == $last} {
                set a [expr {$a + 0.07}]
            } else {
                set a [expr {($a + $b) / 2 - 0.085}]
            }
            rect $contact $a $c0 [expr {$a + 0.17}] $c1
            rect li $a [expr {$c0 - 0.08}] [expr {$a + 0.17}] [expr {$c1 + 0.08}]
        }
        incr i
    }
}

# poly contact and its pads, li reaching 0.08 um past the contact on both sides along x (li.5)
proc gatecontact {x y} {
    rect poly [expr {$x - 0.08}] [expr {$y - 0.135}] [expr {$x + 0.25}] [expr {$y + 0.135}]
    rect pc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.08}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
}

proc mcon {x y} {
    rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
}

proc substrate_rail {} {
    set w $::width
    rect psd 0.3 0.12 [expr {$w - 0.3}] 0.42
    rect psc 0.42 0.185 [expr {$w - 0.42}] 0.355
    rect li 0.3 0.10 [expr {$w - 0.3}] 0.44
    rect mcon 0.42 0.185 [expr {$w - 0.42}] 0.355
    rect m1 0 0.08 $w 0.48
    rect via1 [expr {$::vss_x + 0.07}] 0.15 [expr {$::vss_x + 0.33}] 0.41
}

proc well_rail {} {
    set w $::width
    rect nwell 0 3.5 $w 6.98
    rect nsd 0.3 6.50 [expr {$w - 0.3}] 6.80
    rect nsc 0.42 6.565 [expr {$w - 0.42}] 6.735
    rect li 0.3 6.48 [expr {$w - 0.3}] 6.82
    rect mcon 0.42 6.565 [expr {$w - 0.42}] 6.735
    rect m1 0 6.46 $w 6.90
    rect via1 [expr {$::vdda_x + 0.07}] 6.55 [expr {$::vdda_x + 0.33}] 6.81
}

proc mim_pair {} {
    rect m3 0.46 0.61 12.58 6.39
    rect mimcap 1.1 1.0 6.1 6.0
    rect mimcap 6.94 1.0 11.94 6.0
}

# MIM pair, top plates contacted at their inner edges under the line's strap
proc unit_pair {} {
    mim_pair
    rect mimcc 5.70 3.14 6.02 3.86
    rect mimcc 7.02 3.14 7.34 3.86
    rect m4 5.635 3.075 7.405 3.925
}

# The dummies' met3 reaches 0.7 um past the MIM on the outer side, to carry the via3 and via2
# that tie both plates to VSS. Their top plates are contacted at that side, clear of the strap.
proc dummy {y side} {
    origin 0 $y
    mim_pair
    if {$side > 0} {
        rect m3 0.46 6.39 12.58 7.0
        set via 6.52
        set contact 5.6
    } else {
        rect m3 0.46 0.05 12.58 0.61
        set via 0.16
        set contact 1.08
    }
    foreach {a b v} {1.5 5.0 5.0 7.9 11.5 10.8} {
        rect mimcc $a $contact $b [expr {$contact + 0.32}]
        rect via3 $a $via $v [expr {$via + 0.32}]
        rect m4 [expr {$a - 0.1}] [expr {min($contact, $via) - 0.07}] [expr {$b + 0.1}] [expr {max($contact, $via) + 0.39}]
    }
    rect via2 [expr {$::vss_x + 0.06}] [expr {$via + 0.02}] [expr {$::vss_x + 0.34}] [expr {$via + 0.30}]
}

# precharge pair at the foot, the half-size dummy on the line side
proc precharge {line pre preb} {
    origin 0 $::foot
    substrate_rail
    origin 0 0
    mos ndiff ndc 5.0 -7.40 1.5 {c 0.30 g 0.15 c 0.39}
    mos ndiff ndc 5.84 -7.40 0.75 {s 0.11 g 0.15 c 0.30}
    rect li 5.06 -8.85 5.23 -7.30
    rect poly 5.30 -5.77 5.45 -5.23
    rect poly 5.95 -6.52 6.10 -4.83
    gatecontact 5.29 -5.365
    gatecontact 5.94 -4.965
    mcon 5.29 -5.365
    mcon 5.94 -4.965
    rect m1 0 -5.48 5.60 -5.25
    rect m1 0 -5.08 6.20 -4.85
    pin $pre m1 0 -5.48 0.3 -5.25
    pin $preb m1 0 -5.08 0.3 -4.85

    # line from the precharge up to met4; the met3 pad keeps 1.34 um from the dummy's MIM
    rect li 5.52 -7.62 6.34 -7.30
    mcon 6.17 -7.505
    rect m1 6.11 -7.65 6.70 -7.30
    rect via1 6.39 -7.62 6.65 -7.36
    rect m2 6.37 -8.25 6.67 -7.30
    rect via2 6.38 -8.20 6.66 -7.92
    rect m3 6.12 -8.35 6.92 -7.60
    rect via3 6.36 -8.20 6.68 -7.88

    rect m4 6.27 -8.30 6.77 $::top
    pin $line m4 6.27 -8.30 6.77 -7.80
}

# supply straps
proc supplies {} {
    global vdda_x vss_x top
    rect m2 $vdda_x 0.08 [expr {$vdda_x + 0.4}] $top
    pin VDDA m2 $vdda_x [expr {$top - 0.3}] [expr {$vdda_x + 0.4}] $top
    rect m2 $vss_x $::foot [expr {$vss_x + 0.4}] [expr {$::rows * $::pitch + 6.9}]
    pin VSS m2 $vss_x $::foot [expr {$vss_x + 0.4}] [expr {$::foot + 0.4}]
}
