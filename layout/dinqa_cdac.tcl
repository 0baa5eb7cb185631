drc off
# coordinates sit on the 5 nm grid, finer than lambda
snap internal
load dinqa_cdac
source [file join [file dirname [info script]] dinqa_rows.tcl]

# Drawn in the column's coordinates and mirrored, so the strap, the units, the plate joins and
# the static lines lie exactly as the column's do.
set mirror 1

set ports {VDAC DS3 DS2 DS1 DS0 DSX DM3 DM2 DM1 DM0 FASTB RSTD RSTDB VDDA VSS}

# x of the drivers, the spare's input jog, the FASTB line, a group's gate lines, the plate
# riser and the plate bus
set slot_x 0.3
set spare_x 6.84
set jog_x 4.6
set fast_x 0.40
set ngate_x 4.95
set pgate_x 5.45
set riser_x 6.37
set bus_x 7.4

# y of the input and NGATE track, the PGATE track and the FASTB track
set in_y 3.05
set gate_y 3.55
set fast_y 2.0

# plate stage, drains on the left and gate contacts on the right
proc stage {wp wn x} {
    global in_y gate_y
    set nb [expr {2.77 - $wn}]
    mos ndiff ndc $x $nb $wn {c 0.30 g 0.15 c 0.30}
    mos pdiff pdc $x 3.87 $wp {c 0.30 g 0.15 c 0.30}
    set g [expr {$x + 0.30}]
    rect poly $g 2.77 [expr {$g + 0.15}] 3.185
    rect poly $g 3.415 [expr {$g + 0.15}] 3.87
    gatecontact [expr {$g + 0.15}] $in_y
    gatecontact [expr {$g + 0.15}] $gate_y
    mcon [expr {$g + 0.15}] $gate_y

    # sources to the rails
    set s [expr {$x + 0.52}]
    rect li $s 0.10 [expr {$s + 0.17}] [expr {$nb + $wn / 2}]
    rect li $s [expr {3.87 + $wp / 2}] [expr {$s + 0.17}] 6.82
    mcon [expr {$x + 0.06}] 2.45
    mcon [expr {$x + 0.06}] 4.40
}

# drains up to the plate line at x line
proc plate {x line} {
    set line [expr {$line - $::ox}]
    foreach y {2.45 4.40} {
        rect m1 [expr {min($x, $line)}] [expr {$y - 0.18}] [expr {max($x + 0.29, $line + 0.30)}] [expr {$y + 0.18}]
        rect via1 [expr {$line + 0.02}] [expr {$y - 0.13}] [expr {$line + 0.28}] [expr {$y + 0.13}]
    }
    rect m2 $line 2.27 [expr {$line + 0.30}] 4.58
}

# one group's driver, the limiter's gate on the VSS line at x vss
proc driver {ws length wp wn x tab vss} {
    global in_y gate_y fast_y
    set ns [expr {2.77 - $ws}]
    set ps 3.87

    # input inverters, gates shared across the bands
    mos ndiff ndc 0 $ns $ws {c 0.30 g 0.15 c 0.31 g 0.15 c 0.30}
    mos pdiff pdc 0 $ps $ws {c 0.30 g 0.15 c 0.31 g 0.15 c 0.38 g 0.15 c 0.30}
    foreach g {0.30 0.76} {
        rect poly $g [expr {$ns - 0.13}] [expr {$g + 0.15}] [expr {$ps + $ws + 0.13}]
    }
    rect poly 0.30 [expr {$in_y - 0.135}] 0.91 [expr {$in_y + 0.135}]
    gatecontact 0.52 $in_y
    rect li 0.52 0.10 0.69 [expr {$ns + $ws / 2}]
    rect li 0.52 [expr {$ps + $ws / 2}] 0.69 6.82

    # PGATE
    rect li 0.06 [expr {$ns + 0.1}] 0.23 [expr {$ps + $ws - 0.1}]
    mcon 0.06 $gate_y
    rect m1 0 [expr {$gate_y - 0.115}] [expr {$x + 0.68}] [expr {$gate_y + 0.115}]

    # the bypass gate runs down beside the n inverters to FASTB
    rect poly 1.29 [expr {$fast_y - 0.135}] 1.44 $ps
    gatecontact 1.41 $fast_y
    mcon 1.41 $fast_y

    # limiter, PULL at its left end and NGATE at its right
    set right [expr {1.37 + $length}]
    mos pdiff pdc 1.0 5.40 0.42 [list c 0.30 g $length c 0.30]
    rect li 1.015 [expr {$ps + $ws / 2}] 1.23 5.61

    # NGATE
    rect li 0.98 [expr {$ns + $ws / 2}] 1.15 [expr {$in_y + 0.085}]
    rect li 1.51 [expr {$in_y - 0.085}] 1.68 [expr {$ps + $ws / 2}]
    rect li 0.98 [expr {$in_y - 0.085}] [expr {max($x + 0.70, $right + 0.17)}] [expr {$in_y + 0.085}]
    rect li $right [expr {$in_y - 0.085}] [expr {$right + 0.17}] 5.61

    # limiter gate to VSS
    set tab [expr {$tab - $::ox}]
    set vss [expr {$vss - $::ox}]
    rect poly [expr {$tab - 0.08}] 5.05 [expr {$tab + 0.25}] 5.27
    gatecontact $tab 5.05
    mcon $tab 5.05
    rect m1 [expr {min($tab - 0.06, $vss)}] 4.87 [expr {max($tab + 0.23, $vss + 0.30)}] 5.23
    rect via1 [expr {$vss + 0.02}] 4.92 [expr {$vss + 0.28}] 5.18

    stage $wp $wn $x
}

# a plate stage finger, its gates from the group's lines
proc fingers {wp wn x} {
    global in_y gate_y
    stage $wp $wn $x
    set g [expr {$x + 0.45}]
    mcon $g $in_y
    rect m1 [expr {$::ngate_x - $::ox}] [expr {$in_y - 0.115}] [expr {$g + 0.23}] [expr {$in_y + 0.115}]
    rect m1 [expr {$::pgate_x - $::ox}] [expr {$gate_y - 0.115}] [expr {$g + 0.23}] [expr {$gate_y + 0.115}]
}

proc rails {y} {
    origin 0 $y
    substrate_rail
    well_rail
    foreach x $::bit_x { rect via1 [expr {$x + 0.02}] 0.15 [expr {$x + 0.28}] 0.41 }
}

# FASTB, or VDDA in the main half, to the bypass gates of the drivers at x
proc fast {net xs} {
    global fast_y
    set first [expr {[lindex $xs 0] + 1.33}]
    set last [expr {[lindex $xs end] + 1.66}]
    if {$net eq "FASTB"} {
        set line $::fast_x
        set first $line
    } else {
        set line $::vdda_x
        set last [expr {$line + 0.4}]
    }
    rect m1 $first [expr {$fast_y - 0.115}] $last [expr {$fast_y + 0.115}]
    rect m1 $line [expr {$fast_y - 0.18}] [expr {$line + 0.30}] [expr {$fast_y + 0.18}]
    rect via1 [expr {$line + 0.02}] [expr {$fast_y - 0.13}] [expr {$line + 0.28}] [expr {$fast_y + 0.13}]
}

proc input {name x} {
    global in_y
    rect m1 0 [expr {$in_y - 0.115}] [expr {$x + 0.77}] [expr {$in_y + 0.115}]
    mcon [expr {$x + 0.52}] $in_y
    pin $name m1 0 [expr {$in_y - 0.115}] 0.3 [expr {$in_y + 0.115}]
}

# A group of 8, 4 or 2 units on whole rows, its driver on the first row, fingers of the plate
# stage on the others, all joined by the gate lines and the plate bus.
proc group {first count name ws length net} {
    global slot_x riser_x
    set last [expr {$first + $count - 1}]
    for {set i $first} {$i <= $last} {incr i} {
        set y [expr {$i * $::pitch}]
        rails $y
        unit_pair
        rect via2 [expr {$riser_x + 0.01}] 3.36 [expr {$riser_x + 0.29}] 3.64
        if {$count > 1} {
            rect m1 $::ngate_x 2.87 [expr {$::ngate_x + 0.30}] 3.23
            rect via1 [expr {$::ngate_x + 0.02}] 2.92 [expr {$::ngate_x + 0.28}] 3.18
            rect m1 $::pgate_x 3.37 [expr {$::pgate_x + 0.30}] 3.73
            rect via1 [expr {$::pgate_x + 0.02}] 3.42 [expr {$::pgate_x + 0.28}] 3.68
            rect m2 $riser_x 4.58 [expr {$riser_x + 0.30}] 5.20
            rect m2 $riser_x 4.90 [expr {$::bus_x + 0.30}] 5.20
        }
        if {$i == $first} {
            input $name $slot_x
            fast $net $slot_x
            if {$count > 1} { mcon [expr {$::ngate_x + 0.065}] $::in_y }
            origin $slot_x $y
            driver $ws $length 1.2 1.02 5.90 3.395 [lindex $::bit_x 1]
        } else {
            origin $slot_x $y
            fingers 1.2 1.02 5.90
        }
        plate 5.90 $riser_x
    }
    if {$count > 1} {
        set y0 [expr {$first * $::pitch}]
        set y1 [expr {$last * $::pitch}]
        origin 0 0
        rect m2 $::ngate_x [expr {$y0 + 2.87}] [expr {$::ngate_x + 0.30}] [expr {$y1 + 3.23}]
        rect m2 $::pgate_x [expr {$y0 + 3.37}] [expr {$::pgate_x + 0.30}] [expr {$y1 + 3.73}]
        rect m2 $::bus_x [expr {$y0 + 4.90}] [expr {$::bus_x + 0.30}] [expr {$y1 + 5.20}]
    }
}

# The 1-unit group and the spare or termination unit share a row. Their plates are split, each
# 1.34 um clear of the other unit's MIM (capm.11), so the units stand 1.56 um apart and sit
# 0.25 um high, leaving room for the plate via2 below them.
proc split_pair {} {
    rect m3 0.46 0.61 5.96 6.39
    rect m3 7.08 0.61 12.58 6.39
    rect mimcap 0.74 1.25 5.74 6.25
    rect mimcap 7.30 1.25 12.30 6.25
    rect mimcc 5.34 3.39 5.66 4.11
    rect mimcc 7.38 3.39 7.70 4.11
    rect m4 5.275 3.325 7.765 4.175
}

proc shared {i name spare net} {
    global slot_x spare_x in_y
    set y [expr {$i * $::pitch}]
    rails $y
    split_pair

    input $name $slot_x
    fast $net [list $slot_x $spare_x]
    if {$spare ne ""} {
        # The spare's input crosses over the first driver on a track of its own. It drops
        # before the gap between the plates, so it crosses VDAC's strap only at right angles.
        set jog $::jog_x
        rect m1 0 6.085 [expr {$jog + 0.23}] 6.315
        rect m1 $jog [expr {$in_y - 0.115}] [expr {$jog + 0.23}] 6.315
        rect m1 $jog [expr {$in_y - 0.115}] [expr {$spare_x + 0.77}] [expr {$in_y + 0.115}]
        mcon [expr {$spare_x + 0.52}] $in_y
        pin $spare m1 0 6.085 0.3 6.315
    }

    foreach x [list $slot_x $spare_x] tab [list 3.395 [expr {$spare_x + 3.10}]] \
            vss [list [lindex $::bit_x 1] $::vss_x] {
        origin $x $y
        driver 0.42 4.0 0.6 0.51 2.1 $tab $vss
        set line [expr {$x + 2.1}]
        plate 2.1 $line
        origin 0 $y
        rect m2 $line 0.64 [expr {$line + 0.30}] 2.27
        rect via2 [expr {$line + 0.01}] 0.73 [expr {$line + 0.29}] 1.01
    }

    # the termination unit's driver has its input on VSS
    if {$spare eq ""} {
        origin $spare_x $y
        rect li 0.52 2.60 0.69 3.0
    }
}

# split half at the foot, main half above; the plate stage is 0.6 um of PMOS and 0.51 um of
# NMOS a unit, as in dinqa_dacdriver
group 0 4 DS3 0.84 3.0 FASTB
group 4 2 DS2 0.42 4.0 FASTB
group 6 1 DS1 0.42 4.0 FASTB
shared 7 DS0 DSX FASTB
group 8 4 DM3 0.84 3.0 VDDA
group 12 2 DM2 0.42 4.0 VDDA
group 14 1 DM1 0.42 4.0 VDDA
shared 15 DM0 "" VDDA

dummy [expr {$rows * $pitch}] 1
dummy -$pitch -1
precharge VDAC RSTD RSTDB

# static lines where the column has its bit lines, and FASTB from the foot
origin 0 0
foreach x $bit_x { rect m2 $x 0.08 [expr {$x + 0.30}] $top }
rect m2 $fast_x $foot [expr {$fast_x + 0.30}] [expr {7 * $pitch + $fast_y + 0.18}]
pin FASTB m2 $fast_x $foot [expr {$fast_x + 0.30}] [expr {$foot + 0.4}]
supplies

file mkdir build/layout
cd build/layout
save dinqa_cdac
gds write dinqa_cdac
quit -noprompt
