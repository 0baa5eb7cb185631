drc off
# coordinates sit on the 5 nm grid, finer than lambda
snap internal
load dinqa_column
source [file join [file dirname [info script]] dinqa_rows.tcl]

set ports {BL BLB}
for {set i 15} {$i >= 0} {incr i -1} { lappend ports WL$i }
for {set i 15} {$i >= 0} {incr i -1} { lappend ports XB$i }
lappend ports PRE PREB CL VDDA VSS

# x of the latch, plate driver, row driver and plate riser
set latch_x 1.3
set plate_x 4.4
set driver_x 7.2
set riser_x 6.37

# Poly contact rows between the N and P bands. Row b sits low because a poly contact must
# keep 0.235 um from P diffusion (licon.9 with psdm.5a).
set row_a 2.98
set row_c 3.465
set row_b 3.90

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

    origin 0 $y
    unit_pair
}

for {set i 0} {$i < $rows} {incr i} { row $i }
dummy [expr {$rows * $pitch}] 1
dummy -$pitch -1

precharge CL PRE PREB

# column straps
foreach x $bit_x name {BL BLB} {
    rect m2 $x 0.08 [expr {$x + 0.30}] $top
    pin $name m2 $x [expr {$top - 0.3}] [expr {$x + 0.30}] $top
}
supplies

file mkdir build/layout
cd build/layout
save dinqa_column
gds write dinqa_column
quit -noprompt
