# SIZES
# Switch drivers by stage: total N width, N fingers, total P width, P fingers (all L = 0.15)
set driver {
    1 {0.42 1 1 1}
    2 {3 1 1.5 1}
    3 {3 1 12 2}
    4 {20 4 6 1}
    5 {3 1 6 1}
}
set switch {14 4 4 1}            ;# line and calibration TG: N width, fingers, P width, fingers
set switch_dummy {5.6 2 2 1}     ;# half-charge dummies beside each TG
set hold_side 5.33               ;# MIM of 60 fF
set reservoir {8.8 4.4 38}       ;# calibration bus reservoir MIMs: left w, right w, common l
set decap {17 5 2 2}             ;# supply decap under them: finger w, l, fingers, rows
set pitch 24.0                   ;# cell pitch along the row
set ncells 16
set line_width 4.0               ;# met5 input line
set term_count 10                ;# R_TERM segments in parallel
set term_size {2.85 3.13}        ;# res_high_po w, l of one segment
set load_segment 22.3            ;# ten 0.35 um segments that extract as l = 220
set icomp_side 15.7              ;# icomp decoupling, 0.5 pF
set reference {6 0.5 4}          ;# comparator bias reference PMOS: finger w, l, fingers
set pair {8 4}                   ;# comparator input pair: finger w, fingers (ABBA)
set tail {18 2}                  ;# comparator tail: finger w, fingers
set block 62.5                   ;# pin-end block: termination, decoupling, reference

# GRID AND PRIMITIVES
snap internal
drc off
proc g {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] \
        [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}

# Centred on the grid point nearest (x, y), so that stacked pads stay concentric
proc pad {layer x y wx wy} {
    set cx [g $x]
    set cy [g $y]
    set hx [expr {[g $wx]/2}]
    set hy [expr {[g $wy]/2}]
    box values [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]
    paint $layer
}

proc via1 {x y} {pad m1 $x $y 0.26 0.36; pad m2 $x $y 0.26 0.36; pad via1 $x $y 0.26 0.26}
proc via1h {x y} {pad m1 $x $y 0.36 0.26; pad m2 $x $y 0.36 0.26; pad via1 $x $y 0.26 0.26}
proc via2 {x y} {pad m2 $x $y 0.38 0.28; pad m3 $x $y 0.38 0.38; pad via2 $x $y 0.28 0.28}
proc via3 {x y} {pad m3 $x $y 0.32 0.42; pad m4 $x $y 0.38 0.38; pad via3 $x $y 0.32 0.32}
proc via4 {x y} {pad m4 $x $y 1.6 1.6; pad m5 $x $y 1.6 1.6; pad via4 $x $y 1.18 1.18}

# TRACKS
# Every net in a cell runs vertically on met3 at its own x; device terminals reach it on
# met2 (diffusion) or met1 (gate). A track is drawn once all its contacts are known.
proc track_reset {} {global tracks; set tracks [dict create]}

proc tp {name x y} {
    global tracks
    if {![dict exists $tracks $name]} {dict set tracks $name [list $x {}]}
    dict set tracks $name [list [tx $name] [concat [lindex [dict get $tracks $name] 1] $y]]
}

proc tx {name} {global tracks; lindex [dict get $tracks $name] 0}

proc track_draw {} {
    global tracks
    dict for {name t} $tracks {
        lassign $t x ys
        if {[llength $ys] == 0} continue
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        set y0 [expr {min($y0, ($y0+$y1)/2.0 - 0.35)}]
        set y1 [expr {max($y1, ($y0+$y1)/2.0 + 0.35)}]
        rect m3 [expr {$x-0.19}] [expr {$y0-0.21}] [expr {$x+0.19}] [expr {$y1+0.21}]
    }
}

# Is y clear of every contact on the track?
proc track_free {name y gap} {
    foreach yc [lindex [dict get $::tracks $name] 1] {
        if {abs($yc-$y) < $gap} {return 0}
    }
    return 1
}

# Declare a track's x before its first contact
proc track {name x} {dict set ::tracks $name [list $x {}]}

# m2 bar from x1 to the track, with its via2
proc to_track {name x1 y {h 0.26}} {
    set xt [tx $name]
    rect m2 [expr {min($x1,$xt)-0.13}] [expr {$y-$h/2}] [expr {max($x1,$xt)+0.13}] [expr {$y+$h/2}]
    via2 $xt $y
    tp $name $xt $y
}

# m1 bar from x1 to the track, with via1 and via2
proc gate_to_track {name x1 y} {
    set xt [tx $name]
    rect m1 [expr {min($x1,$xt)}] [expr {$y-0.13}] [expr {max($x1,$xt)}] [expr {$y+0.13}]
    via1h $xt $y
    via2 $xt $y
    tp $name $xt $y
}

# TAPS
# A strip of tap diffusion with licon, li, mcon and met1 along its long side.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1+$y2)/2.0}]
        rect $diff $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
        rect li $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
        rect $cont [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
        rect mcon [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
        rect m1 [expr {$x1+0.06}] [expr {$yc-0.115}] [expr {$x2-0.06}] [expr {$yc+0.115}]
    } else {
        set xc [expr {($x1+$x2)/2.0}]
        rect $diff [expr {$xc-0.085}] $y1 [expr {$xc+0.085}] $y2
        rect li [expr {$xc-0.085}] $y1 [expr {$xc+0.085}] $y2
        rect $cont [expr {$xc-0.085}] [expr {$y1+0.12}] [expr {$xc+0.085}] [expr {$y2-0.12}]
        rect mcon [expr {$xc-0.085}] [expr {$y1+0.12}] [expr {$xc+0.085}] [expr {$y2-0.12}]
        rect m1 [expr {$xc-0.115}] [expr {$y1+0.06}] [expr {$xc+0.115}] [expr {$y2-0.06}]
    }
}

# Vertical tap strip under a track, tied to it every few microns
proc tap_on_track {kind name y1 y2} {
    set x [tx $name]
    tap $kind [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
    for {set y [expr {$y1+0.6}]} {$y < $y2-0.5} {set y [expr {$y+0.5}]} {
        if {[track_free $name $y 2.5]} {
            via1 $x $y
            via2 $x $y
            tp $name $x $y
        }
    }
}

# DEVICES
# Each MOS is a kit gencell without guard ring, gates vertical, centred at (x, y).
# Returns its stripes (source/drain met1 x), gate pad rows and pad x positions.
# Cells are named here: the kit's own names come from a short hash that collides.
set gencells [dict create]
proc gencell {device args} {
    global gencells
    set key [list $device {*}$args]
    if {![dict exists $gencells $key]} {
        set name [string map {sky130_fd_pr__ {} . p} [join $key _]]
        set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
        cellname create $name
        pushstack $name
        sky130::${device}_draw $parameters
        property library sky130
        property gencell $device
        property parameters $parameters
        popstack
        dict set gencells $key $name
    }
    return [dict get $gencells $key]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
}

proc mos {type w l nf x y {exit top} {ends 0} {both 0}} {
    set device sky130_fd_pr__${type}_01v8
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set extra {}
    if {!$alternate && !$both} {set extra [expr {$exit eq "top" ? {botc 0} : {topc 0}}]}
    # ends: met1 only over the top of even stripes and the bottom of odd ones; a negative
    # value turns this round
    set e [expr {abs($ends)}]
    if {$ends > 0} {lappend extra viadrn -$e viasrc +$e}
    if {$ends < 0} {lappend extra viadrn +$e viasrc -$e}
    # The kit centres the drawn extent, pads included, on the origin; shift so that the
    # diffusion is centred on y.
    set gp [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set reach [expr {$gp + 0.165}]
    set above [expr {$alternate || $both || $exit eq "top" ? $reach : 0.13}]
    set below [expr {$alternate || $both || $exit ne "top" ? $reach : 0.13}]
    place [gencell $device w $w l $l nf $nf guard 0 {*}$extra] $x [expr {$y + ($above-$below)/2.0}]
    lassign [box values] bx1 by1 bx2 by2
    set inset [expr {$type eq "pfet" ? 0.325 : 0.145}]
    set x1 [expr {$bx1/200.0 + $inset}]
    set x2 [expr {$bx2/200.0 - $inset}]
    set step [expr {($x2-$x1)/$nf}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [expr {$x1 + $i*$step}]}
    set ytop [expr {$y + $w/2.0 + $gp}]
    set ybot [expr {$y - $w/2.0 - $gp}]
    set top {}
    set bot {}
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x1 + ($i+0.5)*$step}]
        if {$both} {
            lappend top $xg
            lappend bot $xg
        } elseif {$alternate} {
            if {$i % 2} {lappend top $xg} else {lappend bot $xg}
        } elseif {$exit eq "top"} {
            lappend top $xg
        } else {
            lappend bot $xg
        }
    }

    # The kit gives each short finger a pad at one end only, alternately. For a gate contacted
    # at both ends, a poly and li bar joins each row and every finger gets its missing pad.
    if {$both && $alternate} {
        set xa [expr {$x1 + 0.5*$step - 0.165}]
        set xb [expr {$x2 - 0.5*$step + 0.165}]
        # The bar reaches in to the fingers' bare ends, which stop 0.13 um off the diffusion.
        set inner [expr {min($gp - 0.165, 0.13)}]
        foreach yr [list $ytop $ybot] odd {0 1} sign {1 -1} {
            rect poly $xa [expr {$yr - $sign*($gp-$inner)}] $xb [expr {$yr + $sign*0.165}]
            rect li $xa [expr {$yr-0.085}] $xb [expr {$yr+0.085}]
            for {set i $odd} {$i < $nf} {incr i 2} {
                set xg [expr {$x1 + ($i+0.5)*$step}]
                pad pc $xg $yr 0.17 0.17
                pad mcon $xg $yr 0.17 0.17
            }
        }
    }
    dict create type $type w $w l $l x $x y $y stripes $stripes top $top bot $bot exit $exit ends $ends \
        ytop $ytop ybot $ybot
}

# Source/drain: nets names each stripe in order; bars gives, per net, the bar's y offset
# from the device centre, the track it goes to ("" joins the stripes only) and its height.
# A bar outside the diffusion is reached by a met2 finger from the end of each stripe, so
# that it never crosses a stripe of another net.
proc sd {dev nets bars} {
    set stripes [dict get $dev stripes]
    set y [dict get $dev y]
    set w [dict get $dev w]
    dict for {net bar} $bars {
        lassign $bar dy name hb
        if {$hb eq ""} {set hb 0.26}
        set yb [expr {$y + $dy}]
        set xs {}
        set reach [expr {$w/2 - 0.18}]
        set yv [expr {$y + max(-$reach, min($reach, $dy))}]
        foreach sx $stripes n $nets {
            if {$n eq $net} {
                if {[dict get $dev ends]} {
                    rect m1 [expr {$sx-0.13}] [expr {$yv-0.18}] [expr {$sx+0.13}] [expr {$yv+0.18}]
                } else {
                    rect m1 [expr {$sx-0.13}] [expr {$y-$w/2}] [expr {$sx+0.13}] [expr {$y+$w/2}]
                }
                via1 $sx $yv
                rect m2 [expr {$sx-0.13}] $yv [expr {$sx+0.13}] $yb
                lappend xs $sx
            }
        }
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        rect m2 [expr {$xa-0.13}] [expr {$yb-$hb/2}] [expr {$xb+0.13}] [expr {$yb+$hb/2}]
        if {$name ne ""} {to_track $name $xa $yb $hb}
    }
}

# Gate: met1 bars over the pad rows, a spine on the track side (or the given side) when
# there are two rows, and an exit from the device's exit row to the track.
proc gate {dev name {side ""}} {
    set xt [tx $name]
    set stripes [dict get $dev stripes]
    if {$side eq ""} {set side [expr {$xt >= [dict get $dev x] ? "right" : "left"}]}
    if {$side eq "right"} {
        set xs [expr {[lindex $stripes end] + 0.45}]
    } else {
        set xs [expr {[lindex $stripes 0] - 0.45}]
    }
    set rows {}
    foreach side {top bot} {
        set pads [dict get $dev $side]
        if {[llength $pads]} {
            set yr [dict get $dev y$side]
            lappend rows $yr
            set xa [tcl::mathfunc::min {*}$pads $xs]
            set xb [tcl::mathfunc::max {*}$pads $xs]
            rect m1 [expr {$xa-0.145}] [expr {$yr-0.13}] [expr {$xb+0.145}] [expr {$yr+0.13}]
        }
    }
    if {[llength $rows] == 2} {
        rect m1 [expr {$xs-0.145}] [expr {[lindex $rows 1]-0.13}] [expr {$xs+0.145}] [expr {[lindex $rows 0]+0.13}]
    }
    set ye [dict get $dev y[expr {[dict get $dev exit] eq "top" ? "top" : "bot"}]]
    gate_to_track $name $xs $ye
}

# CELL FLOOR PLAN (x across the cell, from its left edge)
set xvss 1.0                     ;# vss track over the p-tap strip
set xn 3.6                       ;# NMOS column
set xt0 6.6                      ;# first of the middle tracks, 0.7 apart
set xp 15.0                      ;# PMOS column
set xn_switch 7.2                ;# TG and dummies, beside the hold track
set xp_switch 13.8
set xvdd 20.4                    ;# vdd track over the n-tap strip

proc tx_at {i} {global xt0; expr {$xt0 + 0.7*$i}}

# SWITCH HALF
# A driver chain of five inverters from its input, then the TG and its dummies. names gives
# the input, the four inner nodes and the switched signal, in that order.
proc switch_half {y0 names {hold hold}} {
    global driver switch switch_dummy xn xp xvdd xn_switch xp_switch
    lassign $names in b bb p n dummy sig
    foreach name [list $in $b $bb $p $n $dummy $sig $hold] i {0 1 2 3 4 5 6.5 8} {
        if {![dict exists $::tracks $name]} {track $name [tx_at $i]}
    }
    set y $y0
    set chain [list $in $b $bb $p $n $dummy]
    dict for {stage sizes} $driver {
        lassign $sizes wn nfn wp nfp
        set a [lindex $chain [expr {$stage-1}]]
        set z [lindex $chain $stage]
        set fn [expr {double($wn)/$nfn}]
        set fp [expr {double($wp)/$nfp}]
        set yc [expr {$y + (max($fn,$fp) + 1.3)/2.0}]
        # Both outputs meet their track at one height
        set dz [expr {$nfn == 1 && $nfp == 1 ? 0 : min($fn,$fp)/4}]
        set dn [mos nfet $fn 0.15 $nfn $xn $yc top 0 [wide $fn]]
        set dp [mos pfet $fp 0.15 $nfp $xp $yc bot 0 [wide $fp]]
        if {$nfn == 1} {
            sd $dn {vss z} [list vss [list $dz vss] z [list $dz $z]]
        } else {
            sd $dn [alternate vss z $nfn] [list vss [list [expr {-$fn/4}] vss] z [list $dz $z]]
        }
        if {$nfp == 1} {
            sd $dp {z vdd} [list z [list $dz $z] vdd [list $dz vdd]]
        } else {
            sd $dp [alternate vdd z $nfp] [list z [list $dz $z] vdd [list [expr {-$fp/4}] vdd]]
        }
        gate $dn $a
        gate $dp $a
        set y [expr {$yc + (max($fn,$fp) + 1.3)/2.0}]
    }
    # The switched signal leaves below the TG and hold above it, so that no bar of one
    # crosses a stripe of the other: a bar across the stripes gave 4.4 fF from line to hold.
    # The TG and its dummies sit next to the hold track, and hold takes the NMOS's inner
    # stripes, to keep the hold node's wiring short.
    lassign $switch wn nfn wp nfp
    set fn [expr {double($wn)/$nfn}]
    set fp [expr {double($wp)/$nfp}]
    set ds [expr {max($fn/2 + 0.275, $fp/2 + 0.32) + 0.5}]
    set yc [expr {$y + $ds + 0.35}]
    set dn [mos nfet $fn 0.15 $nfn $xn_switch $yc top -40 [wide $fn]]
    set dp [mos pfet $fp 0.15 $nfp $xp_switch $yc bot 40 [wide $fp]]
    sd $dn [alternate s hold $nfn] [list s [list -$ds $sig 0.4] hold [list $ds $hold 0.4]]
    sd $dp [alternate hold s $nfp] [list s [list -$ds $sig 0.4] hold [list $ds $hold 0.4]]
    set ysig [expr {$yc - $ds}]
    pad m2 [tx $sig] $ysig 1.1 0.8
    pad via2 [tx $sig] $ysig 0.8 0.7
    pad m3 [tx $sig] $ysig 1.1 1.1
    # The NMOS's spine stays left, clear of the PMOS's gate exit below it
    gate $dn $n left
    gate $dp $p
    set y [expr {$yc + $ds + 0.35}]
    lassign $switch_dummy wn nfn wp nfp
    set fn [expr {double($wn)/$nfn}]
    set fp [expr {double($wp)/$nfp}]
    set yc [expr {$y + (max($fn,$fp) + 1.3)/2.0}]
    set dn [mos nfet $fn 0.15 $nfn $xn_switch $yc top 0 [wide $fn]]
    set dp [mos pfet $fp 0.15 $nfp $xp_switch $yc bot 0 [wide $fp]]
    sd $dn [lrepeat [expr {$nfn+1}] hold] [list hold [list 0 $hold]]
    sd $dp [lrepeat [expr {$nfp+1}] hold] [list hold [list 0 $hold]]
    gate $dn $dummy
    gate $dp $n
    set y [expr {$yc + (max($fn,$fp) + 1.3)/2.0}]
    rect nwell [expr {$xp-3.0}] $y0 [expr {$xvdd+0.4}] $y
    tap_on_track p vss [expr {$y0+0.3}] [expr {$y-0.3}]
    tap_on_track n vdd [expr {$y0+0.3}] [expr {$y-0.3}]
    return $y
}

# Fingers of 3 um or more get their gate contacted at both ends. On narrower ones the poly
# is short, and a second pad row would only add wiring to the slow early stages.
proc wide {finger} {expr {$finger >= 3.0}}

# Stripe nets a b a b ... for nf fingers
proc alternate {a b nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {lappend nets [expr {$i % 2 ? $b : $a}]}
    return $nets
}

# Several devices treated as one for bars and gate rows
proc merge {devs} {
    set m [lindex $devs 0]
    foreach key {stripes top bot} {
        set all {}
        foreach d $devs {lappend all {*}[dict get $d $key]}
        dict set m $key $all
    }
    dict set m x [expr {([lindex [dict get $m stripes] 0] + [lindex [dict get $m stripes] end])/2.0}]
    return $m
}

# Label on the given layer at (x, y); a port when its index is given
proc pin {name layer x y {port {}}} {
    pad $layer $x $y 0.2 0.2
    box values [g $x] [g $y] [g $x] [g $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$port ne ""} {port make $port}
}

# Horizontal m4 bus across the whole cell, tied to its track
proc bus {name y0 y1} {
    global pitch
    rect m4 0 $y0 $pitch $y1
    if {$name ne ""} {
        set y [expr {($y0+$y1)/2.0}]
        via3 [tx $name] $y
        tp $name [tx $name] $y
    }
}

# Poly resistor contact: li, mcon and met1 over the kit's xpolycontact
proc res_head {x y1 y2} {
    rect li [expr {$x-0.175}] $y1 [expr {$x+0.175}] $y2
    rect mcon [expr {$x-0.085}] [expr {$y1+0.1}] [expr {$x+0.085}] [expr {$y2-0.1}]
    rect m1 [expr {$x-0.175}] [expr {$y1+0.04}] [expr {$x+0.175}] [expr {$y2-0.04}]
}

# Buses between the calibration half and the comparator, from the zone's base. cal is drawn
# by the array, so that the dummies can tie their cal input to vss instead.
set zone_rows {vss {0.5 1.7} cal {2.3 3.3} vcal {3.9 4.9} ramp {5.5 6.5} vbp {7.1 8.1} vdd {8.7 9.9}}
proc zone_y {name} {
    lassign [dict get $::zone_rows $name] y0 y1
    expr {$::zone + ($y0+$y1)/2.0}
}

# BUS RESERVOIR
# Between the hold capacitor and the calibration half, where only the supply tracks cross on
# met3 and hold on met4. Two MIMs either side of hold share one bottom plate, joined to the vss
# track, and met5 joins their top plates; the cell draws the rail from there to its vcal bus.
# The supply decap lies under them.
proc reservoir {y0} {
    lassign $::reservoir wl wr l
    set margin 0.93              ;# the generator's met3 beyond capm, each side
    set xl [expr {[tx vss] + 0.19 + $margin + $wl/2.0}]
    set xr [expr {[tx vdd] - 0.19 - 1.2 - $margin - $wr/2.0}]
    set yc [expr {$y0 + 1.2 + $l/2.0}]
    place [gencell sky130_fd_pr__cap_mim_m3_1 w $wl l $l] $xl $yc 180
    place [gencell sky130_fd_pr__cap_mim_m3_1 w $wr l $l] $xr $yc 180
    set ybot [expr {$yc - $l/2.0 - 0.2}]
    set ytop [expr {$yc + $l/2.0 + 0.2}]
    rect m3 [tx vss] $ybot [expr {$xr + $wr/2.0 + $margin}] $ytop

    # top plates to the vcal bus
    set xa [expr {$xl + 0.73}]
    set xb [expr {$xr + 0.73}]
    foreach dy {-0.4 0 0.4} {
        set yb [expr {$yc + $dy*$l}]
        foreach x [list $xa $xb] {
            pad via4 $x $yb 1.18 1.18
            pad m4 $x $yb 1.6 1.6
        }
        rect m5 [expr {$xa-0.8}] [expr {$yb-0.8}] [expr {$xb+0.8}] [expr {$yb+0.8}]
    }
    set ::vcal_rail [list $xb [expr {$yc - 0.4*$l - 0.8}]]

    # supply decap: gates on vdd, diffusion on vss
    lassign $::decap fw fl fnf rows
    set pitch_y [expr {($ytop - $ybot) / $rows}]
    for {set i 0} {$i < $rows} {incr i} {
        set dev [mos nfet $fw $fl $fnf 8.8 [expr {$ybot + ($i + 0.5)*$pitch_y}] top 0 1]
        sd $dev [lrepeat [expr {$fnf+1}] vss] {vss {0 vss}}
        gate $dev vdd
    }
    tap_on_track p vss [expr {$ybot+0.3}] [expr {$ytop-0.3}]
    return [expr {$ytop + 1.2}]
}

# SAMPLE CELL
# From the bottom: vss bus and the tap entry, the line half with the met5 line, the hold MIM,
# the calibration half, the bus reservoir, the bus zone, the comparator, and the vdd bus with
# the comp exit.
set xc [expr {$pitch/2.0}]
proc sample_cell {} {
    global xc xvss xvdd hold_side pitch zone zone_rows line_y cell_height
    cellname create sample_cell
    load sample_cell
    track_reset
    track vss $xvss
    track vdd $xvdd
    track hold [tx_at 8]

    # line half
    bus vss 0.5 1.7
    track tap [tx_at 0]
    tp tap [tx tap] 0.21
    set y [switch_half 2.5 {tap tap_b tap_bb gate_p gate_n dummy_n line}]

    # The strap: via arrays a short, wide track below where both TG line bars meet. The
    # line passes just below the TG: over it, it added 0.2 fF from line to hold.
    set ysig [lindex [dict get $::tracks line] 1 0]
    set line_y [expr {$ysig - 2.3}]
    rect m3 [expr {[tx line]-0.55}] $line_y [expr {[tx line]+0.55}] $ysig
    pad m3 [tx line] $line_y 1.1 1.1
    pad via3 [tx line] $line_y 0.8 0.8
    via4 [tx line] $line_y
    rect m5 0 [expr {$line_y-$::line_width/2}] $pitch [expr {$line_y+$::line_width/2}]

    # hold capacitor: top plate on hold, bottom plate on the vss track, 1.34 um clear of tracks
    set ym [expr {$y + 4.7}]
    set xm 5.1
    place [gencell sky130_fd_pr__cap_mim_m3_1 w $hold_side l $hold_side] $xm $ym 180
    rect m3 $xvss [expr {$ym-2.865}] [expr {$xm-3.5}] [expr {$ym+2.865}]
    rect m4 [expr {$xm+2.5}] [expr {$ym-0.6}] [expr {[tx hold]+0.55}] [expr {$ym+0.6}]
    pad m3 [tx hold] $ym 1.1 1.1
    pad via3 [tx hold] $ym 0.8 0.8
    tp hold [tx hold] $ym

    # bus reservoir and calibration half
    set y [reservoir [expr {$ym + 3.5}]]
    set y [switch_half $y {cal cal_b cal_bb cal_p cal_n cal_dummy vcal} hold_upper]

    # Past the calibration driver, hold rises from the MIM on met4. On met3 it crossed the
    # driver's bars, which coupled the calibration gates to hold by 0.2 to 0.4 fF more than
    # the line switch's gates.
    set yu [tcl::mathfunc::min {*}[lindex [dict get $::tracks hold_upper] 1]]
    rect m4 [expr {[tx hold]-0.2}] $ym [expr {[tx hold]+0.2}] $yu
    via3 [tx hold_upper] $yu

    # The cal input climbs to the zone at the cell's edge, so that no track passes over the TG
    set yj [tcl::mathfunc::min {*}[lindex [dict get $::tracks cal] 1]]
    track cal_zone 1.7
    rect m2 [expr {[tx cal_zone]-0.13}] [expr {$yj-0.13}] [expr {[tx cal]+0.13}] [expr {$yj+0.13}]
    via2 [tx cal_zone] $yj
    tp cal_zone [tx cal_zone] $yj

    # bus zone
    set zone $y
    lassign $::vcal_rail xr yr
    rect m5 [expr {$xr-0.8}] $yr [expr {$xr+0.8}] [expr {[zone_y vcal]+0.8}]
    pad via4 $xr [zone_y vcal] 1.18 1.18
    pad m4 $xr [zone_y vcal] 1.6 1.6
    track ramp 12.9
    track vbp 6.3
    dict for {name rows} $zone_rows {
        if {$name eq "cal"} {
            tp cal_zone [tx cal_zone] [zone_y cal]
        } else {
            bus $name [expr {$zone + [lindex $rows 0]}] [expr {$zone + [lindex $rows 1]}]
        }
    }

    set y [comparator [expr {$zone + 10.5}]]

    # top: vdd bus, comp leaves at the edge
    bus vdd [expr {$y+0.3}] [expr {$y+1.5}]
    bus vdd_r [expr {$y+0.3}] [expr {$y+1.5}]
    set cell_height [expr {$y + 2.0}]
    tp comp [tx comp] [expr {$cell_height - 0.21}]
    track_draw

    # labels for the cell's own extraction
    pin tap m3 [tx tap] 0.2
    pin comp m3 [tx comp] [expr {$cell_height - 0.2}]
    pin cal m3 [tx cal_zone] [zone_y cal]
    pin vss m4 0.3 1.1
    foreach name {vcal ramp vbp vdd} {pin $name m4 0.3 [zone_y $name]}
    pin line m5 0.3 $line_y
    pin hold m3 [tx hold_upper] [expr {$zone + 5.0}]
}

# COMPARATOR
# Bands from the bottom: input pair in its own well on cs, tail and cascode bias source in a
# vdd well, sinks and cascodes, gain and replica, cascode bias, mirror and output PMOS in a
# second vdd well, and the two loads.
proc comparator {y0} {
    global xc xvss xvdd
    foreach {name x} {first 1.9 second 2.6 comp 4.2 vbc 4.9 d1 7.0 cs 10.5 vdd_t 12.2 d2 17.0 mirror 17.7 fold 18.4} {
        track $name $x
    }

    # INPUT PAIR: ABBA, sig (hold) pads below, next to the zone, ramp pads on top
    lassign $::pair wf nf
    set hp [expr {$wf/2.0}]
    set ya [expr {$y0 + $hp + 1.0}]
    set a {}
    set b {}
    set all {}
    set kinds [lrange {a b b a a b b a} 0 [expr {$nf-1}]]
    foreach kind $kinds i [lsearch -all $kinds *] {
        set d [mos pfet $wf 0.15 1 [expr {$xc + ($i-($nf-1)/2.0)*1.1}] $ya [expr {$kind eq "a" ? "bot" : "top"}]]
        lappend $kind $d
        lappend all $d
    }
    set nets {}
    foreach kind $kinds i [lsearch -all $kinds *] {
        set drain [expr {$kind eq "a" ? "d1" : "d2"}]
        lappend nets {*}[expr {$i % 2 ? [list cs $drain] : [list $drain cs]}]
    }
    sd [merge $all] $nets {d1 {1.2 d1} cs {0 cs} d2 {-1.2 d2}}
    gate [merge $a] hold_upper
    gate [merge $b] ramp
    rect nwell [expr {$xc-4.6}] [expr {$ya-$hp-0.7}] [expr {$xc+4.6}] [expr {$ya+$hp+1.45}]
    tap n [expr {$xc-4.2}] [expr {$ya+$hp+0.965}] [expr {$xc+4.2}] [expr {$ya+$hp+1.135}]
    via1 [tx cs] [expr {$ya+$hp+1.05}]
    via2 [tx cs] [expr {$ya+$hp+1.05}]
    tp cs [tx cs] [expr {$ya+$hp+1.05}]

    # TAIL AND CASCODE BIAS SOURCE
    lassign $::tail wf nf
    set ht [expr {$wf/2.0}]
    set yb [expr {$ya + $hp + 3.05 + $ht}]
    set tail [mos pfet $wf 0.5 $nf $xc $yb top]
    sd $tail [alternate vdd cs $nf] {cs {-1.1 cs} vdd {1.1 vdd_t}}
    gate $tail vbp
    set source [mos pfet 6 0.5 1 7.0 $yb top]
    sd $source {vdd vbc} {vbc {-0.75 vbc} vdd {1.1 vdd_t}}
    gate $source vbp
    set ytap [expr {$yb + $ht + 0.95}]
    rect nwell 5.5 [expr {$yb-$ht-0.2}] [expr {$xvdd+0.4}] [expr {$ytap+0.3}]
    tap n 5.8 [expr {$ytap-0.085}] [expr {$xvdd+0.1}] [expr {$ytap+0.085}]
    foreach name {vdd_t vdd} {
        via1 [tx $name] $ytap
        via2 [tx $name] $ytap
        tp $name [tx $name] $ytap
    }
    tap_on_track n vdd [expr {$yb-$ht+0.05}] [expr {$ytap-0.4}]

    # SINKS AND CASCODES
    set yc [expr {$yb + $ht + 3.9}]
    set ycas [expr {$yc - 1.05}]
    track vss_n 12.2
    set sinks [mos nfet 4 4 2 $xc $yc top]
    sd $sinks {d1 vss d2} {d1 {-1 d1} vss {0 vss_n} d2 {-1 d2}}
    gate $sinks fold
    set cascode1 [mos nfet 2 0.5 1 [expr {$xc-6.1}] $ycas bot]
    set cascode2 [mos nfet 2 0.5 1 [expr {$xc+6.1}] $ycas bot]
    sd $cascode1 {first d1} {first {0.5 first} d1 {0.05 d1}}
    sd $cascode2 {d2 fold} {fold {0.5 fold} d2 {0.05 d2}}
    gate $cascode1 vbc
    gate $cascode2 vbc
    set ytap [expr {$yc + 2.9}]
    tap p [expr {$xvss-0.085}] [expr {$ytap-0.085}] 20.0 [expr {$ytap+0.085}]
    foreach name {vss vss_n} {
        via1 [tx $name] $ytap
        via2 [tx $name] $ytap
        tp $name [tx $name] $ytap
    }

    # GAIN AND REPLICA
    set yd [expr {$yc + 3.6}]
    set gain [mos nfet 0.6 1 1 [expr {$xc-3}] $yd top]
    set replica [mos nfet 0.6 1 1 [expr {$xc+3}] $yd top]
    sd $gain {second vss} {second {0 second} vss {0 vss_n}}
    sd $replica {vss mirror} {vss {0 vss_n} mirror {0 mirror}}
    gate $gain first
    gate $replica fold

    # CASCODE BIAS AND OUTPUT NMOS
    set ye [expr {$yd + 1.45}]
    set bias [mos nfet 0.42 12 1 12.5 $ye top]
    sd $bias {vbc vss} {vbc {0 vbc} vss {0 vss_n}}
    gate $bias vbc
    set invn [mos nfet 0.5 0.15 1 3.5 $ye top]
    sd $invn {vss comp} {vss {0 vss} comp {0 comp}}
    gate $invn second
    set ytap [expr {$ye + 1.1}]
    tap p [expr {$xvss-0.085}] [expr {$ytap-0.085}] 20.0 [expr {$ytap+0.085}]
    foreach name {vss vss_n} {
        via1 [tx $name] $ytap
        via2 [tx $name] $ytap
        tp $name [tx $name] $ytap
    }
    tap_on_track p vss [expr {$yc-2.3}] [expr {$yc+2.4}]
    tap_on_track p vss [expr {$yc+3.4}] [expr {$ytap-0.5}]

    # MIRROR, LOAD AND OUTPUT PMOS
    set yf [expr {$ye + 2.8}]
    set mirror [mos pfet 2 1 2 $xc $yf top]
    sd $mirror {second vdd mirror} {second {-0.5 second} mirror {-0.5 mirror} vdd {0.5 vdd}}
    gate $mirror mirror
    set invp [mos pfet 1 0.15 1 6.0 $yf top]
    sd $invp {comp vdd} {comp {0 comp} vdd {0 vdd}}
    gate $invp second
    set ytap [expr {$yf + 2.0}]
    rect nwell 5.0 [expr {$ye+1.5}] [expr {$xvdd+0.4}] [expr {$ytap+0.3}]
    tap n 5.3 [expr {$ytap-0.085}] [expr {$xvdd+0.1}] [expr {$ytap+0.085}]
    via1 [tx vdd] $ytap
    via2 [tx vdd] $ytap
    tp vdd [tx vdd] $ytap
    tap_on_track n vdd [expr {$ye+1.8}] [expr {$ytap-0.4}]

    # LOADS: two serpentines, vdd ends beside each other in the middle
    # Both ends of a ten-segment serpentine are at its foot, 0.83 um apart per segment
    set half [expr {$::load_segment/2}]
    set yr [expr {$ytap + 1.0 + $half}]
    set res [gencell sky130_fd_pr__res_high_po_0p35 l $::load_segment nx 10 snake 1 guard 0]
    place $res [expr {$xc-5.0}] $yr
    place $res [expr {$xc+5.0}] $yr
    set y1 [expr {$yr-$half}]
    set y2 [expr {$y1+2.16}]
    set end [expr {9*0.83/2}]
    set xfirst [expr {$xc-5.0-$end}]
    set xfold [expr {$xc+5.0+$end}]
    set xv1 [expr {$xc-5.0+$end}]
    set xv2 [expr {$xc+5.0-$end}]
    foreach x [list $xfirst $xv1 $xv2 $xfold] {res_head $x $y1 $y2}
    track vdd_r 12.2
    set yh [expr {$y1+0.6}]
    foreach {x name} [list $xfirst first $xfold fold] {
        via1 $x $yh
        to_track $name $x $yh
    }
    set yh [expr {$y1+1.4}]
    via1 $xv1 $yh
    via1 $xv2 $yh
    rect m2 [expr {$xv1-0.13}] [expr {$yh-0.13}] [expr {$xv2+0.13}] [expr {$yh+0.13}]
    to_track vdd_r $xv1 $yh
    return [expr {$yr + $half + 0.35}]
}

# TERMINATION
# R_TERM under the met5 line, centred at x and 35 um wide. It draws its own piece of the line
# and of the bottom vss bus, so that it joins the array when it sits against either end.
proc termination {x} {
    global line_y line_width term_count term_size
    lassign $term_size w l
    # heads 2.16 um long beyond the body, which the kit draws 0.16 um short
    set head [expr {($l-0.16)/2 + 1.08}]
    set step [expr {$w + 0.48}]
    set yr [expr {$line_y - $head}]
    place [gencell sky130_fd_pr__res_high_po_2p85 w $w l $l nx $term_count guard 0] $x $yr
    set half [expr {($term_count*$step - 0.48)/2}]
    set yt [expr {$yr + $head}]
    set yb [expr {$yr - $head}]
    for {set i 0} {$i < $term_count} {incr i} {
        set xi [expr {$x - $half + $w/2 + $i*$step}]
        foreach layer {via1 via2 via3} {pad $layer $xi $yt 2.4 1.6}
        pad m2 $xi $yt 2.8 2.0
        pad m3 $xi $yt 2.8 2.0
        pad m4 $xi $yt 2.8 2.0
        pad via4 $xi $yt 2.2 1.2
        foreach layer {via1 via2} {pad $layer $xi $yb 2.4 1.6}
        pad m2 $xi $yb 2.8 2.0
        rect m3 [expr {$xi-1.0}] 0.5 [expr {$xi+1.0}] [expr {$yb+1.0}]
        pad via3 $xi 1.1 1.6 0.9
    }
    rect m2 [expr {$x-$half}] [expr {$yb-1.0}] [expr {$x+$half}] [expr {$yb+1.0}]
    rect m4 [expr {$x-17.5}] 0.5 [expr {$x+17.5}] 1.7
    rect m5 [expr {$x-17.5}] [expr {$line_y-$line_width/2}] [expr {$x+17.5}] [expr {$line_y+$line_width/2}]
}

# MIM placed at (x, y); returns the x of its top plate's centre
proc mim {side x y} {
    place [gencell sky130_fd_pr__cap_mim_m3_1 w $side l $side] $x $y
    return [expr {$x - 0.73}]
}

# ARRAY
proc array_top {} {
    global pitch ncells cell_height zone zone_rows line_y block cell_tracks
    global icomp_side reference
    cellname create array
    load array
    set x0 $block
    set xe [expr {$x0 + ($ncells+2)*$pitch}]
    set h $cell_height
    set z $zone

    # ROW: pin end, dummy0, cell0 ... cell15, dummy1, all in one orientation
    set names [list xdummy0]
    for {set k 0} {$k < $ncells} {incr k} {lappend names xcell$k}
    lappend names xdummy1
    foreach name $names i [lsearch -all $names *] {
        set x [expr {$x0 + $i*$pitch}]
        place sample_cell $x 0
        identify $name
        set xtap [expr {$x + [dict get $cell_tracks tap]}]
        set xcal [expr {$x + [dict get $cell_tracks cal_zone]}]
        if {[string match xdummy* $name]} {
            # Dummy switches held open: tap and cal tied to the vss buses they cross
            via3 $xtap 1.1
            via3 $xcal [zone_y vss]
        } else {
            set k [string range $name 5 end]
            via3 $xcal [zone_y cal]
            lappend taps tap$k $xtap
            lappend comps comp$k [expr {$x + [dict get $cell_tracks comp]}]
        }
    }

    # BUSES: the cells' own pieces abut; the pin end extends them, cal runs the whole row
    rect m4 0 0.5 $x0 1.7
    rect m4 0 [expr {$h-1.7}] $x0 [expr {$h-0.5}]
    dict for {name rows} $zone_rows {
        lassign $rows y0 y1
        rect m4 0 [expr {$z+$y0}] [expr {$name eq "cal" ? $xe : $x0}] [expr {$z+$y1}]
    }
    set xpin [expr {$x0 - 35.0}]
    rect m5 $xpin [expr {$line_y-2.0}] $x0 [expr {$line_y+2.0}]

    # TERMINATION at the pin end
    termination [expr {$x0 - 17.5}]

    # ICOMP DECOUPLING: top plate on an m5 rail from the icomp bus, bottom plate on the vdd rail
    set yi [expr {$z+24.5+22.5}]
    set xi [expr {45.05+4}]
    set xt [mim $icomp_side $xi $yi]
    set xr [expr {$xi+4}]
    rect m5 [expr {$xr-1.5}] [expr {$z+6.8}] [expr {$xr+1.5}] [expr {$yi+5.5}]
    pad m4 $xr [zone_y vbp] 1.6 1.6
    pad via4 $xr [zone_y vbp] 1.18 1.18
    for {set dy -4.5} {$dy <= 4.5} {set dy [expr {$dy+3}]} {pad via4 $xr [expr {$yi+$dy}] 1.18 1.18}
    rect m3 60.0 [expr {$z+8.7}] 61.0 [expr {$h-0.5}]
    via3 60.5 [zone_y vdd]
    via3 60.5 [expr {$h-1.1}]
    rect m3 [expr {$xi+8}] [expr {$yi-3}] 60.5 [expr {$yi+3}]

    # COMPARATOR BIAS REFERENCE, under the zone buses
    lassign $reference wf lr nf
    track_reset
    track ref_icomp 21.0
    track ref_vdd 27.0
    set yref [expr {$z+4.0}]
    set ref [mos pfet $wf $lr $nf 24.0 $yref top]
    sd $ref [alternate ref_vdd ref_icomp $nf] {ref_icomp {-0.7 ref_icomp} ref_vdd {0.7 ref_vdd}}
    gate $ref ref_icomp
    set yt [expr {$yref + $wf/2.0 + 1.285}]
    rect nwell 19.5 [expr {$yref-$wf/2.0-0.8}] 28.0 [expr {$yref+$wf/2.0+1.8}]
    tap n 19.9 [expr {$yt-0.085}] 27.6 [expr {$yt+0.085}]
    via1 [tx ref_vdd] $yt
    via2 [tx ref_vdd] $yt
    tp ref_vdd [tx ref_vdd] $yt
    via3 [tx ref_icomp] [zone_y vbp]
    tp ref_icomp [tx ref_icomp] [zone_y vbp]
    via3 [tx ref_vdd] [zone_y vdd]
    tp ref_vdd [tx ref_vdd] [zone_y vdd]
    track_draw

    # PORTS, in the schematic's order
    set n 0
    pin vdd m4 0.4 [expr {$h-1.1}] [incr n]
    pin vss m4 0.4 1.1 [incr n]
    pin vin m5 [expr {$xpin+0.4}] $line_y [incr n]
    pin vcal m4 0.4 [zone_y vcal] [incr n]
    pin ramp m4 0.4 [zone_y ramp] [incr n]
    pin cal m4 0.4 [zone_y cal] [incr n]
    pin icomp m4 0.4 [zone_y vbp] [incr n]
    foreach {name x} $taps {pin $name m3 $x 0.2 [incr n]}
    foreach {name x} $comps {pin $name m3 $x [expr {$h-0.2}] [incr n]}
}

# BUILD
sample_cell
set cell_tracks [dict create]
dict for {name t} $tracks {dict set cell_tracks $name [lindex $t 0]}
array_top
file mkdir build/gds
gds write build/gds/array.gds
quit -noprompt
