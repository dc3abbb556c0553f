# coewake core: det_pair and ota, drawn with the kit's device generators and straight wiring

# setup
if {[tech name] ne "sky130A"} {
    puts stderr "core.tcl: run with the sky130A magicrc"
    quit -noprompt
}
drc off
snap internal

# ---- det_pair ----

# one rectangle, corners in um
proc det_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# contact centred at (x, y), with both of its layers 0.1 um larger all round
proc det_via {via x y w h} {
    set layers [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $via]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    foreach layer $layers {
        det_box $layer [expr {$x - $hw - 0.1}] [expr {$y - $hh - 0.1}] \
            [expr {$x + $hw + 0.1}] [expr {$y + $hh + 0.1}]
    }
    det_box $via [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# generated cell with its origin at (x, y)
proc det_place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc det_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# substrate tap ring on vss, strapped in metal 1
proc det_tap_ring {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_guard_draw
    foreach y [list $y1 $y2] {
        det_box mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
        det_box m1 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    }
    foreach x [list $x1 $x2] {
        det_box mcon [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
        det_box m1 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    }
}

proc det_draw {} {
    cellname create det_pair
    load det_pair

    set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 7 l 1.25 nf 1 guard 1 botc 0 sub_surround 0.13]
    set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 4 l 8 nf 1 guard 1 botc 0]
    set hold [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 25 l 25]

    # Every unit gets its own p-well island, a hole in the n-well over the deep n-well.
    # The hole edge sits exactly 0.13 um outside the island's tap ring: GDS input
    # grows p-well 0.13 um from the taps, and any gap left between that p-well and
    # the n-well joins all the islands into one node.
    set pitch 4.2
    set hole_x 1.555
    set hole_y 4.345
    set order {D R M R M R M R M R M R M R D}
    set xd0 [expr {-7 * $pitch}]
    set dn_x1 [expr {$xd0 - $hole_x - 1.03}]
    set dn_x2 [expr {$xd0 + 14 * $pitch + $hole_x + 1.03}]
    set dn_y1 [expr {-$hole_y - 1.03}]
    set dn_y2 [expr {$hole_y + 1.03}]
    box values ${dn_x1}um ${dn_y1}um ${dn_x2}um ${dn_y2}um
    sky130::deep_nwell_draw
    for {set i 0} {$i < 14} {incr i} {
        set x [expr {$xd0 + $i * $pitch}]
        det_box nwell [expr {$x + $hole_x}] $dn_y1 [expr {$x + $pitch - $hole_x}] $dn_y2
    }

    # rf and vgate, a matched pair
    set x_port -70.0
    set rf_y [expr {$dn_y2 + 1.7}]
    set vgate_y [expr {$dn_y2 + 3.3}]
    set gate_end [expr {$xd0 + 13 * $pitch + 0.6}]
    det_box m2 $x_port [expr {$rf_y - 0.5}] $gate_end [expr {$rf_y + 0.5}]
    det_box m2 $x_port [expr {$vgate_y - 0.5}] $gate_end [expr {$vgate_y + 0.5}]

    # vdd, det and ref bands across the row
    set det_y 2.1
    set ref_y -2.1
    det_box m2 $x_port -0.8 [expr {$dn_x2 + 0.3}] 0.8
    det_box m2 [expr {$xd0 + 2 * $pitch}] [expr {$det_y - 0.8}] [expr {$xd0 + 12 * $pitch + 1.1}] [expr {$det_y + 0.8}]
    det_box m2 [expr {$xd0 + $pitch}] [expr {$ref_y - 0.8}] [expr {$xd0 + 13 * $pitch + 1.1}] [expr {$ref_y + 0.8}]

    # detector units
    set ring_y1 [expr {$dn_y1 - 2.5}]
    set body_y -6.5
    set i 0
    foreach kind $order {
        set x [expr {$xd0 + $i * $pitch}]
        det_place $unit det_unit$i $x 0
        if {$kind eq "R"} {
            # replica island to the body line below the row
            det_via mcon $x -4.13 0.17 0.17
            det_box m1 [expr {$x - 0.2}] [expr {$body_y - 0.2}] [expr {$x + 0.2}] -3.945
        } else {
            # body to source
            det_box li [expr {$x + 0.685}] -3.0 [expr {$x + 1.425}] 3.0
        }
        if {$kind eq "D"} {
            # dummy: drain and gate to its island, island down to the vss ring
            det_box li [expr {$x - 1.425}] -3.0 [expr {$x - 0.685}] 3.0
            det_box li [expr {$x - 0.5}] 3.535 [expr {$x + 0.5}] 4.215
            det_box m1 [expr {$x - 0.97}] $ring_y1 [expr {$x - 0.57}] -3.0
        } else {
            if {$kind eq "M"} {
                set source_y $det_y
                set gate_y $rf_y
            } else {
                set source_y $ref_y
                set gate_y $vgate_y
            }
            det_via via1 [expr {$x - 0.77}] 0 0.34 1.0
            det_via via1 [expr {$x + 0.77}] $source_y 0.34 1.0
            det_box m1 [expr {$x - 0.3}] 3.6 [expr {$x + 0.3}] $gate_y
            det_via via1 $x $gate_y 0.4 0.6
        }
        incr i
    }

    # replica body line, hopping to metal2 over the end dummy's strap
    set body_hop [expr {$xd0 + 13 * $pitch + 2.3}]
    det_box m1 [expr {$xd0 + $pitch - 0.2}] [expr {$body_y - 0.2}] $body_hop [expr {$body_y + 0.2}]
    det_via via1 $body_hop $body_y 0.26 0.26

    # deep n-well ring to vdd
    foreach x [list [expr {$dn_x1 - 0.03}] [expr {$dn_x2 + 0.03}]] {
        det_box mcon [expr {$x - 0.085}] -0.6 [expr {$x + 0.085}] 0.6
        det_box m1 [expr {$x - 0.35}] -0.8 [expr {$x + 0.35}] 0.8
        det_via via1 $x 0 0.4 1.0
    }

    # Sinks in one row. The det sinks sit at -5 -3 1 3 4 and the ref sinks at
    # -4 -2 -1 0 2 5, so both centroids fall on slot 0. Mbias sits at the end,
    # where it moves both sides alike.
    set sink_pitch 9.6
    set sink_order {D d r d r r r d r d d r B D}
    set xs0 [expr {-6 * $sink_pitch}]
    set ys [expr {$vgate_y + 4.5}]
    set det_ys [expr {$ys + 0.9}]
    set ref_ys [expr {$ys - 0.9}]
    set ibias_y [expr {$ys + 2.45}]
    det_box m2 [expr {$xs0 + $sink_pitch - 4.6}] [expr {$det_ys - 0.6}] [expr {$xs0 + 10 * $sink_pitch - 3.6}] [expr {$det_ys + 0.6}]
    det_box m2 [expr {$xs0 + 2 * $sink_pitch - 4.6}] [expr {$ref_ys - 0.6}] [expr {$xs0 + 11 * $sink_pitch - 3.6}] [expr {$ref_ys + 0.6}]
    det_box m2 $x_port [expr {$ibias_y - 0.45}] [expr {$xs0 + 12 * $sink_pitch + 1.0}] [expr {$ibias_y + 0.45}]
    set i 0
    foreach kind $sink_order {
        set x [expr {$xs0 + $i * $sink_pitch}]
        det_place $sink det_sink$i $x $ys
        det_box li [expr {$x + 4.06}] [expr {$ys - 2.0}] [expr {$x + 4.8}] [expr {$ys + 1.7}]
        switch $kind {
            D {
                # dummy: drain and gate to the ring
                det_box li [expr {$x - 4.8}] [expr {$ys - 2.0}] [expr {$x - 4.06}] [expr {$ys + 1.7}]
                det_box li [expr {$x - 1.0}] [expr {$ys + 2.035}] [expr {$x + 1.0}] [expr {$ys + 2.715}]
            }
            B {
                # Mbias: drain to gate
                det_box m1 [expr {$x - 4.26}] [expr {$ys + 1.7}] [expr {$x - 3.9}] [expr {$ys + 2.235}]
            }
            d {
                det_via via1 [expr {$x - 4.145}] $det_ys 0.34 0.8
            }
            r {
                det_via via1 [expr {$x - 4.145}] $ref_ys 0.34 0.8
            }
        }
        if {$kind ne "D"} {
            det_via via1 $x [expr {$ys + 2.3}] 1.0 0.4
        }
        incr i
    }

    # vss rail along the bottom of the sink rings
    det_box mcon [expr {$xs0 - 4.7}] [expr {$ys - 2.715}] [expr {$xs0 + 13 * $sink_pitch + 4.7}] [expr {$ys - 2.545}]
    det_box m1 -67.0 [expr {$ys - 2.83}] [expr {$xs0 + 13 * $sink_pitch + 4.7}] [expr {$ys - 2.43}]

    # hold capacitors, det ref ref det over ref det det ref
    set cap_dx 31.86
    set cap_dy 31.4
    set y0 [expr {$ys + 25.0}]
    set y1 [expr {$y0 + $cap_dy}]
    for {set c 0} {$c < 4} {incr c} {
        set xc($c) [expr {$cap_dx * ($c - 1.5)}]
        det_place $hold det_hold${c}0 $xc($c) $y0
        det_place $hold det_hold${c}1 $xc($c) $y1
    }

    # bottom plates: one m3 sheet on vss
    set ring_y2 [expr {$y1 + 15.2}]
    det_box m3 [expr {$xc(0) - 13.43}] [expr {$y0 - 12.7}] [expr {$xc(3) + 13.43}] [expr {$ring_y2 + 0.3}]
    for {set c 0} {$c < 4} {incr c} {
        det_via via2 $xc($c) $ring_y2 8.0 0.4
        det_via via1 $xc($c) $ring_y2 8.0 0.3
    }

    # Top plates are joined by m4 runs in the column gaps. A unit's bottom-plate
    # contact strip runs down its right side, so a plate that must reach the gap
    # on its right does so by a jog through the row gap.
    set jog_y1 [expr {$y0 + 13.5}]
    set jog_y2 [expr {$y0 + 15.5}]
    set det_yc [expr {$y0 - 15.2}]
    set ref_yc [expr {$y0 - 19.0}]
    foreach c {0 1 2} {
        set run_x1($c) [expr {$xc($c) + 14.31}]
        set run_x2($c) [expr {$xc($c) + 17.31}]
    }

    # ref: (1,0) and (3,1) from the side, (0,1) and (2,0) by jogs
    det_box m4 $run_x1(0) [expr {$ref_yc - 1.0}] $run_x2(0) $jog_y2
    det_box m4 $run_x2(0) [expr {$y0 - 10.0}] [expr {$run_x2(0) + 1.6}] [expr {$y0 + 10.0}]
    det_box m4 [expr {$xc(0) - 2.0}] $jog_y1 $run_x2(0) $jog_y2
    det_box m4 [expr {$xc(0) - 2.0}] $jog_y2 [expr {$xc(0) + 2.0}] [expr {$y1 - 12.2}]
    det_box m4 $run_x1(2) [expr {$ref_yc - 1.0}] $run_x2(2) [expr {$y1 + 10.0}]
    det_box m4 $run_x2(2) [expr {$y1 - 10.0}] [expr {$run_x2(2) + 1.6}] [expr {$y1 + 10.0}]
    det_box m4 [expr {$xc(2) - 2.0}] $jog_y1 $run_x2(2) $jog_y2
    det_box m4 [expr {$xc(2) - 2.0}] [expr {$y0 + 12.2}] [expr {$xc(2) + 2.0}] $jog_y1
    det_box m4 $run_x1(0) [expr {$ref_yc - 1.0}] $run_x2(2) [expr {$ref_yc + 1.0}]

    # det: (0,0) and (3,0) straight down, (2,1) from the side, (1,1) by a jog
    det_box m4 $run_x1(1) [expr {$det_yc - 1.0}] $run_x2(1) [expr {$y1 + 10.0}]
    det_box m4 $run_x2(1) [expr {$y1 - 10.0}] [expr {$run_x2(1) + 1.6}] [expr {$y1 + 10.0}]
    det_box m4 [expr {$xc(1) - 2.0}] $jog_y1 $run_x2(1) $jog_y2
    det_box m4 [expr {$xc(1) - 2.0}] $jog_y2 [expr {$xc(1) + 2.0}] [expr {$y1 - 12.2}]
    foreach c {0 3} {
        det_box m4 [expr {$xc($c) - 2.73}] [expr {$det_yc - 1.0}] [expr {$xc($c) + 1.27}] [expr {$y0 - 12.2}]
        det_via via3 [expr {$xc($c) - 0.73}] $det_yc 3.0 1.2
    }
    det_via via3 [expr {$xc(1) + 15.81}] $det_yc 2.4 1.2
    det_box m3 [expr {$xc(0) - 2.73}] [expr {$det_yc - 1.0}] [expr {$xc(3) + 1.27}] [expr {$det_yc + 1.0}]

    # det and ref trunks
    set det_x -3.0
    set ref_x 3.0
    det_box m3 [expr {$det_x - 1.0}] [expr {$det_y - 0.6}] [expr {$det_x + 1.0}] $det_yc
    det_box m3 [expr {$ref_x - 1.0}] [expr {$ref_y - 0.6}] [expr {$ref_x + 1.0}] $ref_yc
    det_via via2 $det_x $det_y 1.2 0.9
    det_via via2 $ref_x $ref_y 1.2 0.9
    det_via via2 $det_x $det_ys 1.2 0.7
    det_via via2 $ref_x $ref_ys 1.2 0.7
    det_via via3 $ref_x $ref_yc 1.2 1.2

    # Body divider: 90 res_high_po strips in series, a dummy at each end. The
    # six strips from ref to the body tap sit in the middle between two runs of
    # 42 from the tap to vgate, so the ratio holds under a gradient. Strips are
    # joined at alternate ends in metal1, and the two long runs meet on metal3
    # across the middle.
    set strip_pitch 0.83
    set strips 92
    set xr0 75.0
    set yr0 -5.2
    set strip [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 82 nx $strips guard 0]
    det_place $strip det_divider [expr {$xr0 + 0.175 + ($strips - 1) * $strip_pitch / 2.0}] [expr {$yr0 + 43.08}]
    set yr1 [expr {$yr0 + 86.16}]
    set head_low [expr {$yr0 + 0.6}]
    set head_high [expr {$yr1 - 0.6}]
    for {set i 0} {$i < $strips} {incr i} {
        set sx($i) [expr {$xr0 + $i * $strip_pitch + 0.175}]
    }
    proc det_join {x1 x2 y} {
        det_box m1 [expr {$x1 - 0.125}] [expr {$y - 0.2}] [expr {$x2 + 0.125}] [expr {$y + 0.2}]
    }
    foreach {first last} {1 42 43 48 49 90} {
        for {set i $first} {$i < $last} {incr i} {
            set y [expr {($i - $first) % 2 ? $head_low : $head_high}]
            det_join $sx($i) $sx([expr {$i + 1}]) $y
        }
    }

    # dummies to the ring at both ends
    foreach i [list 0 [expr {$strips - 1}]] {
        det_box m1 [expr {$sx($i) - 0.125}] [expr {$ring_y1 + 0.1}] [expr {$sx($i) + 0.125}] [expr {$yr0 + 1.0}]
        det_box m1 [expr {$sx($i) - 0.125}] [expr {$yr1 - 1.0}] [expr {$sx($i) + 0.125}] [expr {$ring_y2 - 0.1}]
    }

    # heads that leave the array, metal2 pads at via_low, metal3 at via_high
    set via_low [expr {$yr0 + 0.6}]
    set via_high [expr {$yr0 + 1.5}]
    proc det_head_up {x y1 y2} {
        det_via via1 $x $y1 0.26 0.26
        det_box m2 [expr {$x - 0.175}] [expr {$y1 - 0.175}] [expr {$x + 0.175}] [expr {$y2 + 0.2}]
        det_via via2 $x $y2 0.4 0.4
    }

    # vgate: metal3 from the end of its gate line down to the first strip
    set vgate_hop 30.0
    det_box m2 [expr {$gate_end - 1.0}] [expr {$vgate_y - 0.5}] $vgate_hop [expr {$vgate_y + 0.5}]
    det_via via2 [expr {$vgate_hop - 0.5}] $vgate_y 0.4 0.4
    det_box m3 [expr {$vgate_hop - 0.8}] [expr {$vgate_y - 0.3}] [expr {$sx(1) + 0.3}] [expr {$vgate_y + 0.3}]
    det_box m3 [expr {$sx(1) - 0.3}] [expr {$via_high - 0.3}] [expr {$sx(1) + 0.3}] [expr {$vgate_y + 0.3}]
    det_head_up $sx(1) $via_low $via_high

    # the two long runs joined across the middle
    det_head_up $sx(42) $via_low $via_high
    det_head_up $sx(49) $via_low $via_high
    det_box m3 [expr {$sx(42) - 0.3}] [expr {$via_high - 0.3}] [expr {$sx(49) + 0.3}] [expr {$via_high + 0.3}]

    # ref: its source band carried on to the middle run
    det_box m2 [expr {$xd0 + 13 * $pitch + 1.1}] [expr {$ref_y - 0.8}] [expr {$sx(43) + 0.3}] [expr {$ref_y + 0.8}]
    det_via via1 $sx(43) $via_low 0.26 0.26
    det_box m2 [expr {$sx(43) - 0.175}] [expr {$via_low - 0.175}] [expr {$sx(43) + 0.175}] $ref_y

    # body tap at both ends of the long runs' far side and of the middle run
    det_box m2 $body_hop [expr {$body_y - 0.2}] [expr {$sx(90) + 0.2}] [expr {$body_y + 0.2}]
    foreach i {48 90} {
        det_box m1 [expr {$sx($i) - 0.125}] [expr {$body_y - 0.2}] [expr {$sx($i) + 0.125}] [expr {$yr0 + 1.0}]
        det_via via1 $sx($i) $body_y 0.26 0.26
    }

    # Body bypass: one hold-capacitor unit over the divider, top plate on the body and
    # bottom plate on ref, so that the drain junctions cannot carry vdd onto the body
    # through the divider's 0.5 Mohm.
    set cap_x 95.0
    set cap_y 40.0
    det_place $hold det_bypass $cap_x $cap_y
    det_box m3 [expr {$cap_x - 5.5}] [expr {$ref_y - 0.5}] [expr {$cap_x - 4.5}] [expr {$cap_y - 10.0}]
    det_via via2 [expr {$cap_x - 5.0}] $ref_y 0.4 0.4
    det_via via2 [expr {$cap_x + 3.0}] $body_y 0.4 0.4
    det_box m3 [expr {$cap_x + 2.6}] [expr {$body_y - 0.3}] [expr {$cap_x + 3.4}] [expr {$body_y + 1.4}]
    det_via via3 [expr {$cap_x + 3.0}] [expr {$body_y + 1.0}] 0.4 0.4
    det_box m4 [expr {$cap_x + 2.5}] [expr {$body_y + 0.6}] [expr {$cap_x + 3.5}] $cap_y

    set ring_x2 [expr {$xr0 + ($strips - 1) * $strip_pitch + 2.5}]
    det_tap_ring -67.0 $ring_y1 $ring_x2 $ring_y2

    # ports
    det_port vdd m2 $x_port -0.8 [expr {$x_port + 1.0}] 0.8
    det_port vss m1 -67.3 0 -66.7 1.0
    det_port rf m2 $x_port [expr {$rf_y - 0.5}] [expr {$x_port + 1.0}] [expr {$rf_y + 0.5}]
    det_port vgate m2 $x_port [expr {$vgate_y - 0.5}] [expr {$x_port + 1.0}] [expr {$vgate_y + 0.5}]
    det_port det m3 [expr {$det_x - 1.0}] [expr {$ys + 4.0}] [expr {$det_x + 1.0}] [expr {$ys + 5.0}]
    det_port ref m3 [expr {$ref_x - 1.0}] [expr {$ys + 4.0}] [expr {$ref_x + 1.0}] [expr {$ys + 5.0}]
    det_port ibias m2 $x_port [expr {$ibias_y - 0.45}] [expr {$x_port + 1.0}] [expr {$ibias_y + 0.45}]

    select top cell
    puts "det_pair: [magic::i2u [box width]] x [magic::i2u [box height]] um"
}

# ---- ota ----

# Every row carries its source and drain nets on metal2 tracks that run over
# the diffusion, and its gate nets on tracks above. The rows stand in two
# columns, and each column's tracks end on metal3 trunks in a channel at its
# right. Nets of both columns join on metal4 across the east column.

proc ota_r {v} {expr {round($v * 200) / 200.0}}

proc ota_paint {layer x1 y1 x2 y2} {
    box values [ota_r [expr {min($x1, $x2)}]] [ota_r [expr {min($y1, $y2)}]] \
        [ota_r [expr {max($x1, $x2)}]] [ota_r [expr {max($y1, $y2)}]]
    paint $layer
}

array set ota_vias {
    via1 {metal1 0.16 metal2 0.16 0.13}
    via2 {metal2 0.185 metal3 0.2 0.14}
    via3 {metal3 0.2 metal4 0.2 0.16}
}

proc ota_via {via x y} {
    lassign $::ota_vias($via) lower lower_half upper upper_half cut
    ota_paint $lower [expr {$x - $lower_half}] [expr {$y - $lower_half}] [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    ota_paint $upper [expr {$x - $upper_half}] [expr {$y - $upper_half}] [expr {$x + $upper_half}] [expr {$y + $upper_half}]
    ota_paint $via [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc ota_track {net y x} {
    lappend ::ota_tracks [list $net $y $x]
}

# device centred on (x, y), one generated cell per parameter set
proc ota_place {device params x y {orient 0}} {
    set key "$device $params"
    if {![info exists ::ota_defs($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device ota_new {*}$params
        set ::ota_defs($key) [instance list celldef ota_new]
        select cell ota_new
        delete
    }
    getcell $::ota_defs($key) $orient child 0 0 parent [ota_r $x] [ota_r $y]
}

# tap strip hooked to its trunk
proc ota_tap {diff x1 x2 y net {metal 0}} {
    ota_paint ${diff}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    ota_paint ${diff}diffcont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    ota_paint locali [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    if {$metal > 0} {set x1 [expr {$x2 - $metal}]}
    ota_paint mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    ota_paint metal1 [expr {$x1 + 0.25}] [expr {$y - 0.16}] [expr {$x2 - 0.25}] [expr {$y + 0.16}]
    ota_via via1 [expr {$x2 - 0.5}] $y
    ota_track $net $y [expr {$x2 - 0.6}]
}

proc ota_offset {list net} {
    expr {([lsearch -exact $list $net] - ([llength $list] - 1) / 2.0) * 0.5}
}

# MIM capacitor slot. The plate contacts sit well outside the cap, since
# unrelated metal3 must stay 1.34 um from capm (capm.11).
proc ota_cap {x yd top bottom tracks} {
    set xc [expr {$x + 6.8}]
    ota_place cap_mim_m3_1 {w 5.5 l 5.5} $xc $yd
    set yt [expr {$yd + [ota_offset $tracks $top]}]
    ota_paint metal4 [expr {$xc - 5.8}] [expr {$yt - 0.2}] [expr {$xc - 3.2}] [expr {$yt + 0.2}]
    ota_via via3 [expr {$xc - 5.6}] $yt
    ota_paint metal3 [expr {$xc - 6.6}] [expr {$yt - 0.2}] [expr {$xc - 5.4}] [expr {$yt + 0.2}]
    ota_via via2 [expr {$xc - 6.4}] $yt
    set yb [expr {$yd + [ota_offset $tracks $bottom]}]
    ota_paint metal3 [expr {$xc + 3.6}] [expr {$yb - 0.2}] [expr {$xc + 4.9}] [expr {$yb + 0.2}]
    ota_via via2 [expr {$xc + 4.7}] $yb
    return 13.7
}

# vertical tap between the tap strips of a tall row
proc ota_tapslot {x y1 y2 diff} {
    ota_paint ${diff}diff [expr {$x + 0.4}] $y1 [expr {$x + 0.9}] $y2
    ota_paint ${diff}diffcont [expr {$x + 0.565}] [expr {$y1 + 0.15}] [expr {$x + 0.735}] [expr {$y2 - 0.15}]
    ota_paint locali [expr {$x + 0.48}] $y1 [expr {$x + 0.82}] $y2
    return 1.4
}

# transistor slot. A gate on the net of one of its columns is strapped to
# that column, any other gate goes to a gate track.
proc ota_mos {x yd ygate device w l nf cols gate tracks gates} {
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.93}]
    set xc [expr {$x + $width / 2.0}]
    ota_place ${device}_01v8 "w $w l $l nf $nf guard 0 topc 1 botc 1" $xc $yd
    set strip [expr {$yd + $w / 2.0}]
    set left [expr {$xc - $nf * $pitch / 2.0}]
    ota_paint metal1 $left [expr {$strip + 0.16}] [expr {$left + $nf * $pitch}] [expr {$strip + 0.435}]
    set strapped 0
    for {set c 0} {$c <= $nf} {incr c} {
        set net [lindex $cols $c]
        set xcol [expr {$left + $c * $pitch}]
        if {$net in $tracks} {
            set offset [ota_offset $tracks $net]
            if {abs($offset) + 0.16 > $w / 2.0} {error "track $net out of reach of $device w $w"}
            ota_via via1 $xcol [expr {$yd + $offset}]
        }
        if {$net eq $gate && !$strapped} {
            ota_paint metal1 [expr {$xcol - 0.115}] [expr {$strip - 0.1}] [expr {$xcol + 0.115}] [expr {$strip + 0.3}]
            set strapped 1
        } elseif {$net ni $tracks && $net ne "-"} {
            error "column $c of $device w $w l $l has no track for $net"
        }
    }
    if {$gate in $gates} {
        set yg [expr {$ygate + 0.5 * [lsearch -exact $gates $gate]}]
        ota_paint metal1 [expr {$xc - 0.13}] [expr {$strip + 0.3}] [expr {$xc + 0.13}] $yg
        ota_via via1 $xc $yg
    }
    return [expr {$width + 0.6}]
}

# row of slots, returns the top of the next row. A row over 12 um tall gets
# a second tap strip above it, and tap slots where its pattern has them, to
# keep every diffusion within 15 um of a tap (LU.3).
proc ota_row {x ytop slots tracks gates} {
    set wmax 0
    set diff psub
    set net vss
    foreach slot $slots {
        lassign $slot device w
        if {$device eq "pfet"} {
            set diff nsub
            set net $::ota_well
        }
        if {$device in {pfet nfet} && $w > $wmax} {set wmax $w}
    }
    set tall [expr {$wmax > 12}]
    set yd [expr {$ytop - $wmax / 2.0 - 0.9 - $tall - 0.5 * [llength $gates]}]
    set top [expr {$yd + $wmax / 2.0}]
    set ygate [expr {$top + 0.9 + $tall}]
    set ytap [expr {$yd - $wmax / 2.0 - 1.2}]
    set ytop_tap [expr {$top + 1.2}]
    set x1 $x
    foreach slot $slots {
        lassign $slot device w l nf cols gate
        switch $device {
            cap {set width [ota_cap $x1 $yd $w $l $tracks]}
            tap {set width [ota_tapslot $x1 [expr {$ytap - 0.25}] [expr {$ytop_tap + 0.25}] $diff]}
            default {set width [ota_mos $x1 $yd $ygate $device $w $l $nf $cols $gate $tracks $gates]}
        }
        set x1 [expr {$x1 + $width}]
    }
    ota_tap $diff $x $x1 $ytap $net
    set well_top [expr {$top + 0.8}]
    if {$tall} {
        ota_tap $diff $x $x1 $ytop_tap $net 1.5
        set well_top [expr {$ytop_tap + 0.6}]
    }
    if {$diff eq "nsub"} {
        ota_paint nwell [expr {$x - 0.6}] [expr {$ytap - 0.6}] [expr {$x1 + 0.6}] $well_top
    }
    foreach net $tracks {
        if {$net ne "-"} {ota_track $net [expr {$yd + [ota_offset $tracks $net]}] [expr {$x - 0.3}]}
    }
    foreach net $gates {
        ota_track $net [expr {$ygate + 0.5 * [lsearch -exact $gates $net]}] [expr {$x - 0.3}]
    }
    if {$x1 > $::ota_right} {set ::ota_right $x1}
    return [expr {$ytap - 0.6 - 1.6}]
}

# slot shorthands
proc ota_unit {device w l nf source drain gate} {
    set cols {}
    for {set c 0} {$c <= $nf} {incr c} {lappend cols [expr {$c % 2 ? $drain : $source}]}
    list $device $w $l $nf $cols $gate
}

proc ota_slots {pattern table} {
    set slots {}
    foreach letter [split $pattern ""] {lappend slots [dict get $table $letter]}
    return $slots
}

# CMFB divider, 8k+2 res_xhigh_po strips lying along x in ABBA order with a
# dummy at each edge. Each 680 um unit is k strips in series, which LVS
# merges. Joins alternate between the far (left) and the near (right) heads,
# metal1 between neighbouring strips and metal2 where a join spans two strips
# of the other side. Every end leaves the near heads on its own track.

proc ota_divider {xend ytop k} {
    set length [ota_r [expr {680.0 / $k}]]
    set count [expr {8 * $k + 2}]
    set half [expr {($count - 1) * 0.83 / 2.0}]
    set head [expr {$length / 2.0 + 2.05}]
    set xc [expr {$xend - $head - 1.9}]
    set yc [expr {$ytop - $half - 2.0}]
    ota_place res_xhigh_po_0p35 "w 0.35 l $length nx $count guard 0" $xc $yc 90
    for {set i 0} {$i < $count} {incr i} {
        set ys($i) [expr {$yc - $half + $i * 0.83}]
    }

    # series joins
    foreach side {p n} {set chain($side) {}}
    for {set i 1} {$i <= 8 * $k} {incr i} {
        lappend chain([lindex {p n n p} [expr {($i - 1) % 4}]]) $i
    }
    foreach side {p n} {
        set strips $chain($side)
        for {set j 0} {$j < [llength $strips] - 1} {incr j} {
            set a [lindex $strips $j]
            set b [lindex $strips [expr {$j + 1}]]
            set sign [expr {$j % 2 ? 1 : -1}]
            if {$b - $a == 1} {
                foreach i [list $a $b] {
                    ota_paint metal1 [expr {$xc + $sign * ($head - 0.1)}] [expr {$ys($i) - 0.125}] [expr {$xc + $sign * ($head + 0.6)}] [expr {$ys($i) + 0.125}]
                }
                ota_paint metal1 [expr {$xc + $sign * ($head + 0.3)}] [expr {$ys($a) - 0.125}] [expr {$xc + $sign * ($head + 0.6)}] [expr {$ys($b) + 0.125}]
            } else {
                foreach i [list $a $b] {
                    ota_via via1 [expr {$xc + $sign * ($head - 0.5)}] $ys($i)
                    ota_paint metal2 [expr {$xc + $sign * ($head - 0.5)}] [expr {$ys($i) - 0.16}] [expr {$xc + $sign * ($head + 1.32)}] [expr {$ys($i) + 0.16}]
                }
                ota_paint metal2 [expr {$xc + $sign * ($head + 1.0)}] [expr {$ys($a) - 0.16}] [expr {$xc + $sign * ($head + 1.32)}] [expr {$ys($b) + 0.16}]
            }
        }
    }

    # ends
    set last [expr {$count - 1}]
    foreach {i net} [list 0 vss 1 outp 2 outn [expr {$last - 2}] cmsense [expr {$last - 1}] cmsense $last vss] {
        ota_paint metal1 [expr {$xc + $head - 0.1}] [expr {$ys($i) - 0.125}] $xend [expr {$ys($i) + 0.125}]
        ota_via via1 $xend $ys($i)
        ota_track $net $ys($i) $xend
    }

    # dummies: far head back to the near one outside the array
    foreach i [list 0 $last] out {-1.0 1.0} {
        set yo [expr {$ys($i) + $out}]
        set xfar [expr {$xc - $head - 0.6}]
        ota_paint metal1 [expr {$xc - $head + 0.1}] [expr {$ys($i) - 0.125}] $xfar [expr {$ys($i) + 0.125}]
        ota_paint metal1 [expr {$xfar + 0.3}] [expr {$ys($i) - 0.125}] $xfar [expr {$yo + 0.125 * $out}]
        ota_paint metal1 $xfar [expr {$yo - 0.125}] $xend [expr {$yo + 0.125}]
        ota_paint metal1 [expr {$xend - 0.16}] $ys($i) [expr {$xend + 0.16}] [expr {$yo + 0.125 * $out}]
    }
}

# trunk order, shared by both channels
set ota_nets {vdd vss tail foldp foldn outp outn loadp loadn pbt pbl vbn vcn vcp cmsense cmtail ibias vcm inp inn}

proc ota_channel_nets {tracks} {
    set nets {}
    foreach net $::ota_nets {
        if {[lsearch -exact -index 0 $tracks $net] >= 0} {lappend nets $net}
    }
    return $nets
}

proc ota_trunk_x {x nets net} {
    expr {$x + 1.0 * [lsearch -exact $nets $net]}
}

# metal3 trunks at 1 um pitch from x, returns net -> {x top}
proc ota_channel {x tracks} {
    set trunks {}
    set nets [ota_channel_nets $tracks]
    foreach net $nets {
        set xt [ota_trunk_x $x $nets $net]
        set ys {}
        foreach track $tracks {
            lassign $track name y xs layer
            if {$name ne $net} continue
            lappend ys $y
            set via [expr {$layer eq "metal4" ? "via3" : "via2"}]
            if {$layer eq ""} {set layer metal2}
            ota_paint $layer $xs [expr {$y - 0.16}] $xt [expr {$y + 0.16}]
            ota_via $via $xt $y
        }
        set ymax [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        ota_paint metal3 [expr {$xt - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {$xt + 0.25}] $ymax
        dict set trunks $net [list $xt $ymax]
    }
    return $trunks
}

# ---- the cell, rows top to bottom in two columns ----

proc ota_draw {} {

    # west column: tail family, loads, folding sinks, bias mirrors
    set ::ota_tracks {}
    set ::ota_right 0
    set y 0

    # tail family: tail diode D, sink bias S, half-unit cascode bias C with a half dummy
    set ::ota_well vdd
    set table [dict create \
        T [ota_unit pfet 3 8 8 vdd tail pbt] \
        D [ota_unit pfet 3 8 8 vdd pbt pbt] \
        S [ota_unit pfet 3 8 8 vdd vbn pbt] \
        C [ota_unit pfet 3 8 4 vdd vcn pbt] \
        c [ota_unit pfet 3 8 4 vdd vdd vdd] \
        X [ota_unit pfet 3 8 1 vdd vdd vdd]]
    foreach pattern {XTTTX XTTTX XTDTX XTSTX XTCcTX XTTX} {
        set y [ota_row 0 $y [ota_slots $pattern $table] {tail vdd vbn vcn pbt} {pbt}]
    }

    # loads, common-centroid about the load diode
    set table [dict create \
        P [ota_unit pfet 5 16 1 vdd loadp pbl] \
        N [ota_unit pfet 5 16 1 vdd loadn pbl] \
        L [ota_unit pfet 5 16 1 vdd pbl pbl] \
        X [ota_unit pfet 5 16 1 vdd vdd vdd]]
    set y [ota_row 0 $y [ota_slots XPNPNNLPPNNPX $table] {loadp vdd loadn pbl} {pbl}]

    # folding sinks around the sink diode
    set table [dict create \
        P [ota_unit nfet 2.5 18 1 vss foldp vbn] \
        N [ota_unit nfet 2.5 18 1 vss foldn vbn] \
        S [ota_unit nfet 2.5 18 1 vss vbn vbn] \
        X [ota_unit nfet 2.5 18 1 vss vss vss]]
    set y [ota_row 0 $y [ota_slots XPNNPPNNPPNX $table] {foldp vss foldn vbn} {vbn}]
    set y [ota_row 0 $y [ota_slots XPNPNSNPNPX $table] {foldp vss foldn vbn} {vbn}]

    # bypass capacitors, bias mirrors, composite cascode diode
    set table [dict create \
        T [ota_unit nfet 5 4 2 vss cmtail ibias] \
        B [ota_unit nfet 5 4 2 vss ibias ibias] \
        t [ota_unit nfet 5 4 2 vss pbt ibias] \
        L [ota_unit nfet 5 4 2 vss pbl ibias] \
        C [ota_unit nfet 5 4 2 vss vcp ibias] \
        X [ota_unit nfet 5 4 2 vss vss vss] \
        p {cap outp cmsense} \
        n {cap outn cmsense} \
        d {nfet 0.6 20 2 {vcn - vss} vcn}]
    set y_west [ota_row 0 $y [ota_slots pnXCTtTBBTtTLXd $table] {outp cmtail pbt cmsense vss outn pbl vcp ibias} {ibias vcn}]

    set west $::ota_tracks
    set west_nets [ota_channel_nets $west]
    set west_x [expr {$::ota_right + 3.0}]

    # east column beside the west channel: cascodes, input pair, CMFB amplifier
    set x [expr {$west_x + [llength $west_nets] + 1.5}]
    set ::ota_tracks {}
    set ::ota_right $x
    set y 0

    # PMOS cascodes, cascode bias diode
    set table [dict create \
        P [ota_unit pfet 20 0.5 1 loadp outp vcp] \
        N [ota_unit pfet 20 0.5 1 loadn outn vcp] \
        X [ota_unit pfet 20 0.5 1 vdd vdd vdd] \
        d [ota_unit pfet 1.2 20 1 vcp vdd vcp]]
    set y [ota_row $x $y [ota_slots XPNXd $table] {outp loadp vdd vcp loadn outn} {vcp}]
    set y [expr {$y - 1.0}]

    # input pair in its own well on tail
    set ::ota_well tail
    set table [dict create \
        A [ota_unit pfet 34 0.5 2 tail foldn inp] \
        B [ota_unit pfet 34 0.5 2 tail foldp inn] \
        X [ota_unit pfet 34 0.5 1 tail tail tail] \
        | tap]
    set slots [ota_slots |XABBA|ABBA|ABBA|ABBA|ABBAX| $table]
    set y [ota_row $x $y $slots {foldp tail foldn} {inp inn}]

    # NMOS cascodes, CMFB error amplifier
    set table [dict create \
        P [ota_unit nfet 4 1 1 foldp outp vcn] \
        N [ota_unit nfet 4 1 1 foldn outn vcn] \
        x [ota_unit nfet 4 1 1 cmtail cmtail cmtail] \
        S [ota_unit nfet 20 2 1 cmtail loadp cmsense] \
        s [ota_unit nfet 20 2 1 cmtail loadn cmsense] \
        R [ota_unit nfet 20 2 1 cmtail vdd vcm] \
        X [ota_unit nfet 20 2 1 cmtail cmtail cmtail]]
    set y [ota_row $x $y [ota_slots xPNxXSRRsX $table] {outp foldp loadp vdd cmtail loadn foldn outn} {vcn cmsense vcm}]

    set east_nets [ota_channel_nets $::ota_tracks]
    set east_x [expr {$::ota_right + 3.0}]

    # Shared nets cross on metal4 over the top of the east column, which
    # carries nothing above metal2, so the band takes no height.
    set y_band -0.2
    foreach net $west_nets {
        if {$net ni $east_nets} continue
        set y_band [expr {$y_band - 0.8}]
        lappend west [list $net $y_band [ota_trunk_x $east_x $east_nets $net] metal4]
        lappend ::ota_tracks [list $net $y_band [ota_trunk_x $west_x $west_nets $net] metal4]
    }

    # CMFB divider below, its near heads just past the east channel
    ota_divider [expr {$east_x + [llength $east_nets] + 1.0}] [expr {min($y, $y_west)}] 2

    # trunks and labels, each port on one trunk
    set trunks [dict merge [ota_channel $west_x $west] [ota_channel $east_x $::ota_tracks]]
    foreach net {vdd vss inp inn outp outn vcm ibias cmsense} {
        lassign [dict get $trunks $net] x ymax
        ota_paint metal3 [expr {$x - 0.25}] [expr {$ymax - 1.0}] [expr {$x + 0.25}] $ymax
        label $net n metal3
        set index [lsearch {vdd vss inp inn outp outn vcm ibias} $net]
        if {$index >= 0} {port make [expr {$index + 1}]}
    }
}

# draw and write
file mkdir build/layout
units internal
det_draw
gds write build/layout/det_pair.gds
units microns
load ota
ota_draw
select top cell
gds write build/layout/ota.gds
quit -noprompt
