# Rectifier core layout

# Run in Magic with the kit's ihp-sg13g2.magicrc from the output folder (make layout).
# Coordinates are um. x = 0 is the RFP axis: the upper stage (pump_high) is drawn on the left,
# the lower stage (pump_low) is its mirror image on the right.

# sizes, as in circuits/rectifier_core.spice
set overload_width 4
set switch_width 4
set diode_width 3
set diode_length 0.2
set pump_side 14.2
set couple_side 14.2
set reservoir_side 40
set bypass_side 26

random seed 7
drc off
load rectifier_core
units microns

# painting
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc metal {level} {
    return [lindex {- m1 m2 m3 m4 m5 m6} $level]
}

# One via from metal level to level + 1, with its landing pads.
# Via5 is TopVia1 (Metal5 to TopMetal1): 0.62 um including its Metal5 enclosure, inside 1.64 um of TopMetal1.
proc via {level x y {lower 0.4} {upper 0.4}} {
    if {$level == 5} {
        square m5 $x $y 0.62
        square m6 $x $y 1.64
        square via5 $x $y 0.62
        return
    }
    if {$lower > 0} {square [metal $level] $x $y $lower}
    if {$upper > 0} {square [metal [expr {$level + 1}]] $x $y $upper}
    square via$level $x $y 0.2
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc label_on {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

# Place a kit device from its generator with its centre at (x, y).
# The generators put the lower left corner of the abutment box on the box's corner.
proc device {name generator x y half_width half_height args} {
    box [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]] \
        [format %.3fum [expr {$x - $half_width}]] [format %.3fum [expr {$y - $half_height}]]
    magic::gencell sg13g2::$generator $name {*}$args
    set found [instance list abutment $name]
    set centre_x [expr {([lindex $found 0] + [lindex $found 2]) / 2.0}]
    set centre_y [expr {([lindex $found 1] + [lindex $found 3]) / 2.0}]
    if {abs($centre_x - $x) > 0.003 || abs($centre_y - $y) > 0.003} {
        error "$name came out centred at $centre_x $centre_y, not $x $y"
    }
}

# MIM capacitor by the centre of its MIM; its Metal5 bottom plate reaches 0.6 um further
proc capacitor {name x y side} {
    set corner [expr {$side / 2.0 + 0.6}]
    box [format %.3fum [expr {$x - $corner}]] [format %.3fum [expr {$y - $corner}]] \
        [format %.3fum [expr {$x - $corner}]] [format %.3fum [expr {$y - $corner}]]
    # The generator stops at 30 um, a default of its own; the kit's MIM rules allow the 40 um reservoirs.
    magic::gencell sg13g2::cap_cmim $name w $side l $side lmax 75 wmax 75
}

# Diode-connected MOS: gate, body ring and the strip on side tie (-1 left, +1 right) are one node.
# Offsets follow the generator's drawing of a single finger in a guard ring. Draw it with viagate 0:
# the gate is tied in Metal1, and the generator's Metal2 gate pads are under the minimum area.
proc diode {name generator x y tie} {
    global diode_width diode_length
    set half_width [expr {$diode_length / 2.0}]
    set half_height [expr {$diode_width / 2.0}]
    device $name $generator $x $y [expr {$half_width + 0.7}] [expr {$half_height + 0.59}] \
        w $diode_width l $diode_length nf 1 guard 1 viagate 0
    # strip to ring
    set inner [expr {$x + $tie * ($half_width + 0.06)}]
    set outer [expr {$x + $tie * ($half_width + 0.62)}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y - $half_height + 0.07}] \
        [expr {max($inner, $outer)}] [expr {$y + $half_height - 0.07}]
    # both gate contacts to ring
    foreach side {1 -1} {
        set near [expr {$y + $side * ($half_height + 0.14)}]
        set far [expr {$y + $side * ($half_height + 0.51)}]
        rect m1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
    }
}

# Via2 on a device's source or drain strip, up to a Metal3 pad
proc strip_via {x y} {
    via 2 $x $y 0 0.3
}

# Metal2 on both gate contacts of a switch transistor, grown outwards to the Metal2 minimum area;
# returns the places for a via2 above and below
proc gate_pads {x y width} {
    set places {}
    foreach side {1 -1} {
        set near [expr {$y + $side * ($width / 2.0 + 0.12)}]
        set far [expr {$y + $side * ($width / 2.0 + 0.52)}]
        rect m2 [expr {$x - 0.2}] [expr {min($near, $far)}] [expr {$x + 0.2}] [expr {max($near, $far)}]
        lappend places [expr {$y + $side * ($width / 2.0 + 0.32)}]
    }
    return $places
}

# Via2 beside a leaker's short source or drain strip (side -1 drain, +1 source), on Metal2 grown
# outwards to its minimum area
proc leaker_via {x y side} {
    set strip [expr {$x + $side * 0.72}]
    rect m2 [expr {min($strip - $side * 0.1, $strip + $side * 0.5)}] [expr {$y - 0.145}] \
        [expr {max($strip - $side * 0.1, $strip + $side * 0.5)}] [expr {$y + 0.145}]
    via 2 [expr {$strip + $side * 0.13}] $y 0 0.4
    return [expr {$strip + $side * 0.13}]
}

# Leaker: draw it with viagate 0 and polycov 40, because at 0.15 um width the generator's full gate
# contacts come 0.16 um from the drain and source Metal1 (M1.b). The upper gate contact gets via1 and
# via2 here; both gate contacts and the short drain strip get more Metal1 for the minimum area.
proc leaker {name x y} {
    device $name sg13_lv_nmos $x $y 1.23 0.675 w 0.15 l 1 nf 1 guard 1 viagate 0 polycov 40
    set gate [expr {$y + 0.305}]
    foreach pad [list $gate [expr {$y - 0.305}]] {
        rect m1 [expr {$x - 0.25}] [expr {$pad - 0.105}] [expr {$x + 0.25}] [expr {$pad + 0.105}]
    }
    rect m2 [expr {$x - 0.39}] [expr {$gate - 0.145}] [expr {$x + 0.39}] [expr {$gate + 0.145}]
    square via1 $x $gate 0.2
    via 2 $x $gate 0 0.3
    rect m1 [expr {$x - 0.95}] [expr {$y - 0.13}] [expr {$x - 0.57}] [expr {$y + 0.13}]
}

# Metal3 or Metal4 wire of 0.3 um along a path of points
proc wire {layer args} {
    set half 0.15
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# capacitors
# Plates of different nets keep 1.64 um apart in TopMetal1 and 0.6 um apart in wide Metal5.
set pump_x 7.8
set pump_y 7.7
set couple_x 13.7
set couple_y 24.3
set reservoir_x 43.4
set reservoir_y 20.6
set bypass_y 46.8
capacitor XCpump_high [expr {-$pump_x}] $pump_y $pump_side
capacitor XCpump_low $pump_x $pump_y $pump_side
capacitor XCcouple_n [expr {-$couple_x}] $couple_y $couple_side
capacitor XCcouple_p $couple_x $couple_y $couple_side
capacitor XCreservoir_high [expr {-$reservoir_x}] $reservoir_y $reservoir_side
capacitor XCreservoir_low $reservoir_x $reservoir_y $reservoir_side
capacitor XCbypass 0 $bypass_y $bypass_side

# RFP: both pump bottom plates and the p-side coupling plate in one piece of Metal5
rect m5 -1 0 1 15.4
rect m5 6 15 15.5 17
label_on RFP m5 0 0.5

# diode columns
# Each stage's pair sits between its pump capacitor and its reservoir. Sources face the pump
# capacitor; the tied strips face the reservoir, except the upper clamp, whose tied node is the pump.
set column_x 19.15
set peak_y 3.6
set clamp_y 11.4
set pump_stack_y 7.5
set rail_x 21.8
set tab_x 21.95
set inner_strip [expr {$column_x - $diode_length / 2.0 - 0.19}]
set outer_strip [expr {$column_x + $diode_length / 2.0 + 0.19}]

# lower stage, right
diode XMpeak_low sg13_lv_pmos $column_x $peak_y 1
diode XMclamp_low sg13_lv_nmos $column_x $clamp_y 1
strip_via $inner_strip $peak_y
strip_via $inner_strip $clamp_y
wire m3 $inner_strip $peak_y $inner_strip $clamp_y
stack $inner_strip $pump_stack_y 3 6
rect m6 [expr {$pump_x + 6.9}] [expr {$pump_stack_y - 0.82}] [expr {$inner_strip + 0.82}] [expr {$pump_stack_y + 0.82}]
# peak diode to RFN on the reservoir's top plate
strip_via $outer_strip $peak_y
wire m3 $outer_strip $peak_y $rail_x $peak_y
stack $rail_x $peak_y 3 6
rect m6 [expr {$rail_x + 0.8}] [expr {$peak_y - 0.82}] 23.7 [expr {$peak_y + 0.82}]
# clamp diode to VSS on the reservoir's bottom plate
strip_via $outer_strip $clamp_y
wire m3 $outer_strip $clamp_y $tab_x $clamp_y
rect m5 21.55 [expr {$clamp_y - 0.5}] 22.9 [expr {$clamp_y + 0.5}]
stack $tab_x $clamp_y 3 5

# upper stage, left, the mirror image
diode XMpeak_high sg13_lv_pmos [expr {-$column_x}] $peak_y -1
diode XMclamp_high sg13_lv_pmos [expr {-$column_x}] $clamp_y 1
strip_via [expr {-$inner_strip}] $peak_y
strip_via [expr {-$inner_strip}] $clamp_y
wire m3 [expr {-$inner_strip}] $peak_y [expr {-$inner_strip}] $clamp_y
stack [expr {-$inner_strip}] $pump_stack_y 3 6
rect m6 [expr {-$inner_strip - 0.82}] [expr {$pump_stack_y - 0.82}] [expr {-$pump_x - 6.9}] [expr {$pump_stack_y + 0.82}]
# peak diode to VDD on the reservoir's top plate
strip_via [expr {-$outer_strip}] $peak_y
wire m3 [expr {-$outer_strip}] $peak_y [expr {-$rail_x}] $peak_y
stack [expr {-$rail_x}] $peak_y 3 6
rect m6 -23.7 [expr {$peak_y - 0.82}] [expr {-$rail_x - 0.8}] [expr {$peak_y + 0.82}]
label_on VDD m6 -23.1 $peak_y
# clamp diode source to RFN on the reservoir's bottom plate
strip_via [expr {-$outer_strip}] $clamp_y
wire m3 [expr {-$outer_strip}] $clamp_y [expr {-$tab_x}] $clamp_y
rect m5 -22.9 [expr {$clamp_y - 0.5}] -21.55 [expr {$clamp_y + 0.5}]
stack [expr {-$tab_x}] $clamp_y 3 5

# RFN
# The upper reservoir's bottom plate and the n-side coupling plate are joined in Metal5; a Metal4
# bus above the switch reaches the lower reservoir's top plate on the right.
set bus_y 33.8
rect m5 -22.9 16.9 -21.3 34.3
label_on RFN m5 -22.1 25
via 4 -22.1 $bus_y
wire m4 -22.1 $bus_y $rail_x $bus_y
stack $rail_x $bus_y 4 6
rect m6 [expr {$rail_x + 0.8}] [expr {$bus_y - 0.82}] 23.7 [expr {$bus_y + 0.82}]

# VSS: the lower reservoir's bottom plate joins the bypass capacitor's
rect m5 13.6 34.8 22.9 41.2
label_on VSS m5 18 38

# backscatter switch
set switch_x -1.0
set overload_x 1.2
set band_y $couple_y
set high_bus [expr {$band_y + 0.5}]
set low_bus [expr {$band_y - 0.5}]
set leak_n_x -3.2
set leak_n_y 19.6
set leak_p_x 3.2
# The p-side leaker moves up as the overload NMOS grows, so their guard rings keep apart.
set leak_p_y [expr {max(29.0, $band_y + $overload_width / 2.0 + 1.87)}]
set switch_n_x -4.9
set switch_p_x 4.9
device XMswitch sg13_lv_nmos $switch_x $band_y 0.765 [expr {$switch_width / 2.0 + 0.59}] \
    w $switch_width l 0.13 nf 1 guard 1
# The overload NMOS fits from 1.6 um wide, where its strips still reach both switch buses, to about 9 um.
device XMoverload sg13_lv_nmos $overload_x $band_y 0.765 [expr {$overload_width / 2.0 + 0.59}] \
    w $overload_width l 0.13 nf 1 guard 1
leaker XMleak_n $leak_n_x $leak_n_y
leaker XMleak_p $leak_p_x $leak_p_y

# leaker sources to their substrate rings, and in metal to the bypass capacitor's bottom plate (VSS)
foreach {x y} [list $leak_n_x $leak_n_y $leak_p_x $leak_p_y] {
    rect m1 [expr {$x + 0.87}] [expr {$y - 0.105}] [expr {$x + 1.15}] [expr {$y + 0.105}]
    set source [leaker_via $x $y 1]
    via 3 $source $y 0 0.4
    wire m4 $source $y $source 32.6
    rect m5 [expr {$source - 0.5}] 32.2 [expr {$source + 0.5}] 33.3
    via 4 $source 32.6
}

# switch_p: coupling capacitor's top plate, switch and overload drains, p-side leaker
stack $switch_p_x $high_bus 3 6
rect m6 [expr {$switch_p_x + 0.8}] [expr {$high_bus - 0.82}] [expr {$couple_x - 6.8}] [expr {$high_bus + 0.82}]
strip_via [expr {$switch_x - 0.255}] $high_bus
strip_via [expr {$overload_x - 0.255}] $high_bus
wire m3 [expr {$switch_x - 0.255}] $high_bus $switch_p_x $high_bus
set drain [leaker_via $leak_p_x $leak_p_y -1]
wire m3 $drain $leak_p_y $drain $high_bus

# switch_n, the mirror image
stack $switch_n_x $low_bus 3 6
rect m6 [expr {-$couple_x + 6.8}] [expr {$low_bus - 0.82}] [expr {$switch_n_x - 0.8}] [expr {$low_bus + 0.82}]
strip_via [expr {$switch_x + 0.255}] $low_bus
strip_via [expr {$overload_x + 0.255}] $low_bus
wire m3 $switch_n_x $low_bus [expr {$overload_x + 0.255}] $low_bus
set drain [leaker_via $leak_n_x $leak_n_y -1]
wire m3 $drain $leak_n_y $drain $low_bus

# MOD from the bypass capacitor's top plate to the switch gate and both leaker gates
set mod_y 32.0
lassign [gate_pads $switch_x $band_y $switch_width] gate_top gate_bottom
stack 0 $mod_y 3 6
rect m6 -0.82 $mod_y 0.82 34.1
label_on MOD m6 0 33.4
via 2 $switch_x $gate_top 0 0.3
via 2 $switch_x $gate_bottom 0 0.3
wire m3 $switch_x $gate_top $switch_x $mod_y $leak_p_x $mod_y $leak_p_x [expr {$leak_p_y + 0.305}]
wire m3 $switch_x $gate_bottom $leak_n_x $gate_bottom $leak_n_x [expr {$leak_n_y + 0.305}]
via 3 $switch_x $gate_top 0 0.3
via 3 $switch_x $gate_bottom 0 0.3
wire m4 $switch_x $gate_top $switch_x $gate_bottom

# CLAMP on the overload gate
set clamp_gate [lindex [gate_pads $overload_x $band_y $overload_width] 1]
via 2 $overload_x $clamp_gate 0 0.3
wire m3 $overload_x $clamp_gate 3.6 $clamp_gate
label_on CLAMP m3 3.5 $clamp_gate

# write
gds write rectifier_core
puts "rectifier_core: wrote rectifier_core.gds"
