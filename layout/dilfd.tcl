# ---------------------------------------------------------------------------
# dilfd.tcl   Magic layout of the tracking DILFD
# ---------------------------------------------------------------------------
# Coordinates are in um. The tank_p half lies left of x = 0 and the tank_n
# half mirrors it on the right.

drc off
load dilfd -silent

# ---------------------------------------------------------------- floor plan
set spine      12.0      ;# x of the tank spines and MIM columns
set tune_x     22.5      ;# x of the vtune rails
set res_edge   29.5      ;# inner edge of the row resistors
set res_strips 8         ;# strips of each 240.5 um row resistor
set rails      {vss 71.0 vdd 72.5 vbias1 74.0 vbias2 75.5 vbias3 77.0}
set edge       78.5
set row_b2    -24.5      ;# bias pfets, mirror, ladder
set row_inj   -10.0      ;# injection and dummy
set row_core    0.0
set row_fixed   8.0
set row_bank   {17.5 27.0 36.5}
set row_var    {46.0 55.5 65.0 74.5}
set row_top    84.0

# ---------------------------------------------------------------- drawing
proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# straight wire between two centre points
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# path through a list of points
proc path {layer width args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 ne ""} {wire $layer $x1 $y1 $x2 $y2 $width}
    }
}

# via stack from metal `from` up to metal `to`
proc via {from to x y {size 0}} {
    set least {0 0.26 0.28 0.32 1.18}
    for {set level $from} {$level < $to} {incr level} {
        set h [expr {max($size, [lindex $least $level]) / 2.0}]
        box [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
        sky130::via${level}_draw
    }
}

# via1 on a diffusion stripe, narrow across the stripe
proc contact {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- devices
# Place a generated device with its bounding box centred on (x, y), turned
# clockwise by `turn` degrees.
proc place {name device x y turn flip parameters} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$turn} {clockwise $turn}
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - ([magic::i2u $x1] + [magic::i2u $x2]) / 2.0}]]
    move n [um [expr {$y - ([magic::i2u $y1] + [magic::i2u $y2]) / 2.0}]]
    select clear
}

# Transistor centred on (x, y) with its guard ring tied on the bottom side.
# Gates shorter than 0.26 um with several fingers get their contacts on
# alternate sides, even fingers at the bottom.
proc mos {name device x y w l nf} {
    place $name sky130_fd_pr__$device $x $y 0 0 [list w $w l $l nf $nf viagb 100]
    set pitch [expr {$nf > 1 && $l < 0.26 ? $l + 0.33 : $l + 0.29}]
    set gap   [expr {[string match pfet* $device] ? 0.32 : 0.275}]
    set ::transistor($name) [list $x $y $w $l $nf $pitch $gap]

    # A lone short gate contact is below the metal1 minimum area.
    if {$nf == 1 && $l < 0.26} {
        foreach side {-1 1} {
            set yp [padline $name $side]
            rect m1 [expr {$x - 0.21}] [expr {$yp - 0.115}] [expr {$x + 0.21}] [expr {$yp + 0.115}]
        }
    }
}

proc stripe {name i} {
    lassign $::transistor($name) x y w l nf pitch
    expr {$x + ($i - $nf / 2.0) * $pitch}
}

proc finger {name i} {
    lassign $::transistor($name) x y w l nf pitch
    expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}
}

proc padline {name side} {
    lassign $::transistor($name) x y w l nf pitch gap
    expr {$y + $side * ($w / 2.0 + $gap)}
}

proc ringline {name} {
    lassign $::transistor($name) x y w l nf pitch gap
    expr {$y - $w / 2.0 - $gap - 0.51}
}

proc alternate {name} {
    lassign $::transistor($name) x y w l nf
    expr {$nf > 1 && $l < 0.26}
}

# m2 strap with a contact on every `step`-th stripe from `first`
proc strap {name first step y {reach {}}} {
    lassign $::transistor($name) x0 y0 w l nf
    set xs $reach
    for {set i $first} {$i <= $nf} {incr i $step} {
        contact [stripe $name $i] $y
        lappend xs [stripe $name $i]
    }
    wire m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.4
}

# m1 bar over the gate contacts of one side, stretched to `reach`
proc gatebar {name side {reach {}}} {
    lassign $::transistor($name) x0 y0 w l nf
    set xs $reach
    for {set i 0} {$i < $nf} {incr i} {
        if {![alternate $name] || ($i % 2 == 1) == ($side > 0)} {lappend xs [finger $name $i]}
    }
    set y [padline $name $side]
    wire m1 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y 0.23
}

# both gate bars joined by an m1 link beside the device; returns its x
proc gatelink {name side} {
    lassign $::transistor($name) x0 y0 w l nf pitch
    set x [expr {$x0 + $side * ($nf * $pitch / 2.0 + 0.6)}]
    gatebar $name 1 $x
    gatebar $name -1 $x
    wire m1 $x [padline $name -1] $x [padline $name 1] 0.23
    return $x
}

# MIM with its capm centred on (x, y); the bottom-plate strip faces `side`
proc mim {name x y size side} {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $side * 0.73}] $y 0 [expr {$side < 0}] \
        [list w $size l $size]
    set ::capacitor($name) [list $x $y $size $side]
}

# x of a via2 landing on the bottom-plate strip, and of the outer plate edge
proc strip {name} {
    lassign $::capacitor($name) x y size side
    expr {$x + $side * ($size / 2.0 + 0.6)}
}

proc plate_edge {name} {
    lassign $::capacitor($name) x y size side
    expr {$x - $side * ($size / 2.0 + 0.2)}
}

# Strip length of a snake that Magic extracts as `total` um. It extracts
# strips x (l + 0.13) - 4.29 um, as each bend adds 0.13 um and each end
# contact takes 2.08 um of its strip, so l is solved from that.
proc strip_length {total strips} {
    if {$strips == 1} {return $total}
    expr {round((($total + 4.29) / $strips - 0.13) * 100) / 100.0}
}

# half the extent along the strips, guard ring included
proc half_length {total strips} {
    set l [strip_length $total $strips]
    expr {$strips == 1 ? $l / 2.0 + 2.91 : $l / 2.0 + 0.83}
}

# res_high_po of `strips` strips drawn as one snake, turned to lie along x
# when `lying`. Its ends are on strip 0 at the `near` side (+1 right or top)
# and on the last strip, at the near side for an even count.
proc resistor {name x y total strips lying near} {
    set l [strip_length $total $strips]
    if {$strips == 1} {
        set turn  [expr {$lying ? 90 : 0}]
        set flip  0
        set tie   [expr {$lying ? "viagr" : "viagb"}]
        set reach [expr {$l / 2.0 + 1.0}]
        place $name sky130_fd_pr__res_high_po_0p35 $x $y $turn $flip [list l $l nx 1 $tie 100]
        set ::resistor($name) [list $x $y $reach $strips $lying]
        return
    }

    # The generator starts the snake at the bottom of its first strip. The
    # turn brings that end to the near side, and the guard ring ties go on
    # the side that comes to lie on the rail.
    if {$lying} {
        set turn 270
        set flip [expr {$near < 0}]
        set tie  viagl
    } else {
        set turn [expr {$near > 0 ? 180 : 0}]
        set flip [expr {$near > 0}]
        set tie  [expr {$near > 0 ? "viagt" : "viagb"}]
    }
    place $name sky130_fd_pr__res_high_po_0p35 $x $y $turn $flip \
        [list l $l nx $strips snake 1 $tie 100]
    set ::resistor($name) [list $x $y [expr {$l / 2.0 - 1.08}] $strips $lying]

    # The snake's end contacts carry no mcon, so both get one here.
    set last [expr {$strips - 1}]
    foreach {j side} [list 0 $near $last [expr {$strips % 2 ? -$near : $near}]] {
        lassign [head $name $j $side] hx hy
        set du [expr {$lying ? 0.99 : 0.095}]
        set dv [expr {$lying ? 0.095 : 0.99}]
        box [um [expr {$hx - $du}]] [um [expr {$hy - $dv}]] [um [expr {$hx + $du}]] [um [expr {$hy + $dv}]]
        sky130::mcon_draw
    }
}

# centre of the end contact of strip j on side `side`
proc head {name j side} {
    lassign $::resistor($name) x y reach strips lying
    set u [expr {$side * $reach}]
    set v [expr {($j - ($strips - 1) / 2.0) * 0.83}]
    if {$lying} {return [list [expr {$x + $u}] [expr {$y + $v}]]}
    return [list [expr {$x + $v}] [expr {$y + $u}]]
}

# via1 on a resistor head
proc headvia {name j side} {
    lassign [head $name $j $side] x y
    via 1 2 $x $y
    return [list $x $y]
}

# ground rail of a row, tied to both vss rails
proc rail {base} {
    set y [expr {$base + 0.265}]
    set x [dict get $::rails vss]
    wire m1 -$x $y $x $y 0.3
    via 1 3 -$x $y
    via 1 3 $x $y
}

proc rail_x {net side} {expr {$side * [dict get $::rails $net]}}

# ---------------------------------------------------------------- centre-tap source and mirror
set y0 $row_b2
rail $y0
set yp [expr {$y0 + 6.495}]
mos src   pfet_01v8 0       $yp 9 0.5 24
mos pref  pfet_01v8 -11.545 $yp 9 0.5 1
mos rsrc  pfet_01v8 11.545  [expr {$y0 + 2.445}] 0.9 0.5 1
mos turn  nfet_01v8 -16.3   [expr {$y0 + 3.05}] 4 1 1
mos ref   nfet_01v8 -20.3   [expr {$y0 + 3.05}] 4 1 1

# vdd: sources, well ties and the rail
set yv [expr {$y0 + 2.345}]
strap src 0 2 $yv [list [stripe pref 0] [stripe rsrc 0] [rail_x vdd -1]]
contact [stripe pref 0] $yv
contact [stripe rsrc 0] $yv
via 2 3 [rail_x vdd -1] $yv
wire m1 -12.5 [ringline src] 12.8 [ringline src] 0.23
foreach x {-10.3 10.3} {
    via 1 2 $x [ringline src]
    wire m2 $x [ringline src] $x $yv
}

# ct: drains of the source
set yct [expr {$y0 + 10.645}]
strap src 1 2 $yct {-14.22 16.4}
via 2 3 -14.22 $yct
via 2 3 16.4 $yct
via 2 3 0 $yct
rect m3 -0.8 [expr {$yct - 0.8}] 0.8 [expr {$yct + 0.8}]
via 3 4 0 $yct 1.2
rect m4 -1.5 [expr {$yct - 1.5}] 1.5 [expr {$yct + 1.5}]
via 4 5 0 $yct 1.2

# pbias: gate bar, mirror diode and turn-around drain
set ytop [padline src 1]
gatebar src 1 [list [finger pref 0] 11.545]
set ydiode [expr {$y0 + 9.9}]
contact [stripe pref 1] $ydiode
via 2 3 [stripe pref 1] $ydiode
wire m3 [stripe pref 1] $ydiode [stripe pref 1] $ytop
via 1 3 [stripe pref 1] $ytop
set ypb [expr {$y0 + 4.7}]
contact [stripe pref 1] $ypb
contact [stripe turn 1] $ypb
wire m2 [stripe turn 1] $ypb [stripe pref 1] $ypb
via 1 3 11.545 $ytop
wire m3 11.545 $ytop 11.545 [padline rsrc 1]
via 1 3 11.545 [padline rsrc 1]

# ibias: mirror gates, diode and the port
set yib [expr {$y0 + 4.5}]
gatebar ref 1 [list [finger turn 0]]
contact [stripe ref 1] $yib
via 1 2 [stripe ref 1] [padline ref 1]
wire m2 [stripe ref 1] $yib [stripe ref 1] [padline ref 1]
wire m2 -$edge $yib [stripe ref 1] $yib
pin ibias 12 m2 -$edge [expr {$yib - 0.15}] [expr {1.0 - $edge}] [expr {$yib + 0.15}]

# mirror sources to ground
foreach name {ref turn} {
    contact [stripe $name 0] [expr {$y0 + 1.7}]
    wire m2 [stripe $name 0] [expr {$y0 + 1.7}] [stripe $name 0] [expr {$y0 + 0.265}]
    via 1 2 [stripe $name 0] [expr {$y0 + 0.265}]
}

# gate_bias source, up to the injection row
set ygs [expr {$y0 + 2.6}]
contact [stripe rsrc 1] $ygs
wire m2 [stripe rsrc 1] $ygs 12.4 $ygs
via 2 3 12.4 $ygs

# ---------------------------------------------------------------- ladder
# Filter capacitors on the left, resistors standing on the right. The via
# stacks on the top plates keep 1.2 um from the bottom plates (capm.2b).
set yc [expr {$y0 + 5.8}]
foreach {name net x track} {lad3 vbias3 -29 12.6 lad2 vbias2 -42 13.3 lad1 vbias1 -55 14.0} {
    set ytrack [expr {$y0 + $track}]
    mim c_$name $x $yc 10 1
    wire m4 $x [expr {$yc + 4}] $x $ytrack 1.0
    via 3 4 $x $ytrack
    via 2 3 $x $ytrack
    rect m3 [expr {$x - 0.3}] [expr {$ytrack - 0.3}] [expr {$x + 0.3}] [expr {$ytrack + 0.3}]
    wire m2 [rail_x $net -1] $ytrack $x $ytrack
    via 2 3 [rail_x $net -1] $ytrack
    wire m3 [strip c_$name] $yc [strip c_$name] [expr {$y0 + 0.265}] 0.4
    via 1 3 [strip c_$name] [expr {$y0 + 0.265}]
}

set tracks [list vdd [expr {$y0 + 11.5}] vbias3 [expr {$y0 + 12.3}] vbias2 [expr {$y0 + 13.1}] vbias1 [expr {$y0 + 13.9}]]
set x 18.0
foreach {name total strips top bottom} {
    lad3 19.1 4  vdd    vbias3
    lad2 34.2 6  vbias3 vbias2
    lad1 44.3 8  vbias2 vbias1
    lad0 79.5 13 vbias1 vss
} {
    set width [expr {($strips - 1) * 0.83 + 2.01}]
    set x [expr {$x + $width / 2.0}]
    resistor r_$name $x [expr {$y0 + [half_length $total $strips]}] $total $strips 0 1
    foreach {j net} [list 0 $top [expr {$strips - 1}] $bottom] {
        if {$net eq "vss"} {
            lassign [head r_$name $j -1] hx hy
            rect m1 [expr {$hx - 0.125}] [expr {$y0 + 0.265}] [expr {$hx + 0.125}] $hy
            continue
        }
        lassign [head r_$name $j 1] hx hy
        via 1 3 $hx $hy
        set ytrack [dict get $tracks $net]
        wire m3 $hx $hy $hx $ytrack
        via 2 3 $hx $ytrack
        wire m2 $hx $ytrack [rail_x $net 1] $ytrack
        via 2 3 [rail_x $net 1] $ytrack
    }
    set x [expr {$x + $width / 2.0 + 1.0}]
}

# ---------------------------------------------------------------- injection and dummy
set y0 $row_inj
rail $y0
mim c_inj -6 [expr {$y0 + 4.75}] 8 1
mim c_dum  6 [expr {$y0 + 4.75}] 8 -1
mos rep  nfet_01v8_lvt -14 [expr {$y0 + 3.05}] 4 0.15 1
mos dum  nfet_01v8_lvt  14 [expr {$y0 + 2.05}] 2 0.15 8
set xr [expr {17.4 + [half_length 80 4]}]
resistor r_inj -$xr [expr {$y0 + 2.25}] 80 4 1 1
resistor r_dum  $xr [expr {$y0 + 2.25}] 80 4 1 -1

pin inj_p 3 m4 -8 [expr {$y0 + 2.75}] -4 [expr {$y0 + 6.75}]
pin inj_n 4 m4  4 [expr {$y0 + 2.75}]  8 [expr {$y0 + 6.75}]

# gate nets from the coupling plates to the bias resistors
set yg [expr {$y0 + 3.495}]
foreach {cap res side} {c_inj r_inj -1 c_dum r_dum 1} {
    set xo [expr {$side * 10.75}]
    rect m3 [plate_edge $cap] [expr {$yg - 0.3}] [expr {$xo + $side * 0.2}] [expr {$yg + 0.3}]
    via 2 3 $xo $yg
    lassign [headvia $res 3 [expr {-$side}]] hx
    wire m2 $xo $yg $hx $yg
}
set xl [gatelink dum -1]
wire m1 $xl [padline dum 1] $xl $yg 0.23
via 1 2 $xl $yg

# gate_bias: bias resistors, replica diode and its source
set ygb [expr {$y0 + 1.005}]
lassign [headvia r_inj 0 1] xa
lassign [headvia r_dum 0 -1] xb
wire m2 $xa $ygb $xb $ygb 0.4
contact [stripe rep 1] [expr {$y0 + 1.3}]
via 1 2 -14 [padline rep -1]
via 2 3 12.4 $ygb
wire m3 12.4 $ygb 12.4 $ygs

# ct: replica source and dummy channel
contact [stripe rep 0] [expr {$y0 + 4.5}]
via 2 3 [stripe rep 0] [expr {$y0 + 4.5}]
wire m3 [stripe rep 0] [expr {$y0 + 4.5}] [stripe rep 0] $yct
strap dum 0 2 [expr {$y0 + 1.65}] 16.4
strap dum 1 2 [expr {$y0 + 2.45}] 16.4
via 2 3 16.4 [expr {$y0 + 1.65}]
via 2 3 16.4 [expr {$y0 + 2.45}]
wire m3 16.4 [expr {$y0 + 2.45}] 16.4 $yct

# ---------------------------------------------------------------- cross-coupled pair and switch
set y0 $row_core
rail $y0
mos core_p nfet_01v8     -6 [expr {$y0 + 3.05}] 4 0.15 2
mos core_n nfet_01v8      6 [expr {$y0 + 3.05}] 4 0.15 2
mos sw     nfet_01v8_lvt  0 [expr {$y0 + 2.05}] 2 0.15 8

# tank lines on m3, tank_p high and tank_n low
set ytp [expr {$y0 + 4.6}]
set ytn [expr {$y0 + 1.55}]
wire m3 -$spine $ytp 7.08 $ytp 0.5
wire m3 -7.08 $ytn $spine $ytn 0.5
via 3 4 -$spine $ytp 0.5
via 3 4 $spine $ytn 0.5

foreach {name side drain gate} [list core_p -1 $ytp $ytn core_n 1 $ytn $ytp] {
    set x [lindex $::transistor($name) 0]
    contact $x $drain
    via 2 3 $x $drain
    via 1 3 [gatelink $name $side] $gate
    strap $name 0 2 [expr {$y0 + 3.05}]
    set xs [stripe $name [expr {$side < 0 ? 2 : 0}]]
    wire m2 $xs [expr {$y0 + 3.05}] $xs [expr {$y0 + 0.265}]
    via 1 2 $xs [expr {$y0 + 0.265}]
}

strap sw 0 2 $ytn
strap sw 1 2 [expr {$y0 + 2.6}]
foreach i {0 4 8} {via 2 3 [stripe sw $i] $ytn}
foreach i {1 7} {
    via 2 3 [stripe sw $i] [expr {$y0 + 2.6}]
    wire m3 [stripe sw $i] [expr {$y0 + 2.6}] [stripe sw $i] $ytp
}

# gate_inj from the coupling plate
set xl [gatelink sw -1]
set yb [padline sw -1]
via 1 2 $xl $yb
wire m2 $xl $yb [strip c_inj] $yb
via 2 3 [strip c_inj] $yb
wire m3 [strip c_inj] $yb [strip c_inj] [expr {$row_inj + 4.75}] 0.4

# ---------------------------------------------------------------- fixed capacitance
# Top plate on the tank_p spine, bottom plate carried on m4 to tank_n.
mim c_fixed -$spine [expr {$row_fixed + 4.75}] 5.24 1
wire m4 [expr {[strip c_fixed] + 0.8}] [expr {$row_fixed + 4.75}] $spine [expr {$row_fixed + 4.75}] 1.0

# ---------------------------------------------------------------- band bank
foreach index {0 1 2} y0 $row_bank cap {3.89 5.58 7.97} nf {4 8 16} {
    set p bank$index
    rail $y0
    mos ${p}_sw    nfet_01v8  0    [expr {$y0 + 2.05}]  2   0.15 $nf
    mos ${p}_inv_n nfet_01v8 -2.2  [expr {$y0 + 5.6}]   0.5 0.15 1
    mos ${p}_inv_p pfet_01v8  2.2  [expr {$y0 + 5.895}] 1   0.15 1
    mim ${p}_c_p -$spine [expr {$y0 + 4.75}] $cap 1
    mim ${p}_c_n  $spine [expr {$y0 + 4.75}] $cap -1
    set xr [expr {$res_edge + [half_length 240.5 $res_strips]}]
    resistor ${p}_r_p -$xr [expr {$y0 + 3.91}] 240.5 $res_strips 1 1
    resistor ${p}_r_n  $xr [expr {$y0 + 3.91}] 240.5 $res_strips 1 -1

    # switch drains to the bottom plates
    strap ${p}_sw 1 2 [expr {$y0 + 2.6}] [strip ${p}_c_p]
    strap ${p}_sw 0 2 [expr {$y0 + 1.55}] [strip ${p}_c_n]
    foreach {cap ys} [list ${p}_c_p 2.6 ${p}_c_n 1.55] {
        via 2 3 [strip $cap] [expr {$y0 + $ys}]
        wire m3 [strip $cap] [expr {$y0 + $ys}] [strip $cap] [expr {$y0 + 4.75}] 0.4
    }

    # bit: switch gate, inverter gates and the port on the left edge
    set xl [gatelink ${p}_sw 1]
    path m1 0.23 $xl [padline ${p}_sw 1] $xl [expr {$y0 + 3.9}] 4.9 [expr {$y0 + 3.9}] \
        4.9 [expr {$y0 + 5.075}] -2.2 [expr {$y0 + 5.075}]
    via 1 2 4.9 [expr {$y0 + 4.0}]
    wire m2 -$edge [expr {$y0 + 4.0}] 4.9 [expr {$y0 + 4.0}]
    pin band$index [expr {8 - $index}] m2 -$edge [expr {$y0 + 3.85}] [expr {1.0 - $edge}] [expr {$y0 + 4.15}]

    # inverter ground and hold supply
    set xv [expr {-($nf * 0.24 + 0.6)}]
    path m1 0.23 $xv [expr {$y0 + 0.265}] $xv [expr {$y0 + 4.565}] -2.2 [expr {$y0 + 4.565}]
    contact -2.42 [expr {$y0 + 5.6}]
    wire m2 -2.42 [expr {$y0 + 5.6}] -2.42 [expr {$y0 + 4.565}] 0.26
    via 1 2 -2.42 [expr {$y0 + 4.565}]
    contact 1.98 [expr {$y0 + 6.1}]
    via 2 3 1.98 [expr {$y0 + 6.1}]
    wire m3 0 [expr {$y0 + 6.1}] 1.98 [expr {$y0 + 6.1}]
    via 1 3 1.7 [expr {$y0 + 4.565}]
    wire m3 0 [expr {$y0 + 4.565}] 1.7 [expr {$y0 + 4.565}]

    # bit_n: inverter output to the inner heads of both resistors
    contact -1.98 [expr {$y0 + 5.6}]
    contact 2.42 [expr {$y0 + 5.6}]
    wire m2 -1.98 [expr {$y0 + 5.6}] 2.42 [expr {$y0 + 5.6}]
    via 2 3 -1 [expr {$y0 + 5.6}]
    via 2 3 -1 [expr {$y0 + 1.005}]
    wire m3 -1 [expr {$y0 + 5.6}] -1 [expr {$y0 + 1.005}]
    lassign [headvia ${p}_r_p 0 1] xa
    lassign [headvia ${p}_r_n 0 -1] xb
    wire m2 $xa [expr {$y0 + 1.005}] $xb [expr {$y0 + 1.005}] 0.26

    # Bottom plates to the other resistor ends. The m3 jog stays 1.34 um
    # clear of the capm edge, which Magic's capm.11 demands.
    foreach {cap res side} [list ${p}_c_p ${p}_r_p -1 ${p}_c_n ${p}_r_n 1] {
        set xo [expr {[plate_edge $cap] + $side * 1.5}]
        rect m3 [plate_edge $cap] [expr {$y0 + 4.45}] [expr {$xo + $side * 0.2}] [expr {$y0 + 5.05}]
        wire m3 $xo [expr {$y0 + 4.75}] $xo [expr {$y0 + 6.815}]
        via 2 3 $xo [expr {$y0 + 6.815}]
        lassign [headvia $res [expr {$res_strips - 1}] [expr {-$side}]] hx hy
        wire m2 $xo $hy $hx $hy
    }
}

# vbias1 trunk for the inverter supplies
wire m3 0 [expr {[lindex $row_bank 0] + 4.565}] 0 [expr {$row_top + 1.4}]

# ---------------------------------------------------------------- varactor slices
foreach index {1 2 3 4} y0 $row_var m {8 3 4 11} w {2.07 1.83 2.01 2.08} net {vbias1 vbias2 vbias3 vdd} {
    set p var$index
    rail $y0
    set yc [expr {$y0 + 0.9 + $w / 2.0 + 1.095}]
    foreach side {-1 1} half {p n} {
        set c ${p}_c_$half
        set v ${p}_var_$half
        set r ${p}_r_$half
        mim $c [expr {$side * $spine}] [expr {$y0 + 4.75}] 6.63 [expr {-$side}]
        mos $v pfet_01v8 [expr {$side * $tune_x}] $yc $w 0.5 $m
        set xr [expr {$res_edge + [half_length 240.5 $res_strips]}]
        resistor $r [expr {$side * $xr}] [expr {$y0 + 3.91}] 240.5 $res_strips 1 [expr {-$side}]

        # vtune: every stripe and the well tie
        strap $v 0 1 $yc
        via 2 3 [expr {$side * $tune_x}] $yc
        via 1 3 [expr {$side * $tune_x}] [ringline $v]

        # varactor gate: plate, gate bar and resistor head
        set yt [padline $v 1]
        set xo [expr {[plate_edge $c] + $side * 0.5}]
        set xj [expr {$side * 28.9}]
        gatebar $v 1
        via 1 2 [finger $v [expr {$side < 0 ? $m - 1 : 0}]] $yt
        rect m3 [plate_edge $c] [expr {$yt - 0.3}] [expr {$xo + $side * 0.2}] [expr {$yt + 0.3}]
        via 2 3 $xo $yt
        wire m2 $xo $yt $xj $yt
        via 2 3 $xj $yt
        lassign [headvia $r [expr {$res_strips - 1}] [expr {-$side}]] hx hy
        wire m3 $xj $yt $xj $hy
        via 2 3 $xj $hy
        wire m2 $xj $hy $hx $hy

        # bias end to its rail
        lassign [headvia $r 0 [expr {-$side}]] hx hy
        wire m2 $hx $hy [rail_x $net $side] $hy
        via 2 3 [rail_x $net $side] $hy
    }
}

# vtune rails
set ytune [expr {$row_top + 0.6}]
foreach side {-1 1} {
    wire m3 [expr {$side * $tune_x}] [expr {[lindex $row_var 0] + 1.0}] [expr {$side * $tune_x}] $ytune
    via 2 3 [expr {$side * $tune_x}] $ytune
}

# ---------------------------------------------------------------- tank spines and pins
# The m5 pins sit above the top MIM, since via4 may not land on a MIM.
set ytop [expr {$row_top + 1.5}]
foreach side {-1 1} name {tank_p tank_n} index {9 10} {
    set x [expr {$side * $spine}]
    wire m4 $x [expr {$row_core + 1.0}] $x $ytop 3.0
    via 4 5 $x [expr {$ytop - 1.5}] 2.0
    pin $name $index m5 [expr {$x - 1.5}] [expr {$ytop - 2.75}] [expr {$x + 1.5}] [expr {$ytop - 0.25}]
}
pin ct 11 m5 -1.5 [expr {$yct - 1.5}] 1.5 [expr {$yct + 1.5}]

# ---------------------------------------------------------------- supply rails and top band
set ys [expr {$row_b2 + 0.265}]
set lines [list vtune [expr {$row_top + 0.6}] vbias1 [expr {$row_top + 1.4}] \
    vbias2 [expr {$row_top + 2.2}] vbias3 [expr {$row_top + 3.0}] vdd [expr {$row_top + 3.8}]]
foreach {net x} $rails {
    set yend [expr {$net eq "vss" ? $row_top + 4.965 : [dict get $lines $net]}]
    set ybegin [expr {$net in {vss vdd} ? $ys : $row_b2 + 11.0}]
    foreach side {-1 1} {
        wire m3 [expr {$side * $x}] $ybegin [expr {$side * $x}] $yend 1.0
        if {$net ne "vss"} {via 2 3 [expr {$side * $x}] $yend}
    }
    if {$net ne "vss"} {wire m2 -$x $yend $x $yend}
}
wire m2 -$tune_x $ytune $tune_x $ytune
via 2 3 0 [dict get $lines vbias1]

# inner nets that benches probe, named as in the schematic
foreach {net y} $lines {
    if {$net eq "vdd"} continue
    box [um 0] [um $y] [um 0] [um $y]
    label $net c m2
}
set ypin [expr {$row_fixed + 4.0}]
pin vdd 1 m3 [expr {-[dict get $rails vdd] - 0.5}] $ypin [expr {-[dict get $rails vdd] + 0.5}] [expr {$ypin + 2}]
pin vss 2 m3 [expr {-[dict get $rails vss] - 0.5}] [expr {$ypin - 4}] [expr {-[dict get $rails vss] + 0.5}] [expr {$ypin - 2}]

# vctrl feed resistor above the band, one strip to keep its feed pole
rail [expr {$row_top + 4.7}]
resistor r_tune -10 [expr {$row_top + 4.7 + 1.005}] 8.4 1 1 1
lassign [head r_tune 0 1] hx hy
via 1 3 $hx $hy
wire m3 $hx $hy $hx $ytune
via 2 3 $hx $ytune
lassign [headvia r_tune 0 -1] hx hy
wire m2 [expr {$hx - 3.0}] $hy $hx $hy
pin vctrl 5 m2 [expr {$hx - 3.15}] [expr {$hy - 0.15}] [expr {$hx - 2.0}] [expr {$hy + 0.15}]

# ---------------------------------------------------------------- write
select top cell
gds write dilfd
quit -noprompt
