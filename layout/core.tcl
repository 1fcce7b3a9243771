# ============================================================================
# core.tcl   drawn core: detector pair, input choppers and pairs
# ============================================================================

# ============================================================================
# Detector and twin
# ============================================================================

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# microns to Magic internal units (5 nm)
proc det_u {um} {
    return [expr {int(round($um * 200.0))}]
}

proc det_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [det_u $x1] [det_u $y1] [det_u $x2] [det_u $y2]
}

proc det_rect {layer x1 y1 x2 y2} {
    det_box $x1 $y1 $x2 $y2
    paint $layer
}

# stacked vias on one rectangle, from metal level low to metal level high
proc det_via {x1 y1 x2 y2 low high} {
    det_box $x1 $y1 $x2 $y2
    for {set level $low} {$level < $high} {incr level} {
        paint via$level
    }
}

# substrate tap strip: p+ diffusion, contacts, local interconnect and metal 1
proc det_tap {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    det_rect psd $x1 $y1 $x2 $y2
    det_rect m1 $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        det_rect li  [expr {$x1 + 0.1}] [expr {$ym - 0.17}] [expr {$x2 - 0.1}] [expr {$ym + 0.17}]
        det_rect psc [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        det_rect mcon [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
    } else {
        det_rect li  [expr {$xm - 0.17}] [expr {$y1 + 0.1}] [expr {$xm + 0.17}] [expr {$y2 - 0.1}]
        det_rect psc [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        det_rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]
    }
}

# metal pad from level low to level high with vias inset by 0.1 um
proc det_stack {x1 y1 x2 y2 low high} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    for {set level $low} {$level <= $high} {incr level} {
        det_rect m$level $x1 $y1 $x2 $y2
    }
    det_via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] $low $high
}

# mirrored drawing: dx counts outwards from the axis, side is -1 (A) or 1 (B)
proc det_x {side dx} {
    return [expr {$::det_axis + $side * $dx}]
}

proc det_mrect {layer side dx1 y1 dx2 y2} {
    det_rect $layer [det_x $side $dx1] $y1 [det_x $side $dx2] $y2
}

proc det_mvia {side dx1 y1 dx2 y2} {
    det_via [det_x $side $dx1] $y1 [det_x $side $dx2] $y2 1 2
}

proc det_mstack {side dx1 y1 dx2 y2 low high} {
    det_stack [det_x $side $dx1] $y1 [det_x $side $dx2] $y2 $low $high
}

# kit device centred on (x, y); flip mirrors it left to right
proc det_place {device name x y flip args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$flip} {
        sideways
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {[det_u $x] - ($x2 - $x1) / 2}] [expr {[det_u $y] - ($y2 - $y1) / 2}]
    select clear
}

# 2 x 2 MIM units of side a, columns c0 and c1, rows y0 and y1: each
# column's top plates joined on metal 4, the bottom plates on one metal 3 frame
proc det_mim_quad {side flip name a c0 c1 y0 y1} {
    set h [expr {$a / 2.0}]
    set n 0
    foreach c [list $c0 $c1] {
        foreach y [list $y0 $y1] {
            incr n
            det_place sky130_fd_pr__cap_mim_m3_1 $name$n [det_x $side $c] $y $flip w $a l $a
        }
        det_mrect m4 $side [expr {$c - $h + 0.925}] [expr {$y0 + $h - 0.3}] [expr {$c + $h + 0.535}] [expr {$y1 - $h + 0.3}]
    }
    det_mrect m3 $side [expr {$c1 - $h - 0.93}] [expr {$y0 - $h - 0.2}] [expr {$c0 + $h + 0.93}] [expr {$y1 + $h + 0.2}]
}

proc det_label {name layer x1 y1 x2 y2 index} {
    det_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_detector {} {

    # device sizes (um)
    set mos_w        5
    set mos_l        0.15
    set mos_nf       20
    set blk_side     19
    set cc_side      19.3
    set pad_side     3.8
    set video_side   15.7
    set ra_w         10
    set ra_l         6
    set rg_l         41.38
    set rg_count     29
    set riso_l       19
    set shunt_w      7.5
    set shunt_l      3

    # floorplan (um); dx counts outwards from the axis between the branches
    set half         50.0
    set height       157.0
    set ring_w       1.2
    set unit_pitch   11.2
    set row_pitch    8.2
    set row1_order   {D A B A B D}
    set row2_order   {D B A B A D}
    set ty           55.9
    set strap        {44.5 47.4}
    set blk_y0       12.4
    set cc_y0        77.5
    set cap_gap_x    1.2
    set cap_gap_y    1.5
    set cap_inner    1.5
    set small_inner  1.07
    set ra_dx        42.66
    set rg_inner     23.5
    set rg_y         130.69
    set riso_dx      21.0
    set riso_y       121.75
    set pad_y        114.8
    set video_y      128.8
    set vdet_y       {152.3 152.9}
    set vref_y       {153.3 153.9}
    set vgb_y        {154.4 155.0}

    cellname create core_detector
    load core_detector
    units internal
    snap internal
    set ::det_axis $half
    set xc $half
    set width [expr {2 * $half}]

    # ------------------------------------------------------------------
    # guard ring and VSS strap
    # ------------------------------------------------------------------

    set top_in [expr {$height - $ring_w}]
    det_tap 0 0 $width $ring_w
    det_tap 0 $top_in $width $height
    det_tap 0 $ring_w $ring_w $top_in
    det_tap [expr {$width - $ring_w}] $ring_w $width $top_in

    lassign $strap s1 s2
    foreach layer {m1 m2 m3} {
        det_rect $layer 0 $s1 $width $s2
    }
    det_via [expr {$ring_w + 0.3}] [expr {$s1 + 0.2}] [expr {$width - $ring_w - 0.3}] [expr {$s2 - 0.2}] 1 3

    # ------------------------------------------------------------------
    # device rows
    # ------------------------------------------------------------------

    set y1 [expr {$ty + $row_pitch / 2.0}]
    set y2 [expr {$ty - $row_pitch / 2.0}]
    set gap_top [expr {$y1 - 2.89}]
    set gap_bot [expr {$y2 + 2.89}]
    set ncol [llength $row1_order]
    set hx [expr {($ncol - 1) * $unit_pitch / 2.0 + 5.46}]
    set xfirst [expr {$xc - ($ncol - 1) * $unit_pitch / 2.0}]
    set xl [expr {$xc - $hx}]
    set xr [expr {$xc + $hx}]

    # gate tracks between the rows
    set gtrack(A) [list [expr {$gap_top - 0.8}] [expr {$gap_top - 0.4}]]
    set gtrack(B) [list [expr {$gap_top - 2.0}] [expr {$gap_top - 1.6}]]

    # drain tracks as offsets into the drain half; both nets get one near and one far track
    set near {0.25 0.85}
    set far  {1.75 2.35}
    set dtrack(1,A) $far
    set dtrack(1,B) $near
    set dtrack(2,A) $near
    set dtrack(2,B) $far

    set count(A) 0
    set count(B) 0
    set count(D) 0
    foreach row {1 2} order [list $row1_order $row2_order] uy [list $y1 $y2] {
        # drains face the gap between the rows
        set dside [expr {$row == 1 ? -1 : 1}]
        for {set col 0} {$col < $ncol} {incr col} {
            set net [lindex $order $col]
            set ux [expr {$xfirst + $col * $unit_pitch}]
            incr count($net)
            # Metal 1 covers each strip only on the half where it is tapped, so that
            # drain and source strips do not run side by side; this takes most of the
            # strip-to-strip capacitance off the drain.
            if {$net eq "D"} {
                set cover {viasrc 100 viadrn 100}
            } elseif {$dside < 0} {
                set cover {viasrc +50 viadrn -50}
            } else {
                set cover {viasrc -50 viadrn +50}
            }
            det_place sky130_fd_pr__nfet_01v8_lvt m[string tolower $net]$count($net) \
                $ux $uy 0 w $mos_w l $mos_l nf $mos_nf guard 0 {*}$cover

            # gate ring
            det_rect m1 [expr {$ux - 5.46}] [expr {$uy + 2.66}] [expr {$ux + 5.46}] [expr {$uy + 2.89}]
            det_rect m1 [expr {$ux - 5.46}] [expr {$uy - 2.89}] [expr {$ux + 5.46}] [expr {$uy - 2.66}]
            det_rect m1 [expr {$ux - 5.46}] [expr {$uy - 2.89}] [expr {$ux - 5.16}] [expr {$uy + 2.89}]
            det_rect m1 [expr {$ux + 5.16}] [expr {$uy - 2.89}] [expr {$ux + 5.46}] [expr {$uy + 2.89}]

            if {$net eq "D"} {
                # dummy: drain, gate and source all on VSS
                for {set k 0} {$k <= $mos_nf} {incr k} {
                    set sx [expr {$ux - 4.8 + 0.48 * $k}]
                    det_rect m1 [expr {$sx - 0.145}] [expr {$uy - 2.35}] [expr {$sx + 0.145}] [expr {$uy + 2.35}]
                    det_via [expr {$sx - 0.13}] [expr {$uy - 2.2}] [expr {$sx + 0.13}] [expr {$uy - 0.4}] 1 2
                    det_via [expr {$sx - 0.13}] [expr {$uy + 0.4}] [expr {$sx + 0.13}] [expr {$uy + 2.2}] 1 2
                }
                det_rect m2 [expr {$ux - 4.95}] [expr {$uy - 2.35}] [expr {$ux + 4.95}] [expr {$uy + 2.35}]
                det_rect m1 [expr {$ux - 5.46}] [expr {$uy - $dside * 2.89}] [expr {$ux + 5.46}] [expr {$uy - $dside * 3.3}]
                continue
            }

            # strips: even ones are sources, tapped on the VSS half; odd ones are
            # drains, tapped under their own drain track only
            lassign $dtrack($row,$net) t1 t2
            for {set k 0} {$k <= $mos_nf} {incr k} {
                set sx [expr {$ux - 4.8 + 0.48 * $k}]
                if {$k % 2 == 1} {
                    set v1 [expr {$uy + $dside * $t1}]
                    set v2 [expr {$uy + $dside * $t2}]
                    det_rect m1 [expr {$sx - 0.145}] $v1 [expr {$sx + 0.145}] $v2
                    det_via [expr {$sx - 0.13}] [expr {$uy + $dside * ($t1 + 0.05)}] \
                            [expr {$sx + 0.13}] [expr {$uy + $dside * ($t2 - 0.05)}] 1 2
                } else {
                    det_rect m1 [expr {$sx - 0.145}] [expr {$uy - $dside * 0.35}] [expr {$sx + 0.145}] [expr {$uy - $dside * 2.3}]
                    det_via [expr {$sx - 0.13}] [expr {$uy - $dside * 0.4}] [expr {$sx + 0.13}] [expr {$uy - $dside * 2.2}] 1 2
                }
            }

            # drain bar under its own track only, and its via to the track
            det_rect m2 [expr {$ux - 4.95}] [expr {$uy + $dside * $t1}] [expr {$ux + 4.95}] [expr {$uy + $dside * $t2}]
            det_via [expr {$ux - 4.8}] [expr {$uy + $dside * ($t1 + 0.05)}] \
                    [expr {$ux + 4.8}] [expr {$uy + $dside * ($t2 - 0.05)}] 2 3

            # gate stub to its track
            lassign $gtrack($net) g1 g2
            if {$row == 1} {
                set sx [expr {$ux - 2.5}]
                det_rect m1 [expr {$sx - 0.25}] [expr {$g1 - 0.1}] [expr {$sx + 0.25}] $gap_top
            } else {
                set sx [expr {$ux + 2.5}]
                det_rect m1 [expr {$sx - 0.25}] $gap_bot [expr {$sx + 0.25}] [expr {$g2 + 0.1}]
            }
            det_via [expr {$sx - 0.13}] [expr {$g1 + 0.05}] [expr {$sx + 0.13}] [expr {$g2 - 0.05}] 1 2
        }
    }

    # gate tracks: GA leaves on the left, GB on the right
    lassign $gtrack(A) g1 g2
    det_rect m2 [expr {$xl - 3.2}] $g1 $xr $g2
    lassign $gtrack(B) g1 g2
    det_rect m2 $xl $g1 [expr {$xr + 3.2}] $g2

    # drain tracks: DA joins on the left, DB on the right
    foreach row {1 2} uy [list $y1 $y2] {
        set dside [expr {$row == 1 ? -1 : 1}]
        lassign $dtrack($row,A) t1 t2
        det_rect m3 [expr {$xl - 2.0}] [expr {$uy + $dside * $t1}] $xr [expr {$uy + $dside * $t2}]
        lassign $dtrack($row,B) t1 t2
        det_rect m3 $xl [expr {$uy + $dside * $t1}] [expr {$xr + 2.0}] [expr {$uy + $dside * $t2}]
    }

    # source bars and taps
    det_rect m2 [expr {$xfirst - 4.95}] [expr {$y1 + 0.25}] [expr {$xr - 0.41}] [expr {$y1 + 3.8}]
    det_rect m2 [expr {$xfirst - 4.95}] [expr {$y2 - 3.8}] [expr {$xr - 0.41}] [expr {$y2 - 0.25}]
    det_tap [expr {$xl - 1.0}] [expr {$y1 + 3.3}] [expr {$xr + 1.0}] [expr {$y1 + 3.8}]
    det_tap [expr {$xl - 1.0}] [expr {$y2 - 3.8}] [expr {$xr + 1.0}] [expr {$y2 - 3.3}]
    det_tap [expr {$xl - 1.0}] [expr {$y2 - 3.3}] [expr {$xl - 0.5}] [expr {$y1 + 3.3}]
    det_tap [expr {$xr + 0.5}] [expr {$y2 - 3.3}] [expr {$xr + 1.0}] [expr {$y1 + 3.3}]
    det_via [expr {$xfirst - 4.8}] [expr {$y1 + 3.4}] [expr {$xr - 0.6}] [expr {$y1 + 3.7}] 1 2
    det_via [expr {$xfirst - 4.8}] [expr {$y2 - 3.7}] [expr {$xr - 0.6}] [expr {$y2 - 3.4}] 1 2
    det_rect m2 [expr {$xfirst - 4.95}] [expr {$s2 - 0.1}] [expr {$xr - 0.41}] [expr {$y2 - 3.7}]

    # ------------------------------------------------------------------
    # passives, one branch on each side of the axis
    # ------------------------------------------------------------------

    set blk_c1 [expr {$cap_inner + $blk_side / 2.0 + 0.93}]
    set blk_c0 [expr {$blk_c1 + $blk_side + 1.86 + $cap_gap_x}]
    set blk_y1 [expr {$blk_y0 + $blk_side + 0.4 + $cap_gap_y}]
    set cc_c1  [expr {$cap_inner + $cc_side / 2.0 + 0.93}]
    set cc_c0  [expr {$cc_c1 + $cc_side + 1.86 + $cap_gap_x}]
    set cc_y1  [expr {$cc_y0 + $cc_side + 0.4 + $cap_gap_y}]
    set pad_c  [expr {$small_inner + $pad_side / 2.0 + 0.93}]
    set video_c [expr {$small_inner + $video_side / 2.0 + 0.93}]
    set riso_hl [expr {($riso_l - 0.16) / 2.0}]
    set rg_width [expr {0.35 + 0.83 * ($rg_count - 1)}]
    set rg_height $rg_l

    foreach branch {A B} side {-1 1} {
        set flip [expr {$side == 1}]
        set low [string tolower $branch]

        # DC block: bottom plates on RFIN (A) or VSS (B), top plates on na/nb
        set h [expr {$blk_side / 2.0}]
        det_mim_quad $side $flip cb$low $blk_side $blk_c0 $blk_c1 $blk_y0 $blk_y1
        foreach c [list $blk_c0 $blk_c1] {
            det_mrect m4 $side [expr {$c - $h + 0.925}] [expr {$blk_y1 + $h - 0.3}] [expr {$c + $h + 0.535}] [expr {$blk_y1 + $h + 0.7}]
        }
        det_mrect m3 $side [expr {$blk_c0 + $h + 0.93}] [expr {$blk_y0 - 5.0}] $half [expr {$blk_y1 + 5.0}]
        det_mrect m4 $side [expr {$blk_c1 - $h + 0.925}] [expr {$blk_y1 + $h + 0.5}] [expr {$ra_dx + $ra_w / 2.0}] [expr {$blk_y1 + $h + 2.5}]

        # attenuator: na/nb at the bottom head, da/db at the top head
        det_place sky130_fd_pr__res_generic_po ra$low [det_x $side $ra_dx] $ty $flip w $ra_w l $ra_l guard 0
        set ra1 [expr {$ra_dx - $ra_w / 2.0}]
        set ra2 [expr {$ra_dx + $ra_w / 2.0}]
        det_mstack $side [expr {$ra1 + 0.02}] [expr {$ty - 5.1}] [expr {$ra2 - 0.02}] [expr {$ty - 3.055}] 1 4
        det_mrect m4 $side $ra1 [expr {$blk_y1 + $h + 0.5}] $ra2 [expr {$ty - 3.1}]
        det_mstack $side [expr {$ra1 + 0.02}] [expr {$ty + 3.055}] [expr {$ra2 - 0.02}] [expr {$ty + 5.1}] 1 3

        # drain: strap from the device rows, bridge from the attenuator, both up to the Cc plate
        set cc_bottom [expr {$cc_y0 - $cc_side / 2.0 - 0.2}]
        det_mrect m3 $side [expr {$hx + 0.4}] [expr {$y2 + 0.25}] [expr {$hx + 2.0}] $cc_bottom
        det_mrect m3 $side [expr {$hx + 0.4}] [expr {$ty + 3.055}] $ra1 [expr {$ty + 5.1}]
        det_mrect m3 $side $ra1 [expr {$ty + 3.055}] [expr {$cc_c0 + $cc_side / 2.0 + 0.5}] $cc_bottom

        # gate: track up to the bus under the Cc array
        set bus1 [expr {$cc_y0 - $cc_side / 2.0 - 3.35}]
        set bus2 [expr {$cc_y0 - $cc_side / 2.0 - 1.35}]
        lassign $gtrack($branch) g1 g2
        det_mrect m2 $side [expr {$hx + 2.6}] $g1 [expr {$hx + 3.2}] [expr {$bus2 - 0.1}]
        det_mstack $side [expr {$hx + 2.3}] [expr {$bus1 + 0.1}] [expr {$hx + 3.5}] [expr {$bus2 - 0.1}] 2 4

        # coupling cap: bottom plates on da/db, top plates on ga/gb
        set h [expr {$cc_side / 2.0}]
        det_mim_quad $side $flip cc$low $cc_side $cc_c0 $cc_c1 $cc_y0 $cc_y1
        foreach c [list $cc_c0 $cc_c1] {
            det_mrect m4 $side [expr {$c - $h + 0.925}] [expr {$bus2 - 0.1}] [expr {$c + $h + 0.535}] [expr {$cc_y0 - $h + 0.3}]
        }
        det_mrect m4 $side [expr {$cc_c1 - $h + 0.925}] $bus1 [expr {$cc_c0 + $h + 0.535}] $bus2

        # drain pad and video cap: bottom plates on VSS
        set cc_top [expr {$cc_y1 + $h + 0.2}]
        det_place sky130_fd_pr__cap_mim_m3_1 cp$low [det_x $side $pad_c] $pad_y $flip w $pad_side l $pad_side
        det_place sky130_fd_pr__cap_mim_m3_1 cv$low [det_x $side $video_c] $video_y $flip w $video_side l $video_side
        set ph [expr {$pad_side / 2.0}]
        set vh [expr {$video_side / 2.0}]
        det_mrect m3 $side $small_inner [expr {$pad_y + $ph}] [expr {$pad_c + $ph + 0.93}] [expr {$video_y - $vh}]

        # da/db shelf from the Cc strip to the pad and the isolation resistor
        det_mrect m4 $side 0.8 [expr {$cc_y1 + $h - 1.4}] 2.9 [expr {$cc_top + 1.3}]
        det_mrect m4 $side 0.8 [expr {$cc_top + 0.1}] [expr {$pad_c + $ph + 0.535}] [expr {$cc_top + 1.3}]
        det_mrect m4 $side [expr {$pad_c - $ph + 0.925}] [expr {$cc_top + 1.3}] [expr {$pad_c + $ph + 0.535}] [expr {$pad_y - $ph + 0.5}]

        # isolation resistor: da/db at the bottom, vdet/vref at the top
        det_place sky130_fd_pr__res_high_po_0p35 ri$low [det_x $side $riso_dx] $riso_y $flip l $riso_l guard 0
        set rb1 [expr {$riso_y - $riso_hl - 2.13}]
        set rb2 [expr {$riso_y - $riso_hl - 0.025}]
        set rt1 [expr {$riso_y + $riso_hl + 0.025}]
        set rt2 [expr {$riso_y + $riso_hl + 2.13}]
        det_mstack $side [expr {$riso_dx - 0.35}] $rb1 [expr {$riso_dx + 0.35}] $rb2 1 4
        det_mstack $side [expr {$riso_dx - 0.35}] $rt1 [expr {$riso_dx + 0.35}] $rt2 1 4
        det_mrect m4 $side [expr {$pad_c + $ph - 0.5}] [expr {$rb1 + 0.4}] [expr {$riso_dx + 0.35}] [expr {$rb2 - 0.1}]
        det_mrect m4 $side [expr {$video_c + $vh - 0.5}] [expr {$rt1 + 0.1}] [expr {$riso_dx + 0.35}] [expr {$rt2 - 0.1}]

        # gate resistor: the kit's snake, ga/gb at the outer bottom end, VGB at the inner top end
        set rg_c [expr {$rg_inner + $rg_width / 2.0}]
        det_place sky130_fd_pr__res_high_po_0p35 rg$low [det_x $side $rg_c] $rg_y $flip \
            l $rg_l nx $rg_count snake 1 guard 0
        set end_dx [expr {$rg_width / 2.0 - 0.175}]
        set gb1 [expr {$rg_y - $rg_height / 2.0}]
        set gb2 [expr {$gb1 + 2.16}]
        set gt2 [expr {$rg_y + $rg_height / 2.0}]
        set gt1 [expr {$gt2 - 2.16}]
        foreach dx [list [expr {$rg_c + $end_dx}] [expr {$rg_c - $end_dx}]] e1 [list $gb1 $gt1] e2 [list $gb2 $gt2] {
            det_mrect mcon $side [expr {$dx - 0.095}] [expr {$e1 + 0.085}] [expr {$dx + 0.095}] [expr {$e2 - 0.085}]
            det_mrect m1 $side [expr {$dx - 0.125}] [expr {$e1 + 0.025}] [expr {$dx + 0.125}] [expr {$e2 - 0.025}]
        }
        set ga_dx [expr {$rg_c + $end_dx}]
        det_mstack $side [expr {$ga_dx - 0.4}] [expr {$gb1 + 0.025}] [expr {$ga_dx + 0.35}] [expr {$gb2 - 0.025}] 1 4
        set tongue [expr {$cc_c0 + $cc_side / 2.0 + 0.535}]
        det_mrect m4 $side [expr {$tongue - 4.0}] [expr {$cc_top - 0.5}] $tongue [expr {$gb1 + 0.6}]
        det_mrect m4 $side [expr {$tongue - 4.0}] [expr {$gb1 + 0.025}] [expr {$ga_dx + 0.35}] [expr {$gb2 - 0.025}]
        set vgb_dx [expr {$rg_c - $end_dx}]
        det_mrect m1 $side [expr {$vgb_dx - 0.2}] $gt1 [expr {$vgb_dx + 0.2}] [lindex $vgb_y 1]
        det_mvia $side [expr {$vgb_dx - 0.13}] [expr {[lindex $vgb_y 0] + 0.05}] [expr {$vgb_dx + 0.13}] [expr {[lindex $vgb_y 1] - 0.05}]
    }

    # ------------------------------------------------------------------
    # VSS of the small caps, output lines and labels
    # ------------------------------------------------------------------

    set ph [expr {$pad_side / 2.0}]
    set vh [expr {$video_side / 2.0}]
    det_rect m3 [expr {$xc - $small_inner - 0.1}] [expr {$pad_y - $ph - 0.2}] [expr {$xc + $small_inner + 0.1}] [expr {$video_y + $vh + 0.2}]
    det_rect m3 [expr {$xc - 1.0}] [expr {$video_y + $vh}] [expr {$xc + 1.0}] $height
    det_stack [expr {$xc - 1.0}] $top_in [expr {$xc + 1.0}] $height 1 3

    # CblkB bottom plate to the ring
    det_stack [expr {$width - $ring_w}] [expr {$blk_y0 - 5.0}] $width [expr {$blk_y1 + 5.0}] 1 3

    lassign $vdet_y v1 v2
    det_rect m4 [expr {$xc - $video_c - 1.0}] [expr {$video_y + $vh - 0.5}] [expr {$xc - $video_c + 1.0}] [expr {$v2 + 0.1}]
    det_stack [expr {$xc - $video_c - 1.0}] [expr {$v1 - 0.1}] [expr {$xc - $video_c + 1.0}] [expr {$v2 + 0.1}] 2 4
    det_rect m2 [expr {$xc - $video_c}] $v1 $width $v2
    lassign $vref_y v1 v2
    det_rect m4 [expr {$xc + $video_c - 1.0}] [expr {$video_y + $vh - 0.5}] [expr {$xc + $video_c + 1.0}] [expr {$v2 + 0.1}]
    det_stack [expr {$xc + $video_c - 1.0}] [expr {$v1 - 0.1}] [expr {$xc + $video_c + 1.0}] [expr {$v2 + 0.1}] 2 4
    det_rect m2 [expr {$xc + $video_c}] $v1 $width $v2
    lassign $vgb_y v1 v2
    det_rect m2 [det_x -1 [expr {$rg_inner + 0.4}]] $v1 [det_x 1 [expr {$rg_inner + 0.4}]] $v2
    det_rect m2 [expr {$xc + 3.0}] $v1 [expr {$xc + 3.6}] $height

    # ------------------------------------------------------------------
    # video shunt between the output risers
    # ------------------------------------------------------------------

    # The device sits on the axis under the VSS strip, its channel across
    # the axis, so it loads both risers through equal lengths of metal 2.
    set sh_y 144.0
    det_place sky130_fd_pr__nfet_01v8_lvt msh $xc $sh_y 0 w $shunt_w l $shunt_l nf 1 guard 0
    set sd_in  [expr {$shunt_l / 2.0 + 0.03}]
    set sd_out [expr {$shunt_l / 2.0 + 0.6}]
    set sd_h   [expr {$shunt_w / 2.0 - 0.1}]
    foreach side {-1 1} {
        det_mrect m1 $side $sd_in [expr {$sh_y - $sd_h}] $sd_out [expr {$sh_y + $sd_h}]
        det_mvia $side [expr {$sd_out - 0.36}] [expr {$sh_y - $sd_h + 0.2}] [expr {$sd_out - 0.1}] [expr {$sh_y + $sd_h - 0.2}]
        det_mrect m2 $side [expr {$sd_out - 0.42}] [expr {$sh_y - $sd_h + 0.2}] [expr {$video_c + 1.0}] [expr {$sh_y + $sd_h - 0.2}]
        det_mstack $side [expr {$video_c - 1.0}] [expr {$sh_y - $sd_h + 0.2}] [expr {$video_c + 1.0}] [expr {$sh_y + $sd_h - 0.2}] 2 4
    }

    # substrate tap under the device, tied to the VSS strip
    set tap_y [expr {$sh_y - $shunt_w / 2.0 - 2.45}]
    det_tap [expr {$xc - 2.5}] $tap_y [expr {$xc + 2.5}] [expr {$tap_y + 0.5}]
    det_stack [expr {$xc - 0.9}] [expr {$tap_y - 0.1}] [expr {$xc + 0.9}] [expr {$tap_y + 0.6}] 1 3

    # gate from its upper contact to a metal 3 line at the top edge
    set gc [expr {$sh_y + $shunt_w / 2.0 + 0.16}]
    det_rect m1 [expr {$xc - 0.48}] $gc [expr {$xc + 0.48}] [expr {$gc + 1.5}]
    det_via [expr {$xc - 0.35}] [expr {$gc + 0.9}] [expr {$xc + 0.35}] [expr {$gc + 1.4}] 1 2
    det_rect m2 [expr {$xc - 3.6}] [expr {$gc + 0.8}] [expr {$xc + 0.45}] [expr {$gc + 1.5}]
    det_stack [expr {$xc - 3.6}] [expr {$gc + 0.8}] [expr {$xc - 2.8}] [expr {$gc + 1.5}] 2 3
    det_rect m3 [expr {$xc - 3.5}] [expr {$gc + 0.8}] [expr {$xc - 2.9}] $height

    det_label rfin metal3 0 [expr {$blk_y0 - 5.0}] $ring_w [expr {$blk_y1 + 5.0}] 1
    det_label vgb  metal2 [expr {$xc + 3.0}] $top_in [expr {$xc + 3.6}] $height 2
    det_label vsh  metal3 [expr {$xc - 3.5}] $top_in [expr {$xc - 2.9}] $height 3
    lassign $vdet_y v1 v2
    det_label vdet metal2 [expr {$width - $ring_w}] $v1 $width $v2 4
    lassign $vref_y v1 v2
    det_label vref metal2 [expr {$width - $ring_w}] $v1 $width $v2 5
    det_label vss  metal2 0 $s1 $ring_w $s2 6

    select clear
    box values 0 0 0 0
}

# ============================================================================
# Input stage: choppers, input pairs, demodulator
# ============================================================================

namespace eval input {
    variable ox 0
    variable oy 0
    variable fx 1
    variable fy 1
}

# ----------------------------------------------------------------------------
# Drawing helpers (microns, in a frame that may be mirrored)
# ----------------------------------------------------------------------------

proc input::frame {x y mx my} {
    variable ox; variable oy; variable fx; variable fy
    set ox $x; set oy $y; set fx $mx; set fy $my
}

# computed centres go on a 0.01 um grid, so that even widths stay on grid
proc input::snap {v} {
    return [expr {round($v * 100.0) / 100.0}]
}

proc input::setbox {x1 y1 x2 y2} {
    variable ox; variable oy; variable fx; variable fy
    set a [det_u [expr {$ox + $fx * $x1}]]
    set b [det_u [expr {$ox + $fx * $x2}]]
    set c [det_u [expr {$oy + $fy * $y1}]]
    set d [det_u [expr {$oy + $fy * $y2}]]
    box values [expr {min($a, $b)}] [expr {min($c, $d)}] \
                 [expr {max($a, $b)}] [expr {max($c, $d)}]
}

proc input::fill {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# centred rectangle
proc input::pc {layer x y w h} {
    set x [snap $x]
    set y [snap $y]
    fill $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
                 [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc input::via1 {x y {w 0.26} {h 0.26}} {
    pc metal1 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    pc metal2 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    pc via1 $x $y $w $h
}

proc input::via2 {x y {w 0.28} {h 0.28}} {
    pc metal2 $x $y [expr {$w + 0.1}] [expr {$h + 0.1}]
    pc metal3 $x $y [expr {$w + 0.1}] [expr {$h + 0.1}]
    pc via2 $x $y $w $h
}

# m1 down to m3 in one stack
proc input::stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# tap row: diffusion, contact row, li, mcon row and an m1 strap
proc input::tap {kind x1 y1 x2 y2 m1y1 m1y2} {
    if {$kind eq "n"} {
        set diff nsubdiff; set cont nsubdiffcont
    } else {
        set diff psubdiff; set cont psubdiffcont
    }
    set ym [expr {($y1 + $y2) / 2.0}]
    fill $diff $x1 $y1 $x2 $y2
    fill locali [expr {$x1 + 0.12}] [expr {$ym - 0.165}] [expr {$x2 - 0.12}] [expr {$ym + 0.165}]
    fill $cont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    fill metal1 $x1 $m1y1 $x2 $m1y2
    fill viali [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
}

# vertical tap column with the same layers
proc input::tapcol {kind x y1 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff; set cont nsubdiffcont
    } else {
        set diff psubdiff; set cont psubdiffcont
    }
    fill $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    fill locali [expr {$x - 0.165}] [expr {$y1 + 0.12}] [expr {$x + 0.165}] [expr {$y2 - 0.12}]
    fill $cont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    fill metal1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
    fill viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

# device instance with its origin at (x, y) of the frame
proc input::place {cell x y name} {
    variable ox; variable oy; variable fx; variable fy
    set orient [dict get {1,1 0 -1,1 h 1,-1 v -1,-1 180} "$fx,$fy"]
    set px [det_u [expr {$ox + $fx * $x}]]
    set py [det_u [expr {$oy + $fy * $y}]]
    box values $px $py $px $py
    getcell $cell $orient child 0 0 parent $px $py
    identify $name
}

proc input::text {name layer x1 y1 x2 y2 {port 0}} {
    frame 0 0 1 1
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# ----------------------------------------------------------------------------
# Device cells from the kit's generators, with the geometry that the
# wiring needs (microns, relative to the device origin)
# ----------------------------------------------------------------------------

proc input::device {type args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args guard 0 full_metal 1]
    set params [dict create {*}$args]
    set nf [dict get $params nf]

    load $cell
    set big 1000000
    box values -$big -$big $big $big
    set info [dict create cell $cell nf $nf]
    foreach {key layers} {gate {pmoslvt,pmos,nmos} cont {pdiffc,ndiffc} poly {polycont}} {
        select clear
        select area $layers
        dict set info $key [lmap v [select bbox] {expr {$v / 200.0}}]
    }
    select clear
    load core_input

    # strip centres and gate centres
    lassign [dict get $info cont] cx1 cy1 cx2 cy2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx1 + 0.085 + $i * $pitch}]
    }
    dict set info strips $strips
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    dict set info x1 [expr {$cx1 - 0.06}]
    dict set info x2 [expr {$cx2 + 0.06}]
    dict set info y1 $gy1
    dict set info y2 $gy2
    return $info
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc draw_input {} {

    # device sizes
    set pair_w    80
    set pair_l    2.5
    set pair_nf   4
    set dummy_nf  2
    set dummy_w   1.0
    set tg_nw     0.42
    set tg_pw     3
    set tg_l      0.15
    set fold_w    4
    set fold_l    0.15

    # placement
    set cw        2.5     ;# half gap between the two quads
    set gap       0.6     ;# diffusion gap between devices in a row
    set ch        2.0     ;# half height of the gate channel
    set gr        0.6     ;# gap from a unit row to its dummy row
    set dv        1.7     ;# da and db risers either side of the axis

    set saved_units [units]
    units internal
    # start from an empty cell
    load core_input -force
    box values -2000000 -2000000 2000000 2000000
    select area
    delete
    box values 0 0 0 0
    input::frame 0 0 1 1

    # device cells
    set finger [expr {double($pair_w) / $pair_nf}]
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set unit   [input::device $lvt w $finger l $pair_l nf $pair_nf topc 0 botc 1]
    set side   [input::device $lvt w $finger l $pair_l nf $dummy_nf topc 0 botc 1]
    set rowu   [input::device $lvt w $dummy_w l $pair_l nf $pair_nf topc 1 botc 0]
    set rowd   [input::device $lvt w $dummy_w l $pair_l nf $dummy_nf topc 1 botc 0]
    set tgp    [input::device sky130_fd_pr__pfet_01v8 w $tg_pw l $tg_l nf 1 topc 0 botc 1]
    set tgn    [input::device sky130_fd_pr__nfet_01v8 w $tg_nw l $tg_l nf 1 topc 1 botc 0]
    set fold   [input::device sky130_fd_pr__nfet_01v8 w $fold_w l $fold_l nf 1 topc 1 botc 0]

    set sd [lindex [dict get $tgp strips] end]
    set wu [expr {[dict get $unit x2] - [dict get $unit x1]}]
    set wd [expr {[dict get $side x2] - [dict get $side x1]}]

    # ------------------------------------------------------------------
    # Floor plan (left half; the right half is its mirror image)
    # ------------------------------------------------------------------

    # quad columns, inner dummy to outer dummy
    set xc_id [input::snap [expr {-($cw + $wd / 2.0)}]]
    set xc_r  [input::snap [expr {$xc_id - ($wd + $wu) / 2.0 - $gap}]]
    set xc_l  [input::snap [expr {$xc_r - $wu - $gap}]]
    set xc_od [input::snap [expr {$xc_l - ($wu + $wd) / 2.0 - $gap}]]
    set x_qo  [expr {$xc_od - $wd / 2.0}]

    # rows, from the channel outward
    set y_row  $ch
    set y_rtop [expr {$ch + $finger}]
    set y_drow [expr {$y_rtop + $gr}]
    set ru_origin [expr {$y_drow - [dict get $rowu y1]}]
    lassign [dict get $rowu poly] - - - ru_ptop
    set y_ntap   [expr {$ru_origin + $ru_ptop + 0.45}]
    set y_well  [expr {$y_ntap + 0.9}]
    set y_ptap   [expr {$y_well + 0.6}]
    set y_fold [expr {$y_ptap + 2.3}]
    set y_bus  [expr {$y_fold + $fold_w + 1.2}]
    set y_top  [expr {$y_bus + 3.2 + 1.2}]
    set y_bot  [expr {-($y_ptap + 0.9)}]

    # input chopper, quad outward
    set x_nt  [input::snap [expr {$x_qo - 1.3}]]
    set x_v2  [expr {$x_nt - 1.0}]
    set x_v1  [expr {$x_v2 - 0.8}]
    set x_rc  [expr {$x_v1 - 1.0}]
    set x_r   [expr {$x_rc - $sd}]
    set x_l   [expr {$x_r - 1.2}]
    set ck(p2)  [expr {$x_l - 1.5}]
    set ck(p2b) [expr {$x_l - 2.3}]
    set ck(p1)  [expr {$x_l - 3.1}]
    set ck(p1b) [expr {$x_l - 3.9}]
    set x_le  [expr {$ck(p1b) - 1.6}]

    # chopper rows
    set y_pbot  0.75
    set y_ptop [expr {$y_pbot + $tg_pw}]
    set y_nbot  [expr {$y_ptop + 0.75}]
    set y_ntop [expr {$y_nbot + $tg_nw}]
    set y_s   [expr {$y_ntop + 0.46}]
    set y_ctap [expr {$y_ntop + 1.08}]

    # gate tracks and shields
    set g_lo 0.8
    set g_hi 1.3
    set g_c  [expr {($g_lo + $g_hi) / 2.0}]

    # drain and source tracks over each unit row
    set pitch3 [expr {$finger / 3.0}]
    set tw [expr {min(2.5, $pitch3 - 0.8)}]
    foreach name {tail t1 t2} i {0 1 2} {
        set tc($name) [expr {$ch + ($i + 0.5) * $pitch3}]
    }

    # ------------------------------------------------------------------
    # Mirrored quarters: quad row, dummies, channel, chopper group
    # ------------------------------------------------------------------

    foreach mx {1 -1} {
        foreach my {1 -1} {
            input::frame 0 0 $mx $my
            set tag [expr {$mx > 0 ? "l" : "r"}][expr {$my > 0 ? "t" : "b"}]

            # unit row and side dummies
            set uo [expr {$y_row - [dict get $unit y1]}]
            input::place [dict get $unit cell] $xc_l $uo u_${tag}_l
            input::place [dict get $unit cell] $xc_r $uo u_${tag}_r
            input::place [dict get $side cell] $xc_od $uo d_${tag}_o
            input::place [dict get $side cell] $xc_id $uo d_${tag}_i

            # dummy row outside
            input::place [dict get $rowu cell] $xc_l $ru_origin r_${tag}_l
            input::place [dict get $rowu cell] $xc_r $ru_origin r_${tag}_r
            set rd_origin [expr {$y_drow - [dict get $rowd y1]}]
            input::place [dict get $rowd cell] $xc_od $rd_origin r_${tag}_o
            input::place [dict get $rowd cell] $xc_id $rd_origin r_${tag}_i

            # dummies shorted to vdd by m1 plates
            foreach xc [list $xc_od $xc_id] {
                input::fill metal1 [expr {$xc - $wd / 2.0}] 0 [expr {$xc + $wd / 2.0}] [expr {$y_ntap + 0.3}]
            }
            foreach xc [list $xc_l $xc_r] {
                input::fill metal1 [expr {$xc - $wu / 2.0}] $y_drow [expr {$xc + $wu / 2.0}] [expr {$y_ntap + 0.3}]
            }

            # n-well, vdd strap with n-taps
            input::fill nwell [expr {$x_qo - 1.8}] 0 0 $y_well
            input::tap n [expr {$x_qo}] $y_ntap 0 [expr {$y_ntap + 0.6}] [expr {$y_ntap - 0.3}] [expr {$y_ntap + 0.9}]

            # vss strap with substrate taps
            input::tap p [expr {$x_le + 0.25}] $y_ptap 0 [expr {$y_ptap + 0.6}] [expr {$y_ptap - 0.3}] [expr {$y_ptap + 0.9}]

            # gate bars along the channel
            set bar_lo [expr {$ch - 0.45}]
            set bar_hi [expr {$ch - 0.205}]
            foreach xc [list $xc_l $xc_r] {
                input::fill metal1 [expr {$xc - $wu / 2.0 + 0.06}] $bar_lo [expr {$xc + $wu / 2.0 - 0.06}] $bar_hi
            }

            # left unit to the near track, right unit to the far track.
            # The far stubs of the two rows overlap in height, so they sit
            # a quarter unit either side of the unit centre.
            input::fill metal1 [expr {$xc_l - 0.16}] [expr {$g_lo - 0.03}] [expr {$xc_l + 0.16}] $bar_hi
            input::via1 $xc_l $g_c
            set x_far [input::snap [expr {$xc_r - $my * $wu / 4.0}]]
            input::fill metal1 [expr {$x_far - 0.16}] [expr {-$g_hi - 0.03}] [expr {$x_far + 0.16}] $bar_hi
            input::via1 $x_far [expr {-$g_c}]

            # drains and sources up to the row tracks
            foreach xc [list $xc_l $xc_r] track {t1 t2} {
                set i 0
                foreach s [dict get $unit strips] {
                    set x [expr {$xc + $s}]
                    set net [expr {$i % 2 == 0 ? "tail" : $track}]
                    input::via1 $x $tc($net) 0.26 [expr {$tw - 0.1}]
                    incr i
                }
            }
            set s0 [lindex [dict get $unit strips] 0]
            set sn [lindex [dict get $unit strips] end]
            set th [expr {$tw / 2.0}]
            input::fill metal2 [expr {$xc_l + $s0 - 0.2}] [expr {$tc(tail) - $th}] [expr {$xc_r + $sn + 0.2}] [expr {$tc(tail) + $th}]
            input::fill metal2 [expr {$xc_l + $s0 - 0.2}] [expr {$tc(t1) - $th}] [expr {-$cw}] [expr {$tc(t1) + $th}]
            input::fill metal2 [expr {$xc_r + $s0 - 0.2}] [expr {$tc(t2) - $th}] [expr {-$cw}] [expr {$tc(t2) + $th}]

            # gate track, shields and vdd plate
            input::fill metal2 [expr {$x_l + $sd - 0.16}] $g_lo [expr {[input::snap [expr {$xc_r + $wu / 4.0}]] + 0.2}] $g_hi
            input::via1 [expr {$x_l + $sd}] $g_c
            input::via1 [expr {$x_r - $sd}] $g_c
            input::fill metal2 [expr {$x_rc + 0.5}] 0 [expr {$xc_r + $wu / 2.0}] 0.3
            input::fill metal2 [expr {$x_v2 + 0.5}] 1.6 [expr {$xc_r + $wu / 2.0}] 1.9
            input::fill metal1 [expr {$x_rc + 0.5}] 0 [expr {$x_qo + 0.3}] 2.0
            input::via1 $x_nt 0.0
            input::via1 $x_nt 1.75

            # n-tap along the channel axis, tied by li and by the dummy plates
            input::fill nsubdiff $x_nt 0 0 0.3
            input::fill locali $x_nt 0 0 0.165
            input::fill nsubdiffcont [expr {$x_nt + 0.5}] 0 -0.2 0.085
            foreach xc [list $xc_od $xc_id] {
                input::fill metal1 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] 0.2
                input::fill viali [expr {$xc - 0.4}] 0 [expr {$xc + 0.4}] 0.085
            }

            # ----------------------------------------------------------
            # Input chopper group: PMOS by the axis, NMOS outside
            # ----------------------------------------------------------

            set po [expr {$y_pbot - [dict get $tgp y1]}]
            set no [expr {$y_nbot - [dict get $tgn y1]}]
            input::place [dict get $tgp cell] $x_l $po tp_${tag}_l
            input::place [dict get $tgp cell] $x_r $po tp_${tag}_r
            input::place [dict get $tgn cell] $x_l $no tn_${tag}_l
            input::place [dict get $tgn cell] $x_r $no tn_${tag}_r

            # chopper n-well and its tap column
            input::fill nwell [expr {$x_l - 0.6}] 0 [expr {$x_qo - 1.7}] [expr {$y_ptop + 0.31}]
            input::tapcol n $x_nt 0 [expr {$y_ptop - 0.3}]

            # source and drain columns from PMOS to NMOS
            foreach x [list [expr {$x_l - $sd}] [expr {$x_l + $sd}] [expr {$x_r - $sd}] [expr {$x_r + $sd}]] {
                input::fill metal1 [expr {$x - 0.115}] [expr {$y_ptop - 0.2}] [expr {$x + 0.115}] [expr {$y_nbot + 0.2}]
            }
            input::fill metal1 [expr {$x_l + $sd - 0.115}] [expr {$y_ptop + 0.1}] [expr {$x_r - $sd + 0.115}] [expr {$y_nbot - 0.1}]

            # PMOS gates joined across the axis
            set pg [expr {$y_pbot - 0.205}]
            input::fill metal1 [expr {$x_l - 0.16}] 0 [expr {$x_l + 0.16}] $pg
            input::fill metal1 [expr {$x_r - 0.16}] 0 [expr {$x_r + 0.16}] $pg
            input::fill metal1 $ck(p1b) 0 $x_l 0.185
            input::fill metal2 $ck(p2b) 0 [expr {$x_r + 0.16}] 0.185
            input::via1 $x_r 0.0
            input::stack13 $ck(p1b) 0.0
            input::via2 $ck(p2b) 0.0

            # NMOS gates to their clock lines
            foreach x [list $x_l $x_r] {
                input::fill metal1 [expr {$x - 0.16}] [expr {$y_ntop + 0.16}] [expr {$x + 0.16}] [expr {$y_ntop + 0.76}]
            }
            input::fill metal1 $ck(p1) [expr {$y_s - 0.185}] $x_l [expr {$y_s + 0.185}]
            input::fill metal2 $ck(p2) [expr {$y_s - 0.185}] [expr {$x_r + 0.16}] [expr {$y_s + 0.185}]
            input::via1 $x_r $y_s
            input::stack13 $ck(p1) $y_s
            input::via2 $ck(p2) $y_s

            # substrate taps for the NMOS, strapped to the vss frame
            input::tap p [expr {$x_l - 0.6}] $y_ctap [expr {$x_rc + 0.4}] [expr {$y_ctap + 0.5}] [expr {$y_ctap - 0.1}] [expr {$y_ctap + 0.6}]
            input::fill metal1 $x_le [expr {$y_ctap - 0.1}] [expr {$x_l - 0.6}] [expr {$y_ctap + 0.6}]

            # vss frame on the outer edge, bottom strap mirrored
            input::fill metal1 $x_le 0 [expr {$x_le + 1.2}] [expr {$y_ptap + 0.9}]

            # clock risers from the bus
            foreach c {p1 p1b p2 p2b} {
                input::fill metal3 [expr {$ck($c) - 0.2}] 0 [expr {$ck($c) + 0.2}] [expr {$y_ctap + 0.6}]
            }
        }
    }

    # ------------------------------------------------------------------
    # Input crossing of each input chopper (not mirrored top to bottom)
    # ------------------------------------------------------------------

    foreach mx {1 -1} {
        input::frame 0 0 $mx 1

        # inp: left column of the upper group, right column of the lower
        input::fill metal2 $x_le 2.74 [expr {$x_v1 + 0.2}] 3.06
        input::via1 [expr {$x_l - $sd}] 2.9
        input::via2 $x_v1 2.9
        input::fill metal3 [expr {$x_v1 - 0.2}] -2.3 [expr {$x_v1 + 0.2}] 3.06
        input::fill metal2 [expr {$x_rc - 0.16}] -2.26 [expr {$x_v1 + 0.2}] -1.94
        input::via1 $x_rc -2.1
        input::via2 $x_v1 -2.1

        # inn: left column of the lower group, right column of the upper
        input::fill metal2 $x_le -3.06 [expr {$x_v2 + 0.2}] -2.74
        input::via1 [expr {$x_l - $sd}] -2.9
        input::via2 $x_v2 -2.9
        input::fill metal3 [expr {$x_v2 - 0.2}] -3.06 [expr {$x_v2 + 0.2}] 2.3
        input::fill metal2 [expr {$x_rc - 0.16}] 1.94 [expr {$x_v2 + 0.2}] 2.26
        input::via1 $x_rc 2.1
        input::via2 $x_v2 2.1
    }
    input::frame 0 0 1 1

    # ------------------------------------------------------------------
    # Centre column: da and db risers, track crossings, tail risers
    # ------------------------------------------------------------------

    set th [expr {$tw / 2.0}]
    set half [expr {$th - 0.15}]
    input::fill metal3 [expr {-$dv - 0.5}] [expr {-$tc(t2) - $th}] [expr {-$dv + 0.5}] $y_top
    input::fill metal3 [expr {$dv - 0.5}] [expr {-$tc(t2) - $th}] [expr {$dv + 0.5}] $y_top

    # straight joins: t1 above, -t2 below
    foreach y [list $tc(t1) [expr {-$tc(t2)}]] {
        input::fill metal2 [expr {-$cw}] [expr {$y - $th}] [expr {-$dv + 0.55}] [expr {$y + $th}]
        input::fill metal2 [expr {$dv - 0.55}] [expr {$y - $th}] $cw [expr {$y + $th}]
        input::via2 [expr {-$dv}] $y 0.28 [expr {$tw - 0.2}]
        input::via2 $dv $y 0.28 [expr {$tw - 0.2}]
    }

    # crossed joins: t2 above, -t1 below, each side on half the track
    foreach y [list $tc(t2) [expr {-$tc(t1)}]] {
        set yu [expr {$y + 0.15 + $half / 2.0}]
        set yd [expr {$y - 0.15 - $half / 2.0}]
        input::fill metal2 [expr {-$cw}] [expr {$y + 0.15}] [expr {$dv + 0.55}] [expr {$y + $th}]
        input::fill metal2 [expr {-$dv - 0.55}] [expr {$y - $th}] $cw [expr {$y - 0.15}]
        input::via2 $dv $yu 0.28 [expr {$half - 0.2}]
        input::via2 [expr {-$dv}] $yd 0.28 [expr {$half - 0.2}]
    }

    # tail risers between the two unit columns of each quad
    set x_tail [input::snap [expr {($xc_l + $xc_r) / 2.0}]]
    foreach mx {1 -1} {
        set x [expr {$mx * $x_tail}]
        input::fill metal3 [expr {$x - 0.5}] [expr {-$tc(tail) - $th}] [expr {$x + 0.5}] $y_top
        input::via2 $x $tc(tail) 0.28 [expr {$tw - 0.2}]
        input::via2 $x [expr {-$tc(tail)}] 0.28 [expr {$tw - 0.2}]
    }

    # ------------------------------------------------------------------
    # Demodulating chopper on the axis above the n-well
    # ------------------------------------------------------------------

    set fo [expr {$y_fold - [dict get $fold y1]}]
    set ftop [expr {$y_fold + $fold_w}]
    lassign [dict get $fold strips] fs0 fs1
    foreach mx {1 -1} {
        input::frame 0 0 $mx 1
        set half [expr {$mx > 0 ? "l" : "r"}]
        input::place [dict get $fold cell] -2.5 $fo f_${half}_o
        input::place [dict get $fold cell] -0.9 $fo f_${half}_i

        # drain pair joined below the devices, to the riser
        set xa [expr {-2.5 + $fs1}]
        set xb [expr {-0.9 + $fs0}]
        foreach x [list $xa $xb] {
            input::fill metal1 [expr {$x - 0.115}] [expr {$y_fold - 0.92}] [expr {$x + 0.115}] [expr {$y_fold + 0.1}]
        }
        input::fill metal1 [expr {$xa - 0.16}] [expr {$y_fold - 0.92}] [expr {$xb + 0.16}] [expr {$y_fold - 0.6}]
        input::stack13 [expr {-$dv}] [expr {$y_fold - 0.76}]

        # gate pads up to the bus
        foreach x {-2.5 -0.9} line {0 1} {
            set yl [expr {$y_bus + 0.9 * $line + 0.25}]
            input::fill metal1 [expr {$x - 0.16}] [expr {$ftop + 0.16}] [expr {$x + 0.16}] [expr {$yl + 0.16}]
            input::via1 $x $yl
        }
    }
    input::frame 0 0 1 1

    # sa: outer left and inner right; sb: inner left and outer right
    set ysa [expr {$y_fold + 0.26}]
    set ysb [expr {$y_fold + 0.74}]
    input::fill metal2 -3.8 [expr {$ysa - 0.16}] [expr {0.9 - $fs1 + 0.16}] [expr {$ysa + 0.16}]
    input::via1 [expr {-2.5 + $fs0}] $ysa
    input::via1 [expr {0.9 - $fs1}] $ysa
    input::via2 -3.6 $ysa
    input::fill metal2 [expr {-0.9 + $fs1 - 0.16}] [expr {$ysb - 0.16}] 3.8 [expr {$ysb + 0.16}]
    input::via1 [expr {-0.9 + $fs1}] $ysb
    input::via1 [expr {2.5 - $fs0}] $ysb
    input::via2 3.6 $ysb
    input::fill metal3 -3.9 [expr {$ysa - 0.2}] -3.3 $y_top
    input::fill metal3 3.3 [expr {$ysb - 0.2}] 3.9 $y_top

    # ------------------------------------------------------------------
    # Clock bus along the top, risers to the top edge
    # ------------------------------------------------------------------

    set top_x(p1) -6.2
    set top_x(p2) -5.2
    set top_x(p1b) 5.2
    set top_x(p2b) 6.2
    foreach c {p1 p2 p1b p2b} line {0 1 2 3} {
        set y0 [expr {$y_bus + 0.9 * $line}]
        set yc [expr {$y0 + 0.25}]
        input::fill metal2 [expr {$ck($c) - 0.3}] $y0 [expr {-$ck($c) + 0.3}] [expr {$y0 + 0.5}]
        foreach mx {1 -1} {
            set x [expr {$mx * $ck($c)}]
            input::fill metal3 [expr {$x - 0.2}] [expr {$y_ctap + 0.6}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
            input::via2 $x $yc
        }
        input::fill metal3 [expr {$top_x($c) - 0.3}] $yc [expr {$top_x($c) + 0.3}] $y_top
        input::via2 $top_x($c) $yc
    }

    # ------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------

    set xr [expr {-$x_le}]
    input::text vref  metal2 $x_le 2.74 [expr {$x_le + 0.6}] 3.06 1
    input::text vdet  metal2 $x_le -3.06 [expr {$x_le + 0.6}] -2.74 1
    input::text fbp   metal2 [expr {$xr - 0.6}] 2.74 $xr 3.06 1
    input::text fbn   metal2 [expr {$xr - 0.6}] -3.06 $xr -2.74 1
    foreach {name x} [list tails $x_tail tailf [expr {-$x_tail}] da [expr {-$dv}] db $dv sa -3.6 sb 3.6 \
                          p1 $top_x(p1) p2 $top_x(p2) p1b $top_x(p1b) p2b $top_x(p2b)] {
        input::text $name metal3 [expr {$x - 0.3}] [expr {$y_top - 0.6}] [expr {$x + 0.3}] $y_top 1
    }
    input::text vdd metal1 -1.0 [expr {$y_ntap - 0.3}] 1.0 [expr {$y_ntap + 0.9}] 1
    input::text vss metal1 -1.0 $y_bot 1.0 [expr {$y_bot + 1.2}] 1
    input::text gsp metal2 [expr {$x_nt - 0.3}] $g_lo [expr {$x_nt + 0.3}] $g_hi
    input::text gsn metal2 [expr {$x_nt - 0.3}] [expr {-$g_hi}] [expr {$x_nt + 0.3}] [expr {-$g_lo}]
    input::text gfp metal2 [expr {-$x_nt - 0.3}] $g_lo [expr {-$x_nt + 0.3}] $g_hi
    input::text gfn metal2 [expr {-$x_nt - 0.3}] [expr {-$g_hi}] [expr {-$x_nt + 0.3}] [expr {-$g_lo}]

    select clear
    box values 0 0 0 0
    units {*}$saved_units
    return core_input
}

# ============================================================================
# Core: detector beside the input stage
# ============================================================================

namespace eval core {}

# child origin at (x, y)
proc core::place {cell name x y} {
    set px [det_u $x]
    set py [det_u $y]
    box values $px $py $px $py
    getcell $cell child 0 0 parent $px $py
    identify $name
}

# index 0 gives a plain net label
proc core::text {name layer x1 y1 x2 y2 index} {
    det_box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc draw_core {} {

    # detector outline and its vref/vdet lines on the right edge (um)
    set det_width    100.0
    set det_vref     {153.3 153.9}
    set det_vdet     {152.3 152.9}

    # input stage outline about its origin, and its vref/vdet lines
    set in_left      -49.96
    set in_bottom    -26.855
    set in_line      2.9
    set in_line_w    0.32

    # placement
    set gap          3.0
    set jog_w        0.6

    # ports in the order of the subcircuit line: part, layer, rectangle in the part's own um
    set ports {
        rfin   det    metal3     0.0     7.4      1.2    38.3
        vgb    det    metal2    53.0   155.8     53.6   157.0
        vsh    det    metal3    46.5   155.8     47.1   157.0
        fbp    input  metal2    49.36    2.74    49.96    3.06
        fbn    input  metal2    49.36   -3.06    49.96   -2.74
        tails  input  metal3   -21.03   37.255  -20.43   37.855
        tailf  input  metal3    20.43   37.255   21.03   37.855
        da     input  metal3    -2.0    37.255   -1.4    37.855
        db     input  metal3     1.4    37.255    2.0    37.855
        sa     input  metal3    -3.9    37.255   -3.3    37.855
        sb     input  metal3     3.3    37.255    3.9    37.855
        p1     input  metal3    -6.5    37.255   -5.9    37.855
        p1b    input  metal3     4.9    37.255    5.5    37.855
        p2     input  metal3    -5.5    37.255   -4.9    37.855
        p2b    input  metal3     5.9    37.255    6.5    37.855
        vdd    input  metal1    -1.0    24.155    1.0    25.355
        vss    det    metal2     0.0    44.5      1.2    47.4
    }

    cellname create core
    load core
    units internal
    snap internal

    # The input stage sits midway between the detector's vref and vdet lines,
    # so that the two jogs are mirror images and equally long.
    set axis [expr {([lindex $det_vref 0] + [lindex $det_vref 1] + [lindex $det_vdet 0] + [lindex $det_vdet 1]) / 4.0}]
    set origin(det)   {0.0 0.0}
    set origin(input) [list [expr {$det_width + $gap - $in_left}] $axis]
    core::place core_detector xdet {*}$origin(det)
    core::place core_input xinput {*}$origin(input)

    # ------------------------------------------------------------------
    # vref and vdet jogs
    # ------------------------------------------------------------------

    set in_edge [expr {$det_width + $gap}]
    set jog_x [expr {$det_width + $gap / 2.0}]
    set det_inner [expr {([lindex $det_vref 0] - [lindex $det_vdet 1]) / 2.0}]
    set det_outer [expr {$det_inner + [lindex $det_vref 1] - [lindex $det_vref 0]}]
    set in_inner [expr {$in_line - $in_line_w / 2.0}]
    set in_outer [expr {$in_line + $in_line_w / 2.0}]
    foreach net {vref vdet} sign {1 -1} {
        det_rect metal2 [expr {$det_width - 0.3}] [expr {$axis + $sign * $det_inner}] \
                          [expr {$jog_x + $jog_w / 2.0}] [expr {$axis + $sign * $det_outer}]
        det_rect metal2 [expr {$jog_x - $jog_w / 2.0}] [expr {$axis + $sign * $det_inner}] \
                          [expr {$jog_x + $jog_w / 2.0}] [expr {$axis + $sign * $in_outer}]
        det_rect metal2 [expr {$jog_x - $jog_w / 2.0}] [expr {$axis + $sign * $in_inner}] \
                          [expr {$in_edge + 0.3}] [expr {$axis + $sign * $in_outer}]
        core::text $net metal2 [expr {$jog_x - $jog_w / 2.0}] [expr {$axis + $sign * ($det_outer + 0.2)}] \
                               [expr {$jog_x + $jog_w / 2.0}] [expr {$axis + $sign * ($in_inner - 0.2)}] 0
    }

    # ------------------------------------------------------------------
    # one ground: guard ring to the input stage's vss frame
    # ------------------------------------------------------------------

    # Both parts tap the substrate, so their grounds are joined here in metal 1,
    # away from the jogs, to leave a single substrate net.
    det_rect metal1 [expr {$det_width - 1.0}] [expr {$axis + $in_bottom + 0.1}] \
                      [expr {$in_edge + 0.6}] [expr {$axis - $in_line - 2.0}]

    # ------------------------------------------------------------------
    # ports and labels
    # ------------------------------------------------------------------

    set index 0
    foreach {name part layer x1 y1 x2 y2} $ports {
        lassign $origin($part) ox oy
        core::text $name $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}] [incr index]
    }

    select clear
    box values 0 0 0 0
    return core
}

# ============================================================================
# Drawing, GDS and DRC
# ============================================================================

# relative to the project root, from where the script runs
set gds_file build/layout/core.gds

# A Tcl error would leave Magic waiting at its prompt, so it ends the run.
if {[catch {
    draw_detector
    draw_input
    draw_core

    # The GDS is written before DRC: once the full DRC style has run, Magic
    # writes no RPM layer and the high-po resistors come back as generic poly.
    load core
    select top cell
    file mkdir [file dirname $gds_file]
    gds write $gds_file
    puts "GDS: $gds_file"

    drc euclidean on
    drc style drc(full)
    select top cell
    box grow c 10um
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts "DRC: $why ([llength $boxes], first at [lindex $boxes 0])"
    }
    puts "DRC errors (full): $errors"
} message]} {
    puts stderr "core.tcl: $message"
    exit 2
}

if {$errors != 0} {
    exit 1
}
quit -noprompt
