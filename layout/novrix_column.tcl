# make layout runs this from the project root with the kit's magicrc

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paints the box and its mirror image about the cell's vertical axis
proc paint_pair {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

set bitcell_half_width 1.38
set bitcell_height 4.10

proc novrix_bitcell {} {
    global bitcell_half_width bitcell_height
    set w $bitcell_half_width
    set h $bitcell_height
    load novrix_bitcell -silent

    # substrate tap and vss rail; the contacts sit 0.09 um in from the edge, so that they keep their spacing to the mirrored neighbour's
    paint_box psd -$w 0 $w 0.32
    paint_box psc [expr {0.07 - $w}] 0.09 [expr {$w - 0.07}] 0.25
    paint_box metal1 -$w 0 $w 0.30

    # wordline rail and the access gates' contacts
    paint_box metal1 -$w 0.52 $w 0.68
    paint_pair poly 0.685 0.45 0.985 0.75
    paint_pair pc 0.755 0.52 0.915 0.68

    # vssa rail
    paint_box metal1 -$w 0.86 $w 1.04

    # nmos row: pull-downs share the vssa contact, the access devices take the bitline contacts
    paint_box ndiff -0.70 1.20 0.70 1.50
    paint_pair ndiff 0.70 1.20 0.97 1.40
    paint_pair ndiff 0.97 1.20 1.27 1.50
    paint_box ndc -0.08 1.27 0.08 1.43
    paint_box metal1 -0.13 0.86 0.13 1.43
    paint_pair ndc 0.47 1.27 0.63 1.43
    paint_pair ndc 1.04 1.27 1.20 1.43

    # access gates, down to their wordline contacts
    paint_pair poly 0.77 0.75 0.90 1.58

    # inverter gates: 0.13 um over the nmos row, 0.2 um over the pmos row
    paint_pair poly 0.19 1.02 0.32 2.24
    paint_pair poly 0.19 2.24 0.39 3.40

    # pmos row in the n-well
    paint_box nwell -$w 1.96 $w 4.34
    paint_box pdiff -0.73 2.42 0.73 3.22
    paint_box pdc -0.08 2.49 0.08 3.15
    paint_pair pdc 0.50 2.49 0.66 3.15

    # storage nodes q (left) and qb (right)
    paint_pair metal1 0.47 1.22 0.66 3.20

    # cross-coupling: each gate is contacted near the axis and strapped to the far node
    paint_box poly -0.30 1.57 0.00 1.87
    paint_box pc -0.23 1.64 -0.07 1.80
    paint_box metal1 -0.28 1.64 0.66 1.80
    paint_box poly 0.00 2.05 0.30 2.35
    paint_box pc 0.07 2.12 0.23 2.28
    paint_box metal1 -0.66 2.12 0.28 2.28

    # vdda rail, 0.22 um from the vdd rail, which is over 0.3 um wide once two cells share it
    paint_box metal1 -0.13 2.49 0.13 3.38
    paint_box metal1 -$w 3.38 $w 3.58

    # n-well tap and vdd rail; the tap stays 0.24 um inside the cell's sides, so that a lone cell keeps its well overlap
    paint_box nsd [expr {0.24 - $w}] 3.78 [expr {$w - 0.24}] 4.10
    paint_box nsc [expr {0.31 - $w}] 3.85 [expr {$w - 0.31}] 4.01
    paint_box metal1 -$w 3.80 $w 4.10

    # bitlines
    paint_pair metal1 1.01 1.22 1.23 1.67
    paint_pair via1 1.02 1.29 1.22 1.49
    paint_pair metal2 1.02 0 1.22 $h

    port_label bl metal2 -1.22 0 -1.02 $h 1
    port_label blb metal2 1.02 0 1.22 $h 2
    port_label wl metal1 -$w 0.52 $w 0.68 3
    port_label vdda metal1 -$w 3.38 $w 3.58 4
    port_label vdd metal1 -$w 3.80 $w 4.10 5
    port_label vssa metal1 -$w 0.86 $w 1.04 6
    port_label vss metal1 -$w 0 $w 0.30 7
}

# sixteen bitcells at the cell pitch, every other row upside down so that neighbours share their rails
proc novrix_bitcell_array {} {
    global bitcell_half_width bitcell_height
    set w $bitcell_half_width
    set h $bitcell_height
    load novrix_bitcell_array -silent

    for {set row 0} {$row < 16} {incr row} {
        set bottom [expr {$row * $h}]
        if {$row % 2 == 0} {
            getcell novrix_bitcell child 0 0 parent 0 ${bottom}um 0
            set wordline [list [expr {$bottom + 0.52}] [expr {$bottom + 0.68}]]
        } else {
            getcell novrix_bitcell child 0 0 parent 0 [expr {$bottom + $h}]um v
            set wordline [list [expr {$bottom + $h - 0.68}] [expr {$bottom + $h - 0.52}]]
        }
        port_label wl$row metal1 -$w [lindex $wordline 0] $w [lindex $wordline 1] [expr {$row + 3}]
    }

    # one label on each piece of every rail; the level above joins them
    set top [expr {16 * $h}]
    port_label bl metal2 -1.22 0 -1.02 $top 1
    port_label blb metal2 1.02 0 1.22 $top 2
    for {set pair 0} {$pair < 8} {incr pair} {
        set middle [expr {(2 * $pair + 1) * $h}]
        set lower [expr {2 * $pair * $h}]
        set upper [expr {(2 * $pair + 2) * $h}]
        port_label vdda metal1 -$w [expr {$middle - 0.72}] $w [expr {$middle - 0.52}] 19
        port_label vdda metal1 -$w [expr {$middle + 0.52}] $w [expr {$middle + 0.72}] 19
        port_label vdd metal1 -$w [expr {$middle - 0.30}] $w [expr {$middle + 0.30}] 20
        port_label vssa metal1 -$w [expr {$lower + 0.86}] $w [expr {$lower + 1.04}] 21
        port_label vssa metal1 -$w [expr {$upper - 1.04}] $w [expr {$upper - 0.86}] 21
        port_label vss metal1 -$w [expr {$lower}] $w [expr {$lower + 0.30}] 22
    }
    port_label vss metal1 -$w [expr {$top - 0.30}] $w $top 22
}

# start from empty cells, since load would bring back an earlier run's labels
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag]

novrix_bitcell
save novrix_bitcell
gds write novrix_bitcell

novrix_bitcell_array
save novrix_bitcell_array
gds write novrix_bitcell_array

quit -noprompt
