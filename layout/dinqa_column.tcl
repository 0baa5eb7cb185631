drc off
# coordinates sit on the 5 nm grid, finer than lambda
snap internal
load dinqa_column

set rows 16
set width 13.04
# The pitch was set by a 5.5 um unit, its 0.14 um of met3 and the 1.34 um that Magic keeps
# between a MIM and the next row's met3 (capm.11); the 5.0 um unit keeps it.
set pitch 7.0

set ports {BL BLB}
for {set i 15} {$i >= 0} {incr i -1} { lappend ports WL$i }
for {set i 15} {$i >= 0} {incr i -1} { lappend ports XB$i }
lappend ports PRE PREB CL VDDA VSS

# x of the latch, plate driver, row driver, plate riser and supply straps
set latch_x 1.3
set plate_x 4.4
set driver_x 7.2
set riser_x 6.37
set vdda_x 10.3
set vss_x 11.1

# Poly contact rows between the N and P bands. Row b sits low because a poly contact must
# keep 0.235 um from P diffusion (licon.9 with psdm.5a).
set row_a 2.98
set row_c 3.465
set row_b 3.90

# drawing origin
proc origin {x y} {
    set ::ox $x
    set ::oy $y
}

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {$::ox + $x0}]] [format %.3fum [expr {$::oy + $y0}]] \
        [format %.3fum [expr {$::ox + $x1}]] [format %.3fum [expr {$::oy + $y1}]]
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

proc latch {} {
    global row_a row_b row_c
    mos ndiff ndc 0 2.28 0.42 {c 0.30 g 0.15 c 0.31 g 0.15 c 0.55 g 0.15 c 0.31 g 0.15 c 0.30}
    mos pdiff pdc 0.46 4.23 0.42 {c 0.30 g 0.15 c 0.55 g 0.15 c 0.30}

    # gates: QB, Q and the two access gates
    rect poly 0.76 2.15 0.91 4.78
    rect poly 1.46 2.15 1.61 4.78
    rect poly 0.30 2.15 0.45 [expr {$row_c + 0.135}]
    rect poly 1.92 2.15 2.07 [expr {$row_c + 0.135}]
    gatecontact 0.94 $row_a
    gatecontact 1.26 $row_b
    gatecontact 0.10 $row_c
    gatecontact 2.10 $row_c
    mcon 0.10 $row_c
    mcon 2.10 $row_c

    # Q and QB across the bands, sources to the rails
    rect li 0.52 2.325 0.69 4.605
    rect li 1.68 2.325 1.85 4.605
    rect li 0.52 [expr {$row_b - 0.085}] 1.51 [expr {$row_b + 0.085}]
    rect li 0.86 [expr {$row_a - 0.085}] [expr {$::plate_x - $::latch_x + 0.54}] [expr {$row_a + 0.085}]
    rect li 1.095 0.10 1.265 2.655
    rect li 1.095 4.275 1.265 6.82

    # bit line taps
    foreach x {0.06 2.14} {
        rect li $x 1.32 [expr {$x + 0.17}] 2.655
        mcon $x 1.485
        rect m1 [expr {$x - 0.06}] 1.30 [expr {$x + 0.23}] 1.96
        rect via1 [expr {$x - 0.045}] 1.65 [expr {$x + 0.215}] 1.91
    }
}

proc plate_driver {} {
    global row_a row_b
    set riser [expr {$::riser_x - $::plate_x}]
    mos ndiff ndc 0 0.70 2.0 {c 0.30 g 0.15 c 0.31 g 0.15 c 0.31 g 0.15 c 0.30}
    mos pdiff pdc 0 4.23 2.0 {c 0.30 g 0.15 s 0.31 g 0.15 c 0.30}

    # QB on the first pair, the row driver's output on the other three gates
    rect poly 0.30 0.57 0.45 6.36
    rect poly 0.76 0.57 0.91 6.36
    rect poly 1.22 0.57 1.37 [expr {$row_b + 0.135}]
    rect poly 0.76 [expr {$row_b - 0.135}] 1.37 [expr {$row_b + 0.135}]
    gatecontact 0.29 $row_a
    gatecontact 0.98 $row_b

    # sources to the rails
    rect li 0.06 0.10 0.23 0.80
    rect li 0.98 0.10 1.15 0.80
    rect li 0.06 6.13 0.23 6.82

    # plate U up to its via2 between the units
    mcon 0.52 1.485
    mcon 1.44 1.485
    mcon 0.98 5.185
    rect m1 0.46 1.30 [expr {$riser + 0.30}] 1.66
    rect m1 0.92 5.01 [expr {$riser + 0.30}] 5.36
    rect m2 $riser 1.30 [expr {$riser + 0.30}] 5.36
    rect via1 [expr {$riser + 0.02}] 1.35 [expr {$riser + 0.28}] 1.61
    rect via1 [expr {$riser + 0.02}] 5.06 [expr {$riser + 0.28}] 5.32
    rect via2 [expr {$riser + 0.01}] 3.36 [expr {$riser + 0.29}] 3.64
}

proc row_driver {} {
    global row_a row_b row_c
    mos pdiff pdc 0 4.23 0.42 {c 0.30 g 1.0 s 0.28 g 0.15 c 0.50 g 0.15 c 0.30}
    mos ndiff ndc 1.28 1.86 0.84 {c 0.30 g 0.15 c 0.38}
    mos ndiff ndc 2.11 2.28 0.42 {s 0.12 g 0.15 c 0.30}

    # the long pull-up's gate goes to VSS
    rect poly 0.30 [expr {$row_a - 0.135}] 1.30 4.78
    rect pc 0.715 [expr {$row_a - 0.085}] 0.885 [expr {$row_a + 0.085}]
    rect li 0.715 0.10 0.885 [expr {$row_a + 0.165}]

    # input from XB, and its inverse on the second pair
    rect poly 1.58 1.73 1.73 4.78
    rect poly 2.23 2.15 2.38 4.78
    gatecontact 2.03 $row_a
    mcon 2.03 $row_a
    gatecontact 1.76 $row_c
    rect li 1.68 [expr {$row_c - 0.085}] 2.62 [expr {$row_c + 0.085}]
    rect li 2.45 2.325 2.62 4.605

    # output across to the plate driver's gates
    rect li 1.34 1.88 1.51 [expr {$row_b + 0.085}]
    rect li [expr {$::plate_x - $::driver_x + 0.90}] [expr {$row_b - 0.085}] 1.51 [expr {$row_b + 0.085}]
    rect li 0.06 [expr {$row_b - 0.085}] 0.23 4.605

    # sources to the rails
    rect li 1.80 0.10 1.97 2.68
    rect li 1.895 4.275 2.065 6.82
}

proc row {i} {
    global width row_a row_c
    set y [expr {$i * $::pitch}]
    origin 0 $y
    substrate_rail
    well_rail
    rect m1 0 [expr {$row_a - 0.115}] $width [expr {$row_a + 0.115}]
    rect m1 0 [expr {$row_c - 0.115}] $width [expr {$row_c + 0.115}]
    pin WL$i m1 0 [expr {$row_c - 0.115}] 0.3 [expr {$row_c + 0.115}]
    pin XB$i m1 0 [expr {$row_a - 0.115}] 0.3 [expr {$row_a + 0.115}]

    origin $::latch_x $y
    latch
    origin $::plate_x $y
    plate_driver
    origin $::driver_x $y
    row_driver

    # MIM pair, top plates contacted at their inner edges under CL's strap
    origin 0 $y
    mim_pair
    rect mimcc 5.70 3.14 6.02 3.86
    rect mimcc 7.02 3.14 7.34 3.86
    rect m4 5.635 3.075 7.405 3.925
}

# The dummies' met3 reaches 0.7 um past the MIM on the outer side, to carry the via3 and via2
# that tie both plates to VSS. Their top plates are contacted at that side, clear of CL's strap.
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

for {set i 0} {$i < $rows} {incr i} { row $i }
dummy [expr {$rows * $pitch}] 1
dummy -$pitch -1

# precharge pair at the foot, the half-size dummy on the line side
set foot -8.95
origin 0 $foot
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
pin PRE m1 0 -5.48 0.3 -5.25
pin PREB m1 0 -5.08 0.3 -4.85

# CL from the precharge up to met4; the met3 pad keeps 1.34 um from the dummy's MIM
rect li 5.52 -7.62 6.34 -7.30
mcon 6.17 -7.505
rect m1 6.11 -7.65 6.70 -7.30
rect via1 6.39 -7.62 6.65 -7.36
rect m2 6.37 -8.25 6.67 -7.30
rect via2 6.38 -8.20 6.66 -7.92
rect m3 6.12 -8.35 6.92 -7.60
rect via3 6.36 -8.20 6.68 -7.88

# The strap runs to the top of row 15's pitch, so row 15's plate sees the same strap as the others.
set top [expr {$rows * $pitch - 0.10}]
rect m4 6.27 -8.30 6.77 $top
pin CL m4 6.27 -8.30 6.77 -7.80

# column straps
foreach {x name} {1.295 BL 3.375 BLB} {
    rect m2 $x 0.08 [expr {$x + 0.30}] $top
    pin $name m2 $x [expr {$top - 0.3}] [expr {$x + 0.30}] $top
}
rect m2 $vdda_x 0.08 [expr {$vdda_x + 0.4}] $top
pin VDDA m2 $vdda_x [expr {$top - 0.3}] [expr {$vdda_x + 0.4}] $top
rect m2 $vss_x $foot [expr {$vss_x + 0.4}] [expr {$rows * $pitch + 6.9}]
pin VSS m2 $vss_x $foot [expr {$vss_x + 0.4}] [expr {$foot + 0.4}]

file mkdir build/layout
cd build/layout
save dinqa_column
gds write dinqa_column
quit -noprompt
