# Drawn core of the front end

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/core.gds"}]
set part [expr {[info exists env(CORE_PART)] ? $env(CORE_PART) : "core"}]
proc say {text} { puts stdout "core.tcl: $text"; flush stdout }
say "drawing $part into $out"

snap internal
set S [expr {1.0 / [cif scale out]}]
proc u {v} { global S; return [expr {int(round($v * $S))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc centred {x y w h} {
    box values [u [expr {$x - $w/2.0}]] [u [expr {$y - $h/2.0}]] [u [expr {$x + $w/2.0}]] [u [expr {$y + $h/2.0}]]
}

# via stacks
# Devices come from the kit's generators. Wires run in first metal from a
# terminal to its channel, in horizontal second-metal tracks along the
# channels, and in vertical third-metal trunks between channels.
proc mcon {x y} { centred $x $y 0.17 0.17; paint mcon; centred $x $y 0.29 0.29; paint m1 }
proc via1 {x y} { centred $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centred $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred $x $y 0.32 0.32; paint via3; centred $x $y 0.42 0.42; paint m3; paint m4 }

# device cells
# geo(cell) holds kind w l nf and the cell's box in um.
array set geo {}
proc device {cell kind params} {
    global geo S
    load $cell -silent
    set p [dict merge [sky130::${kind}_defaults] $params]
    sky130::${kind}_draw $p
    select top cell
    set b [box values]
    set geo($cell) [dict merge $p [dict create kind $kind box [lmap v $b {expr {$v / $S}}]]]
    load $::part -silent
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "v"} {
        getcell $cell v child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
}

proc place_turned {cell x y} {
    global geo
    lassign [dict get $geo($cell) box] a b c d
    place $cell 0 0
    rotate 90
    move to [u [expr {$x - ($d - $b) / 2.0}]] [u [expr {$y - ($c - $a) / 2.0}]]
}

# channels
# A channel is a stack of second-metal tracks at a pitch of 0.7 um. Each
# track runs between the outermost points that use it.
set pitch 0.7
array set chan {}
array set span {}
proc channel {name y nets} {
    global chan pitch
    set chan($name) [list $y $nets]
    return [expr {$y + [llength $nets] * $pitch}]
}
# mirror image of a channel about the line y0, with nets exchanged by swaps
proc mirror_channel {name from y0 swaps} {
    global chan pitch
    lassign $chan($from) y nets
    set top [expr {$y + [llength $nets] * $pitch}]
    set chan($name) [list [expr {2 * $y0 - $top}] [lmap n [lreverse $nets] {expr {[dict exists $swaps $n] ? [dict get $swaps $n] : $n}}]]
}
proc track {name net} {
    global chan pitch
    lassign $chan($name) y nets
    set k [lsearch -exact $nets $net]
    if {$k < 0} { error "channel $name has no track $net" }
    return [list $k [expr {$y + ($k + 0.5) * $pitch}]]
}
proc use {name k x} {
    global span
    if {[info exists span($name,$k)]} {
        lassign $span($name,$k) a b
        set span($name,$k) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set span($name,$k) [list $x $x]
    }
}
proc extend {name net x1 x2} {
    global chan
    set nets [lindex $chan($name) 1]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        if {[lindex $nets $k] eq $net} { use $name $k $x1; use $name $k $x2 }
    }
}
proc draw_tracks {} {
    global chan span pitch
    foreach key [array names span] {
        lassign [split $key ,] name k
        lassign $span($key) a b
        set y [expr {[lindex $chan($name) 0] + ($k + 0.5) * $pitch}]
        rect m2 [expr {$a - 0.25}] [expr {$y - 0.2}] [expr {$b + 0.25}] [expr {$y + 0.2}]
    }
}

# strap from a terminal to its track
proc strap {x y name net {width 0.23}} {
    if {$net eq "-"} return
    lassign [track $name $net] k ty
    rect m1 [expr {$x - $width/2}] $y [expr {$x + $width/2}] $ty
    via1 $x $ty
    use $name $k $x
}
# trunk between the tracks of one net in several channels
proc trunk {net x names {from {}}} {
    global chan pitch
    set ys {}
    if {$from ne {}} { lappend ys $from; via2 $x $from }
    foreach name $names {
        lassign $chan($name) y0 nets
        set found 0
        for {set k 0} {$k < [llength $nets]} {incr k} {
            if {[lindex $nets $k] ne $net} continue
            set ty [expr {$y0 + ($k + 0.5) * $pitch}]
            lappend ys $ty
            via2 $x $ty
            use $name $k $x
            set found 1
        }
        if {!$found} { error "channel $name has no track $net" }
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# transistor with its gates strapped up and its diffusion strapped down
# gates: one net per finger; cols: one net per diffusion column
# flip: upside down, gates strapped down and diffusion up
proc mos {cell x ybot gch sdch gates cols {flip 0}} {
    global geo
    set g $geo($cell)
    set w [dict get $g w]; set l [dict get $g l]; set nf [dict get $g nf]
    set gtp [expr {[string match *pfet* [dict get $g kind]] ? 0.32 : 0.275}]
    set y [expr {$ybot + $w/2.0}]
    # the generator centres the cell on its box, which the top gate contact lifts
    set lift [expr {($gtp + 0.035) / 2.0}]
    if {$flip} {
        place $cell $x [expr {$y - $lift}] v
        set yg [expr {$y - $w/2.0 - $gtp}]
    } else {
        place $cell $x [expr {$y + $lift}]
        set yg [expr {$y + $w/2.0 + $gtp}]
    }
    set dx [expr {$l + 0.29}]
    if {[llength $gates] == 1} { set gates [lrepeat $nf [lindex $gates 0]] }
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x + ($k - ($nf - 1) / 2.0) * $dx}]
        strap $xf $yg $gch [lindex $gates $k]
    }
    # a column net marked ^ goes to the gate channel instead, past the gate
    # contacts: joined to them where the gates on both sides are the same net,
    # else stepped outward round the end of the row
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + ($k - $nf / 2.0) * $dx}]
        set net [lindex $cols $k]
        if {[string index $net 0] ne "^"} {
            strap $xc $y $sdch $net
            continue
        }
        set net [string range $net 1 end]
        set sides {}
        if {$k > 0} { lappend sides [lindex $gates [expr {$k - 1}]] }
        if {$k < $nf} { lappend sides [lindex $gates $k] }
        if {[lsort -unique $sides] eq [list $net]} {
            rect m1 [expr {$xc - 0.2}] $y [expr {$xc + 0.2}] [expr {$yg + ($flip ? -0.35 : 0.35)}]
            strap $xc $y $gch $net
        } elseif {$k == 0 || $k == $nf} {
            set xo [expr {$xc + ($k == 0 ? -0.4 : 0.4)}]
            rect m1 $xc [expr {$y - 0.115}] $xo [expr {$y + 0.115}]
            strap $xo $y $gch $net
        } else {
            error "column $k of $cell cannot reach the gate channel"
        }
    }
}
# width of a transistor cell and the height of its top gate contact
proc width {cell} { global geo; lassign [dict get $geo($cell) box] a b c d; return [expr {$c - $a}] }
proc top {cell} {
    global geo
    set g $geo($cell)
    set gtp [expr {[string match *pfet* [dict get $g kind]] ? 0.32 : 0.275}]
    return [expr {[dict get $g w] + $gtp + 0.115}]
}

# a row: cells side by side from x0 with their bottoms on ybot
# items: {cell gates cols} ... ; returns the x centre of each item
proc row {x0 ybot gch sdch items {gap 0.7} {flip 0}} {
    set xs {}
    set x $x0
    foreach item $items {
        lassign $item cell gates cols
        set wd [width $cell]
        set xc [expr {$x + $wd / 2.0}]
        mos $cell $xc $ybot $gch $sdch $gates $cols $flip
        lappend xs $xc
        set x [expr {$x + $wd + $gap}]
    }
    return $xs
}

# guard ring from the kit's generator, centred, measured to contact centres
# type n: n+ tap in n-well; type p: p+ tap
proc ring {type x1 y1 x2 y2} {
    set p [dict merge $sky130::ruleset [dict create full_metal 1 rlcov 100 tbcov 100 glc 1 grc 1 gtc 1 gbc 1 \
        viagb 0 viagt 0 viagl 0 viagr 0]]
    if {$type eq "n"} {
        dict set p plus_diff_type nsd; dict set p plus_contact_type nsc; dict set p sub_type nwell
    } else {
        dict set p plus_diff_type psd; dict set p plus_contact_type psc; dict set p sub_type psub
    }
    box values [u [expr {($x1 + $x2) / 2.0}]] [u [expr {($y1 + $y2) / 2.0}]] [u [expr {($x1 + $x2) / 2.0}]] [u [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $p
}
# tie a ring to a track: first metal on the ring's li at (x, y), strapped to the track
proc tie {x y name net} {
    mcon $x $y
    strap $x $y $name $net
}

# label a net on a metal shape at (x, y)
proc pin {net x y layer} {
    centred $x $y 0.1 0.1
    label $net c $layer
}

load $::part -silent

# Device cells
say "generating device cells"
set pnone {guard 0 topc 1 botc 0}
device pair_f  sky130_fd_pr__pfet_01v8_lvt [dict merge $pnone {w 10 l 3 nf 16}]
device pair_e  sky130_fd_pr__pfet_01v8_lvt [dict merge $pnone {w 10 l 3 nf 1}]
device pair_r  sky130_fd_pr__pfet_01v8_lvt [dict merge $pnone {w 2 l 3 nf 18}]
device cas     sky130_fd_pr__pfet_01v8_lvt [dict merge $pnone {w 10 l 0.6 nf 5}]
device unit_m  sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 4 l 2 nf 1}]
device unit_c  sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 4 l 0.5 nf 1}]
device load_n  sky130_fd_pr__nfet_01v8_lvt [dict merge $pnone {w 20 l 20 nf 1}]
device gain_n  sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 9 l 2 nf 1}]
device park_n  sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 1 l 1 nf 1}]

set y 1.0
# Bias bank
if {$part ne "ota_part"} {
say "drawing the bank's resistor strings"
device rstr sky130_fd_pr__res_high_po_0p35 {w 0.35 l 200 nx 22 guard 0}
device rref sky130_fd_pr__res_high_po_0p35 {w 0.35 l 120 nx 4 guard 0}
set rdx 0.83
# divider string: dummy, 20 units, dummy, turned to run along x
lassign [dict get $geo(rstr) box] a b c d
set rs_x1 2.0
set rs_y1 1.0
set s_end [expr {(200 - 0.16) / 2.0 + 1.985}]
set s_xc [expr {$rs_x1 + 1.5 + $d}]
set s_yc [expr {$rs_y1 + 1.5 + $c}]
place_turned rstr $s_xc $s_yc
set sxl [expr {$s_xc - $s_end}]
set sxr [expr {$s_xc + $s_end}]
set rs_x2 [expr {$s_xc + $d + 1.5}]
proc s_y {i} { global s_yc rdx; return [expr {$s_yc + ($i - 10.5) * $rdx}] }
# reference resistor: dummy, two halves, dummy, left ends aligned with the string's
lassign [dict get $geo(rref) box] a2 b2 c2 d2
set r_end [expr {(120 - 0.16) / 2.0 + 1.985}]
set r_xc [expr {$sxl + $r_end}]
set r_yc [expr {$s_yc + $c + 1.0 + $c2}]
place_turned rref $r_xc $r_yc
set rxr [expr {$r_xc + $r_end}]
proc r_y {i} { global r_yc rdx; return [expr {$r_yc + ($i - 1.5) * $rdx}] }
set rs_y2 [expr {$r_yc + $c2 + 1.5}]
ring p $rs_x1 $rs_y1 $rs_x2 $rs_y2
# series joins on first metal, inside the contact heads
proc join_ends {x ya yb} { rect m1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb }
for {set i 1} {$i < 20} {incr i} {
    set x [expr {$i % 2 ? $sxr - 0.6 : $sxl + 0.6}]
    join_ends $x [s_y $i] [s_y [expr {$i + 1}]]
}
join_ends [expr {$rxr - 0.6}] [r_y 1] [r_y 2]
# dummies: both ends to the ring
foreach yd [list [s_y 0] [s_y 21] [r_y 0] [r_y 3]] xe [list $sxr $sxr $rxr $rxr] {
    rect m1 $rs_x1 [expr {$yd - 0.15}] [expr {$sxl + 1.0}] [expr {$yd + 0.15}]
    rect m1 [expr {$xe - 1.0}] [expr {$yd - 0.15}] $rs_x2 [expr {$yd + 0.15}]
    mcon $rs_x1 $yd
    mcon $rs_x2 $yd
}
# resistor ends onto second metal, to the trunk at x
proc res_pin {xp yp x} {
    rect m1 [expr {$xp - 0.25}] [expr {$yp - 0.2}] [expr {$xp + 0.25}] [expr {$yp + 0.2}]
    via1 $xp $yp
    rect m2 [expr {min($xp,$x) - 0.15}] [expr {$yp - 0.15}] [expr {max($xp,$x) + 0.15}] [expr {$yp + 0.15}]
}
set x_vref [expr {$sxl + 3.0}]
set x_ibias [expr {$sxl + 4.2}]
set x_vbn [expr {$sxl + 5.4}]
set x_tap_fall [expr {$sxl + 6.6}]
set x_tap_rise [expr {$sxl + 7.8}]
res_pin [expr {$sxl + 1.2}] [s_y 20] $x_vref
res_pin [expr {$sxl + 1.2}] [r_y 1] $x_ibias
res_pin [expr {$sxl + 1.2}] [r_y 2] $x_vbn
res_pin [expr {$sxl + 1.2}] [s_y 10] $x_tap_fall
res_pin [expr {$sxl + 1.2}] [s_y 14] $x_tap_rise
rect m1 [expr {$sxl + 0.95}] [expr {[s_y 1] - 0.2}] [expr {$sxl + 1.45}] [expr {[s_y 1] + 0.2}]
set y [expr {$rs_y2 + 1.0}]

say "drawing the bank's transistors"
device bn_m sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 4 l 8 nf 1}]
device bn_c sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 4 l 1 nf 1}]
device bn_r sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 8 l 1 nf 8}]
device bn_p sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 0.42 l 1 nf 1}]
device bn_s sky130_fd_pr__nfet_01v8 [dict merge $pnone {w 0.5 l 20 nf 2}]
device bp_s sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 0.42 l 1 nf 1}]
device bp_1 sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 1 l 1 nf 1}]
device bp_d sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 1 l 2 nf 1}]
device bp_r sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 0.42 l 20 nf 1}]
device bp_f sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 0.42 l 20 nf 2}]
device gl_d sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 0.42 l 1 nf 32}]
device gl_a sky130_fd_pr__pfet_01v8 [dict merge $pnone {w 0.42 l 1 nf 10}]

# NMOS: reference, mirror and cascode bias, sink reference, parks
set b1_y0 $y
set y [channel sdB1 $y {vss nx0 nx1 vbn vcp vbp pr_ref}]
set yb1 [expr {$y + 0.3}]
set y [channel gB1 [expr {$yb1 + [top bn_r] + 0.3}] {vss vbn ibias pr_ref pd}]
set b1_x1 2.0
set xs [row [expr {$b1_x1 + 1.0}] $yb1 gB1 sdB1 {
    {bn_m vss {vss vss}}
    {bn_m vbn {nx0 vss}}
    {bn_m vbn {nx1 vss}}
    {bn_m vbn {vcp vss}}
    {bn_m vss {vss vss}}
    {bn_c ibias {vbn nx0}}
    {bn_c ibias {vbp nx1}}
    {bn_r pr_ref {vss pr_ref vss pr_ref vss pr_ref vss pr_ref vss}}
    {bn_p pd {vbn vss}}
    {bn_p pd {vcp vss}}
    {bn_p pd {pr_ref vss}}
} 0.8]
set b1_x2 [expr {[lindex $xs end] + [width bn_p] / 2.0 + 1.0}]
ring p $b1_x1 [expr {$b1_y0 + 0.1}] $b1_x2 [expr {$yb1 + [top bn_r] + 0.6}]
tie $b1_x1 [lindex [track sdB1 vss] 1] sdB1 vss

# PMOS on VDDA: park, power-down switch, cascode-bias diode, sink reference, loop followers
# Beside the NMOS row, its gate channel raised so that the two PD tracks meet.
set gB1_y [lindex $chan(gB1) 0]
set gB2_y [expr {$gB1_y + 2.1}]
set yb2 [expr {$gB2_y - 0.3 - [top bp_1]}]
set b2_y0 [expr {$yb2 - 0.3 - 7 * $pitch}]
channel sdB2 $b2_y0 {vdda vbp px2 vcp pr_ref pt nt}
set y [channel gB2 $gB2_y {pdb pd vcp vbp vss tap_fall tap_rise}]
set b2_x1 [expr {$b1_x2 + 2.5}]
set xs [row [expr {$b2_x1 + 1.0}] $yb2 gB2 sdB2 {
    {bp_s pdb {vbp vdda}}
    {bp_1 pd {px2 vdda}}
    {bp_d vcp {vcp px2}}
    {bp_r vbp {pr_ref vdda}}
    {bp_f vbp {vdda - pt}}
    {bp_f vbp {vdda - nt}}
} 0.8]
set b2_x2 [expr {[lindex $xs end] + [width bp_f] / 2.0 + 1.0}]
ring n $b2_x1 [expr {$b2_y0 + 0.1}] $b2_x2 [expr {$yb2 + [top bp_1] + 0.6}]
tie $b2_x1 [lindex [track sdB2 vdda] 1] sdB2 vdda
extend gB1 pd [expr {$b2_x1 + 0.5}] [expr {$b2_x1 + 0.5}]
extend gB2 pd [expr {$b1_x2 - 0.5}] [expr {$b1_x2 - 0.5}]
trunk pr_ref [expr {$b1_x2 - 0.6}] {sdB1 gB1}

# gate loops
# Loop n stands on loop p as its mirror image about a line between their gate
# channels. Each gate line runs only in its gate channel between VSS tracks,
# from its loop's second diode to its sink, and the sinks and parks are drawn
# upside down so that their gates meet their lines beside the row: the gate
# line crosses no other net. The wires to the bank leave right of the loops.
say "drawing the two gate loops"
set b3_y0 $y
set y [channel sdB3p $y {pt pm vss pd pr_ref}]
set yb3 [expr {$y + 0.3}]
set gB3_y [expr {$yb3 + [top gl_d] + 0.3}]
set y [channel gB3p $gB3_y {vref rise pm vss gap vpr gap vss}]
set y3m [expr {$y + 0.15}]
set swaps3 {pt nt pm nm vref tap_fall rise tap_rise vpr vpn}
mirror_channel gB3n gB3p $y3m $swaps3
mirror_channel sdB3n sdB3p $y3m $swaps3
set b3_y1 [expr {$b3_y0 + 0.1}]
set b3_y2 [expr {$yb3 + [top gl_d] + 0.6}]
# the second diode's well stops above the channel
set b3_y3 [expr {$yb3 - 0.6}]
# diffusion bottom of the upside-down NMOS, whose gate contact is below it
set yf3 [expr {$yb3 + 0.39}]
proc loop_cols {n a b} {
    set cols {}
    for {set k 0} {$k <= $n} {incr k} { lappend cols [expr {$k % 2 ? $b : $a}] }
    return $cols
}
# loop p's net as loop n's
proc loop_n {net} {
    global swaps3
    set mark [expr {[string index $net 0] eq "^" ? "^" : ""}]
    set net [string trimleft $net ^]
    return $mark[expr {[dict exists $swaps3 $net] ? [dict get $swaps3 $net] : $net}]
}
# a row of loop p, and its mirror image in loop n with each device's diffusion
# edge mirrored; an item's fourth element, where given, is loop n's gates
proc loop_row {x0 ybot gch sdch items flip} {
    global y3m geo
    set xs [row $x0 $ybot ${gch}p ${sdch}p $items 0.8 $flip]
    foreach item $items x $xs {
        lassign $item cell gates cols gates_n
        set w [dict get $geo($cell) w]
        if {$gates_n eq {}} { set gates_n [lmap n $gates {loop_n $n}] }
        mos $cell $x [expr {2 * $y3m - $ybot - $w}] ${gch}n ${sdch}n \
            $gates_n [lmap n $cols {loop_n $n}] [expr {!$flip}]
    }
    return $xs
}
proc loop_ring {type xa ya xb yb} {
    global y3m
    ring $type $xa $ya $xb $yb
    ring $type $xa [expr {2 * $y3m - $yb}] $xb [expr {2 * $y3m - $ya}]
}
proc loop_tie {x y name net} {
    global y3m
    tie $x $y ${name}p $net
    tie $x [expr {2 * $y3m - $y}] ${name}n [loop_n $net]
}
# follower and first diode in the well on top, second diode in the well on mid
# Loop n's follower splits its fingers between the two taps.
set x1 2.0
set follower_n [concat [lrepeat 16 tap_fall] [lrepeat 16 tap_rise]]
set xs [loop_row [expr {$x1 + 1.0}] $yb3 gB3 sdB3 [list \
    [list gl_d vref [loop_cols 32 pt vss] $follower_n] [list gl_a pm [loop_cols 10 pt pm]]] 0]
set x2 [expr {[lindex $xs end] + [width gl_a] / 2.0 + 1.0}]
loop_ring n $x1 $b3_y1 $x2 $b3_y2
loop_tie $x1 [lindex [track sdB3p pt] 1] sdB3 pt
set x_pm [expr {$x2 + 1.25}]
set x3 [expr {$x2 + 2.5}]
set xs [loop_row [expr {$x3 + 1.0}] $yb3 gB3 sdB3 [list [list gl_a vpr [loop_cols 10 pm ^vpr]]] 0]
set x4 [expr {[lindex $xs end] + [width gl_a] / 2.0 + 1.0}]
loop_ring n $x3 $b3_y3 $x4 $b3_y2
loop_tie $x3 $yb3 sdB3 pm
# sink and parks, upside down
set x5 [expr {$x4 + 2.5}]
set xs [loop_row [expr {$x5 + 1.0}] $yf3 sdB3 gB3 {
    {bn_p pd {^pm vss}}
    {bn_p pd {vpr vss}}
    {bn_s pr_ref {vss vpr vss}}
} 1]
set x6 [expr {[lindex $xs end] + [width bn_s] / 2.0 + 1.0}]
loop_ring p $x5 $b3_y1 $x6 $b3_y2
loop_tie $x5 [lindex [track sdB3p vss] 1] sdB3 vss
# the wells of loop n and of the pair stay 1.27 um apart
set y [expr {2 * $y3m - $b3_y0 + 1.9}]

# shields as long as the gate lines, joined to VSS right of the sinks
set x [expr {$x6 + 1.2}]
foreach side {p n} { extend gB3$side vss [expr {$x3 + 1.0}] $x }
trunk vss $x {sdB3p gB3p gB3n sdB3n}
trunk pm $x_pm {sdB3p gB3p}
trunk nm $x_pm {sdB3n gB3n}
# wires to the bank, in a band right of the loops
set x_pd [expr {$x + 1.2}]
trunk pd $x_pd {gB2 sdB3p sdB3n}
trunk pr_ref [expr {$x + 2.4}] {sdB1 sdB2 sdB3p sdB3n}
trunk pt [expr {$x + 3.6}] {sdB2 sdB3p}
trunk nt [expr {$x + 4.8}] {sdB2 sdB3n}
set x_bvbp [expr {$x + 6.0}]
set x_bvcp [expr {$x + 7.2}]
set x_bvdda [expr {$x + 8.4}]
set band_x2 [expr {$x + 8.4}]

# trunks inside the bank
trunk vbn $x_vbn {sdB1 gB1} [r_y 2]
trunk ibias $x_ibias {gB1} [r_y 1]
# the taps come round the bank's left end, shielded from vbp
trunk tap_fall $x_tap_fall {gB2} [s_y 10]
trunk tap_rise $x_tap_rise {gB2} [s_y 14]
extend gB2 vss 2.6 $x_tap_rise
trunk tap_fall 1.0 {gB2 gB3n}
trunk tap_rise 0.2 {gB2 gB3n}
set vss_ring_y $rs_y2
}

# Amplifier
say "drawing the input pair, its cascodes and the shared mirror rows"

# pair: dummy row, two rows AABB and BBAA, dummy row
# The upper half is the lower half's mirror image about the n-tap strip, with
# inp and inn exchanged, so the two inputs see the same wiring. The cascodes
# sit on the left, one in each half.
set wcas [width cas]
set wrow [expr {2 * [width pair_e] + [width pair_f] + 1.4}]
set casp_x1 2.0
set casp_x2 [expr {$casp_x1 + $wcas + 2.0}]
set pair_x1 [expr {$casp_x2 + 2.5}]
set pair_x2 [expr {$pair_x1 + $wrow + 2.0}]
set pair_xc [expr {($pair_x1 + $pair_x2) / 2.0}]
set swaps {inp inn inn inp drain_p drain_n drain_n drain_p stage1 mirror mirror stage1}

# finger nets of one pair row from its order of finger pairs
proc pair_nets {order} {
    set gates {}; set cols {tail}
    foreach side [split $order ""] {
        set net [expr {$side eq "A" ? "drain_p" : "drain_n"}]
        set gate [expr {$side eq "A" ? "inp" : "inn"}]
        lappend gates $gate $gate
        lappend cols $net tail
    }
    return [list $gates $cols]
}
set dummy18 [lrepeat 19 vdda]

# lower half
set sd0_y $y
set y [channel sd0 $y {vdda}]
set yd0 [expr {$y + 0.3}]
set y [channel g0 [expr {$yd0 + [top pair_r] + 0.3}] {vdda}]
set sd1_y $y
set y [channel sd1 $y {vdda tail drain_p drain_n stage1}]
set y1 [expr {$y + 0.3}]
set y [channel g1 [expr {$y1 + [top pair_f] + 0.3}] {vdda inp vdda inn vdda}]
# n-tap strip between the halves, shared by their rings
set ymid [expr {$y + 0.4}]
# upper half, mirrored
foreach {to from} {g2 g1 sd2 sd1 g3 g0 sd3 sd0} { mirror_channel $to $from $ymid $swaps }
set y2 [expr {2 * $ymid - $y1 - 10}]
set yd3 [expr {2 * $ymid - $yd0 - 2}]
set pair_top [expr {2 * $ymid - $sd0_y}]

mos pair_r $pair_xc $yd0 g0 sd0 vdda $dummy18
mos pair_r $pair_xc $yd3 g3 sd3 vdda $dummy18 1
foreach order {AABBAABB BBAABBAA} yr [list $y1 $y2] gch {g1 g2} sdch {sd1 sd2} flip {0 1} {
    lassign [pair_nets $order] gates cols
    row [expr {$pair_x1 + 1.0}] $yr $gch $sdch [list \
        {pair_e vdda {vdda vdda}} [list pair_f $gates $cols] {pair_e vdda {vdda vdda}}] 0.7 $flip
}
set xcas [expr {$casp_x1 + 1.0 + $wcas / 2.0}]
mos cas $xcas $y1 g1 sd1 inp {stage1 drain_p stage1 drain_p stage1 drain_p}
mos cas $xcas $y2 g2 sd2 inn {mirror drain_n mirror drain_n mirror drain_n} 1

# wells and guard rings
set ry1 [expr {$yd0 - 0.8}]
set ry2 [expr {2 * $ymid - $ry1}]
ring n $pair_x1 $ry1 $pair_x2 $ymid
ring n $pair_x1 $ymid $pair_x2 $ry2
tie $pair_x1 [lindex [track sd1 vdda] 1] sd1 vdda
tie $pair_x1 [lindex [track sd2 vdda] 1] sd2 vdda
set cy1 [expr {$sd1_y + 1.2}]
set cy2 [expr {$y1 + [top cas] + 0.6}]
ring n $casp_x1 $cy1 $casp_x2 $cy2
tie $casp_x1 [lindex [track sd1 drain_p] 1] sd1 drain_p
ring n $casp_x1 [expr {2 * $ymid - $cy2}] $casp_x2 [expr {2 * $ymid - $cy1}]
tie $casp_x1 [lindex [track sd2 drain_n] 1] sd2 drain_n

# inputs and their shields enter from the left edge; each input joins its two
# halves right of the last finger, and all four input tracks have one length
trunk vdda [expr {$pair_x1 + 0.5}] {sd0 g0 sd1 g1 sd2 g2 sd3 g3}
set x_last 0
foreach name {g1 g2} {
    foreach k {1 3} { set x_last [expr {max($x_last, [lindex $span($name,$k) 1])}] }
}
set in_x2 [expr {$x_last + 2.4}]
trunk inp [expr {$x_last + 1.2}] {g1 g2}
trunk inn $in_x2 {g1 g2}
foreach name {g1 g2} {
    foreach net {vdda inp inn} { extend $name $net 0.3 $in_x2 }
}

# pair nodes leave on the right, beyond the 8 um reach of Magic's side
# coupling from the input wiring
set x [expr {$in_x2 + 8.5}]
foreach net {drain_p drain_n} {
    trunk $net $x {sd1 sd2}
    set x [expr {$x + 1.2}]
}
set x_tail $x
set x_stage1 [expr {$x + 1.2}]
set x_mirror [expr {$x + 2.4}]

# mirror units: tail T, second-stage load L, bank reference M, common centroid
set mir_x1 [expr {max($pair_x2 + 2.5, $x_mirror + 3.9)}]
set wunit [expr {[width unit_m] + 0.7}]
set mir_x2 [expr {$mir_x1 + 10 * $wunit + 1.3}]
set order {D T L T L M T L T D}
array set unit_d {D vdda T tail_mid L load2_mid M px1}
array set unit_cd {D vdda T tail L out M vbp}
set y $sd1_y
set y [channel sdM1 $y {vdda tail_mid load2_mid px1}]
set yM1 [expr {$y + 0.3}]
set y [channel gM1 [expr {$yM1 + [top unit_m] + 0.3}] {vdda vbp}]
set y [channel sdM2 [expr {$y + 0.4}] {vdda tail tail_mid load2_mid px1 out vbp}]
set yM2 [expr {$y + 0.3}]
set y [channel gM2 [expr {$yM2 + [top unit_c] + 0.3}] {vdda vcp}]
set items {}
foreach k $order {
    lappend items [list unit_m [expr {$k eq "D" ? "vdda" : "vbp"}] [list $unit_d($k) vdda]]
}
set unit_x [row [expr {$mir_x1 + 1.0}] $yM1 gM1 sdM1 $items]
foreach k $order x $unit_x {
    mos unit_c $x $yM2 gM2 sdM2 [expr {$k eq "D" ? "vdda" : "vcp"}] [list $unit_cd($k) $unit_d($k)]
}
ring n $mir_x1 [expr {$sd1_y + 0.1}] $mir_x2 [expr {$yM2 + [top unit_c] + 0.6}]
tie $mir_x1 [lindex [track sdM1 vdda] 1] sdM1 vdda
# the units' supply joins the pair's on the same height
extend sdM1 vdda [expr {$pair_x2 - 1.5}] $mir_x1
trunk tail_mid [expr {$mir_x1 + 3.0}] {sdM1 sdM2}
trunk load2_mid [expr {$mir_x1 + 4.5}] {sdM1 sdM2}
trunk px1 [expr {$mir_x1 + 6.0}] {sdM1 sdM2}
trunk vdda [expr {$mir_x2 - 1.0}] {sdM1 gM1 sdM2 gM2}
set mir_top $y

say "drawing the mirror load, the second stage and the park switches"
# The mirror load stands in two rows right of the amplifier and the gate
# loops, beyond the band of wires to the bank; the second stage and the park
# switches sit above the mirror units. One channel above the pair joins them.
set load_x1 2.0
set xL1 [expr {$mir_x2 + 3.0}]
set load_y0 $sd0_y
if {[info exists band_x2]} {
    set xL1 [expr {max($xL1, $band_x2 + 1.7)}]
    set load_y0 $b3_y0
}
set xL2 [expr {$xL1 + 3 * [width load_n] + 2 * 1.0 + 2.0}]
set y [channel sdLA $load_y0 {vss load_d load_o stage1 mirror}]
set ylA [expr {$y + 0.3}]
set y [channel gLA [expr {$ylA + [top load_n] + 0.3}] {vss mirror}]
set y [channel sdLB [expr {$y + 0.4}] {vss load_d load_o}]
set ylB [expr {$y + 0.3}]
set y [channel gLB [expr {$ylB + [top load_n] + 0.3}] {vss mirror}]
set load_top $y
# matched pairs share orientation: drains on the left, sources on the right
row [expr {$xL1 + 1.0}] $ylA gLA sdLA {
    {load_n vss {vss vss}}
    {load_n mirror {mirror load_d}}
    {load_n mirror {stage1 load_o}}
} 1.0
row [expr {$xL1 + 1.0}] $ylB gLB sdLB {
    {load_n mirror {load_o vss}}
    {load_n mirror {load_d vss}}
    {load_n vss {vss vss}}
} 1.0
ring p $xL1 [expr {$load_y0 + 0.1}] $xL2 [expr {$ylA + [top load_n] + 0.6}]
tie $xL1 [lindex [track sdLA vss] 1] sdLA vss
ring p $xL1 [expr {[lindex $chan(sdLB) 0] + 0.1}] $xL2 [expr {$ylB + [top load_n] + 0.6}]
tie $xL1 [lindex [track sdLB vss] 1] sdLB vss

# the joining channel
set yL [expr {max($pair_top, $load_top) + 0.5}]
set y [channel sdL $yL {vss vref mirror stage1 out tail pd}]
set gL_top $y

# second stage and park switches, gates up into the joining channel
set yg [expr {$yL - 0.3 - [top gain_n]}]
set y_sdG [expr {$yg - 0.3 - 6 * $pitch}]
if {[info exists mir_top] && $y_sdG < $mir_top + 0.5} { error "no room above the mirror units" }
channel sdG $y_sdG {vss out vref stage1 mirror tail}
set gp_x1 [expr {$mir_x1 + 13.0}]
set gp_xs [row [expr {$gp_x1 + 1.0}] $yg sdL sdG {
    {gain_n stage1 {out vss}}
    {park_n pd {out vref}}
    {park_n pd {stage1 vss}}
    {park_n pd {mirror vss}}
    {park_n pd {tail vss}}
} 1.0]
set gp_x2 [expr {[lindex $gp_xs end] + [width park_n] / 2.0 + 1.0}]
ring p $gp_x1 [expr {$y_sdG + 0.1}] $gp_x2 [expr {$yg + [top gain_n] + 0.6}]
tie $gp_x1 [lindex [track sdG vss] 1] sdG vss

trunk stage1 $x_stage1 {sd1 sdL}
trunk mirror $x_mirror {sd2 sdL}
trunk tail $x_tail {sd1 sd2 sdL}
trunk tail [expr {$mir_x1 + 10.5}] {sdM2 sdG sdL}
set x $gp_x2
foreach net {stage1 mirror vref vss} {
    set x [expr {$x + 1.2}]
    trunk $net $x {sdG sdL}
}
set x $xL1
foreach {net chans} {load_d {sdLA sdLB} load_o {sdLA sdLB} mirror {sdLA gLA gLB sdL} stage1 {sdLA sdL}
        vss {sdLA gLA sdLB gLB sdL}} {
    set x [expr {$x + 1.5}]
    trunk $net $x $chans
}
trunk vss [expr {$load_x1 + 0.6}] {sdL}

say "drawing the Miller capacitor and its nulling resistor"
device mim sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1}
device rnull sky130_fd_pr__res_high_po_0p69 {w 0.69 l 30 nx 4 guard 0}
lassign [dict get $geo(mim) box] ma mb mc md
set mim_pitch [expr {$mc - $ma + 1.2}]
set yMc [expr {$gL_top + 1.5 - $mb}]
# nulling resistor: dummy, two series halves, dummy; p+ ring on VSS
set rn_x1 2.0
set rn_xc [expr {$rn_x1 + 3.5}]
place rnull $rn_xc $yMc
set rn_dx [expr {0.69 + 0.48}]
set rn_end [expr {(30 - 0.16) / 2.0 + 1.985}]
set rn_x2 [expr {$rn_xc + 3.5}]
lassign [dict get $geo(rnull) box] ra rb rc rd
set rn_y1 [expr {$yMc + $rb - 0.7}]
set rn_y2 [expr {$yMc + $rd + 0.7}]
ring p $rn_x1 $rn_y1 $rn_x2 $rn_y2
proc rn_x {k} { global rn_xc rn_dx; return [expr {$rn_xc + ($k - 1.5) * $rn_dx}] }
# halves joined at the top
rect m1 [expr {[rn_x 1] - 0.15}] [expr {$yMc + $rn_end - 0.15}] [expr {[rn_x 2] + 0.15}] [expr {$yMc + $rn_end + 0.15}]
# dummies to the ring at both ends
foreach k {0 3} side {-1 1} {
    foreach e {-1 1} {
        set ye [expr {$yMc + $e * $rn_end}]
        set xr [expr {$side < 0 ? $rn_x1 : $rn_x2}]
        rect m1 [rn_x $k] [expr {$ye - 0.15}] $xr [expr {$ye + 0.15}]
        mcon $xr $ye
    }
}
# MIM row: dummy, four units, dummy; the bottom plates are one third-metal plate on OUT
set mim_x0 [expr {$rn_x2 + 3.0 - $ma}]
for {set k 0} {$k < 6} {incr k} {
    set xm($k) [expr {$mim_x0 + $k * $mim_pitch}]
    place mim $xm($k) $yMc
}
rect m3 [expr {$xm(0) + $ma}] [expr {$yMc - 15.2}] [expr {$xm(5) + $mc}] [expr {$yMc + 15.2}]
# dummies: top plate onto their own bottom-plate strip
foreach k {0 5} {
    rect m4 [expr {$xm($k) + 14}] [expr {$yMc - 5}] [expr {$xm($k) + 16.6}] [expr {$yMc + 5}]
}
# top plates of the four units joined above the row, down to the resistor
set bar_y [expr {$yMc + 17.0}]
for {set k 1} {$k <= 4} {incr k} {
    rect m4 [expr {$xm($k) - 1}] [expr {$yMc + 14}] [expr {$xm($k) + 1}] [expr {$bar_y + 0.5}]
}
set comp_x [expr {[rn_x 1]}]
rect m4 [expr {$comp_x - 0.3}] [expr {$bar_y - 0.5}] [expr {$xm(4) + 1}] [expr {$bar_y + 0.5}]
via3 $comp_x $bar_y
# comp from the lower end of the first half up to the bar on third metal
set ylo [expr {$yMc - $rn_end}]
via1 $comp_x $ylo
via2 $comp_x $ylo
rect m3 [expr {$comp_x - 0.2}] [expr {$ylo - 0.2}] [expr {$comp_x + 0.2}] $bar_y
# stage1 from the lower end of the second half down to the second stage's gate channel
set st_x [rn_x 2]
lassign [track sdL stage1] k ty
via1 $st_x $ylo
via2 $st_x $ylo
rect m3 [expr {$st_x - 0.2}] $ty [expr {$st_x + 0.2}] $ylo
via2 $st_x $ty
use sdL $k $st_x
# OUT from the load band up to the plate
set out_x [expr {$mir_x1 + 9.0}]
trunk out $out_x {sdM2 sdG sdL}
rect m3 [expr {$out_x - 0.2}] [lindex [track sdL out] 1] [expr {$out_x + 0.2}] [expr {$yMc - 14}]
set core_top [expr {$bar_y + 1.5}]

# label a net on its track, at the left end of the track
proc pin_track {net name} {
    global span
    lassign [track $name $net] k ty
    lassign $span($name,$k) a b
    pin $net [expr {$a - 0.2}] $ty m2
}

proc finish {ports} {
    global out span
    say "drawing the channel tracks"
    draw_tracks
    foreach {net name} $ports { pin_track $net $name }
    select top cell
    set b [box values]
    say "bounding box [lmap v $b {expr {$v * [cif scale out]}}] um"
    file mkdir [file dirname $out]
    gds write $out
    say "wrote $out"
}
if {$part eq "ota_part"} {
    rect m2 0.3 -1.5 1.3 -1.0
    pin pdb 0.8 -1.25 m2
    finish {inp g1 inn g2 vdda g1 vss sdL out sdL vref sdL vbp gM1 vcp gM2 pd sdL px1 sdM1}
    quit -noprompt
}

# bank to amplifier
say "joining the bank to the amplifier"
trunk vbp [expr {$mir_x1 + 7.5}] {gM1 sdM2}
trunk vbp $x_bvbp {sdB1 sdB2 gB2 gM1}
trunk vcp $x_bvcp {sdB1 sdB2 gB2 gM2}
trunk pd $x_pd {sdB3n sdL}
trunk vref $x_vref {gB3p sdL} [s_y 20]
mcon [expr {$load_x1 + 0.6}] $vss_ring_y
via1 [expr {$load_x1 + 0.6}] $vss_ring_y
trunk vss [expr {$load_x1 + 0.6}] {sdB1 gB1 gB2 sdB3p sdL} $vss_ring_y
trunk vdda $x_bvdda {sdB2 gM1}

# ports, and the inner nets that benches probe
pin sense [expr {$sxl + 1.2}] [s_y 1] m1
finish {inp g1 inn g2 out sdL vref gB3p vpr gB3p vpn gB3n vbp gM1 ibias gB1 pd sdL pdb gB2 vdda g1 vss sdL
        vcp gM2 vbn sdB1 pr_ref sdB1 tail sd1}
quit -noprompt
