# ==============================================================================
# cap_bank.tcl          Switched capacitor bank layout, Magic
# ==============================================================================

# Device sizes, kept equal to xschem/cap_bank.sch
set unit_side    7.5
set fixed_width  30.0
set fixed_length 23.25
set hold_side    5.0
set decap_side   10.0
set bias_length  60.0

set out [expr {[info exists env(CAP_BANK_OUT)] ? $env(CAP_BANK_OUT) : "build/layout"}]

# ------------------------------------------------------------------------------
# Drawing helpers, all sizes in um
# ------------------------------------------------------------------------------

proc q {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# A via centred on x y, with pads of both metals that reach past it in y
proc via {layer x y {size 0.32}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    set half [expr {$size / 2}]
    foreach metal $metals {
        rect $metal [expr {$x - $half}] [expr {$y - $half - 0.06}] [expr {$x + $half}] [expr {$y + $half + 0.06}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {name layer x y {port 0}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$port > 0} {
        select area label
        port make $port
        port use signal
        port class bidirectional
    }
}

# MIM capacitor: capm with its top-plate contact; the caller draws the plates.
# Capacitors are painted last, because Magic's capm takes the place of the met3
# under it, and met3 or met4 painted later would cut it.
set mims {}
proc mim {x1 y1 x2 y2} {
    lappend ::mims [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc paint_mims {} {
    foreach box $::mims {
        lassign $box x1 y1 x2 y2
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

# Kit resistor, drawn once into a cell of its own and placed by its centre
proc resistor_cell {name length} {
    load $name
    box 0 0 0 0
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $length
    dict set params guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    return [expr {$length / 2 + 0.21}]
}

proc place {cell x y {turn 0}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    if {$turn} {
        getcell $cell 90 child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $cell child 0 0 parent [q $x]um [q $y]um
    }
}

# MOS with vertical fingers from x, y; source and drain stripes get li and met1.
# The gates are joined by a poly bar drop below the diffusion, with a met1 pad
# whose centre is returned.
proc mos {type x y width length fingers {drop 0.42}} {
    set stripe 0.29
    set pitch  [expr {$stripe + $length}]
    set right  [expr {$x + $fingers * $pitch + $stripe}]
    set top    [expr {$y + $width}]
    rect ${type}diff $x $y $right $top
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate [expr {$x + $stripe + $finger * $pitch}]
        rect poly $gate [expr {$y - $drop}] [expr {$gate + $length}] [expr {$top + 0.13}]
    }
    for {set side 0} {$side <= $fingers} {incr side} {
        set centre [expr {$x + $side * $pitch + $stripe / 2}]
        set contact_top [expr {$top - 0.06}]
        set contact_bottom [expr {$y + 0.06}]
        if {$width < 0.5} {
            set contact_top [expr {$y + $width / 2 + 0.085}]
            set contact_bottom [expr {$y + $width / 2 - 0.085}]
        }
        rect ${type}diffc [expr {$centre - 0.085}] $contact_bottom [expr {$centre + 0.085}] $contact_top
        rect locali [expr {$centre - 0.085}] [expr {$contact_bottom - 0.08}] [expr {$centre + 0.085}] [expr {$contact_top + 0.08}]
        rect viali [expr {$centre - 0.085}] $contact_bottom [expr {$centre + 0.085}] $contact_top
        rect metal1 [expr {$centre - 0.115}] [expr {$contact_bottom - 0.06}] [expr {$centre + 0.115}] [expr {$contact_top + 0.06}]
    }
    set first [expr {$x + $stripe}]
    set last  [expr {$x + $stripe + ($fingers - 1) * $pitch + $length}]
    set bar_top [expr {$y - $drop}]
    set middle [expr {($first + $last) / 2}]
    rect poly [expr {min($first, $middle - 0.165)}] [expr {$bar_top - 0.33}] [expr {max($last, $middle + 0.165)}] $bar_top
    set pad_y [expr {$bar_top - 0.165}]
    rect polycont [expr {$middle - 0.085}] [expr {$pad_y - 0.085}] [expr {$middle + 0.085}] [expr {$pad_y + 0.085}]
    rect locali [expr {$middle - 0.165}] [expr {$pad_y - 0.085}] [expr {$middle + 0.165}] [expr {$pad_y + 0.085}]
    rect viali [expr {$middle - 0.085}] [expr {$pad_y - 0.085}] [expr {$middle + 0.085}] [expr {$pad_y + 0.085}]
    rect metal1 [expr {$middle - 0.145}] [expr {$pad_y - 0.16}] [expr {$middle + 0.145}] [expr {$pad_y + 0.16}]
    return [list $middle $pad_y]
}

# x of source or drain stripe number side
proc stripe {x length side} { return [expr {$x + $side * (0.29 + $length) + 0.145}] }

# Substrate or well tie with one contact at x
proc tie {type x1 y x2 xs} {
    set diff [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    rect $diff $x1 $y $x2 [expr {$y + 0.41}]
    foreach x $xs {
        rect ${diff}cont [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + 0.29}]
        rect locali [expr {$x - 0.165}] [expr {$y + 0.12}] [expr {$x + 0.165}] [expr {$y + 0.29}]
        rect viali [expr {$x - 0.085}] [expr {$y + 0.12}] [expr {$x + 0.085}] [expr {$y + 0.29}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + 0.045}] [expr {$x + 0.145}] [expr {$y + 0.365}]
    }
}

resistor_cell bias_res $bias_length
resistor_cell top_res 80
resistor_cell middle_res 90
resistor_cell low_res 8

load cap_bank
box 0 0 0 0
select top cell
delete

# ==============================================================================
# Unit array
# ==============================================================================

# Left half holds the tp units, right half the tn units, as a mirror image, so
# a gradient across x cancels to first order in each bit's series pair. Rows
# are symmetric about the middle: bit 4 in rows 0 2 5 7, bit 3 in rows 1 6,
# and the small bits share rows 3 and 4 next to the centre line. Columns run
# from 0 beside the switches outwards. d is an empty place.
set row_bits {
    {4 4 4 4} {3 3 3 3} {4 4 4 4} {d 1 2 2}
    {0 1 2 2} {4 4 4 4} {3 3 3 3} {4 4 4 4}
}

# The 2 um gap is capm.11: a plate of another bit must keep 1.34 um from a
# capm, and the plate's inner rim carries the via2 of its unit. Rows stay at
# least 6 um tall, the height of a switch slot with its tie and gate pads.
set gap     2.0
set pitch   [expr {max($unit_side, 6.0) + $gap}]
set centre  5.5
set rows    [llength $row_bits]
set array_top [expr {$rows * $pitch}]

# Bar heights in a row, above the row centre for sa and below it for sb. A row
# of one bit has one bar; the shared rows give each bit its own.
proc row_kinds {row} {
    global row_bits
    return [lsearch -all -inline -not -exact [lsort -unique [lindex $row_bits $row]] d]
}

proc bar_offset {row bit} {
    if {[llength [row_kinds $row]] == 1} { return 1.0 }
    return [lindex {0.4 1.0 1.6} $bit]
}

proc capm_x {column} {
    global centre pitch unit_side
    set inner [expr {-$centre - 1.0 - $column * $pitch}]
    return [list [expr {$inner - $unit_side}] $inner]
}

proc capm_y {row} {
    global pitch unit_side
    set bottom [expr {$row * $pitch + 1.0}]
    return [list $bottom [expr {$bottom + $unit_side}]]
}

# Outer lanes: one met1 track a bit for sa (left) and sb (right), at the
# resistor pitch, so each track drops straight onto its bias resistor.
set lane_pitch 2.0
set lane_first [expr {[lindex [capm_x 3] 0] - 2.0}]
proc lane_x {bit} { global lane_first lane_pitch; return [expr {$lane_first - $bit * $lane_pitch}] }

# Centre lane: met1 tracks g0 to g4 and vss between the switch units
proc track_x {index} { return [expr {-1.375 + $index * 0.55}] }

# Switch units, two fingers of 5 um each, at these left edges
set unit_left {-4.9 -3.2 2.03 3.73}
set switch_length 0.15
set switch_width  5.0
set unit_span [expr {3 * 0.29 + 2 * $switch_length}]

set bit_rows {}
array set turns {0 0 1 0 2 0 3 0 4 0}
for {set row 0} {$row < $rows} {incr row} {
    lassign [capm_y $row] y1 y2
    set middle [expr {($y1 + $y2) / 2}]
    set bits [lindex $row_bits $row]

    # plates, capacitors and their via2, mirrored
    set column 0
    foreach bit $bits {
        lassign [capm_x $column] x1 x2
        if {$bit ne "d"} {
            foreach side {1 -1} {
                mim [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
                rect metal3 [expr {$side * ($x1 - 0.2)}] [expr {$y1 - 0.2}] [expr {$side * ($x2 + 0.55)}] [expr {$y2 + 0.2}]
                via via2 [expr {$side * ($x2 + 0.31)}] [expr {$middle + $side * [bar_offset $row $bit]}]
            }
            # a row of one bit is one plate
            if {$column < 3 && [lindex $bits [expr {$column + 1}]] eq $bit} {
                foreach side {1 -1} {
                    rect metal3 [expr {$side * ($x1 + 0.1)}] [expr {$y1 - 0.2}] [expr {$side * ($x1 - $gap - 0.1)}] [expr {$y2 + 0.2}]
                }
            }
        }
        incr column
    }

    # switch units with their bars and gate jogs
    foreach bit [lsort -unique $bits] {
        if {$bit eq "d"} continue
        set offset [bar_offset $row $bit]
        set units {}
        set column 0
        foreach place $bits {
            if {$place eq $bit} { lappend units $column }
            incr column
        }
        # units take places in the centre column by their array column, so
        # a bit of two units sits on both sides of the centre lane
        set places [lrange {1 2 0 3} 0 [expr {[llength $units] - 1}]]
        if {[llength [row_kinds $row]] > 1} {
            set places [dict get {0 {1} 1 {2} 2 {0 3}} $bit]
        }
        set sa_right -100
        set sb_left 100
        foreach place $places {
            set x [lindex $unit_left $place]
            set drop [expr {$place == 0 || $place == 3 ? 1.02 : 0.42}]
            lassign [mos n $x [expr {$middle - $switch_width / 2}] $switch_width $switch_length 2 $drop] gate_x gate_y

            # Every second unit of a bit is turned round, sa on the outer
            # stripes, so that sa and sb carry the same junction area and the
            # off bits load tp and tn alike.
            set sa_ends {1}
            set sb_ends {0 2}
            if {[incr turns($bit)] % 2 == 0} {
                set sa_ends {0 2}
                set sb_ends {1}
            }
            foreach end $sa_ends {
                set sa [stripe $x $switch_length $end]
                via via1 $sa [expr {$middle + $offset}] 0.26
                set sa_right [expr {max($sa_right, $sa)}]
            }
            foreach end $sb_ends {
                set sb [stripe $x $switch_length $end]
                via via1 $sb [expr {$middle - $offset}] 0.26
                set sb_left [expr {min($sb_left, $sb)}]
            }
            via via1 $gate_x $gate_y 0.26
            rect metal2 $gate_x [expr {$gate_y - 0.16}] [track_x $bit] [expr {$gate_y + 0.16}]
            via via1 [track_x $bit] $gate_y 0.26
        }
        rect metal2 [expr {[lane_x $bit] - 0.16}] [expr {$middle + $offset - 0.16}] [expr {$sa_right + 0.13}] [expr {$middle + $offset + 0.16}]
        rect metal2 [expr {$sb_left - 0.13}] [expr {$middle - $offset - 0.16}] [expr {-[lane_x $bit] + 0.16}] [expr {$middle - $offset + 0.16}]
        via via1 [lane_x $bit] [expr {$middle + $offset}] 0.26
        via via1 [expr {-[lane_x $bit]}] [expr {$middle - $offset}] 0.26
        dict lappend bit_rows $bit [list [expr {$middle + $offset}] [expr {$middle - $offset}]]
    }

    # substrate tie above the switches, on the vss track
    tie p -4.9 [expr {$middle + $switch_width / 2 + 0.45}] 4.9 [list [track_x 5]]
}

# lane tracks from the top bar of each bit down to its resistor
set resistor_top -2.0
set bias_span [expr {$bias_length + 4.16}]
set resistor_bottom [expr {$resistor_top - $bias_span}]
foreach bit {0 1 2 3 4} {
    set high -100
    foreach pair [dict get $bit_rows $bit] { set high [expr {max($high, [lindex $pair 0])}] }
    set x [lane_x $bit]
    rect metal1 [expr {$x - 0.15}] [expr {$high + 0.16}] [expr {$x + 0.15}] [expr {$resistor_top - 0.2}]
    set high -100
    foreach pair [dict get $bit_rows $bit] { set high [expr {max($high, [lindex $pair 1])}] }
    rect metal1 [expr {-$x - 0.15}] [expr {$high + 0.16}] [expr {-$x + 0.15}] [expr {$resistor_top - 0.2}]
}

# centre tracks from the top row to the drivers
set driver_top [expr {$resistor_bottom - 9.84}]
foreach index {0 1 2 3 4 5} {
    set x [track_x $index]
    rect metal1 [expr {$x - 0.15}] $array_top [expr {$x + 0.15}] $driver_top
}

# top plates: one met4 sheet a half
set array_left [expr {[lindex [capm_x 3] 0] - 0.2}]
foreach side {1 -1} {
    rect metal4 [expr {$side * $array_left}] 0.8 [expr {$side * (-$centre - 0.3)}] [expr {$array_top - 0.8}]
}

# ==============================================================================
# Fixed capacitors above the array
# ==============================================================================

# C1 (tp over tn) and above it C2 (tn over tp), each centred on the axis. Top
# plates and bottom plates leave sideways to a met4 column of their own net,
# tp on the left and tn on the right, so nothing crosses.
set column_inner [expr {$fixed_width / 2 + 2.0}]
set column_outer [expr {$column_inner + 2.0}]
set fixed_bottom [expr {$array_top + 3.0}]
foreach {name top_side} {C1 -1 C2 1} {
    set y1 $fixed_bottom
    set y2 [expr {$y1 + $fixed_length}]
    set half [expr {$fixed_width / 2}]
    mim -$half $y1 $half $y2
    # bottom plate out to the other net's column
    set reach [expr {-$top_side * ($column_inner + 0.6)}]
    rect metal3 [expr {-$top_side * -($half + 0.2)}] [expr {$y1 - 0.2}] $reach [expr {$y2 + 0.2}]
    for {set y [expr {$y1 + 1.0}]} {$y < $y2 - 1.0} {set y [expr {$y + 2.0}]} {
        via via3 [expr {-$top_side * ($column_inner + 0.3)}] $y
    }
    # top plate out to its own column
    rect metal4 [expr {$top_side * $column_outer}] [expr {$y1 + 0.2}] [expr {-$top_side * ($half - 0.2)}] [expr {$y2 - 0.2}]
    set fixed_bottom [expr {$y2 + 3.0}]
}
set fixed_top [expr {$fixed_bottom - 3.0}]
foreach side {1 -1} {
    rect metal4 [expr {$side * $column_inner}] [expr {$array_top - 2.0}] [expr {$side * $column_outer}] [expr {$fixed_top - 0.2}]
}

# ==============================================================================
# Bias resistors and bb lines
# ==============================================================================

foreach bit {0 1 2 3 4} {
    set x [lane_x $bit]
    set bottom $resistor_bottom
    set line_y [expr {$bottom - 1.0 - $bit * 0.8}]
    foreach side {1 -1} {
        place bias_res [expr {$side * $x}] [expr {$resistor_top - $bias_span / 2}]
        rect metal1 [expr {$side * $x - 0.15}] [expr {$bottom + 0.3}] [expr {$side * $x + 0.15}] [expr {$line_y - 0.16}]
        via via1 [expr {$side * $x}] $line_y 0.26
    }
    rect metal2 $x [expr {$line_y - 0.16}] [expr {-$x}] [expr {$line_y + 0.16}]
    set bb_y($bit) $line_y
}

# ==============================================================================
# Inverters and gate drivers
# ==============================================================================

# One column a bit: the inverter b -> bb (pfet to vdd, nfet to von) and the
# driver bb -> g (pfet to vdd, nfet to voff), each pair on one poly gate with
# its contact between the diffusions.
proc pair {x n_top n_width p_width} {
    set p_bottom [expr {$n_top + 1.6}]
    set gate [expr {$x + 0.29}]
    rect ndiff $x [expr {$n_top - $n_width}] [expr {$x + 0.73}] $n_top
    rect pdiff $x $p_bottom [expr {$x + 0.73}] [expr {$p_bottom + $p_width}]
    rect poly $gate [expr {$n_top - $n_width - 0.13}] [expr {$gate + 0.15}] [expr {$p_bottom + $p_width + 0.13}]
    foreach {type y1 y2} [list n [expr {$n_top - $n_width}] $n_top p $p_bottom [expr {$p_bottom + $p_width}]] {
        foreach centre [list [expr {$x + 0.145}] [expr {$x + 0.585}]] {
            set bottom [expr {$y1 + 0.06}]
            set top [expr {$y2 - 0.06}]
            rect ${type}diffc [expr {$centre - 0.085}] $bottom [expr {$centre + 0.085}] $top
            rect locali [expr {$centre - 0.085}] [expr {$bottom - 0.08}] [expr {$centre + 0.085}] [expr {$top + 0.08}]
            rect viali [expr {$centre - 0.085}] $bottom [expr {$centre + 0.085}] $top
            rect metal1 [expr {$centre - 0.115}] [expr {$bottom - 0.06}] [expr {$centre + 0.115}] [expr {$top + 0.06}]
        }
    }
    set pad_y [expr {$n_top + 0.55}]
    rect poly [expr {$x - 0.1}] [expr {$pad_y - 0.165}] [expr {$gate + 0.15}] [expr {$pad_y + 0.165}]
    rect polycont [expr {$x - 0.02}] [expr {$pad_y - 0.085}] [expr {$x + 0.15}] [expr {$pad_y + 0.085}]
    rect locali [expr {$x - 0.1}] [expr {$pad_y - 0.085}] [expr {$x + 0.23}] [expr {$pad_y + 0.085}]
    rect viali [expr {$x - 0.02}] [expr {$pad_y - 0.085}] [expr {$x + 0.15}] [expr {$pad_y + 0.085}]
    rect metal1 [expr {$x - 0.08}] [expr {$pad_y - 0.16}] [expr {$x + 0.21}] [expr {$pad_y + 0.16}]
    return $pad_y
}

set n_top    [expr {$resistor_bottom - 14.84}]
set p_top    [expr {$n_top + 2.6}]
set rail_vdd [expr {$p_top + 0.65}]
set rail_von  [expr {$n_top - 1.75}]
set rail_voff [expr {$n_top - 2.35}]
set rail_vss  [expr {$n_top - 2.95}]

# hold capacitor blocks below the drivers, bit 0 on the left
set hold_pitch [expr {$hold_side + 0.9}]
set hold_shape {0 {1 1} 1 {2 1} 2 {2 2} 3 {4 2} 4 {4 4}}
set block_left -44.0
foreach bit {0 1 2 3 4} {
    set driver_x($bit) [expr {$block_left + 0.6}]
    set block_left [expr {$block_left + [lindex [dict get $hold_shape $bit] 0] * $hold_pitch + 3.0}]
}
set cells_left  [expr {$driver_x(0) - 1.5}]
set cells_right [expr {$driver_x(4) + 5.0}]

foreach bit {0 1 2 3 4} {
    set x $driver_x($bit)
    set b_pad [pair $x $n_top 0.5 1.0]
    set bb_pad [pair [expr {$x + 2.5}] $n_top 1.0 1.0]
    set right_d [expr {$x + 0.585}]
    set driver_d [expr {$x + 3.085}]

    # b in, labelled on its pad
    rect metal1 [expr {$x - 0.9}] [expr {$b_pad - 0.16}] [expr {$x + 0.21}] [expr {$b_pad + 0.16}]
    label_at b$bit metal1 [expr {$x - 0.6}] $b_pad [expr {3 + $bit}]

    # bb: inverter drains to the driver gate and up to its line
    rect metal1 [expr {$right_d - 0.115}] [expr {$n_top - 0.2}] [expr {$right_d + 0.115}] [expr {$bb_y($bit) + 0.16}]
    rect metal1 $right_d [expr {$bb_pad - 0.16}] [expr {$x + 2.71}] [expr {$bb_pad + 0.16}]
    via via1 $right_d $bb_y($bit) 0.26

    # g: driver drains, up to the centre track and down to the hold block
    set g_top [expr {$resistor_bottom - 6.84 - $bit * 0.6}]
    rect metal1 [expr {$driver_d - 0.115}] [expr {$n_top - 1.2}] [expr {$driver_d + 0.115}] [expr {$g_top + 0.16}]
    via via1 $driver_d $g_top 0.26
    rect metal2 [track_x $bit] [expr {$g_top - 0.16}] $driver_d [expr {$g_top + 0.16}]
    via via1 [track_x $bit] $g_top 0.26

    # sources to the rails
    set vdd_left [expr {$x + 0.145}]
    set vdd_right [expr {$x + 2.645}]
    foreach centre [list $vdd_left $vdd_right] {
        rect metal1 [expr {$centre - 0.115}] $p_top [expr {$centre + 0.115}] [expr {$rail_vdd + 0.16}]
        via via1 $centre $rail_vdd 0.26
    }
    rect metal1 [expr {$vdd_left - 0.115}] [expr {$rail_von - 0.16}] [expr {$vdd_left + 0.115}] [expr {$n_top - 0.4}]
    via via1 $vdd_left $rail_von 0.26
    rect metal1 [expr {$vdd_right - 0.115}] [expr {$rail_voff - 0.16}] [expr {$vdd_right + 0.115}] [expr {$n_top - 0.9}]
    via via1 $vdd_right $rail_voff 0.26

    # body ties between the columns
    tie p [expr {$x + 1.1}] [expr {$n_top - 0.9}] [expr {$x + 2.0}] [list [expr {$x + 1.55}]]
    rect metal1 [expr {$x + 1.4}] [expr {$rail_vss - 0.16}] [expr {$x + 1.7}] [expr {$n_top - 0.5}]
    via via1 [expr {$x + 1.55}] $rail_vss 0.26
    tie n [expr {$x + 1.1}] [expr {$n_top + 1.8}] [expr {$x + 2.0}] [list [expr {$x + 1.55}]]
    rect metal1 [expr {$x + 1.4}] [expr {$n_top + 2.0}] [expr {$x + 1.7}] [expr {$rail_vdd + 0.16}]
    via via1 [expr {$x + 1.55}] $rail_vdd 0.26
}
rect nwell [expr {$cells_left}] [expr {$n_top + 0.55}] [expr {$cells_right}] [expr {$p_top + 0.4}]
foreach rail {rail_vdd rail_von rail_voff rail_vss} {
    rect metal2 -60.0 [expr {[set $rail] - 0.16}] 48.0 [expr {[set $rail] + 0.16}]
}
rect metal1 [expr {[track_x 5] - 0.15}] $driver_top [expr {[track_x 5] + 0.15}] [expr {$rail_vss - 0.16}]
via via1 [track_x 5] $rail_vss 0.26

# ==============================================================================
# Gate hold capacitors
# ==============================================================================

# One block a bit under its driver: vss plate in met3, g on the met4 island,
# which climbs through a via stack to the driver's g wire.
set hold_top [expr {$rail_vss - 3.2}]
foreach bit {0 1 2 3 4} {
    lassign [dict get $hold_shape $bit] columns rows
    set left [expr {$driver_x($bit) - 0.6}]
    set right [expr {$left + $columns * $hold_pitch - 0.9}]
    set bottom [expr {$hold_top - $rows * $hold_pitch + 0.9}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$left + $column * $hold_pitch}]
            set y [expr {$hold_top - $hold_side - $row * $hold_pitch}]
            mim $x $y [expr {$x + $hold_side}] [expr {$y + $hold_side}]
        }
    }
    rect metal3 [expr {$left - 0.8}] [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$hold_top + 0.2}]
    rect metal4 $left $bottom $right $hold_top
    via via2 [expr {$left - 0.45}] [expr {$hold_top - 1.0}]
    rect metal2 [expr {$left - 0.61}] [expr {$hold_top - 1.16}] [expr {$left - 0.29}] $rail_vss
    set g_x [expr {$driver_x($bit) + 3.085}]
    set stack_y [expr {$hold_top + 1.9}]
    rect metal1 [expr {$g_x - 0.115}] [expr {$stack_y - 0.16}] [expr {$g_x + 0.115}] [expr {$n_top - 1.2}]
    via via1 $g_x $stack_y 0.26
    via via2 $g_x $stack_y
    rect metal3 [expr {$g_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$g_x + 0.3}] [expr {$stack_y + 0.3}]
    via via3 $g_x $stack_y
    rect metal4 [expr {$g_x - 0.3}] [expr {$hold_top - 0.5}] [expr {$g_x + 0.3}] [expr {$stack_y + 0.3}]
}

# ==============================================================================
# Gate levels
# ==============================================================================

# voff and von come from a string of kit resistors, vdd - 80 - voff - 90 - von
# - 8 - vss, each level decoupled by a 10 um MIM on the left.
set string_y [expr {$n_top - 35.0}]
place top_res    -14.0 $string_y 1
place middle_res  -8.0 [expr {$string_y - 2.0}] 1
place low_res     40.0 [expr {$string_y - 4.0}] 1
foreach {x y rail} [list -55.5 $string_y $rail_vdd 27.0 $string_y $rail_voff \
        -53.2 [expr {$string_y - 2.0}] $rail_voff 39.0 [expr {$string_y - 2.0}] $rail_von \
        35.0 [expr {$string_y - 4.0}] $rail_von 45.0 [expr {$string_y - 4.0}] $rail_vss] {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.125}] [expr {$x + 0.15}] $rail
    via via1 $x $rail 0.26
}

set decap_left -58.0
set decap_top [expr {$hold_top}]
foreach {net stack_x} {rail_voff -46.0 rail_von -59.8} {
    set y2 $decap_top
    set y1 [expr {$y2 - $decap_side}]
    mim $decap_left $y1 [expr {$decap_left + $decap_side}] $y2
    rect metal4 $decap_left $y1 [expr {$decap_left + $decap_side}] $y2
    set stack_y [expr {$y2 - 1.0}]
    rect metal4 [expr {min($stack_x - 0.3, $decap_left)}] [expr {$stack_y - 0.3}] [expr {max($stack_x + 0.3, $decap_left + 1.0)}] [expr {$stack_y + 0.3}]
    via via3 $stack_x $stack_y
    rect metal3 [expr {$stack_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$stack_y + 0.3}]
    via via2 $stack_x $stack_y
    via via1 $stack_x $stack_y 0.26
    rect metal1 [expr {$stack_x - 0.15}] $stack_y [expr {$stack_x + 0.15}] [set $net]
    via via1 $stack_x [set $net] 0.26
    set decap_top [expr {$y1 - 2.5}]
}
rect metal3 [expr {$decap_left - 0.2}] [expr {$decap_top + 2.3}] [expr {$decap_left + $decap_side + 0.2}] [expr {$hold_top + 0.2}]
via via2 [expr {$decap_left + 5.0}] [expr {$hold_top - $decap_side - 1.25}]
rect metal2 [expr {$decap_left + 4.84}] [expr {$hold_top - $decap_side - 1.25}] [expr {$decap_left + 5.16}] $rail_vss

# ==============================================================================
# Ports and probe labels
# ==============================================================================

label_at tp metal4 [expr {$array_left / 2}] [expr {$array_top / 2}] 1
label_at tn metal4 [expr {-$array_left / 2}] [expr {$array_top / 2}] 2
label_at vdd metal2 -59.0 $rail_vdd 8
label_at vss metal2 -59.0 $rail_vss 9
foreach bit {0 1 2 3 4} {
    set pair [lindex [dict get $bit_rows $bit] 0]
    label_at sa$bit metal1 [lane_x $bit] [lindex $pair 0]
    label_at sb$bit metal1 [expr {-[lane_x $bit]}] [lindex $pair 1]
    label_at g$bit metal1 [track_x $bit] [expr {$array_top - 1.0}]
}

# ==============================================================================
# Output
# ==============================================================================

paint_mims
select top cell
puts "cap_bank size [box size]"
file mkdir $out
gds write $out/cap_bank.gds
quit -noprompt
