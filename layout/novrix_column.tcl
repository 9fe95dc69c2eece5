# make layout runs this with the kit's magicrc

set build [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $build

# start from empty cells, since load would bring back an earlier run's labels
file delete {*}[glob -nocomplain [file join $build *.mag]]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# the A half at x < 0 and its mirror image about the vertical axis
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# as many 0.16 um cuts as the span holds at the minimum pitch, centred on a 5 nm grid
proc cuts {type x1 y1 x2 y2} {
    set pitch 0.34
    set nx [expr {int(($x2 - $x1 + 0.18 + 1e-6) / $pitch)}]
    set ny [expr {int(($y2 - $y1 + 0.18 + 1e-6) / $pitch)}]
    set x0 [expr {round(200 * (($x1 + $x2) / 2 - ($nx - 1) * $pitch / 2 - 0.08)) / 200.0}]
    set y0 [expr {round(200 * (($y1 + $y2) / 2 - ($ny - 1) * $pitch / 2 - 0.08)) / 200.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            rect $type $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
    }
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
}

set bitcell_half_width 1.38
set bitcell_height 4.10
set periphery_half_width 2.0
set precharge_height 14.50
set sense_height 10.91
set latch_top 5.79
set latch_bottom -12.77
set driver_height 14.30

proc sense_pair {} {
    global periphery_half_width sense_height
    set half $periphery_half_width
    set top $sense_height
    set bitline 0.83

    # wells
    rect nwell -$half 0 $half 1.71
    rect nwell -$half 5.09 $half 9.34

    # clear inverter, horizontal current under a vertical se gate; the pmos is 1 um long, so the clear comes back late
    rect pdiff -0.57 1.175 0.57 1.325
    mirrored pdiff -0.87 1.10 -0.57 1.40
    rect ndiff -0.62 2.02 0.62 2.62
    rect poly -0.50 0.725 0.50 1.60
    rect poly -0.065 1.60 0.065 2.80
    rect pfet -0.50 1.175 0.50 1.325
    rect nfet -0.065 2.02 0.065 2.62

    # enable inverter, the same way round
    rect pdiff -0.62 8.23 0.62 9.03
    rect ndiff -0.62 9.65 0.62 10.05
    rect poly -0.065 8.05 0.065 10.12
    rect poly -0.15 10.12 0.15 10.42
    rect pfet -0.065 8.23 0.065 9.03
    rect nfet -0.065 9.65 0.065 10.05

    # clear nmos pair
    mirrored ndiff -0.98 3.91 -0.68 4.21
    mirrored ndiff -0.905 4.21 -0.755 4.48
    mirrored ndiff -0.98 4.48 -0.68 4.78
    rect poly -1.085 4.28 1.085 4.41
    rect poly -0.065 2.98 0.065 4.28
    rect poly -0.15 2.98 0.15 3.28
    mirrored nfet -0.905 4.28 -0.755 4.41

    # firing and enable pmos, stacked on a shared xa diffusion
    mirrored pdiff -1.33 5.40 -0.33 6.18
    mirrored pdiff -1.43 6.18 -0.23 6.89
    mirrored poly -1.88 5.74 -0.15 5.94
    mirrored poly -1.88 5.69 -1.58 5.99
    mirrored pfet -1.33 5.74 -0.33 5.94
    rect poly -1.61 6.42 1.61 6.55
    rect poly -0.065 6.55 0.065 7.57
    rect poly -0.15 7.57 0.15 7.87
    mirrored pfet -1.43 6.42 -0.23 6.55

    # substrate and well ties
    rect nsd -1.0 0.24 1.0 0.54
    mirrored psd -1.9 3.40 -0.30 3.70
    mirrored nsd -1.76 7.11 -0.30 7.41
    rect psd -1.9 10.61 1.9 10.91

    # rails
    rect metal1 -$half 0.24 $half 0.54
    rect metal1 -$half 3.40 $half 3.70
    rect metal1 -$half 7.11 $half 7.41
    rect metal1 -$half 10.61 $half 10.91

    # inverter sources, outputs and se pads
    rect metal1 -0.80 0.54 -0.64 1.38
    rect metal1 -0.55 2.19 -0.39 3.40
    rect metal1 0.39 1.12 0.55 3.21
    rect metal1 0.39 1.12 0.80 1.38
    rect metal1 -0.13 3.05 0.55 3.21
    rect metal1 -0.55 7.41 -0.39 8.93
    rect metal1 -0.55 9.72 -0.39 10.61
    rect metal1 0.39 7.64 0.55 9.98
    rect metal1 -0.13 7.64 0.55 7.8
    rect metal1 -0.15 0.72 0.15 1.03
    rect metal1 -0.15 10.115 0.15 10.425

    # pair wiring: bitline rows, sa rows and down to the clears
    mirrored metal1 -1.30 6.635 -0.36 6.845
    mirrored metal1 -1.30 5.47 -0.36 5.63
    mirrored metal1 -0.91 3.70 -0.75 4.19
    mirrored metal1 -0.91 4.50 -0.75 5.47
    mirrored metal1 -1.835 5.62 -1.625 6.06

    # contacts
    cuts nsc -0.93 0.31 0.93 0.47
    cuts pdc -0.80 1.17 -0.64 1.33
    cuts pdc 0.64 1.17 0.80 1.33
    cuts ndc -0.55 2.09 -0.39 2.55
    cuts ndc 0.39 2.09 0.55 2.55
    cuts pc -0.08 0.795 0.08 0.955
    cuts pc -0.08 3.05 0.08 3.21
    cuts psc -1.83 3.47 -0.37 3.63
    cuts psc 0.37 3.47 1.83 3.63
    foreach x {-0.83 0.83} {
        cuts ndc [expr {$x - 0.08}] 3.98 [expr {$x + 0.08}] 4.14
        cuts ndc [expr {$x - 0.08}] 4.55 [expr {$x + 0.08}] 4.71
    }
    cuts pdc -1.26 5.47 -0.40 5.63
    cuts pdc 0.40 5.47 1.26 5.63
    cuts pdc -1.36 6.66 -0.30 6.82
    cuts pdc 0.30 6.66 1.36 6.82
    cuts pc -1.81 5.76 -1.65 5.92
    cuts pc 1.65 5.76 1.81 5.92
    cuts nsc -1.69 7.18 -0.37 7.34
    cuts nsc 0.37 7.18 1.69 7.34
    cuts pc -0.08 7.64 0.08 7.8
    cuts pdc -0.55 8.3 -0.39 8.96
    cuts pdc 0.39 8.3 0.55 8.96
    cuts ndc -0.55 9.72 -0.39 9.98
    cuts ndc 0.39 9.72 0.55 9.98
    cuts pc -0.08 10.19 0.08 10.35
    cuts psc -1.83 10.68 1.83 10.84

    # bitlines and se on metal2; vss rails joined at both sides
    mirrored metal2 -[expr {$bitline + 0.1}] 0 -[expr {$bitline - 0.1}] $top
    rect metal2 -0.1 0.72 0.1 10.425
    mirrored metal2 -1.40 3.40 -1.20 10.91
    foreach x [list -$bitline $bitline] {
        via via1 $x 6.74
    }
    via via1 0 0.875
    via via1 0 10.27
    foreach x {-1.30 1.30} {
        via via1 $x 3.55
        via via1 $x 10.76
    }

    # crossed firing gates
    # each gate rises on metal2 and crosses to the far bitline on metal3; the two crossings are
    # point images of each other about the pair's centre, because mirror images would short
    rect metal2 -1.835 5.60 -1.625 6.30
    rect metal2 1.625 5.38 1.835 6.08
    via via1 -1.73 5.84
    via via1 1.73 5.84
    rect metal3 -1.88 5.95 [expr {$bitline + 0.15}] 6.15
    rect metal3 -[expr {$bitline + 0.15}] 5.53 1.88 5.73
    via via2 -1.73 6.05
    via via2 $bitline 6.05
    via via2 1.73 5.63
    via via2 -$bitline 5.63

    # ports
    pin bl metal2 -[expr {$bitline + 0.1}] [expr {$top - 0.4}] -[expr {$bitline - 0.1}] $top 1
    pin blb metal2 [expr {$bitline - 0.1}] [expr {$top - 0.4}] [expr {$bitline + 0.1}] $top 2
    pin se metal2 -0.1 4.8 0.1 5.2 3
    pin sa metal1 -0.91 4.8 -0.75 5.2 4
    pin sb metal1 0.75 4.8 0.91 5.2 5
    pin vdd metal1 -$half 7.11 $half 7.41 6
    pin vddp metal1 -$half 0.24 $half 0.54 7
    pin vss metal1 -$half 10.61 $half 10.91 8
}

proc novrix_bitcell {} {
    global bitcell_half_width bitcell_height
    set w $bitcell_half_width
    set h $bitcell_height
    # substrate tap and vss rail; the contacts sit 0.09 um in from the edge, so that they keep their spacing to the mirrored neighbour's
    rect psd -$w 0 $w 0.32
    rect psc [expr {0.07 - $w}] 0.09 [expr {$w - 0.07}] 0.25
    rect metal1 -$w 0 $w 0.30

    # wordline rail and the access gates' contacts
    rect metal1 -$w 0.52 $w 0.68
    mirrored poly 0.685 0.45 0.985 0.75
    mirrored pc 0.755 0.52 0.915 0.68

    # vssa rail
    rect metal1 -$w 0.86 $w 1.04

    # nmos row: pull-downs share the vssa contact, the access devices take the bitline contacts
    rect ndiff -0.70 1.20 0.70 1.50
    mirrored ndiff 0.70 1.20 0.97 1.40
    mirrored ndiff 0.97 1.20 1.27 1.50
    rect ndc -0.08 1.27 0.08 1.43
    rect metal1 -0.13 0.86 0.13 1.43
    mirrored ndc 0.47 1.27 0.63 1.43
    mirrored ndc 1.04 1.27 1.20 1.43

    # access gates, down to their wordline contacts
    mirrored poly 0.77 0.75 0.90 1.58

    # inverter gates: 0.13 um over the nmos row, 0.2 um over the pmos row
    mirrored poly 0.19 1.02 0.32 2.24
    mirrored poly 0.19 2.24 0.39 3.40

    # pmos row in the n-well
    rect nwell -$w 1.96 $w 4.34
    rect pdiff -0.73 2.42 0.73 3.22
    rect pdc -0.08 2.49 0.08 3.15
    mirrored pdc 0.50 2.49 0.66 3.15

    # storage nodes q (left) and qb (right)
    mirrored metal1 0.47 1.22 0.66 3.20

    # cross-coupling: each gate is contacted near the axis and strapped to the far node
    rect poly -0.30 1.57 0.00 1.87
    rect pc -0.23 1.64 -0.07 1.80
    rect metal1 -0.28 1.64 0.66 1.80
    rect poly 0.00 2.05 0.30 2.35
    rect pc 0.07 2.12 0.23 2.28
    rect metal1 -0.66 2.12 0.28 2.28

    # vdda rail, 0.22 um from the vdd rail, which is over 0.3 um wide once two cells share it
    rect metal1 -0.13 2.49 0.13 3.38
    rect metal1 -$w 3.38 $w 3.58

    # n-well tap and vdd rail; the tap stays 0.24 um inside the cell's sides, so that a lone cell keeps its well overlap
    rect nsd [expr {0.24 - $w}] 3.78 [expr {$w - 0.24}] 4.10
    rect nsc [expr {0.31 - $w}] 3.85 [expr {$w - 0.31}] 4.01
    rect metal1 -$w 3.80 $w 4.10

    # bitlines
    mirrored metal1 1.01 1.22 1.23 1.67
    mirrored via1 1.02 1.29 1.22 1.49
    mirrored metal2 1.02 0 1.22 $h

    pin bl metal2 -1.22 0 -1.02 $h 1
    pin blb metal2 1.02 0 1.22 $h 2
    pin wl metal1 -$w 0.52 $w 0.68 3
    pin vdda metal1 -$w 3.38 $w 3.58 4
    pin vdd metal1 -$w 3.80 $w 4.10 5
    pin vssa metal1 -$w 0.86 $w 1.04 6
    pin vss metal1 -$w 0 $w 0.30 7
}

# sixteen bitcells at the cell pitch, every other row upside down so that neighbours share their rails
proc novrix_bitcell_array {} {
    global bitcell_half_width bitcell_height
    set w $bitcell_half_width
    set h $bitcell_height
    for {set row 0} {$row < 16} {incr row} {
        set bottom [expr {$row * $h}]
        if {$row % 2 == 0} {
            getcell novrix_bitcell child 0 0 parent 0 ${bottom}um 0
            set wordline [list [expr {$bottom + 0.52}] [expr {$bottom + 0.68}]]
        } else {
            getcell novrix_bitcell child 0 0 parent 0 [expr {$bottom + $h}]um v
            set wordline [list [expr {$bottom + $h - 0.68}] [expr {$bottom + $h - 0.52}]]
        }
        pin wl$row metal1 -$w [lindex $wordline 0] $w [lindex $wordline 1] [expr {$row + 3}]
    }

    # one label on each piece of every rail; the level above joins them
    set top [expr {16 * $h}]
    pin bl metal2 -1.22 0 -1.02 $top 1
    pin blb metal2 1.02 0 1.22 $top 2
    for {set pair 0} {$pair < 8} {incr pair} {
        set middle [expr {(2 * $pair + 1) * $h}]
        set lower [expr {2 * $pair * $h}]
        set upper [expr {(2 * $pair + 2) * $h}]
        pin vdda metal1 -$w [expr {$middle - 0.72}] $w [expr {$middle - 0.52}] 19
        pin vdda metal1 -$w [expr {$middle + 0.52}] $w [expr {$middle + 0.72}] 19
        pin vdd metal1 -$w [expr {$middle - 0.30}] $w [expr {$middle + 0.30}] 20
        pin vssa metal1 -$w [expr {$lower + 0.86}] $w [expr {$lower + 1.04}] 21
        pin vssa metal1 -$w [expr {$upper - 1.04}] $w [expr {$upper - 0.86}] 21
        pin vss metal1 -$w [expr {$lower}] $w [expr {$lower + 0.30}] 22
    }
    pin vss metal1 -$w [expr {$top - 0.30}] $w $top 22
}

proc precharge {} {
    global periphery_half_width precharge_height
    set half $periphery_half_width
    set top $precharge_height
    set bitline 1.12

    # one n-well for every device, tied to vdd along the bottom
    rect nwell -$half 0 $half $top
    rect nsd -1.76 0.24 1.76 0.54
    cuts nsc -1.69 0.31 1.69 0.47
    rect metal1 -$half 0.24 $half 0.54

    # diode, its 10 um channel running up the axis
    rect pdiff -0.15 0.75 0.15 1.05
    rect pdiff -0.075 1.05 0.075 11.19
    rect pdiff -0.15 11.19 0.15 11.49
    rect poly -0.255 1.12 0.255 11.12
    rect poly 0.15 10.73 0.45 11.03
    rect pfet -0.075 1.12 0.075 11.12
    cuts pdc -0.08 0.82 0.08 0.98
    cuts pdc -0.08 11.26 0.08 11.42
    cuts pc 0.22 10.80 0.38 10.96
    rect metal1 -0.08 0.54 0.08 1.03
    rect metal1 -0.16 11.23 0.43 11.45
    rect metal1 0.22 10.75 0.38 11.45

    # header fingers: vdd below, vdda between, and a vdd row shared with the pull-ups
    rect pdiff -1.5 11.70 1.5 13.16
    rect poly -1.68 12.04 1.68 12.24
    rect poly -1.68 12.62 1.68 12.82
    rect poly -1.87 12.04 -1.57 12.82
    rect pfet -1.5 12.04 1.5 12.24
    rect pfet -1.5 12.62 1.5 12.82
    cuts pdc -1.43 11.77 1.43 11.93
    cuts pdc -1.43 12.35 1.43 12.51
    cuts pdc -1.43 12.93 1.43 13.09
    cuts pc -1.80 12.35 -1.64 12.51
    rect metal1 -1.32 11.77 1.96 11.93
    rect metal1 -1.32 12.32 1.32 12.54
    rect metal1 -1.32 12.93 1.96 13.09
    rect metal1 -1.86 12.25 -1.58 12.61
    rect metal1 1.70 0.24 1.96 13.09

    # bitline pull-ups under one pre_n gate, the equaliser between their drains
    mirrored pdiff -1.5 13.16 -0.7 13.83
    rect pdiff -0.7 13.43 0.7 13.83
    rect poly -1.68 13.23 1.68 13.36
    rect poly -0.065 13.36 0.065 13.90
    rect poly -0.15 13.90 0.15 14.20
    mirrored pfet -1.5 13.23 -0.7 13.36
    rect pfet -0.065 13.43 0.065 13.83
    foreach x {-1.1 1.1} {
        cuts pdc [expr {$x - 0.33}] 13.47 [expr {$x + 0.33}] 13.63
    }
    cuts pc -0.08 13.97 0.08 14.13
    mirrored metal1 -1.40 13.44 -0.80 13.66
    rect metal1 -0.16 13.89 0.16 14.21

    # bitlines, and vdda up from the diode to the header
    mirrored metal2 -[expr {$bitline + 0.1}] 0 -[expr {$bitline - 0.1}] $top
    foreach x [list -$bitline $bitline] {
        via via1 $x 13.55
    }
    rect metal2 -0.1 11.19 0.1 12.58
    via via1 0 11.34
    via via1 0 12.43

    # ports
    pin bl metal2 -[expr {$bitline + 0.1}] [expr {$top - 0.4}] -[expr {$bitline - 0.1}] $top 1
    pin blb metal2 [expr {$bitline - 0.1}] [expr {$top - 0.4}] [expr {$bitline + 0.1}] $top 2
    pin pre_n metal1 -0.16 13.89 0.16 14.21 3
    pin clamp metal1 -1.86 12.25 -1.58 12.61 4
    pin vdda metal1 -1.32 12.32 1.32 12.54 5
    pin vdd metal1 -$half 0.24 $half 0.54 6
}

proc novrix_latch {} {
    global periphery_half_width latch_top latch_bottom
    set half $periphery_half_width
    set top $latch_top

    # wells
    rect nwell -$half -1.07 $half 1.55
    rect nwell -$half 4.30 $half $top

    # lower row pmos: q, vddp and state contacts about the output and feedback gates
    mirrored pdiff -1.69 0.94 -0.88 1.24
    mirrored pdiff -0.88 0.94 -0.61 1.09
    mirrored pdiff -0.61 0.94 -0.31 1.24

    # lower row nmos: vss on the axis, clear, feedback and output devices
    rect ndiff -0.66 1.90 0.66 2.30
    mirrored ndiff -0.93 1.90 -0.66 2.05
    mirrored ndiff -1.23 1.90 -0.93 2.20
    mirrored ndiff -1.50 1.90 -1.23 2.05
    mirrored ndiff -1.80 1.90 -1.50 2.20

    # lower row gates; the inverted state drives all four through one bar
    mirrored poly -0.81 0.76 -0.68 1.34
    mirrored poly -1.35 0.76 -1.22 1.34
    mirrored poly -1.43 1.34 -0.68 1.64
    mirrored poly -0.86 1.64 -0.73 2.23
    mirrored poly -1.43 1.64 -1.30 2.23
    mirrored poly -0.32 1.64 -0.19 2.48
    rect poly -0.32 1.34 0.32 1.64

    # upper row nmos: vss on the axis, feedback and set devices
    rect ndiff -0.15 3.30 0.15 3.60
    mirrored ndiff -0.65 3.30 -0.15 3.45
    mirrored ndiff -1.46 3.30 -0.65 3.90

    # upper row pmos: vddp on the axis, long feedback device
    rect pdiff -0.15 4.70 0.15 5.00
    mirrored pdiff -0.65 4.70 -0.15 4.85
    mirrored pdiff -0.95 4.70 -0.65 5.00

    # upper row gates: state, and the set input turned out to its contact
    mirrored poly -0.435 3.12 -0.305 3.98
    mirrored poly -0.52 3.98 -0.22 5.03
    mirrored poly -1.12 3.12 -0.99 4.61
    mirrored poly -1.40 4.48 -1.10 4.78

    # substrate and well ties
    rect nsd -1.76 0.24 1.76 0.54
    rect psd -1.9 2.65 1.9 2.95
    rect nsd -1.76 5.25 1.76 5.55

    # rails
    rect metal1 -$half 0.24 $half 0.54
    rect metal1 -$half 2.65 $half 2.95
    rect metal1 -$half 5.25 $half 5.55

    # lower row wiring
    mirrored metal1 -1.11 0.54 -0.95 1.22
    mirrored metal1 -1.16 1.92 -1.00 2.65
    rect metal1 -0.08 1.97 0.08 2.65
    mirrored metal1 -0.59 0.96 -0.38 2.245
    mirrored metal1 -0.59 1.955 -0.31 2.245
    mirrored metal1 -1.83 0.96 -1.67 2.18
    mirrored metal1 -1.83 0.96 -1.46 1.22
    mirrored metal1 -1.83 0.945 -1.59 1.235
    mirrored metal1 -1.83 1.92 -1.57 2.18
    mirrored metal1 -1.395 1.405 -0.95 1.615
    rect metal1 -0.105 1.27 0.105 1.71

    # upper row wiring
    rect metal1 -0.08 2.95 0.08 3.58
    rect metal1 -0.08 4.72 0.08 5.25
    mirrored metal1 -1.39 2.95 -1.23 3.58
    mirrored metal1 -0.88 3.32 -0.72 4.98
    mirrored metal1 -1.395 4.025 -0.72 4.235
    mirrored metal1 -0.525 3.96 -0.24 4.30
    mirrored metal1 -1.45 4.485 -1.10 4.775

    # contacts
    mirrored pdc -1.62 1.01 -1.46 1.17
    mirrored pdc -1.11 1.01 -0.95 1.17
    mirrored pdc -0.54 1.01 -0.38 1.17
    rect ndc -0.08 2.02 0.08 2.18
    mirrored ndc -0.59 2.02 -0.43 2.18
    mirrored ndc -1.16 1.97 -1.00 2.13
    mirrored ndc -1.73 1.97 -1.57 2.13
    mirrored pc -1.16 1.41 -1.00 1.57
    rect pc -0.08 1.41 0.08 1.57
    rect ndc -0.08 3.37 0.08 3.53
    mirrored ndc -0.88 3.37 -0.72 3.53
    mirrored ndc -1.39 3.37 -1.23 3.53
    rect pdc -0.08 4.77 0.08 4.93
    mirrored pdc -0.88 4.77 -0.72 4.93
    mirrored pc -0.45 4.05 -0.29 4.21
    mirrored pc -1.33 4.55 -1.17 4.71
    cuts nsc -1.69 0.31 1.69 0.47
    cuts psc -1.83 2.72 1.83 2.88
    cuts nsc -1.69 5.32 1.69 5.48

    # state up, inverted state down and the set inputs out, on metal2 clear of the bitline straps
    mirrored metal2 -0.515 1.955 -0.315 4.275
    mirrored metal2 -1.35 1.365 -1.15 4.275
    mirrored metal2 -1.35 4.485 -1.15 $top
    mirrored metal2 -1.80 -1.235 -1.60 1.235
    rect metal2 -0.1 1.345 0.1 $top
    foreach x {-0.415 0.415} {
        via via1 $x 2.10
        via via1 $x 4.13
    }
    foreach x {-1.25 1.25} {
        via via1 $x 1.51
        via via1 $x 4.13
        via via1 $x 4.63
    }
    foreach x {-1.70 1.70} {
        via via1 $x 1.09
    }
    via via1 0 1.49

    # supplies on metal3, since every metal2 track across the latch rows is taken
    mirrored metal2 -1.80 2.225 -1.60 2.945
    mirrored metal2 -1.80 4.825 -1.60 5.545
    mirrored metal2 -1.35 0.245 -1.15 0.965
    mirrored metal3 -1.80 -1.945 -1.60 2.595
    mirrored metal3 -1.80 3.30 -1.15 3.50
    mirrored metal3 -1.80 3.30 -1.60 5.20
    mirrored metal3 -1.35 0.60 -1.15 3.50
    mirrored metal2 -1.80 -2.265 -1.60 -1.545
    foreach x {-1.70 1.70} {
        via via1 $x 2.80
        via via2 $x 2.45
        via via1 $x 5.40
        via via2 $x 5.05
        via via1 $x -2.12
        via via2 $x -1.80
    }
    foreach x {-1.25 1.25} {
        via via1 $x 0.39
        via via2 $x 0.75
    }

    # xr gate: nor of the two latch outputs
    rect pdiff -0.69 -0.76 0.69 -0.16
    rect ndiff -0.42 -1.57 0.42 -1.42
    rect ndiff -0.15 -1.72 0.15 -1.42
    mirrored ndiff -0.72 -1.72 -0.42 -1.42
    mirrored poly -0.35 -1.75 -0.22 0.02
    mirrored poly -0.80 -1.24 -0.22 -0.94
    mirrored pc -0.73 -1.17 -0.57 -1.01
    rect pdc -0.62 -0.54 -0.46 -0.38
    rect pdc 0.46 -0.69 0.62 -0.53
    rect ndc -0.08 -1.65 0.08 -1.49
    mirrored ndc -0.65 -1.65 -0.49 -1.49
    rect metal1 -0.62 -0.59 -0.46 0.24
    rect metal1 0.31 -0.79 0.67 -0.49
    rect metal1 -0.08 -0.72 0.67 -0.56
    rect metal1 -0.08 -1.70 0.08 -0.56
    mirrored metal1 -0.65 -1.97 -0.49 -1.44
    mirrored metal1 -1.845 -1.195 -0.52 -0.985
    foreach x {-1.70 1.70} {
        via via1 $x -1.09
    }

    # vss rail below the xr gate
    rect psd -1.9 -2.27 1.9 -1.97
    rect metal1 -$half -2.27 $half -1.97
    cuts psc -1.83 -2.20 1.83 -2.04

    # read multiplexer, gate order and_q, rd, rd_n, xr; the rd inverter's nmos shares its vss contact
    rect ndiff -1.68 -3.65 0.66 -3.35
    rect ndiff 0.66 -3.50 1.23 -3.35
    rect ndiff 0.93 -3.65 1.23 -3.35
    rect pdiff -1.68 -5.30 0.66 -4.70
    rect pdiff 0.87 -5.00 1.68 -4.70
    foreach x {-1.275 -0.765 -0.255 0.255} {
        rect poly [expr {$x - 0.065}] -5.48 [expr {$x + 0.065}] -3.17
    }
    rect poly 0.73 -4.20 0.86 -2.45
    rect poly 0.73 -4.20 1.34 -4.07
    rect poly 1.21 -5.18 1.34 -4.07
    foreach x {-1.53 -0.51 0.51 1.08} {
        rect ndc [expr {$x - 0.08}] -3.58 [expr {$x + 0.08}] -3.42
    }
    foreach x {-1.53 -1.02 -0.51 0 0.51} {
        rect pdc [expr {$x - 0.08}] -5.08 [expr {$x + 0.08}] -4.92
    }
    foreach x {1.02 1.53} {
        rect pdc [expr {$x - 0.08}] -4.93 [expr {$x + 0.08}] -4.77
    }

    # gate contacts: and_q, rd and the inverter's rd above the nmos, rd_n and xr below the pmos
    rect poly -1.34 -3.17 -1.21 -2.45
    rect poly -1.40 -2.75 -1.10 -2.45
    rect pc -1.33 -2.68 -1.17 -2.52
    rect poly -0.83 -3.17 -0.70 -2.45
    rect poly -0.915 -2.75 -0.615 -2.45
    rect pc -0.845 -2.68 -0.685 -2.52
    rect poly 0.645 -2.75 0.945 -2.45
    rect pc 0.715 -2.68 0.875 -2.52
    rect poly -0.405 -5.75 -0.105 -5.45
    rect pc -0.335 -5.68 -0.175 -5.52
    rect poly 0.105 -5.75 0.405 -5.45
    rect pc 0.175 -5.68 0.335 -5.52

    # multiplexer wiring; dmux_n hops over the pm1 link on metal2 at the axis
    rect metal1 -1.61 -3.63 -1.45 -3.37
    rect metal1 -1.77 -3.53 -1.45 -3.37
    rect metal1 -1.77 -3.53 -1.61 -1.97
    rect metal1 0.43 -3.63 0.59 -3.37
    rect metal1 0.37 -3.53 0.59 -3.37
    rect metal1 0.37 -3.53 0.53 -1.97
    rect metal1 -0.59 -4.095 -0.43 -3.37
    rect metal1 -0.59 -4.095 0.105 -3.805
    rect metal1 -1.61 -4.48 0.59 -4.32
    foreach x {-1.53 -0.51 0.51} {
        rect metal1 [expr {$x - 0.08}] -5.13 [expr {$x + 0.08}] -4.32
    }
    rect metal1 -0.105 -5.145 0.105 -4.70
    rect metal1 -1.10 -6.05 -0.94 -4.87
    rect metal1 1.45 -6.05 1.61 -4.72
    rect metal1 0.94 -4.98 1.21 -3.37
    rect metal1 0.94 -4.245 1.355 -3.955
    rect metal2 -0.1 -5.145 0.1 -3.805
    via via1 0 -3.95
    via via1 0 -5.0

    # and_q down the outer track, xr down the inner one
    rect metal1 -1.355 -1.235 -1.145 -0.945
    rect metal2 -1.35 -2.745 -1.15 -0.945
    rect metal1 -1.355 -2.76 -1.06 -2.45
    via via1 -1.25 -1.09
    via via1 -1.25 -2.60
    rect metal2 0.315 -5.745 0.515 -0.495
    rect metal1 0.175 -5.745 0.52 -5.455
    via via1 0.415 -0.64
    via via1 0.415 -5.60

    # rd and rd_n to the multiplexer on metal3
    rect metal1 -0.845 -2.745 -0.31 -2.455
    rect metal1 0.715 -2.745 1.355 -2.455
    rect metal1 -0.52 -5.745 -0.175 -5.455
    foreach {x y} {-0.415 -2.60 1.25 -2.60 1.25 -4.10 -0.415 -5.60} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        via via1 $x $y
        via via2 $x $y
    }
    rect metal3 -0.515 -2.745 1.355 -2.455
    rect metal3 -0.515 -5.745 1.355 -5.455
    rect metal3 1.15 -5.745 1.35 -3.955

    # vddp tie under the multiplexer
    rect nwell -$half -6.59 $half -4.30
    rect nsd -1.76 -6.35 1.76 -6.05
    cuts nsc -1.69 -6.28 1.69 -6.12
    rect metal1 -$half -6.35 $half -6.05
    rect metal3 -1.35 -6.345 -1.15 0.60
    rect metal2 -1.35 -6.56 -1.15 -5.84
    via via1 -1.25 -6.20
    via via2 -1.25 -6.20

    # capture pass gate and clocked keeper on three straight gates: capture_n, hold, capture
    rect nwell -$half -7.55 $half -6.59
    rect pdiff -0.23 -7.22 0.58 -6.92
    rect pdiff 0.58 -7.145 1.39 -6.995
    rect pdiff 1.39 -7.22 1.69 -6.92
    rect ndiff -0.26 -8.16 0.04 -7.86
    rect ndiff 0.04 -8.085 0.85 -7.935
    rect ndiff 0.85 -8.16 1.66 -7.86
    foreach x {0.175 0.715 1.255} {
        rect poly [expr {$x - 0.065}] -8.34 [expr {$x + 0.065}] -6.74
    }
    foreach x {-0.08 0.43 1.54} {
        rect pdc [expr {$x - 0.08}] -7.15 [expr {$x + 0.08}] -6.99
    }
    foreach x {-0.11 1.00 1.51} {
        rect ndc [expr {$x - 0.08}] -8.09 [expr {$x + 0.08}] -7.93
    }

    # hold gate contact above the pmos row, out to the left metal2 track
    rect poly 0.565 -6.79 0.865 -6.49
    rect pc 0.635 -6.72 0.795 -6.56
    rect metal1 -0.56 -6.745 0.845 -6.535
    via via1 -0.415 -6.64

    # capture_n and capture contacts between the rows
    rect poly -0.15 -7.69 0.24 -7.39
    rect pc -0.08 -7.62 0.08 -7.46
    rect metal1 -0.40 -7.67 0.08 -7.41
    rect poly 1.105 -7.69 1.405 -7.39
    rect pc 1.175 -7.62 1.335 -7.46
    rect metal1 0.90 -7.67 1.335 -7.41

    # keeper wiring: vddp up, vss down, hold_n onto the right metal2 track
    rect metal1 1.46 -7.20 1.62 -6.35
    rect metal1 -0.19 -8.51 -0.03 -7.88
    rect metal1 0.35 -7.515 0.51 -6.94
    rect metal1 0.31 -7.515 0.52 -7.225
    rect metal1 0.27 -8.115 1.13 -7.905
    rect metal2 0.315 -12.045 0.515 -7.225
    via via1 0.415 -7.37
    via via1 0.415 -8.01

    # dmux_n from the axis track to the nmos side, over the bitline band on metal3
    rect metal1 -0.21 -7.215 0.105 -6.925
    rect metal2 -0.1 -7.215 0.1 -5.145
    via via1 0 -7.07
    via via2 0 -7.07
    rect metal3 -0.145 -7.175 1.655 -6.965
    rect metal2 1.405 -8.155 1.615 -6.925
    via via2 1.51 -7.07
    via via1 1.51 -8.01
    rect metal1 1.405 -8.30 1.655 -7.865

    # vss rail between the keeper and the output stage
    rect psd -1.9 -8.81 1.9 -8.51
    cuts psc -1.83 -8.74 1.83 -8.58
    rect metal1 -$half -8.81 $half -8.51
    rect metal3 -1.80 -8.805 -1.60 -1.945
    rect metal2 -1.80 -9.03 -1.60 -8.29
    via via1 -1.70 -8.66
    via via2 -1.70 -8.66

    # hold inverter and dout gate on three gates: hold_n, clamp, hold_n
    rect ndiff -1.155 -9.46 -0.855 -9.16
    rect ndiff -0.855 -9.31 -0.585 -9.16
    rect ndiff -0.585 -9.46 0.055 -9.16
    rect ndiff 0.055 -9.76 0.795 -9.16
    rect nwell -$half $latch_bottom $half -10.07
    rect pdiff -1.125 -10.69 -0.585 -10.39
    rect pdiff -0.585 -11.59 0.795 -10.39
    foreach x {-0.72 0.39} {
        rect poly [expr {$x - 0.065}] -12.08 [expr {$x + 0.065}] -8.98
    }
    rect poly -0.185 -11.77 -0.055 -8.98
    rect poly -0.785 -12.08 0.455 -11.95
    foreach x {-1.005 -0.435 0.135 0.645} {
        rect ndc [expr {$x - 0.08}] -9.39 [expr {$x + 0.08}] -9.23
    }
    rect pdc -1.055 -10.62 -0.895 -10.46
    cuts pdc -0.515 -11.52 -0.355 -10.80
    cuts pdc 0.565 -11.52 0.725 -10.46

    # clamp contact between the rows, hold_n contact on the bar below the pmos row
    rect poly -0.27 -10.32 0.03 -10.02
    rect pc -0.20 -10.25 -0.04 -10.09
    rect metal1 -0.45 -10.30 0.05 -10.04
    rect poly 0.265 -12.05 0.565 -11.75
    rect pc 0.335 -11.98 0.495 -11.82
    rect metal1 0.10 -12.045 0.52 -11.755
    via via1 0.415 -11.90

    # output stage wiring
    foreach x {-0.435 0.645} {
        rect metal1 [expr {$x - 0.08}] -9.44 [expr {$x + 0.08}] -8.81
    }
    rect metal1 -1.085 -9.855 -0.925 -9.18
    rect metal1 -1.085 -9.855 -0.27 -9.645
    rect metal1 -1.055 -10.67 -0.895 -9.855
    rect metal2 -0.515 -9.895 -0.315 -6.495
    via via1 -0.415 -9.75
    rect metal1 0.055 -9.83 0.215 -9.18
    rect metal1 0.055 -9.83 0.725 -9.67
    rect metal1 0.565 -11.57 0.725 -9.67
    rect metal1 -0.515 -12.23 -0.355 -10.85

    # final vddp rail
    rect nsd -1.76 -12.53 1.76 -12.23
    cuts nsc -1.69 -12.46 1.69 -12.30
    rect metal1 -$half -12.53 $half -12.23
    rect metal3 -1.35 -12.525 -1.15 -6.345
    rect metal2 -1.35 -12.75 -1.15 -12.01
    via via1 -1.25 -12.38
    via via2 -1.25 -12.38

    # ports
    pin sa metal2 -1.35 [expr {$top - 0.4}] -1.15 $top 1
    pin sb metal2 1.15 [expr {$top - 0.4}] 1.35 $top 2
    pin clr metal2 -0.1 [expr {$top - 0.4}] 0.1 $top 3
    pin and_q metal1 -1.83 1.3 -1.67 1.7 8
    pin nor_q metal1 1.67 1.3 1.83 1.7 9
    pin xr metal1 -0.08 -1.30 0.08 -0.90 10
    pin rd metal1 -0.845 -2.745 -0.52 -2.455 4
    pin clamp metal1 -0.45 -10.30 0.05 -10.04 5
    pin capture metal1 0.90 -7.67 1.335 -7.41 6
    pin capture_n metal1 -0.40 -7.67 0.08 -7.41 7
    pin dout metal1 0.565 -11.20 0.725 -10.80 11
    pin vddp metal1 -$half 5.25 $half 5.55 12
    pin vss metal1 -$half 2.65 $half 2.95 13
}

proc write_driver {} {
    global periphery_half_width driver_height
    set half $periphery_half_width
    set top $driver_height
    set bitline 1.12

    # bitline pull-downs
    rect metal1 -$half 0.24 $half 0.54
    mirrored ndiff -1.27 0.80 -0.46 1.80
    mirrored nfet -0.93 0.80 -0.80 1.80
    mirrored poly -0.93 0.62 -0.80 1.97
    mirrored poly -0.93 1.97 -0.48 2.27
    mirrored metal1 -1.225 0.82 -1.015 1.78
    mirrored metal1 -0.69 0.54 -0.53 1.78
    mirrored metal1 -0.735 1.975 -0.415 2.265
    foreach side {-1 1} {
        cuts ndc [expr {$side * 1.12 - 0.08}] 0.87 [expr {$side * 1.12 + 0.08}] 1.73
        cuts ndc [expr {$side * 0.61 - 0.08}] 0.87 [expr {$side * 0.61 + 0.08}] 1.73
        cuts pc [expr {$side * 0.63 - 0.08}] 2.04 [expr {$side * 0.63 + 0.08}] 2.20
        via via1 [expr {$side * $bitline}] 1.30
        via via1 [expr {$side * 0.63}] 2.12
    }

    # substrate tie
    rect psd -1.9 2.60 1.9 2.90
    cuts psc -1.83 2.67 1.83 2.83
    rect metal1 -$half 2.60 $half 2.90

    # gate drivers, wb_n outside
    mirrored ndiff -1.69 3.25 -0.25 3.45
    foreach x {-1.54 -0.97 -0.40} {
        mirrored ndiff [expr {$x - 0.15}] 3.20 [expr {$x + 0.15}] 3.50
        mirrored ndc [expr {$x - 0.08}] 3.27 [expr {$x + 0.08}] 3.43
    }
    mirrored pdiff -1.69 4.92 -0.25 5.72
    foreach x {-1.255 -0.685} {
        mirrored poly [expr {$x - 0.065}] 3.07 [expr {$x + 0.065}] 5.90
        mirrored nfet [expr {$x - 0.065}] 3.25 [expr {$x + 0.065}] 3.45
        mirrored pfet [expr {$x - 0.065}] 4.92 [expr {$x + 0.065}] 5.72
    }
    foreach x {-1.54 -0.40} {
        foreach side {-1 1} {
            set c [expr {$side * $x}]
            cuts pdc [expr {$c - 0.08}] 4.99 [expr {$c + 0.08}] 5.65
        }
    }
    mirrored metal1 -1.62 2.90 -1.46 3.48
    mirrored metal1 -0.48 2.90 -0.32 3.48
    mirrored metal1 -1.05 3.22 -0.89 4.345
    mirrored metal1 -1.05 4.135 -0.32 4.345
    mirrored metal1 -0.48 4.135 -0.32 5.70
    mirrored metal1 -1.62 4.94 -1.46 6.07

    # driver inputs
    mirrored poly -0.75 3.66 -0.45 3.96
    mirrored pc -0.68 3.73 -0.52 3.89
    mirrored metal1 -0.68 3.68 -0.52 3.94
    mirrored metal1 -0.68 3.705 -0.105 3.915
    mirrored metal1 -0.315 3.665 -0.105 3.955
    mirrored poly -1.405 4.48 -1.105 4.78
    mirrored pc -1.335 4.55 -1.175 4.71
    mirrored metal1 -1.745 4.525 -1.125 4.735
    foreach side {-1 1} {
        via via1 [expr {$side * 0.21}] 3.81
        via via1 [expr {$side * 0.63}] 4.24
        via via1 [expr {$side * 1.6}] 4.63
    }
    mirrored metal2 -0.735 1.975 -0.525 4.385

    # vddp tie
    rect nwell -$half 4.61 $half 7.63
    rect nsd -1.76 6.07 1.76 6.37
    cuts nsc -1.69 6.14 1.69 6.30
    rect metal1 -$half 6.07 $half 6.37

    # data and wb inverters
    rect pdiff -0.435 6.72 0.435 7.02
    rect ndiff -0.435 7.94 0.435 8.09
    mirrored ndiff -0.435 7.94 -0.135 8.24
    rect poly -0.065 6.54 0.065 8.27
    rect pfet -0.065 6.72 0.065 7.02
    rect nfet -0.065 7.94 0.065 8.09
    mirrored pdc -0.365 6.79 -0.205 6.95
    mirrored ndc -0.365 8.01 -0.205 8.17
    rect metal1 -0.365 6.74 -0.205 8.22
    rect metal1 -0.365 7.195 -0.105 7.485
    rect metal1 0.205 6.37 0.365 7.00
    rect metal1 0.205 7.96 0.365 8.60
    rect poly -0.065 7.19 0.36 7.49
    rect pc 0.13 7.26 0.29 7.42
    rect metal1 0.105 7.195 0.425 7.485
    via via1 -0.21 7.34
    via via1 0.21 7.34

    rect pdiff -1.505 6.72 -0.695 7.32
    rect ndiff -1.505 7.94 -0.695 8.24
    rect poly -1.165 6.54 -1.035 8.42
    rect pfet -1.165 6.72 -1.035 7.32
    rect nfet -1.165 7.94 -1.035 8.24
    cuts pdc -1.435 6.79 -1.275 7.25
    cuts pdc -0.925 6.79 -0.765 7.25
    cuts ndc -1.435 8.01 -1.275 8.17
    cuts ndc -0.925 8.01 -0.765 8.17
    rect metal1 -1.435 6.74 -1.275 8.22
    rect metal1 -1.745 7.495 -1.275 7.705
    rect metal1 -0.925 6.37 -0.765 7.30
    rect metal1 -0.925 7.96 -0.765 8.60
    rect poly -1.13 7.47 -0.83 7.77
    rect pc -1.06 7.54 -0.90 7.70
    rect metal1 -1.06 7.49 -0.70 7.75
    via via1 -1.6 7.60

    # wb_n crossing on metal3
    mirrored metal2 -1.705 4.485 -1.495 7.745
    rect metal3 -1.745 7.10 1.745 7.30
    via via2 -1.6 7.20
    via via2 1.6 7.20

    # data and data_n tracks
    rect metal2 -0.315 3.665 -0.105 7.485
    rect metal2 0.105 3.665 0.315 10.20

    # vss tie
    rect psd -1.9 8.60 1.9 8.90
    cuts psc -1.83 8.67 1.83 8.83
    rect metal1 -$half 8.60 $half 8.90

    # data multiplexer
    rect ndiff -1.23 9.26 1.23 9.41
    foreach x {-1.08 0 1.08} {
        rect ndiff [expr {$x - 0.15}] 9.11 [expr {$x + 0.15}] 9.41
        rect ndc [expr {$x - 0.08}] 9.18 [expr {$x + 0.08}] 9.34
    }
    rect pdiff -1.23 10.80 1.23 11.10
    foreach x {-1.08 -0.54 0 0.54 1.08} {
        rect pdc [expr {$x - 0.08}] 10.87 [expr {$x + 0.08}] 11.03
    }
    foreach x {-0.795 -0.285 0.285 0.795} {
        rect poly [expr {$x - 0.065}] 9.08 [expr {$x + 0.065}] 11.28
        rect nfet [expr {$x - 0.065}] 9.26 [expr {$x + 0.065}] 9.41
        rect pfet [expr {$x - 0.065}] 10.80 [expr {$x + 0.065}] 11.10
    }
    mirrored metal1 -1.16 8.90 -1.00 9.39
    rect metal1 -0.08 9.13 0.08 10.16
    rect metal1 -0.08 9.95 0.62 10.16
    rect metal1 0.46 9.95 0.62 11.08
    rect metal1 -1.16 10.46 0.08 10.62
    rect metal1 -1.16 10.46 -1.00 11.08
    rect metal1 -0.08 10.46 0.08 11.42
    rect metal1 1.00 10.82 1.16 11.42
    rect metal1 -0.08 11.26 1.16 11.42
    rect metal1 -0.62 10.82 -0.46 11.60
    rect poly -0.91 9.49 -0.61 9.79
    rect pc -0.84 9.56 -0.68 9.72
    rect metal1 -0.89 9.55 -0.47 9.77
    rect poly -0.49 10.00 -0.19 10.30
    rect pc -0.42 10.07 -0.26 10.23
    rect metal1 -0.775 10.02 -0.26 10.28
    rect poly 0.19 9.48 0.49 9.78
    rect pc 0.26 9.55 0.42 9.71
    rect metal1 0.26 9.50 0.775 9.76
    rect poly 0.73 10.07 1.03 10.37
    rect pc 0.80 10.14 0.96 10.30
    rect metal1 0.80 10.09 1.22 10.35
    via via1 -0.63 10.15
    via via1 0.63 9.63
    via via1 0.21 10.055

    # vddp tie
    rect nwell -$half 10.49 $half 12.86
    rect nsd -1.76 11.60 1.76 11.90
    cuts nsc -1.69 11.67 1.69 11.83
    rect metal1 -$half 11.60 $half 11.90

    # wsel inverter
    rect pdiff -0.435 12.25 0.435 12.55
    rect ndiff -0.435 13.25 0.435 13.40
    mirrored ndiff -0.435 13.25 -0.135 13.55
    rect poly -0.065 12.07 0.065 13.58
    rect pfet -0.065 12.25 0.065 12.55
    rect nfet -0.065 13.25 0.065 13.40
    mirrored pdc -0.365 12.32 -0.205 12.48
    mirrored ndc -0.365 13.32 -0.205 13.48
    rect metal1 -0.365 11.90 -0.205 12.53
    rect metal1 -0.365 13.27 -0.205 13.76
    rect metal1 0.205 12.27 0.365 13.53
    rect metal1 0.205 13.055 0.775 13.265
    rect poly -0.26 12.67 0.04 12.97
    rect pc -0.19 12.74 -0.03 12.90
    rect metal1 -0.775 12.715 0.02 12.925
    via via1 -0.63 12.82
    via via1 0.63 13.16
    rect metal2 -0.735 10.005 -0.525 12.965
    rect metal2 0.525 9.485 0.735 13.305

    # vss tie along the top
    rect psd -1.9 13.76 1.9 14.06
    cuts psc -1.83 13.83 1.83 13.99
    rect metal1 -$half 13.76 $half 14.06

    # bitlines
    mirrored metal2 -[expr {$bitline + 0.1}] 0 -[expr {$bitline - 0.1}] $top

    # the rails are joined on metal4; vddp drops in at x = 0.63 because the outer metal2 tracks carry wb_n there
    foreach {x y} {-1.6 2.75 -1.6 8.75 -1.6 13.91 0.63 6.22 1.6 11.75} {
        rect metal2 [expr {$x - 0.105}] [expr {$y - 0.345}] [expr {$x + 0.105}] [expr {$y + 0.345}]
        rect metal3 [expr {$x - 0.105}] [expr {$y - 0.345}] [expr {$x + 0.105}] [expr {$y + 0.345}]
        via via1 $x $y
        via via2 $x $y
        via via3 $x $y
    }
    rect metal4 -1.705 2.405 -1.495 14.255
    rect metal4 1.495 6.115 1.705 12.095
    rect metal4 0.485 6.115 1.705 6.325

    # ports
    pin xr metal1 0.80 10.09 1.22 10.35 1
    pin din metal1 -0.89 9.55 -0.47 9.77 2
    pin wsel metal1 -0.775 12.715 0.02 12.925 3
    pin wb metal1 -1.06 7.49 -0.70 7.75 4
    pin bl metal2 -[expr {$bitline + 0.1}] [expr {$top - 0.4}] -[expr {$bitline - 0.1}] $top 5
    pin blb metal2 [expr {$bitline - 0.1}] [expr {$top - 0.4}] [expr {$bitline + 0.1}] $top 6
    pin vddp metal1 -$half 6.07 $half 6.37 7
    pin vssa metal1 -$half 0.24 $half 0.54 8
    pin vss metal1 -$half 13.76 $half 14.06 9
}

# the periphery stacked under the array on one axis: write driver at the bottom, then latch, sense pair and precharge
proc novrix_column {} {
    global bitcell_height periphery_half_width precharge_height sense_height latch_top latch_bottom driver_height
    set h $bitcell_height
    set half $periphery_half_width

    # the 0.31 um gaps keep the precharge's n-well off the substrate taps above and below it
    set driver 0.0
    set latch [expr {$driver_height + 0.20 - $latch_bottom}]
    set sense [expr {$latch + $latch_top}]
    set precharge [expr {$sense + $sense_height + 0.31}]
    set array [expr {$precharge + $precharge_height + 0.31}]
    set low [expr {$latch + $latch_bottom}]
    set high [expr {$sense + $sense_height}]
    set top [expr {$array + 16 * $h}]

    getcell novrix_write_driver child 0 0 parent 0 [um $driver] 0
    getcell novrix_latch child 0 0 parent 0 [um $latch] 0
    getcell novrix_sense child 0 0 parent 0 [um $sense] 0
    getcell novrix_precharge child 0 0 parent 0 [um $precharge] 0
    getcell novrix_bitcell_array child 0 0 parent 0 [um $array] 0

    # bitlines: straps through the latch, jogs to the sense pair's pitch and back
    mirrored metal2 -0.93 [expr {$low - 0.40}] -0.73 $sense
    mirrored metal2 -1.22 [expr {$low - 0.40}] -0.73 [expr {$low - 0.20}]
    mirrored metal2 -0.93 [expr {$high - 0.10}] -0.73 [expr {$high + 0.41}]
    mirrored metal2 -1.22 [expr {$high + 0.21}] -0.73 [expr {$high + 0.41}]
    mirrored metal2 -1.22 [expr {$array - 0.31}] -1.02 $array

    # vddp rails of the sense pair and latch merged across the abutment
    rect metal1 -$half [expr {$sense - 0.54}] $half [expr {$sense + 0.54}]

    # sa and sb down to a via stack, then down on metal3 and over the straps to the latch inputs. On metal2, between
    # the bitline and se, each output took 1.7 fF from its bitline and 1.1 fF from se, whose fall then pulled it
    # below the latch's set level at ss_cold (design note Sense outputs on the drawn column).
    mirrored metal1 -0.52 [expr {$sense + 4.75}] -0.31 [expr {$sense + 5.63}]
    mirrored metal2 -0.52 [expr {$sense + 4.605}] -0.31 [expr {$sense + 5.295}]
    mirrored metal3 -0.52 [expr {$sense - 0.305}] -0.31 [expr {$sense + 5.295}]
    mirrored metal3 -1.395 [expr {$sense - 0.305}] -0.27 [expr {$sense - 0.095}]
    foreach x {-0.415 0.415} {
        via via1 $x [expr {$sense + 4.95}]
        via via2 $x [expr {$sense + 4.95}]
    }
    foreach x {-1.25 1.25} {
        via via2 $x [expr {$sense - 0.20}]
    }

    # array taps: vss and vssa up to metal4, vdda and vdd up to metal3
    set rails [list [expr {$array + 0.15}] [expr {$top - 0.15}]]
    for {set pair 1} {$pair < 8} {incr pair} {
        lappend rails [expr {$array + 2 * $pair * $h}]
    }
    foreach y $rails {
        set upper [expr {min($y + 0.345, $top)}]
        rect metal2 -0.315 [expr {$upper - 0.69}] -0.105 $upper
        rect metal3 -0.315 [expr {$upper - 0.69}] -0.105 $upper
        via via1 -0.21 $y
        via via2 -0.21 $y
        via via3 -0.21 $y
    }
    for {set pair 0} {$pair < 8} {incr pair} {
        set bottom [expr {$array + 2 * $pair * $h}]
        set y [expr {$bottom + $h}]
        rect metal2 0.525 [expr {$y - 0.345}] 0.735 [expr {$y + 0.345}]
        via via1 0.63 $y
        via via2 0.63 $y
        foreach y [list [expr {$bottom + 3.43}] [expr {$bottom + 2 * $h - 3.43}]] {
            rect metal2 -0.775 [expr {$y - 0.105}] 0.145 [expr {$y + 0.105}]
            via via1 0 $y
            via via2 -0.63 $y
        }
        foreach y [list [expr {$bottom + 1.05}] [expr {$bottom + 2 * $h - 1.05}]] {
            rect metal2 -0.145 [expr {$y - 0.105}] 0.545 [expr {$y + 0.105}]
            rect metal3 0.105 [expr {$y - 0.345}] 0.315 [expr {$y + 0.345}]
            via via1 0 $y
            via via2 0.21 $y
            via via3 0.21 $y
        }
    }

    # vdda down to the precharge's header rail
    set y [expr {$precharge + 12.43}]
    rect metal2 -0.735 [expr {$y - 0.345}] -0.525 [expr {$y + 0.345}]
    via via1 -0.63 $y
    via via2 -0.63 $y
    rect metal3 -0.735 [expr {$y - 0.345}] -0.525 [expr {$top - 3.285}]

    # vdd down the right side to the precharge and sense pair rails
    set turn [expr {$precharge + 6.0}]
    set tap [expr {$sense + 7.26}]
    rect metal3 0.525 [expr {$turn - 0.105}] 0.735 [expr {$top - 3.755}]
    rect metal3 0.525 [expr {$turn - 0.105}] 1.935 [expr {$turn + 0.105}]
    rect metal3 1.725 [expr {$tap - 0.345}] 1.935 [expr {$turn + 0.345}]
    foreach y [list $turn $tap] {
        rect metal2 1.725 [expr {$y - 0.345}] 1.935 [expr {$y + 0.345}]
        via via1 1.83 $y
        via via2 1.83 $y
    }

    # vss: metal4 from the array to the left spine, tapped at the sense pair's strap and the latch's metal3
    set turn [expr {$precharge + 10.0}]
    rect metal4 -0.315 [expr {$turn - 0.105}] -0.105 $top
    rect metal4 -1.705 [expr {$turn - 0.105}] -0.105 [expr {$turn + 0.105}]
    rect metal4 -1.705 14.0 -1.495 [expr {$turn + 0.105}]
    set y [expr {$sense + 9.0}]
    rect metal3 -1.405 [expr {$y - 0.345}] -1.195 [expr {$y + 0.345}]
    rect metal4 -1.705 [expr {$y - 0.105}] -1.155 [expr {$y + 0.105}]
    via via2 -1.30 $y
    via via3 -1.30 $y
    set y [expr {$latch - 4.0}]
    rect metal4 -1.805 [expr {$y - 0.345}] -1.495 [expr {$y + 0.345}]
    via via3 -1.70 $y

    # vssa: metal4 from the array down to the write driver's bottom rail
    set turn [expr {$precharge + 9.0}]
    set y [expr {$driver + 0.39}]
    rect metal4 0.105 [expr {$turn - 0.105}] 0.315 [expr {$top - 0.705}]
    rect metal4 -0.765 [expr {$turn - 0.105}] 0.315 [expr {$turn + 0.105}]
    rect metal4 -0.765 [expr {$y - 0.345}] -0.555 [expr {$turn + 0.105}]
    rect metal2 -0.765 [expr {$y - 0.345}] -0.555 [expr {$y + 0.345}]
    rect metal3 -0.765 [expr {$y - 0.345}] -0.555 [expr {$y + 0.345}]
    via via1 -0.66 $y
    via via2 -0.66 $y
    via via3 -0.66 $y

    # vddp: latch's bottom rail to the write driver's metal4
    set y [expr {$latch - 12.38}]
    rect metal2 1.495 [expr {$y - 0.345}] 1.705 [expr {$y + 0.345}]
    rect metal3 1.495 [expr {$y - 0.345}] 1.705 [expr {$y + 0.345}]
    rect metal4 1.495 [expr {$driver + 12.0}] 1.705 [expr {$y + 0.345}]
    via via1 1.6 $y
    via via2 1.6 $y
    via via3 1.6 $y

    # clamp: precharge gate down on metal3, then metal4 to the latch's dout gate
    set y [expr {$precharge + 12.43}]
    set turn [expr {$precharge + 8.0}]
    set tap [expr {$latch - 10.17}]
    rect metal2 -1.825 [expr {$y - 0.345}] -1.615 [expr {$y + 0.345}]
    via via1 -1.72 $y
    via via2 -1.72 $y
    rect metal3 -1.825 [expr {$turn - 0.105}] -1.615 [expr {$y + 0.345}]
    rect metal3 -1.825 [expr {$turn - 0.105}] -0.055 [expr {$turn + 0.105}]
    via via3 -0.20 $turn
    rect metal4 -0.305 [expr {$tap - 0.145}] -0.095 [expr {$turn + 0.145}]

    # the latch's clamp contact sits between its two hold tracks, so the stack lands on the axis
    # and the metal1 pad is widened to the right to enclose the via
    rect metal1 0.05 [expr {$tap - 0.13}] 0.15 [expr {$tap + 0.13}]
    rect metal2 -0.105 [expr {$tap - 0.345}] 0.105 [expr {$tap + 0.345}]
    rect metal3 -0.345 [expr {$tap - 0.15}] 0.145 [expr {$tap + 0.15}]
    via via1 0 $tap
    via via2 0 $tap
    via via3 -0.20 $tap

    # xr: from the latch's inner metal2 track down to the write driver's multiplexer gate
    set y [expr {$latch - 1.2}]
    set tap [expr {$driver + 10.22}]
    rect metal3 0.31 [expr {$y - 0.345}] 0.52 [expr {$y + 0.345}]
    via via2 0.415 $y
    via via3 0.415 $y
    rect metal4 0.31 [expr {$tap - 0.145}] 0.52 [expr {$y + 0.145}]
    via via3 0.415 $tap
    rect metal3 0.27 [expr {$tap - 0.105}] 1.85 [expr {$tap + 0.105}]
    rect metal2 1.595 [expr {$tap - 0.345}] 1.805 [expr {$tap + 0.345}]
    rect metal1 1.22 [expr {$tap - 0.13}] 1.85 [expr {$tap + 0.13}]
    via via2 1.70 $tap
    via via1 1.70 $tap

    # ports
    for {set row 0} {$row < 16} {incr row} {
        set bottom [expr {$array + $row * $h}]
        if {$row % 2 == 0} {
            set wordline [list [expr {$bottom + 0.52}] [expr {$bottom + 0.68}]]
        } else {
            set wordline [list [expr {$bottom + $h - 0.68}] [expr {$bottom + $h - 0.52}]]
        }
        pin wl$row metal1 -1.38 [lindex $wordline 0] 1.38 [lindex $wordline 1] [expr {$row + 1}]
    }
    pin pre_n metal1 -0.16 [expr {$precharge + 13.89}] 0.16 [expr {$precharge + 14.21}] 17
    pin se metal2 -0.1 [expr {$sense + 4.8}] 0.1 [expr {$sense + 5.2}] 18
    pin capture metal1 0.90 [expr {$latch - 7.67}] 1.335 [expr {$latch - 7.41}] 19
    pin capture_n metal1 -0.40 [expr {$latch - 7.67}] 0.08 [expr {$latch - 7.41}] 20
    pin clr metal2 -0.1 [expr {$latch + 5.39}] 0.1 [expr {$latch + 5.79}] 21
    pin rd metal1 -0.845 [expr {$latch - 2.745}] -0.52 [expr {$latch - 2.455}] 22
    pin clamp metal1 -1.86 [expr {$precharge + 12.25}] -1.58 [expr {$precharge + 12.61}] 23
    pin din metal1 -0.89 [expr {$driver + 9.55}] -0.47 [expr {$driver + 9.77}] 24
    pin wsel metal1 -0.775 [expr {$driver + 12.715}] 0.02 [expr {$driver + 12.925}] 25
    pin wb metal1 -1.06 [expr {$driver + 7.49}] -0.70 [expr {$driver + 7.75}] 26
    pin dout metal1 0.565 [expr {$latch - 11.20}] 0.725 [expr {$latch - 10.80}] 27
    pin vdd metal1 -$half [expr {$sense + 7.11}] $half [expr {$sense + 7.41}] 28
    pin vddp metal1 -$half [expr {$sense - 0.54}] $half [expr {$sense + 0.54}] 29
    pin vssa metal1 -$half [expr {$driver + 0.24}] $half [expr {$driver + 0.54}] 30
    pin vss metal1 -$half [expr {$sense + $sense_height - 0.30}] $half [expr {$sense + $sense_height}] 31
}

proc write_cell {name body} {
    global build
    load $name -silent
    $body
    set here [pwd]
    cd $build
    save $name
    gds write $name
    cd $here
}

write_cell novrix_bitcell novrix_bitcell
write_cell novrix_bitcell_array novrix_bitcell_array
write_cell novrix_sense sense_pair
write_cell novrix_precharge precharge
write_cell novrix_latch novrix_latch
write_cell novrix_write_driver write_driver
write_cell novrix_column novrix_column
quit -noprompt
