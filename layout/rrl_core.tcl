# rrl_core: CH3, Rint and Cint, integrator and gm, drawn from the kit's device generators

drc off
units microns
snap internal
cellname create rrl_core
load rrl_core

# geometry helpers, in um

proc f {value} {return [format %.3f $value]}

proc rect {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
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
proc place {name type x y params} {
    box 0 0 0 0
    if {[magic::gencell sky130::sky130_fd_pr__$type $name {*}$params] != 0} {
        error "gencell failed for $name"
    }
    set def [instance list celldef $name]
    select cell $name
    delete
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $def child 0 0
    identify $name
}

# device rows
# MOS: {kind name w l d g s}, resistor: {res name l a b}, capacitor: {cap name w l top bottom}
# Pin convention: s is the left strip, d the right strip, g the top gate contact.
# The offsets below are those of the kit's generators for one finger with a guard ring
# (MOS), a 0.35 um res_high_po and a single MIM unit. Devices in a row share the bottom
# edge of their guard rings, so one m1 rail ties every body.

set mos_kinds {nfet nfet_01v8 nfetl nfet_01v8_lvt pfet pfet_01v8 pfetl pfet_01v8_lvt}

# pins: {net x y layer}, gathered for the channel under each row
proc draw_row {entries x0 base well} {
    global mos_kinds
    set pins {}
    set x $x0
    set top $base
    foreach entry $entries {
        set kind [lindex $entry 0]
        set name [lindex $entry 1]
        if {$kind eq "gap"} {
            set x [expr {$x + $name}]
            continue
        }
        if {[dict exists $mos_kinds $kind]} {
            lassign $entry kind name w l d g s
            set type [dict get $mos_kinds $kind]
            set p [string match p* $kind]
            set hw [expr {$l / 2.0 + ($p ? 0.98 : 0.925)}]
            set hh [expr {$w / 2.0 + ($p ? 1.095 : 0.995)}]
            set cx [expr {$x + $hw}]
            set cy [expr {$base + $w / 2.0 + ($p ? 0.945 : 0.9)}]
            place $name $type $cx $cy [list w $w l $l nf 1 guard 1 viagb 100]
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
            lappend pins [list $s $xs $ys m3] [list $d $xd $yd m3] [list $g $cx $yg m3]
        } elseif {$kind eq "res"} {
            lassign $entry kind name l a b
            set hw 0.95
            set hh [expr {$l / 2.0 + 2.855}]
            set cx [expr {$x + $hw}]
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
            lappend pins [list $a [expr {$cx - 0.45}] $ya m3] [list $b [expr {$cx + 0.45}] $yb m3]
        } elseif {$kind eq "cap"} {
            lassign $entry kind name w l upper lower
            set hw [expr {$w / 2.0 + 0.93}]
            set hh [expr {$l / 2.0 + 0.2}]
            set cx [expr {$x + $hw}]
            set cy [expr {$base + 1.0 + $hh}]
            place $name cap_mim_m3_1 $cx $cy [list w $w l $l]
            set yt [expr {$cy - $l / 2.0 + 0.195}]
            set yb [expr {$cy - $l / 2.0 - 0.14}]
            lappend pins [list $upper [expr {$cx - 0.73}] $yt m4] [list $lower [expr {$cx + $w / 2.0 + 0.67}] $yb m4]
        } else {
            error "unknown device kind $kind"
        }
        set top [expr {max($top, $cy + $hh)}]
        set x [expr {$x + 2.0 * $hw + 1.0}]
    }

    # body rail along the guard rings, with its own pin left of the row
    set net [expr {$well eq "p" ? "vdd" : "vss"}]
    rect m1 [expr {$x0 - 1.2}] $base [expr {$x - 1.0}] [expr {$base + 0.23}]
    via1 [expr {$x0 - 0.8}] [expr {$base + 0.115}]
    via2 [expr {$x0 - 0.8}] [expr {$base + 0.115}]
    lappend pins [list $net [expr {$x0 - 0.8}] [expr {$base + 0.115}] m3]
    if {$well eq "p"} {
        rect nwell [expr {$x0 - 1.5}] [expr {$base - 0.2}] [expr {$x - 0.7}] $top
    }
    return [list $pins $top]
}

# channel under a row: one m2 track per net, m3 (or m4) drops from the pins
set track_pitch 0.8
set tracks {}

proc draw_channel {pins ytop} {
    global track_pitch tracks
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set i 0
    foreach net $nets {
        set y [expr {$ytop - 0.8 - $i * $track_pitch}]
        set xmin 1e9
        set xmax -1e9
        foreach pin $pins {
            lassign $pin pnet px py layer
            if {$pnet ne $net} continue
            set xmin [expr {min($xmin, $px)}]
            set xmax [expr {max($xmax, $px)}]
            if {$layer eq "m3"} {
                rect m3 [expr {$px - 0.15}] $y [expr {$px + 0.15}] $py
            } else {
                rect m4 [expr {$px - 0.26}] $y [expr {$px + 0.26}] $py
                via3 $px $y
            }
            via2 $px $y
        }
        lappend tracks [list $net $y $xmin $xmax]
        incr i
    }
    return [expr {$ytop - 0.8 - $i * $track_pitch}]
}

proc row_height {entries} {
    global mos_kinds
    set height 0.0
    foreach entry $entries {
        lassign $entry kind name w l
        if {[dict exists $mos_kinds $kind]} {
            set h [expr {$w + ([string match p* $kind] ? 2.04 : 1.895)}]
        } elseif {$kind eq "res"} {
            set h [expr {$w + 5.615}]
        } elseif {$kind eq "cap"} {
            set h [expr {$l + 1.4}]
        } else {
            set h 0.0
        }
        set height [expr {max($height, $h)}]
    }
    return $height
}

# Draw the rows top down, each with its channel below.
proc draw_rows {rows} {
    set y 0.0
    foreach {well entries} $rows {
        set base [expr {$y - [row_height $entries]}]
        lassign [draw_row $entries 0.0 $base $well] pins top
        set y [expr {[draw_channel $pins [expr {$base - 1.0}]] - 2.0}]
    }
    return $y
}

# CH3 and the int_rc switches: pfets, then nfets
# The two halves of CH3 are mirror images about the middle of each row.
set pfets_ch3 {
    {pfetl xch3.xt1p 10 0.35 ch3_p vdd in_p}
    {pfetl xch3.xs1p 40 0.35 ch3_p ch3_g1_b in_p}
    {pfetl xch3.xc1p 40 0.35 ch3_n ch3_g2_b in_p}
    {pfetl xch3.xc2p 40 0.35 in_n ch3_g2_b ch3_p}
    {pfetl xch3.xs2p 40 0.35 in_n ch3_g1_b ch3_n}
    {pfetl xch3.xt2p 10 0.35 in_p vdd ch3_n}
    {gap 3}
    {pfet xch3.xg1n1 4 0.15 ch3_g1 ph1_b ch3_vdd_a1}
    {pfet xch3.xg1n2 4 0.15 ch3_vdd_a1 vss vdd}
    {pfet xch3.xg1a1 2 0.15 ch3_g1_b ph1 vdd}
    {pfet xch3.xg1a2 2 0.15 ch3_g1_b vdd vdd}
    {pfet xch3.xg2a2 2 0.15 ch3_g2_b vdd vdd}
    {pfet xch3.xg2a1 2 0.15 ch3_g2_b ph2 vdd}
    {pfet xch3.xg2n2 4 0.15 ch3_vdd_a2 vss vdd}
    {pfet xch3.xg2n1 4 0.15 ch3_g2 ph2_b ch3_vdd_a2}
    {gap 3}
    {pfet xrc.xip 1 0.15 rc_rst_b rst vdd}
    {pfetl xrc.xsp2 0.42 1 ix_p rc_rst_b int_n}
    {pfetl xrc.xsn2 0.42 1 ix_n rc_rst_b int_p}
}

set nfets_ch3 {
    {nfetl xch3.xt1n 8 0.15 ch3_p vss in_p}
    {nfetl xch3.xs1n 30 0.15 ch3_p ch3_g1 in_p}
    {nfetl xch3.xc1n 30 0.15 ch3_n ch3_g2 in_p}
    {nfetl xch3.xc2n 30 0.15 in_n ch3_g2 ch3_p}
    {nfetl xch3.xs2n 30 0.15 in_n ch3_g1 ch3_n}
    {nfetl xch3.xt2n 8 0.15 in_p vss ch3_n}
    {gap 3}
    {nfet xch3.xg1n3 1 0.15 ch3_g1 ph1_b vss}
    {nfet xch3.xg1n4 1 0.15 ch3_g1 vss vss}
    {nfet xch3.xg1a3 2 0.15 ch3_g1_b ph1 ch3_vss_a1}
    {nfet xch3.xg1a4 2 0.15 ch3_vss_a1 vdd vss}
    {nfet xch3.xg2a4 2 0.15 ch3_vss_a2 vdd vss}
    {nfet xch3.xg2a3 2 0.15 ch3_g2_b ph2 ch3_vss_a2}
    {nfet xch3.xg2n4 1 0.15 ch3_g2 vss vss}
    {nfet xch3.xg2n3 1 0.15 ch3_g2 ph2_b vss}
    {gap 3}
    {nfet xrc.xin 0.5 0.15 rc_rst_b rst vss}
    {nfetl xrc.xsp1 0.42 1 ix_p rst int_n}
    {nfetl xrc.xsn1 0.42 1 ix_n rst int_p}
}

# integrator and gm pfets
# The folding sources, like the CMFB sinks below, are one finger each, side by side and
# mirrored between shorted dummies. Split into narrower fingers to interleave them, they
# carry a different current in the kit's models and move the output common mode.
set pfets_integrator {
    {pfet xint.xpb 28 10 ib_int ib_int vdd}
    {pfet xint.xpt 14 10 int_nb ib_int vdd}
    {pfet xint.xpn 7 10 int_vcn ib_int vdd}
    {pfet xint.xpcd 0.42 5 int_vcp int_vcp vdd}
    {gap 2}
    {pfet xint.dummy3 48 10 vdd vdd vdd}
    {pfet xint.xm3 48 10 int_fold_a ib_int vdd}
    {pfet xint.xm4 48 10 vdd ib_int int_fold_b}
    {pfet xint.dummy4 48 10 vdd vdd vdd}
    {gap 2}
    {pfet xint.xm5 6 1 int_n int_vcp int_fold_a}
    {pfet xint.xm6 6 1 int_p int_vcp int_fold_b}
    {pfetl xint.xl1 2 2 int_cmx int_cmx vdd}
    {pfetl xint.xl2 2 2 int_cmy int_cmy vdd}
    {pfetl xint.xl3 2 2 int_ncm int_cmx vdd}
}

set pfets_gm {
    {pfetl xgm.xpb 8 2 ib_gm ib_gm vdd}
    {pfetl xgm.xpr 4 2 gm_bias_n ib_gm vdd}
    {pfet xgm.xpi 0.84 0.15 gm_en_b gm_en vdd}
    {pfetl xgm.xpsip 1 0.35 int_p gm_en_b gm_gate_p}
    {pfetl xgm.xpscp 1 0.35 vcm gm_en gm_gate_p}
    {pfetl xgm.xpscn 1 0.35 vcm gm_en gm_gate_n}
    {pfetl xgm.xpsin 1 0.35 int_n gm_en_b gm_gate_n}
    {pfetl xgm.xpdp 4 2 gm_drain_p gm_drain_p vdd}
    {pfetl xgm.xpmp 4 2 gm_mirror_p gm_drain_p vdd}
    {pfetl xgm.xpmn 4 2 gm_mirror_n gm_drain_n vdd}
    {pfetl xgm.xpdn 4 2 gm_drain_n gm_drain_n vdd}
}

# integrator and gm nfets
# Input pair: four units a side, common-centroid (ABBA BAAB) between shorted dummies.
set nfets_pair {
    {nfet xint.xnb 8 4 int_nb int_nb vss}
    {nfet xint.xncd 0.42 7 int_vcn int_vcn vss}
    {nfet xint.xnp 4 4 int_vcp int_nb vss}
    {nfet xint.xm0 32 4 int_tail int_nb vss}
    {gap 2}
    {nfetl xint.dummy1 15 6 vss vss vss}
    {nfetl xint.xm1a 15 6 int_fold_a ix_p int_tail}
    {nfetl xint.xm2a 15 6 int_fold_b ix_n int_tail}
    {nfetl xint.xm2b 15 6 int_fold_b ix_n int_tail}
    {nfetl xint.xm1b 15 6 int_fold_a ix_p int_tail}
    {nfetl xint.xm2c 15 6 int_fold_b ix_n int_tail}
    {nfetl xint.xm1c 15 6 int_fold_a ix_p int_tail}
    {nfetl xint.xm1d 15 6 int_fold_a ix_p int_tail}
    {nfetl xint.xm2d 15 6 int_fold_b ix_n int_tail}
    {nfetl xint.dummy2 15 6 vss vss vss}
}

set nfets_integrator {
    {nfet xint.xm7 4 1 int_n int_vcn int_sink_a}
    {nfet xint.xm8 4 1 int_p int_vcn int_sink_b}
    {nfet xint.dummy5 4 12 vss vss vss}
    {nfet xint.xm9 4 12 int_sink_a int_ncm vss}
    {nfet xint.xm10 4 12 vss int_ncm int_sink_b}
    {nfet xint.dummy6 4 12 vss vss vss}
    {nfet xint.xnc 4.75 12 int_ncm int_ncm vss}
    {gap 2}
    {nfetl xint.xc1 16 1 int_cmx int_p int_sa1}
    {nfetl xint.xc2 16 1 int_cmy vcm int_sa2}
    {nfetl xint.xc4 16 1 int_cmy vcm int_sb2}
    {nfetl xint.xc3 16 1 int_cmx int_n int_sb1}
    {nfet xint.xt1 6 4 int_sa1 int_nb vss}
    {nfet xint.xt2 6 4 int_sa2 int_nb vss}
    {nfet xint.xt4 6 4 int_sb2 int_nb vss}
    {nfet xint.xt3 6 4 int_sb1 int_nb vss}
    {gap 2}
    {cap xint.xcc 15 15 int_p int_n}
}

set nfets_gm {
    {nfet xgm.xnr 4 2 gm_bias_n gm_bias_n vss}
    {nfet xgm.xni 0.42 0.15 gm_en_b gm_en vss}
    {nfetl xgm.xnsip 1 0.15 int_p gm_en gm_gate_p}
    {nfetl xgm.xnscp 1 0.15 vcm gm_en_b gm_gate_p}
    {nfetl xgm.xnscn 1 0.15 vcm gm_en_b gm_gate_n}
    {nfetl xgm.xnsin 1 0.15 int_n gm_en gm_gate_n}
    {nfetl xgm.xnmp 8 1 gm_drain_p gm_gate_p gm_source_p}
    {nfetl xgm.xnmn 8 1 gm_drain_n gm_gate_n gm_source_n}
    {nfet xgm.xntp 4 2 gm_source_p gm_bias_n vss}
    {nfet xgm.xntn 4 2 gm_source_n gm_bias_n vss}
    {nfet xgm.xnqp 2 4 gm_mirror_p gm_mirror_p vss}
    {nfet xgm.xnop 2 4 fold_n gm_mirror_p vss}
    {nfet xgm.xnon 2 4 fold_p gm_mirror_n vss}
    {nfet xgm.xnqn 2 4 gm_mirror_n gm_mirror_n vss}
}

# resistors: the two Rint strings side by side between shorted dummies, then the CMFB
# and degeneration strings
set resistors {{res xrc.dummy_left 199 vss vss}}
for {set i 0} {$i < 10} {incr i} {
    set from [expr {$i == 0 ? "ch3_p" : "rc_rp$i"}]
    set to [expr {$i == 9 ? "ix_p" : "rc_rp[expr {$i + 1}]"}]
    lappend resistors [list res xrc.xrp$i 199 $from $to]
    set from [expr {$i == 0 ? "ch3_n" : "rc_rn$i"}]
    set to [expr {$i == 9 ? "ix_n" : "rc_rn[expr {$i + 1}]"}]
    lappend resistors [list res xrc.xrn$i 199 $from $to]
}
lappend resistors {res xrc.dummy_right 199 vss vss} {gap 3}
# The 600 um CMFB resistors are drawn as three 200 um segments each.
lappend resistors \
    {res xint.xra0 200 int_sa1 int_ra1} {res xint.xrb0 200 int_sb1 int_rb1} \
    {res xint.xra1 200 int_ra1 int_ra2} {res xint.xrb1 200 int_rb1 int_rb2} \
    {res xint.xra2 200 int_ra2 int_sa2} {res xint.xrb2 200 int_rb2 int_sb2} \
    {gap 3}
for {set i 1} {$i <= 7} {incr i} {
    set from [expr {$i == 1 ? "gm_source_p" : "gm_deg[expr {$i - 1}]"}]
    set to [expr {$i == 7 ? "gm_source_n" : "gm_deg$i"}]
    lappend resistors [list res xgm.xrd$i 85 $from $to]
}

draw_rows [list \
    p [concat $pfets_ch3 {{gap 3}} $pfets_integrator] \
    n [concat $nfets_ch3 {{gap 3}} $nfets_pair] \
    p $pfets_gm \
    n [concat $nfets_integrator {{gap 3}} $nfets_gm] \
    n $resistors]

# spines: one m4 column left of the rows for every net that leaves its channel
# The Cint buses come in from the array on the far left, so their nets take the
# last spines and cross no other.
set buses {int_n ix_p int_p ix_n}
set nets {}
foreach track $tracks {
    set net [lindex $track 0]
    if {[lsearch -exact $nets $net] < 0 && [lsearch -exact $buses $net] < 0} {lappend nets $net}
}
lappend nets {*}$buses
set spine_x -3.0
set spines {}
foreach net $nets {
    set count [expr {[lsearch -exact $buses $net] >= 0}]
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {incr count}
    }
    if {$count > 1} {
        dict set spines $net $spine_x
        set spine_x [expr {$spine_x - 0.9}]
    }
}

# Cint array
# Four columns of eleven units, ABBA, between a dummy column on each side and a dummy
# row above and below. Each column's units share both plates (the generator's ny array).
# Side A (ix_p over int_n) and side B (ix_n over int_p) are joined by buses in the
# corridors above and below the columns: bottom plates on m3, top plates on m4.
set pitch 34.0
set half 173.8
set x_right [expr {$spine_x - 2.0}]
set x_first [expr {$x_right - 15.93 - 5 * $pitch}]
set bus_exit [expr {$x_right + 1.0}]

# Shift the array down until no bus passes a via of an earlier spine.
proc bus_levels {y_top} {
    set y_col_top [expr {$y_top - 36.0}]
    set y_col_bottom [expr {$y_col_top - 2 * 173.8}]
    return [list int_n [expr {$y_col_top + 1.0}] ix_p [expr {$y_col_top + 2.4}] \
        int_p [expr {$y_col_bottom - 1.0}] ix_n [expr {$y_col_bottom - 2.4}]]
}
set y_top 0.0
for {set step 0} {$step < 40} {incr step} {
    set clear 1
    foreach {net y} [bus_levels $y_top] {
        foreach track $tracks {
            set other [lindex $track 0]
            if {$other eq $net || [lsearch -exact $buses $other] < 0} continue
            if {abs([lindex $track 1] - $y) < 1.0} {set clear 0}
        }
    }
    if {$clear} break
    set y_top [expr {$y_top - 0.5}]
}
if {!$clear} {error "no clear level for the Cint buses"}

set y_dummy_top [expr {$y_top - 16.0}]
set y_col_top [expr {$y_top - 36.0}]
set y_mid [expr {$y_col_top - $half}]
set y_col_bottom [expr {$y_mid - $half}]
set y_dummy_bottom [expr {$y_col_bottom - 20.0}]

proc short_dummy {x y side} {
    # top plate out through the edge, over to the bottom-plate strip
    set s [expr {$side eq "top" ? 1 : -1}]
    rect m4 [expr {$x - 0.99}] [expr {$y + $s * 14.5}] [expr {$x - 0.47}] [expr {$y + $s * 15.8}]
    rect m4 [expr {$x - 0.99}] [expr {$y + $s * 15.3}] [expr {$x + 15.93}] [expr {$y + $s * 15.8}]
    rect m4 [expr {$x + 15.41}] [expr {$y + $s * 15.0}] [expr {$x + 15.93}] [expr {$y + $s * 15.8}]
}

for {set c 0} {$c < 6} {incr c} {
    set x [expr {$x_first + $c * $pitch}]
    place xrc.dummy_top$c cap_mim_m3_1 $x $y_dummy_top {w 30 l 30}
    short_dummy $x $y_dummy_top top
    place xrc.dummy_bottom$c cap_mim_m3_1 $x $y_dummy_bottom {w 30 l 30}
    short_dummy $x $y_dummy_bottom bottom
    if {$c == 0 || $c == 5} {
        place xrc.dummy_column$c cap_mim_m3_1 $x $y_mid {w 30 l 30 ny 11}
        rect m4 [expr {$x - 0.99}] $y_col_top [expr {$x + 15.93}] [expr {$y_col_top + 0.5}]
    } elseif {$c == 1 || $c == 4} {
        place xrc.xcp_column$c cap_mim_m3_1 $x $y_mid {w 30 l 30 ny 11}
        rect m3 [expr {$x - 5.0}] [expr {$y_col_top - 0.6}] [expr {$x + 5.0}] [expr {$y_col_top + 1.4}]
        rect m4 [expr {$x - 0.99}] $y_col_top [expr {$x - 0.47}] [expr {$y_col_top + 2.8}]
    } else {
        place xrc.xcn_column$c cap_mim_m3_1 $x $y_mid {w 30 l 30 ny 11}
        rect m3 [expr {$x - 5.0}] [expr {$y_col_bottom - 1.4}] [expr {$x + 5.0}] [expr {$y_col_bottom + 0.6}]
        rect m4 [expr {$x - 0.99}] [expr {$y_col_bottom - 2.8}] [expr {$x - 0.47}] $y_col_bottom
    }
}

# buses: int_n and int_p on m3, ix_p and ix_n on m4, which drop to m3 right of the array
set bus_start [expr {$x_first + $pitch - 6.0}]
foreach {net y} [bus_levels $y_top] {
    set x [dict get $spines $net]
    if {$net eq "ix_p" || $net eq "ix_n"} {
        rect m4 $bus_start [expr {$y - 0.4}] [expr {$bus_exit + 0.25}] [expr {$y + 0.4}]
        via3 $bus_exit $y
        rect m3 [expr {$bus_exit - 0.25}] [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    } else {
        rect m3 $bus_start [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    }
    via3 $x $y
    lappend tracks [list $net $y $x $x bus]
}

# dummy plates to vss
# The top row, the left column and the bottom row share one m4 ring; the right column,
# boxed in by the buses, has its own tie.
set x_last [expr {$x_first + 5 * $pitch}]
rect m4 [expr {$x_first - 0.99}] [expr {$y_dummy_top + 15.3}] [expr {$x_last + 15.93}] [expr {$y_dummy_top + 15.8}]
rect m4 [expr {$x_first - 0.99}] [expr {$y_dummy_bottom - 15.8}] [expr {$x_last + 15.93}] [expr {$y_dummy_bottom - 15.3}]
rect m4 [expr {$x_first + 15.41}] [expr {$y_dummy_top - 15.0}] [expr {$x_first + 15.93}] $y_col_top
rect m4 [expr {$x_first + 15.41}] $y_col_bottom [expr {$x_first + 15.93}] [expr {$y_dummy_bottom + 15.0}]

proc clear_level {y} {
    global tracks
    for {set step 0} {$step < 40} {incr step} {
        set clear 1
        foreach track $tracks {
            if {abs([lindex $track 1] - $y) < 1.0} {set clear 0}
        }
        if {$clear} {return $y}
        set y [expr {$y + 0.5}]
    }
    error "no clear level for a dummy tie near $y"
}

set x [dict get $spines vss]
foreach y [list [expr {$y_dummy_bottom - 10.0}] $y_mid] {
    set y [clear_level $y]
    via3 [expr {$x_last + 15.67}] $y
    rect m3 [expr {$x_last + 15.67}] [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    via3 $x $y
    lappend tracks [list vss $y $x $x bus]
}

foreach net [dict keys $spines] {
    set x [dict get $spines $net]
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {lappend ys [lindex $track 1]}
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

foreach track $tracks {
    lassign $track net y xmin xmax kind
    if {$kind eq "bus"} continue
    if {[dict exists $spines $net]} {
        set xmin [dict get $spines $net]
        via2 $xmin $y
        via3 $xmin $y
    }
    rect m2 [expr {$xmin - 0.15}] [expr {$y - 0.15}] [expr {$xmax + 0.15}] [expr {$y + 0.15}]
}

# ports, labelled on their first track
set index 0
foreach port {in_p in_n ph1 ph1_b ph2 ph2_b rst gm_en vcm ib_int ib_gm fold_p fold_n int_p int_n vdd vss} {
    incr index
    foreach track $tracks {
        lassign $track net y xmin xmax
        if {$net ne $port} continue
        box [f $xmin]um [f [expr {$y - 0.15}]]um [f [expr {$xmin + 0.3}]]um [f [expr {$y + 0.15}]]um
        label $port c metal2
        port make $index
        break
    }
}

select top cell
expand
gds write build/rrl_core.gds
quit -noprompt
