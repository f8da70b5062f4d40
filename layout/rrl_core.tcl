# rrl_core: CH3, Rint and Cint, integrator and gm, drawn from the kit's device generators

drc off
units microns
snap internal
cellname create rrl_core
load rrl_core

# geometry helpers, in um
# The core is drawn about the axis x = 0. Every x goes through mx, so whatever is drawn
# with flip set comes out as the mirror image of the same call with flip clear.
set flip 0

proc f {value} {return [format %.3f $value]}

proc mx {x} {
    global flip
    return [expr {$flip ? -$x : $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]
    set b [mx $x2]
    box [f [expr {min($a, $b)}]]um [f $y1]um [f [expr {max($a, $b)}]]um [f $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a generated device with its own origin at x, y.
# The MOS and resistor cells are symmetric, the MIM cell is not, so every mirrored
# device is flipped as well.
proc place {name type x y params} {
    global flip
    box 0 0 0 0
    if {[magic::gencell sky130::sky130_fd_pr__$type $name {*}$params] != 0} {
        error "gencell failed for $name"
    }
    set def [instance list celldef $name]
    select cell $name
    delete
    set x [mx $x]
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $def child 0 0
    identify $name
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# twin nets, which trade places in the mirror image
set twin_of {}

proc twins {args} {
    global twin_of
    foreach {a b} $args {
        dict set twin_of $a $b
        dict set twin_of $b $a
    }
}

proc twin {net} {
    global twin_of
    if {[dict exists $twin_of $net]} {return [dict get $twin_of $net]}
    return $net
}

twins in_p in_n ch3_p ch3_n ix_p ix_n int_p int_n fold_p fold_n \
    int_fold_a int_fold_b int_sink_a int_sink_b int_sa1 int_sb1 int_sa2 int_sb2 \
    int_ra1 int_rb1 int_ra2 int_rb2 \
    gm_gate_p gm_gate_n gm_drain_p gm_drain_n gm_mirror_p gm_mirror_n gm_source_p gm_source_n \
    gm_deg1 gm_deg6 gm_deg2 gm_deg5 gm_deg3 gm_deg4
for {set i 1} {$i < 10} {incr i} {twins rc_rp$i rc_rn$i}

# devices
# MOS: {kind name w l d g s}, resistor: {res name l a b}, capacitor: {cap name w l top bottom}
# Pin convention: s is the outer strip (the left one in the left half), d the inner strip,
# g the top gate contact; a resistor's a is its bottom end. The offsets below are those of
# the kit's generators for one finger with a guard ring (MOS), a 0.35 um res_high_po and a
# single MIM unit. Devices in a row share the bottom edge of their guard rings, so one m1
# rail ties every body.

set mos_kinds {nfet nfet_01v8 nfetl nfet_01v8_lvt pfet pfet_01v8 pfetl pfet_01v8_lvt}

proc device_width {entry} {
    global mos_kinds
    lassign $entry kind name w l
    if {[dict exists $mos_kinds $kind]} {
        return [expr {$l + ([string match p* $kind] ? 1.96 : 1.85)}]
    } elseif {$kind eq "res"} {
        return 1.9
    } elseif {$kind eq "cap"} {
        return [expr {$w + 1.86}]
    }
    error "unknown device kind $kind"
}

proc device_height {entry} {
    global mos_kinds
    lassign $entry kind name w l
    if {[dict exists $mos_kinds $kind]} {
        return [expr {$w + ([string match p* $kind] ? 2.04 : 1.895)}]
    } elseif {$kind eq "res"} {
        return [expr {$w + 5.615}]
    }
    return [expr {$l + 1.4}]
}

# Draw one device with its left edge at x (before mirroring); returns its pins as
# {net x y layer} in drawn coordinates.
proc draw_device {entry x base} {
    global mos_kinds
    set kind [lindex $entry 0]
    if {[dict exists $mos_kinds $kind]} {
        lassign $entry kind name w l d g s
        set p [string match p* $kind]
        set cx [expr {$x + $l / 2.0 + ($p ? 0.98 : 0.925)}]
        set cy [expr {$base + $w / 2.0 + ($p ? 0.945 : 0.9)}]
        place $name [dict get $mos_kinds $kind] $cx $cy [list w $w l $l nf 1 guard 1 viagb 100]
        set strip [expr {$l / 2.0 + 0.145}]
        set jog [expr {max(0.0, 0.7 - $strip)}]
        set ys [expr {$cy - $w / 2.0 + 0.2}]
        set yd [expr {$cy + $w / 2.0 - 0.25}]
        set yg [expr {$cy + $w / 2.0 + ($p ? 0.205 : 0.16) + 0.115}]
        set xs [expr {$cx - $strip - $jog}]
        set xd [expr {$cx + $strip + $jog}]
        via1 [expr {$cx - $strip}] $ys
        rect m2 [expr {$xs - 0.185}] [expr {$ys - 0.16}] [expr {$cx - $strip + 0.13}] [expr {$ys + 0.16}]
        via2 $xs $ys
        via1 [expr {$cx + $strip}] $yd
        rect m2 [expr {$cx + $strip - 0.13}] [expr {$yd - 0.16}] [expr {$xd + 0.185}] [expr {$yd + 0.16}]
        via2 $xd $yd
        rect m1 [expr {$cx - 0.16}] [expr {$yg - 0.13}] [expr {$cx + 0.16}] [expr {$yg + 0.13}]
        rect m2 [expr {$cx - 0.185}] [expr {$yg - 0.185}] [expr {$cx + 0.185}] [expr {$yg + 0.185}]
        rect via1 [expr {$cx - 0.13}] [expr {$yg - 0.13}] [expr {$cx + 0.13}] [expr {$yg + 0.13}]
        via2 $cx $yg
        # The unused bottom gate contact is too small on its own for short gates.
        if {$l < 0.5} {
            set yb [expr {$cy - $w / 2.0 - ($p ? 0.205 : 0.16)}]
            rect m1 [expr {$cx - 0.225}] [expr {$yb - 0.23}] [expr {$cx + 0.225}] $yb
        }
        return [list [list $s [mx $xs] $ys m3] [list $d [mx $xd] $yd m3] [list $g [mx $cx] $yg m3]]
    } elseif {$kind eq "res"} {
        lassign $entry kind name l a b
        set cx [expr {$x + 0.95}]
        set cy [expr {$base + $l / 2.0 + 2.76}]
        place $name res_high_po_0p35 $cx $cy [list w 0.35 l $l guard 1 viagb 100]
        set ya [expr {$cy - $l / 2.0 - 1.0}]
        set yb [expr {$cy + $l / 2.0 + 1.0}]
        via1 $cx $ya
        rect m2 [expr {$cx - 0.635}] [expr {$ya - 0.16}] [expr {$cx + 0.13}] [expr {$ya + 0.16}]
        via2 [expr {$cx - 0.45}] $ya
        via1 $cx $yb
        rect m2 [expr {$cx - 0.13}] [expr {$yb - 0.16}] [expr {$cx + 0.635}] [expr {$yb + 0.16}]
        via2 [expr {$cx + 0.45}] $yb
        # A resistor on the axis joins two twins. The drop from its top end runs down its
        # length, so the bottom end gets an m3 stub up its other side to match.
        if {abs($cx) < 0.01} {
            rect m3 [expr {$cx - 0.6}] $ya [expr {$cx - 0.3}] [expr {$yb + 0.15}]
        }
        return [list [list $a [mx [expr {$cx - 0.45}]] $ya m3] [list $b [mx [expr {$cx + 0.45}]] $yb m3]]
    } elseif {$kind eq "cap"} {
        lassign $entry kind name w l upper lower
        set cx [expr {$x + $w / 2.0 + 0.93}]
        set cy [expr {$base + 1.2 + $l / 2.0}]
        place $name cap_mim_m3_1 $cx $cy [list w $w l $l]
        set yt [expr {$cy - $l / 2.0 + 0.195}]
        set yb [expr {$cy - $l / 2.0 - 0.14}]
        return [list [list $upper [mx [expr {$cx - 0.73}]] $yt m4] \
            [list $lower [mx [expr {$cx + $w / 2.0 + 0.67}]] $yb m4]]
    }
    error "unknown device kind $kind"
}

# Pairs whose right device is not the twin of the left one, printed for the record.
proc check_pair {left right} {
    set sizes [expr {[lindex $left 0] eq "res" ? 3 : 4}]
    if {[lrange $left 0 0] ne [lrange $right 0 0] || [lrange $left 2 $sizes-1] != [lrange $right 2 $sizes-1]} {
        error "[lindex $left 1] and [lindex $right 1] differ in size, so they can't be mirror images"
    }
    foreach net [lrange $left $sizes end] other [lrange $right $sizes end] {
        if {[twin $net] ne $other} {
            puts "mirror: [lindex $right 1] has $other where the twin of [lindex $left 1] has [twin $net]"
            return
        }
    }
}

# rows
# A row holds pairs, from the outer edge in, whose left device is drawn left of the axis and
# whose right device is drawn at the mirror place, and singles across the axis in the middle.
proc draw_row {well pairs singles base} {
    global flip
    set single_width -1.0
    foreach entry $singles {
        set single_width [expr {$single_width + [device_width $entry] + 1.0}]
    }
    set inner [expr {[llength $singles] ? $single_width / 2.0 + 1.0 : 1.5}]
    set pair_width 0.0
    set last_gap 0.0
    foreach item $pairs {
        if {[lindex $item 0] eq "gap"} {
            set pair_width [expr {$pair_width + [lindex $item 1]}]
        } else {
            set pair_width [expr {$pair_width + [device_width [lindex $item 0]] + 1.0}]
        }
    }
    if {[llength $pairs]} {set pair_width [expr {$pair_width - 1.0}]}
    set half [expr {[llength $pairs] ? $inner + $pair_width : $single_width / 2.0}]

    set pins {}
    set top $base
    set x [expr {-$half}]
    foreach item $pairs {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item left right
        check_pair $left $right
        foreach flip {0 1} entry [list $left $right] {
            lappend pins {*}[draw_device $entry $x $base]
        }
        set flip 0
        foreach entry $item {set top [expr {max($top, $base + [device_height $entry])}]}
        set x [expr {$x + [device_width $left] + 1.0}]
    }
    set x [expr {-$single_width / 2.0}]
    foreach entry $singles {
        lappend pins {*}[draw_device $entry $x $base]
        set top [expr {max($top, $base + [device_height $entry])}]
        set x [expr {$x + [device_width $entry] + 1.0}]
    }

    # body rail along the guard rings, with a pin at each end
    set net [expr {$well eq "p" ? "vdd" : "vss"}]
    rect m1 [expr {-$half - 1.2}] $base [expr {$half + 1.2}] [expr {$base + 0.23}]
    foreach flip {0 1} {
        via1 [expr {-$half - 0.8}] [expr {$base + 0.115}]
        via2 [expr {-$half - 0.8}] [expr {$base + 0.115}]
        lappend pins [list $net [mx [expr {-$half - 0.8}]] [expr {$base + 0.115}] m3]
    }
    set flip 0
    if {$well eq "p"} {
        rect nwell [expr {-$half - 1.5}] [expr {$base - 0.2}] [expr {$half + 1.5}] $top
    }
    return [list $pins [expr {$half + 1.5}]]
}

proc row_height {pairs singles} {
    set height 0.0
    foreach item [concat $pairs [list $singles]] {
        foreach entry $item {
            if {[llength $entry] > 2} {set height [expr {max($height, [device_height $entry])}]}
        }
    }
    return $height
}

# channel under a row: one m2 track per net, m3 (or m4) drops from the pins
# Pins are seen from the left half, where a pin right of the axis stands for its twin at the
# mirror place. A net of its own runs across the axis. A pair of twins that both appear in
# the left half crosses over at the axis on two adjacent tracks, the upper twin with an m2 jog,
# the lower one hopping over it on m3. Nets with pins near the axis take the top tracks, so no
# drop reaches a crossover.
set track_pitch 0.8
set cross_reach 0.6
set tracks {}
set channel 0

proc draw_channel {pins ytop} {
    global track_pitch cross_reach tracks channel
    incr channel
    set seen {}
    set near {}
    foreach pin $pins {
        lassign $pin net x y layer
        if {abs($x) < 0.3} {error "a pin of $net sits on the axis"}
        if {$x > 0} {
            set net [twin $net]
            set x [expr {-$x}]
        }
        dict lappend seen $net $x
        if {$x > -1.5 && [lsearch -exact $near $net] < 0} {lappend near $net}
    }
    set order $near
    foreach net [dict keys $seen] {
        if {[lsearch -exact $order $net] < 0} {lappend order $net}
    }
    set slots {}
    set crossing {}
    foreach net $order {
        if {[dict exists $slots $net]} continue
        dict set slots $net [dict size $slots]
        set other [twin $net]
        if {$other ne $net && [dict exists $seen $other]} {
            if {[dict exists $slots $other] || [lsearch -exact $near $other] >= 0} {
                error "$net and $other cross at the axis next to a pin"
            }
            dict set slots $other [dict size $slots]
            lappend crossing $net
        }
    }

    foreach pin $pins {
        lassign $pin net px py layer
        set key [expr {$px > 0 ? [twin $net] : $net}]
        set y [expr {$ytop - 0.8 - [dict get $slots $key] * $track_pitch}]
        if {$layer eq "m3"} {
            rect m3 [expr {$px - 0.15}] $y [expr {$px + 0.15}] $py
        } else {
            rect m4 [expr {$px - 0.26}] $y [expr {$px + 0.26}] $py
            via3 $px $y
        }
        via2 $px $y
    }

    set e $cross_reach
    dict for {net slot} $slots {
        set y [expr {$ytop - 0.8 - $slot * $track_pitch}]
        set xs [dict get $seen $net]
        set xmin [tcl::mathfunc::min {*}$xs]
        set xmax [tcl::mathfunc::max {*}$xs]
        set other [twin $net]
        if {$other eq $net} {
            lappend tracks [list $net L $y $xmin 0.0 $channel] [list $net R $y 0.0 [expr {-$xmin}] $channel]
        } elseif {[lsearch -exact $crossing $net] >= 0} {
            lappend tracks [list $net L $y $xmin 0.0 $channel] [list $other R $y $e [expr {-$xmin}] $channel]
        } elseif {[lsearch -exact $crossing $other] >= 0} {
            set upper [expr {$y + $track_pitch}]
            lappend tracks [list $net L $y $xmin [expr {-$e}] $channel] [list $other R $y 0.0 [expr {-$xmin}] $channel]
            rect m2 -0.15 [expr {$y - 0.15}] 0.15 [expr {$upper + 0.15}]
            via2 [expr {-$e}] $y
            rect m3 [expr {-$e}] [expr {$y - 0.15}] [expr {$e + 0.15}] [expr {$y + 0.15}]
            rect m3 [expr {$e - 0.15}] [expr {$y - 0.15}] [expr {$e + 0.15}] $upper
            via2 $e $upper
        } else {
            lappend tracks [list $net L $y $xmin $xmax $channel] \
                [list $other R $y [expr {-$xmax}] [expr {-$xmin}] $channel]
        }
    }
    return [expr {$ytop - 0.8 - [dict size $slots] * $track_pitch}]
}

# Draw the rows top down, each with its channel below.
proc draw_rows {rows} {
    set y 0.0
    set edge 0.0
    foreach {well pairs singles} $rows {
        set base [expr {$y - [row_height $pairs $singles]}]
        lassign [draw_row $well $pairs $singles $base] pins half
        set edge [expr {max($edge, $half)}]
        set y [expr {[draw_channel $pins [expr {$base - 1.0}]] - 2.0}]
    }
    return [list $y $edge]
}

# pair rows
# CH3's two halves: the straight switch of each side outside its crossed switch. The short
# switches both go to in_p, so theirs is the one pair that is not a twin.
set ch3_p {
    {{pfetl xch3.xt1p 10 0.35 ch3_p vdd in_p} {pfetl xch3.xt2p 10 0.35 ch3_n vdd in_p}}
    {{pfetl xch3.xs1p 40 0.35 in_p ch3_g1_b ch3_p} {pfetl xch3.xs2p 40 0.35 in_n ch3_g1_b ch3_n}}
    {{pfetl xch3.xc2p 40 0.35 ch3_p ch3_g2_b in_n} {pfetl xch3.xc1p 40 0.35 ch3_n ch3_g2_b in_p}}
}

set ch3_n {
    {{nfetl xch3.xt1n 8 0.15 ch3_p vss in_p} {nfetl xch3.xt2n 8 0.15 ch3_n vss in_p}}
    {{nfetl xch3.xs1n 30 0.15 in_p ch3_g1 ch3_p} {nfetl xch3.xs2n 30 0.15 in_n ch3_g1 ch3_n}}
    {{nfetl xch3.xc2n 30 0.15 ch3_p ch3_g2 in_n} {nfetl xch3.xc1n 30 0.15 ch3_n ch3_g2 in_p}}
}

# reset switches across Cint
set rc_p {{{pfetl xrc.xsp2 0.42 1 ix_p rc_rst_b int_n} {pfetl xrc.xsn2 0.42 1 ix_n rc_rst_b int_p}}}
set rc_n {{{nfetl xrc.xsp1 0.42 1 ix_p rst int_n} {nfetl xrc.xsn1 0.42 1 ix_n rst int_p}}}

# gm's input switches, pair and mirrors
set gm_p {
    {{pfetl xgm.xpdp 4 2 gm_drain_p gm_drain_p vdd} {pfetl xgm.xpdn 4 2 gm_drain_n gm_drain_n vdd}}
    {{pfetl xgm.xpmp 4 2 gm_mirror_p gm_drain_p vdd} {pfetl xgm.xpmn 4 2 gm_mirror_n gm_drain_n vdd}}
    {{pfetl xgm.xpscp 1 0.35 vcm gm_en gm_gate_p} {pfetl xgm.xpscn 1 0.35 vcm gm_en gm_gate_n}}
    {{pfetl xgm.xpsip 1 0.35 gm_gate_p gm_en_b int_p} {pfetl xgm.xpsin 1 0.35 gm_gate_n gm_en_b int_n}}
}

set gm_n {
    {{nfet xgm.xnop 2 4 fold_n gm_mirror_p vss} {nfet xgm.xnon 2 4 fold_p gm_mirror_n vss}}
    {{nfet xgm.xnqp 2 4 gm_mirror_p gm_mirror_p vss} {nfet xgm.xnqn 2 4 gm_mirror_n gm_mirror_n vss}}
    {{nfet xgm.xntp 4 2 gm_source_p gm_bias_n vss} {nfet xgm.xntn 4 2 gm_source_n gm_bias_n vss}}
    {{nfetl xgm.xnmp 8 1 gm_drain_p gm_gate_p gm_source_p} {nfetl xgm.xnmn 8 1 gm_drain_n gm_gate_n gm_source_n}}
    {{nfetl xgm.xnscp 1 0.15 vcm gm_en_b gm_gate_p} {nfetl xgm.xnscn 1 0.15 vcm gm_en_b gm_gate_n}}
    {{nfetl xgm.xnsip 1 0.15 gm_gate_p gm_en int_p} {nfetl xgm.xnsin 1 0.15 gm_gate_n gm_en int_n}}
}

# integrator pfets: the CMFB loads, the cascodes, then the folding sources next to the axis
# between shorted dummies. Split into narrower fingers to interleave them, the sources carry a
# different current in the kit's models and move the output common mode.
set integrator_p {
    {{pfetl xint.xl1 2 2 int_cmx int_cmx vdd} {pfetl xint.xl2 2 2 int_cmy int_cmy vdd}}
    {{pfet xint.xm5 6 1 int_n int_vcp int_fold_a} {pfet xint.xm6 6 1 int_p int_vcp int_fold_b}}
    {gap 2}
    {{pfet xint.dummy3 48 10 vdd vdd vdd} {pfet xint.dummy4 48 10 vdd vdd vdd}}
    {{pfet xint.xm3 48 10 int_fold_a ib_int vdd} {pfet xint.xm4 48 10 int_fold_b ib_int vdd}}
}

# integrator nfets: cascodes, then the CMFB sinks next to the axis between shorted dummies
set integrator_n {
    {{nfet xint.xm7 4 1 int_n int_vcn int_sink_a} {nfet xint.xm8 4 1 int_p int_vcn int_sink_b}}
    {gap 2}
    {{nfet xint.dummy5 4 12 vss vss vss} {nfet xint.dummy6 4 12 vss vss vss}}
    {{nfet xint.xm9 4 12 int_sink_a int_ncm vss} {nfet xint.xm10 4 12 int_sink_b int_ncm vss}}
}

# CMFB sense pairs and tails, each side's two devices together
set cmfb_n {
    {{nfet xint.xt1 6 4 int_sa1 int_nb vss} {nfet xint.xt3 6 4 int_sb1 int_nb vss}}
    {{nfet xint.xt2 6 4 int_sa2 int_nb vss} {nfet xint.xt4 6 4 int_sb2 int_nb vss}}
    {{nfetl xint.xc1 16 1 int_cmx int_p int_sa1} {nfetl xint.xc3 16 1 int_cmx int_n int_sb1}}
    {{nfetl xint.xc2 16 1 int_cmy vcm int_sa2} {nfetl xint.xc4 16 1 int_cmy vcm int_sb2}}
}

# Input pair: four units a side, common-centroid (ABBA BAAB) between shorted dummies.
set pair_n {
    {{nfetl xint.dummy1 15 6 vss vss vss} {nfetl xint.dummy2 15 6 vss vss vss}}
    {{nfetl xint.xm1a 15 6 int_fold_a ix_p int_tail} {nfetl xint.xm2d 15 6 int_fold_b ix_n int_tail}}
    {{nfetl xint.xm2a 15 6 int_fold_b ix_n int_tail} {nfetl xint.xm1d 15 6 int_fold_a ix_p int_tail}}
    {{nfetl xint.xm2b 15 6 int_fold_b ix_n int_tail} {nfetl xint.xm1c 15 6 int_fold_a ix_p int_tail}}
    {{nfetl xint.xm1b 15 6 int_fold_a ix_p int_tail} {nfetl xint.xm2c 15 6 int_fold_b ix_n int_tail}}
}

# single rows: bias, enable and reset inverters, CH3's gate drive, and the compensation
# capacitor, whose nets are their own twins
set singles_p {
    {pfet xint.xpb 28 10 ib_int ib_int vdd}
    {pfet xint.xpt 14 10 int_nb ib_int vdd}
    {pfet xint.xpn 7 10 int_vcn ib_int vdd}
    {pfet xint.xpcd 0.42 5 int_vcp int_vcp vdd}
    {pfetl xint.xl3 2 2 int_ncm int_cmx vdd}
    {pfetl xgm.xpb 8 2 ib_gm ib_gm vdd}
    {pfetl xgm.xpr 4 2 gm_bias_n ib_gm vdd}
    {pfet xgm.xpi 0.84 0.15 gm_en_b gm_en vdd}
    {pfet xrc.xip 1 0.15 rc_rst_b rst vdd}
    {pfet xch3.xg1n1 4 0.15 ch3_g1 ph1_b ch3_vdd_a1}
    {pfet xch3.xg1n2 4 0.15 ch3_vdd_a1 vss vdd}
    {pfet xch3.xg1a1 2 0.15 ch3_g1_b ph1 vdd}
    {pfet xch3.xg1a2 2 0.15 ch3_g1_b vdd vdd}
    {pfet xch3.xg2a2 2 0.15 ch3_g2_b vdd vdd}
    {pfet xch3.xg2a1 2 0.15 ch3_g2_b ph2 vdd}
    {pfet xch3.xg2n2 4 0.15 ch3_vdd_a2 vss vdd}
    {pfet xch3.xg2n1 4 0.15 ch3_g2 ph2_b ch3_vdd_a2}
}

set singles_n {
    {nfet xint.xnb 8 4 int_nb int_nb vss}
    {nfet xint.xncd 0.42 7 int_vcn int_vcn vss}
    {nfet xint.xnp 4 4 int_vcp int_nb vss}
    {nfet xint.xm0 32 4 int_tail int_nb vss}
    {nfet xint.xnc 4.75 12 int_ncm int_ncm vss}
    {cap xint.xcc 15 15 int_p int_n}
    {nfet xgm.xnr 4 2 gm_bias_n gm_bias_n vss}
    {nfet xgm.xni 0.42 0.15 gm_en_b gm_en vss}
    {nfet xrc.xin 0.5 0.15 rc_rst_b rst vss}
    {nfet xch3.xg1n3 1 0.15 ch3_g1 ph1_b vss}
    {nfet xch3.xg1n4 1 0.15 ch3_g1 vss vss}
    {nfet xch3.xg1a3 2 0.15 ch3_g1_b ph1 ch3_vss_a1}
    {nfet xch3.xg1a4 2 0.15 ch3_vss_a1 vdd vss}
    {nfet xch3.xg2a4 2 0.15 ch3_vss_a2 vdd vss}
    {nfet xch3.xg2a3 2 0.15 ch3_g2_b ph2 ch3_vss_a2}
    {nfet xch3.xg2n4 1 0.15 ch3_g2 vss vss}
    {nfet xch3.xg2n3 1 0.15 ch3_g2 ph2_b vss}
}

# resistors
# The two Rint strings interleave, each with its first five segments on one side and its last
# five on the other, so every segment faces the twin of its mirror image. The CMFB strings
# sit side by side, and gm's degeneration string runs across the axis with its middle
# segment on it.
proc rint {side k} {
    set from [expr {$k == 0 ? "ch3_$side" : "rc_r$side$k"}]
    set to [expr {$k == 9 ? "ix_$side" : "rc_r$side[expr {$k + 1}]"}]
    return [list res xrc.xr$side$k 199 $from $to]
}

set resistors {{{res xrc.dummy_left 199 vss vss} {res xrc.dummy_right 199 vss vss}}}
for {set k 0} {$k < 5} {incr k} {
    lappend resistors [list [rint p $k] [rint n $k]] [list [rint n [expr {$k + 5}]] [rint p [expr {$k + 5}]]]
}
lappend resistors {gap 2}
# The 600 um CMFB resistors are drawn as three 200 um segments each.
lappend resistors \
    {{res xint.xra0 200 int_sa1 int_ra1} {res xint.xrb0 200 int_sb1 int_rb1}} \
    {{res xint.xra1 200 int_ra1 int_ra2} {res xint.xrb1 200 int_rb1 int_rb2}} \
    {{res xint.xra2 200 int_ra2 int_sa2} {res xint.xrb2 200 int_rb2 int_sb2}} \
    {gap 2} \
    {{res xgm.xrd1 85 gm_source_p gm_deg1} {res xgm.xrd7 85 gm_source_n gm_deg6}} \
    {{res xgm.xrd2 85 gm_deg1 gm_deg2} {res xgm.xrd6 85 gm_deg6 gm_deg5}} \
    {{res xgm.xrd3 85 gm_deg2 gm_deg3} {res xgm.xrd5 85 gm_deg5 gm_deg4}}

lassign [draw_rows [list \
    p [concat $ch3_p {{gap 3}} $rc_p {{gap 3}} $gm_p {{gap 3}} $integrator_p] {} \
    n [concat $ch3_n {{gap 3}} $rc_n {{gap 3}} $gm_n {{gap 3}} $integrator_n] {} \
    n [concat $cmfb_n {{gap 3}} $pair_n] {} \
    p {} $singles_p \
    n {} $singles_n \
    n $resistors {{res xgm.xrd4 85 gm_deg3 gm_deg4}}]] y_rows row_edge

# Cint array
# Six columns of eleven units between a dummy row above and below: dummy, A, B on the left
# and their mirror images, B, A, dummy, on the right (A is ix_p over int_n, B ix_n over
# int_p). Each column's units share both plates (the generator's ny array). The outer columns
# (A left, B right) take their plates out above the array and the inner ones below, and every
# bus leaves on m3 for the spines on its own side.
set pitch 34.0
set half 173.8
set array_edge [expr {2.5 * $pitch + 15.93}]
set y_top [expr {$y_rows - 3.0}]
set y_dummy_top [expr {$y_top - 16.0}]
set y_col_top [expr {$y_top - 36.0}]
set y_mid [expr {$y_col_top - $half}]
set y_col_bottom [expr {$y_mid - $half}]
set y_dummy_bottom [expr {$y_col_bottom - 20.0}]
# The vss ties and the buses leave the array at 2 and 3 um, clear of the MIM spacing rules.
set x_bus [expr {-$array_edge - 3.0}]

proc short_dummy {x y side} {
    # top plate out through the edge, over to the bottom-plate strip
    set s [expr {$side eq "top" ? 1 : -1}]
    rect m4 [expr {$x - 0.99}] [expr {$y + $s * 14.5}] [expr {$x - 0.47}] [expr {$y + $s * 15.8}]
    rect m4 [expr {$x - 0.99}] [expr {$y + $s * 15.3}] [expr {$x + 15.93}] [expr {$y + $s * 15.8}]
    rect m4 [expr {$x + 15.41}] [expr {$y + $s * 15.0}] [expr {$x + 15.93}] [expr {$y + $s * 15.8}]
}

set columns {
    {dummy_column0 dummy_column5 {} {}}
    {xcp_column1 xcn_column4 top {ix_p int_n}}
    {xcn_column2 xcp_column3 bottom {ix_n int_p}}
}
foreach flip {0 1} {
    foreach column $columns c {0 1 2} {
        lassign $column name mirror tabs nets
        set x [expr {($c - 2.5) * $pitch}]
        set index [expr {$flip ? 5 - $c : $c}]
        place xrc.dummy_top$index cap_mim_m3_1 $x $y_dummy_top {w 30 l 30}
        short_dummy $x $y_dummy_top top
        place xrc.dummy_bottom$index cap_mim_m3_1 $x $y_dummy_bottom {w 30 l 30}
        short_dummy $x $y_dummy_bottom bottom
        place xrc.[expr {$flip ? $mirror : $name}] cap_mim_m3_1 $x $y_mid {w 30 l 30 ny 11}
        if {$tabs eq ""} {
            # dummy column, shorted and tied to both dummy rows
            rect m4 [expr {$x - 0.99}] $y_col_top [expr {$x + 15.93}] [expr {$y_col_top + 0.5}]
            rect m4 [expr {$x + 15.41}] [expr {$y_dummy_top - 15.0}] [expr {$x + 15.93}] $y_col_top
            rect m4 [expr {$x + 15.41}] $y_col_bottom [expr {$x + 15.93}] [expr {$y_dummy_bottom + 15.0}]
            continue
        }
        lassign $nets upper lower
        set s [expr {$tabs eq "top" ? 1 : -1}]
        set y0 [expr {$tabs eq "top" ? $y_col_top : $y_col_bottom}]
        rect m3 [expr {$x - 5.0}] [expr {$y0 - $s * 0.6}] [expr {$x + 5.0}] [expr {$y0 + $s * 1.4}]
        rect m4 [expr {$x - 0.99}] $y0 [expr {$x - 0.47}] [expr {$y0 + $s * 2.8}]
        via3 [expr {$x - 0.73}] [expr {$y0 + $s * 2.4}]
        rect m3 $x_bus [expr {$y0 + $s * 0.6}] [expr {$x + 5.0}] [expr {$y0 + $s * 1.4}]
        rect m3 $x_bus [expr {$y0 + $s * 2.0}] [expr {$x - 0.48}] [expr {$y0 + $s * 2.8}]
        if {!$flip} {
            lappend tracks [list $lower L [expr {$y0 + $s * 1.0}] $x_bus $x_bus bus] \
                [list $upper L [expr {$y0 + $s * 2.4}] $x_bus $x_bus bus] \
                [list [twin $lower] R [expr {$y0 + $s * 1.0}] [expr {-$x_bus}] [expr {-$x_bus}] bus] \
                [list [twin $upper] R [expr {$y0 + $s * 2.4}] [expr {-$x_bus}] [expr {-$x_bus}] bus]
        }
    }

    # dummy rows on one m4 ring, tied to vss beside the array
    set x_ring [expr {-$array_edge - 2.0}]
    foreach y [list [expr {$y_dummy_top + 15.55}] [expr {$y_dummy_bottom - 15.55}]] {
        rect m4 $x_ring [expr {$y - 0.25}] 0.0 [expr {$y + 0.25}]
        via3 [expr {$x_ring + 0.25}] $y
        rect m3 $x_bus [expr {$y - 0.4}] [expr {$x_ring + 0.25}] [expr {$y + 0.4}]
        if {!$flip} {
            lappend tracks [list vss L $y $x_bus $x_bus bus] [list vss R $y [expr {-$x_bus}] [expr {-$x_bus}] bus]
        }
    }
}
set flip 0

# spines: m4 columns beside the rows, a mirrored pair for every net that leaves its channel
# Each net in the left half gets a spine there if it has two tracks or a bus, and its twin gets
# the mirror image. The Cint buses take the outer spines and cross no other spine's via.
set edge [expr {max($row_edge, $array_edge + 3.5)}]
set counts {}
set buses {}
foreach track $tracks {
    lassign $track net side y xa xb kind
    if {$side ne "L"} continue
    dict incr counts $net
    if {$kind eq "bus" && [lsearch -exact $buses $net] < 0} {lappend buses $net}
}
set nets {}
dict for {net count} $counts {
    if {$count > 1 && [lsearch -exact $buses $net] < 0} {lappend nets $net}
}
lappend nets {*}$buses
set spines {}
set x [expr {-$edge - 3.0}]
foreach net $nets {
    dict set spines "$net L" $x
    dict set spines "[twin $net] R" [expr {-$x}]
    set x [expr {$x - 0.9}]
}

# Every net must come out as one piece: its tracks join at a spine, or meet their other half
# at the axis (across it or at a crossover) in one channel.
proc root {parent key} {
    while {[dict get $parent $key] ne $key} {set key [dict get $parent $key]}
    return $key
}

set pieces {}
foreach track $tracks {
    lassign $track net side y xa xb kind
    set key [expr {[dict exists $spines "$net $side"] ? "spine $side" : "$side $y"}]
    set axis [expr {$kind ne "bus" && $xa <= 0.6 && $xb >= -0.6 ? "axis $kind" : ""}]
    dict lappend pieces $net [list $key $axis]
}
dict for {net links} $pieces {
    set parent {}
    foreach link $links {
        foreach key $link {if {$key ne ""} {dict set parent $key $key}}
    }
    foreach link $links {
        lassign $link key axis
        if {$axis ne ""} {dict set parent [root $parent $key] [root $parent $axis]}
    }
    set roots {}
    foreach link $links {
        set top [root $parent [lindex $link 0]]
        if {[lsearch -exact $roots $top] < 0} {lappend roots $top}
    }
    if {[llength $roots] > 1} {error "$net is drawn in [llength $roots] pieces"}
}

foreach key [dict keys $spines] {
    lassign $key net side
    set x [dict get $spines $key]
    set ys {}
    foreach track $tracks {
        lassign $track name tside y
        if {$name eq $net && $tside eq $side} {lappend ys $y}
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

foreach track $tracks {
    lassign $track net side y xa xb kind
    if {[dict exists $spines "$net $side"]} {
        set x [dict get $spines "$net $side"]
        if {$kind eq "bus"} {
            if {$side eq "L"} {rect m3 $x [expr {$y - 0.4}] $xa [expr {$y + 0.4}]}
            if {$side eq "R"} {rect m3 $xb [expr {$y - 0.4}] $x [expr {$y + 0.4}]}
            via3 $x $y
            continue
        }
        via2 $x $y
        via3 $x $y
        if {$side eq "L"} {set xa $x} else {set xb $x}
    } elseif {$kind eq "bus"} {
        error "the bus of $net has no spine"
    }
    rect m2 [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
}

# ports, labelled on their first track
set index 0
foreach port {in_p in_n ph1 ph1_b ph2 ph2_b rst gm_en vcm ib_int ib_gm fold_p fold_n int_p int_n vdd vss} {
    incr index
    set found 0
    foreach track $tracks {
        lassign $track net side y xa xb kind
        if {$net ne $port || $kind eq "bus"} continue
        box [f $xa]um [f [expr {$y - 0.15}]]um [f [expr {$xa + 0.3}]]um [f [expr {$y + 0.15}]]um
        label $port c metal2
        port make $index
        set found 1
        break
    }
    if {!$found} {error "port $port has no track"}
}

select top cell
expand
gds write build/rrl_core.gds
quit -noprompt
