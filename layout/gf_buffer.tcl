# gf_buffer layout

# set device sizes and unit counts
# Input pair: width and length of one finger, fingers per device
set in_n_w 0.42
set in_n_l 8.4
set in_p_w 1.05
set in_p_l 3.35
set in_fingers 2
set inv2_n {0.15 0.3}
set inv2_p {0.15 0.3}
set inv_n {0.3 0.13}
set inv_p {0.6 0.13}
set nor_n {0.3 0.13}
set nor_p {4 0.13}
set tri_pu {0.15 3.75}
set tri_pd {0.15 5}
set tri_res_l 8.5
set n_out 3
set n_cm 2
set res_w 0.5
set res_l 169.16
set res_order ADBCDCABDCABCBABDACD
set c_out_w 71.55
set c_out_l 71.55
set c_out_n 5
set c_cmp_w 50.0
set c_cmp_l 50.0

# set trim delay sizes
# The starved stage's stack has three levels of starve_fingers fingers, and
# starve_res_n degeneration resistors in parallel.
set mux_n {0.3 0.13}
set mux_p {0.6 0.13}
set starve_p {1 0.13}
set starve_n {0.3 0.13}
set starve_stack {0.15 5}
set starve_fingers 3
set starve_res_l 8.5
set starve_res_n 3
set switch_n {0.5 0.13}
set plate_half 1.355
set plate_lsb 1.88
set plate_big 5.41

# set drawing rules
set mim_max_area 5625.0
set res_pitch 1.6
set column_space 1.2
set track_pitch 0.8
set out_file [expr {[info exists env(GF_GDS)] ? $env(GF_GDS) : "gf_buffer.gds"}]

# paint basic shapes
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# paint a via with a pad on each metal
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect $upper [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

proc center {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc shift {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# probe and place kit devices
# The kit's generators always draw at the origin, so each parameter set is
# drawn once into a cell of its own, probed there for its contacts, and placed
# as an instance; the whole block is flattened into one cell at the end.
array set shapes {}
set device_count 0

proc probe {kind params {turn 0}} {
    global shapes top device_count
    set key "$kind $turn $params"
    if {[info exists shapes($key)]} { return $shapes($key) }
    set cell gf_dev[incr device_count]
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw $params
    if {$turn} {
        select top cell
        select area
        clockwise $turn
    }
    select top cell
    set whole [box values]
    lassign $whole x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set found [dict create cell $cell bbox $whole]
    set regions [list \
        contact.left ndiffc,pdiffc [list $x1 $y1 $xc $y2] contact.right ndiffc,pdiffc [list $xc $y1 $x2 $y2] \
        contact.bottom ndiffc,pdiffc [list $x1 $y1 $x2 $yc] contact.top ndiffc,pdiffc [list $x1 $yc $x2 $y2] \
        gate.left polycont [list $x1 $y1 $xc $y2] gate.right polycont [list $xc $y1 $x2 $y2] \
        gate.all polycont $whole end.bottom polycont [list $x1 $y1 $x2 $yc] end.top polycont [list $x1 $yc $x2 $y2]]
    foreach {name types area} $regions {
        box values {*}$area
        select clear
        select area $types
        set b [select bbox]
        if {[llength $b] == 4 && [lindex $b 2] > [lindex $b 0]} { dict set found $name $b }
    }
    select clear
    load $top
    set shapes($key) $found
    return $found
}

# Place a device with its bounding box bottom centred at (x, y); returns its
# shapes in place.
proc device {kind params x y {turn 0}} {
    set found [probe $kind $params $turn]
    lassign [dict get $found bbox] x1 y1 x2 y2
    set dx [q [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [q [expr {$y - $y1}]]
    box values $dx $dy $dx $dy
    getcell [dict get $found cell] child 0 0 parent $dx $dy
    set placed {}
    dict for {name b} $found {
        if {$name ni {cell}} { dict set placed $name [shift $b $dx $dy] }
    }
    return $placed
}

proc mos_params {type w l gate_side vias} {
    set p [sg13g2::sg13_lv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p topc [expr {$gate_side eq "top"}]
    dict set p botc [expr {$gate_side eq "bottom"}]
    dict set p viagate 0
    dict set p viadrn [expr {[lindex $vias 0] ? 100 : 0}]
    dict set p viasrc [expr {[lindex $vias 1] ? 100 : 0}]
    dict set p doports 0
    # The kit's 0.22 um leaves the gate contact's metal1 0.15 um from the
    # diffusion contact's corner on short devices (M1.b). A narrow short
    # device has its contact pads widened for area, and their corners need
    # 0.05 um more.
    dict set p gate_to_polycont [expr {$w < 0.3 && $l < 1.0 ? 0.35 : 0.3}]
    return $p
}

# build rows of columns
# A row holds nMOS over a vss rail, a gap of metal3 tracks, and pMOS under a
# vdd rail. Each column is one nMOS under one pMOS; a terminal names its net,
# vss or vdd for the rails, or up:NET for a metal2 wire above the vdd rail.
# Tracks are assigned from the pin spans before anything is drawn.
set rows {}

proc row_push {row key value} {
    global rows
    set items [expr {[dict exists $rows $row $key] ? [dict get $rows $row $key] : {}}]
    dict set rows $row $key [list {*}$items $value]
}

proc column {row x n p} { row_push $row columns [list $x $n $p] }

proc row_exit {row net x {level 3}} { row_push $row exits [list $net $x $level] }

proc row_get {row key} { global rows; return [dict get $rows $row $key] }

proc mos_kind {type spec} {
    lassign $spec w l gate left right dummy
    set side [expr {$type eq "nmos" ? "top" : "bottom"}]
    if {$dummy ne "" && $dummy} {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set vias {0 0}
    } else {
        set vias [lmap net [list $left $right] { expr {$net ni {vss vdd} && ![string match down:* $net]} }]
    }
    return [mos_params $type $w $l $side $vias]
}

proc mos_turn {type spec} {
    if {[lindex $spec 6] ne "" && [lindex $spec 6]} { return [expr {$type eq "nmos" ? 90 : 270}] }
    return 0
}

# Terminals of a placed device: the drain (the contact that the left net
# names), the source, the gate strap's x, the y where the strap leaves the
# gate contact, and the x of the gate via. A turned device stands with its
# drain towards the gap and its gate contact along its right side.
proc terminals {type spec placed} {
    lassign $spec w l
    if {[mos_turn $type $spec]} {
        set toward [expr {$type eq "nmos" ? "top" : "bottom"}]
        set away [expr {$type eq "nmos" ? "bottom" : "top"}]
        lassign [dict get $placed gate.all] gx1 gy1 gx2 gy2
        set gx [expr {($gx1 + $gx2) / 2.0}]
        set gy [expr {$type eq "nmos" ? $gy2 - 0.1 : $gy1 + 0.1}]
        return [list [dict get $placed contact.$toward] [dict get $placed contact.$away] $gx $gy [expr {$gx + 0.6}]]
    }
    lassign [dict get $placed gate.left] x1 gy1 x2 gy2
    if {[dict exists $placed gate.right]} { set x2 [lindex [dict get $placed gate.right] 2] }
    set gx [expr {($x1 + $x2) / 2.0}]
    if {$l > 4.0} { set gx [expr {$gx + ($type eq "nmos" ? -1.5 : 1.5)}] }
    # A short device with a signal on its right contact takes its gate via
    # beyond that contact's metal2 drop.
    set right [lindex $spec 4]
    set signal [expr {$right ni {vss vdd} && ![string match up:* $right] && ![string match down:* $right]}]
    set offset [expr {$l < 2.0 ? ($signal ? 0.9 : 0.6) : 0.0}]
    return [list [dict get $placed contact.left] [dict get $placed contact.right] $gx [expr {($gy1 + $gy2) / 2.0}] [expr {$gx + $offset}]]
}

proc row_place {row y0} {
    global rows track_pitch
    set columns [dict get $rows $row columns]
    set n_bottom [expr {$y0 + 1.1 + ([dict exists $rows $row lift] ? [dict get $rows $row lift] : 0)}]

    # collect pins and heights
    set n_height 0
    set p_height 0
    set spans {}
    set x_min 1e9
    set x_max -1e9
    set requests {}
    foreach column $columns {
        lassign $column x n p
        foreach type {nmos pmos} spec [list $n $p] {
            if {![llength $spec]} { continue }
            lassign $spec w l gate left right dummy
            set found [probe sg13_lv_$type [mos_kind $type $spec] [mos_turn $type $spec]]
            lassign [dict get $found bbox] x1 y1 x2 y2
            set dx [expr {$x - ($x1 + $x2) / 2.0}]
            set placed {}
            dict for {name b} $found {
                if {$name ne "cell"} { dict set placed $name [shift $b [q $dx] 0] }
            }
            set x_min [expr {min($x_min, $x1 + $dx)}]
            set x_max [expr {max($x_max, $x2 + $dx)}]
            if {$type eq "nmos"} {
                set n_height [expr {max($n_height, $y2 - $y1)}]
            } else {
                set p_height [expr {max($p_height, $y2 - $y1)}]
            }
            if {$dummy ne "" && $dummy} { continue }
            lassign [terminals $type $spec $placed] drain source - - via_x
            if {$gate ne "vdd"} { lappend requests [list $gate $via_x] }
            foreach contact [list $drain $source] net [list $left $right] {
                if {$net in {vss vdd} || [string match up:* $net] || [string match down:* $net]} { continue }
                lappend requests [list $net [lindex [center $contact] 0]]
            }
        }
    }
    foreach exit [expr {[dict exists $rows $row exits] ? [dict get $rows $row exits] : {}}] {
        lappend requests $exit
    }
    foreach request $requests {
        lassign $request net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # assign tracks
    # Fixed tracks and vss shields come first; the rest share tracks greedily.
    set fixed [expr {[dict exists $rows $row fixed] ? [dict get $rows $row fixed] : {}}]
    set shields [expr {[dict exists $rows $row shields] ? [dict get $rows $row shields] : {}}]
    set reserved 0
    foreach index [list {*}[dict values $fixed] {*}$shields] { set reserved [expr {max($reserved, $index + 1)}] }
    set ends [lrepeat $reserved 1e9]
    set track $fixed
    set order [lsort -real -index 1 [lmap net [dict keys $spans] { list $net {*}[dict get $spans $net] }]]
    set first [expr {[dict exists $rows $row first] ? [dict get $rows $row first] : {}}]
    set order [list {*}[lsearch -all -inline -regexp -index 0 $order "^([join $first |])\$"] \
        {*}[lsearch -all -inline -not -regexp -index 0 $order "^([join $first |])\$"]]
    foreach item $order {
        lassign $item net a b
        if {[dict exists $fixed $net]} { continue }
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $a - 1.5} { set chosen $t; break }
        }
        if {$chosen < 0} {
            lappend ends $b
            set chosen [expr {[llength $ends] - 1}]
        } else {
            lset ends $chosen $b
        }
        dict set track $net $chosen
    }
    set n_top [expr {$n_bottom + $n_height}]
    set pitch [expr {[dict exists $rows $row pitch] ? [dict get $rows $row pitch] : $track_pitch}]
    dict set rows $row pitch $pitch
    set p_bottom [expr {$n_top + 1.4 + [llength $ends] * $pitch}]
    set vdd_y [expr {$p_bottom + $p_height + 0.8}]
    set x_min [expr {$x_min - 1.0}]
    set x_max [expr {$x_max + 1.0}]
    foreach key {y0 n_bottom n_top p_bottom vdd_y track spans x_min x_max} { dict set rows $row $key [set $key] }
    dict set rows $row track_count [llength $ends]
}

proc track_y {row net} {
    global rows
    return [expr {[dict get $rows $row n_top] + 1.0 + [dict get $rows $row track $net] * [dict get $rows $row pitch]}]
}

# Join stubs of one net, each {net x y}, by a vertical wire from each to y and
# one horizontal wire along y.
proc join_stubs {layer stubs y stub_width line_width} {
    foreach net [lsort -unique [lmap stub $stubs { lindex $stub 0 }]] {
        set xs {}
        foreach stub $stubs {
            lassign $stub name cx cy
            if {$name ne $net} { continue }
            vwire $layer $cx $cy $y $stub_width
            lappend xs $cx
        }
        hwire $layer $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $line_width
    }
}

proc row_draw {row} {
    global rows
    foreach key {y0 n_bottom n_top p_bottom vdd_y x_min x_max} { set $key [dict get $rows $row $key] }
    puts [format "row %s: %d tracks, y %.2f to %.2f, x %.2f to %.2f" $row [dict get $rows $row track_count] $y0 $vdd_y $x_min $x_max]
    set x_from [expr {$x_min - [dict get $rows $row left]}]
    set x_to [expr {$x_max + [dict get $rows $row right]}]

    # draw rails and taps
    rect metal1 $x_from $y0 $x_to [expr {$y0 + 0.6}]
    rect psubdiff [expr {$x_min + 0.2}] [expr {$y0 + 0.08}] [expr {$x_max - 0.2}] [expr {$y0 + 0.52}]
    rect psubdiffcont [expr {$x_min + 0.3}] [expr {$y0 + 0.17}] [expr {$x_max - 0.3}] [expr {$y0 + 0.43}]
    rect metal1 $x_from [expr {$vdd_y - 0.3}] $x_to [expr {$vdd_y + 0.3}]
    rect nwell $x_min [expr {$p_bottom - 0.2}] $x_max [expr {$vdd_y + 0.7}]
    rect nsubdiff [expr {$x_min + 0.4}] [expr {$vdd_y - 0.22}] [expr {$x_max - 0.4}] [expr {$vdd_y + 0.22}]
    rect nsubdiffcont [expr {$x_min + 0.5}] [expr {$vdd_y - 0.13}] [expr {$x_max - 0.5}] [expr {$vdd_y + 0.13}]

    # place devices and connect their terminals
    set ups {}
    set downs {}
    set pads {}
    foreach column [dict get $rows $row columns] {
        lassign $column x n p
        foreach type {nmos pmos} spec [list $n $p] {
            if {![llength $spec]} { continue }
            lassign $spec w l gate left right dummy
            set turn [mos_turn $type $spec]
            set y $p_bottom
            if {$type eq "nmos"} {
                lassign [dict get [probe sg13_lv_nmos [mos_kind nmos $spec] $turn] bbox] - by1 - by2
                set y [expr {$n_top - ($by2 - $by1)}]
            }
            set placed [device sg13_lv_$type [mos_kind $type $spec] $x $y $turn]
            lassign [dict get $placed bbox] x1 y1 x2 y2
            if {$dummy ne "" && $dummy} {
                # Cover a dummy with one metal1 sheet from its rail, so its
                # gate, drain and source are all on the rail.
                if {$type eq "nmos"} {
                    rect metal1 [expr {$x1 + 0.03}] $y0 [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
                } else {
                    rect metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$vdd_y + 0.3}]
                }
                continue
            }

            lassign [terminals $type $spec $placed] drain source gx gy via_x

            # A gate on vdd leaves its contact sideways and runs up to the rail
            # in the column gap, beside the drain contact.
            if {$gate eq "vdd"} {
                lassign [dict get $placed gate.all] gx1 gy1 gx2 gy2
                set side_x [expr {$gx2 + 0.4}]
                set mid_y [expr {($gy1 + $gy2) / 2.0}]
                hwire metal1 $mid_y $gx $side_x 0.26
                vwire metal1 $side_x $mid_y $vdd_y 0.26
            } else {
                # gate strap to its track
                set ty [track_y $row $gate]
                # The nMOS and pMOS of one column share a gate via where theirs
                # would fall closer than the via space.
                set shared ""
                if {[dict exists $pads $gate]} {
                    foreach other [dict get $pads $gate] {
                        if {abs($other - $via_x) < 0.6} { set shared $other }
                    }
                }
                vwire metal1 $gx $gy $ty 0.26
                if {$shared ne ""} {
                    hwire metal1 $ty $gx $shared
                } else {
                    hwire metal1 $ty $gx $via_x
                    stack $via_x $ty 1 3
                    dict lappend pads $gate $via_x
                }
            }

            # source and drain
            set narrow [expr {$l < 2.0 && [llength [lsearch -all -regexp [list $left $right] {^(vss|vdd|up:.*|down:.*)$}]] == 0}]
            foreach side {left right} contact [list $drain $source] net [list $left $right] {
                lassign $contact cx1 cy1 cx2 cy2
                set cx [expr {($cx1 + $cx2) / 2.0}]
                set cy [expr {($cy1 + $cy2) / 2.0}]
                if {$net eq "vss"} {
                    rect metal1 [expr {$cx1 - 0.05}] $y0 [expr {$cx2 + 0.05}] $cy2
                } elseif {$net eq "vdd"} {
                    rect metal1 [expr {$cx1 - 0.05}] $cy1 [expr {$cx2 + 0.05}] [expr {$vdd_y + 0.3}]
                } elseif {[string match up:* $net]} {
                    lappend ups [list [string range $net 3 end] $cx $cy]
                } elseif {[string match down:* $net]} {
                    lappend downs [list [string range $net 5 end] $cx $cy]
                } elseif {$narrow} {
                    # Both contacts of a short device carry signals, 0.51 um
                    # apart, so the via takes no pad wider than its cut's.
                    set ty [track_y $row $net]
                    vwire metal2 $cx $cy $ty 0.2
                    rect via2 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
                    dict lappend pads $net $cx
                } else {
                    set ty [track_y $row $net]
                    vwire metal2 $cx $cy $ty 0.2
                    via 2 $cx $ty
                    dict lappend pads $net $cx
                }
                # Widen the pad of a short contact that only has a via, away
                # from the gate, to meet the metal1 minimum area. A long pad
                # stays narrow, because over 0.3 um wide it would need 0.22 um
                # to the pad across the gate. The contact of a turned device
                # is probed at its pad's full width, with 0.07 um of metal1
                # beyond the cut along the gate.
                if {$turn} {
                    set pad_area [expr {($cx2 - $cx1) * ($cy2 - $cy1 + 0.14)}]
                } else {
                    set pad_area [expr {($cx2 - $cx1 + 0.1) * ($cy2 - $cy1 + 0.1)}]
                }
                if {$net ni {vss vdd} && $pad_area < 0.09} {
                    if {$turn} {
                        set outward [expr {($type eq "nmos") == ($side eq "left") ? 0.25 : -0.25}]
                        rect metal1 [expr {$cx1 - 0.05}] [expr {min($cy1 - 0.05, $cy1 - 0.05 + $outward)}] \
                            [expr {$cx2 + 0.05}] [expr {max($cy2 + 0.05, $cy2 + 0.05 + $outward)}]
                    } else {
                        set outward [expr {$side eq "left" ? -0.25 : 0.25}]
                        rect metal1 [expr {min($cx1 - 0.05, $cx1 - 0.05 + $outward)}] [expr {$cy1 - 0.05}] \
                            [expr {max($cx2 + 0.05, $cx2 + 0.05 + $outward)}] [expr {$cy2 + 0.05}]
                    }
                }
            }
        }
    }

    # Close the notch between via pads of one net that fall close together.
    dict for {net xs} $pads {
        set xs [lsort -real $xs]
        set ty [track_y $row $net]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.9} {
                foreach layer {metal2 metal3} { rect $layer $a [expr {$ty - 0.22}] $b [expr {$ty + 0.22}] }
            }
        }
    }

    # join the wires above the vdd rail and the straps under the nMOS
    join_stubs metal2 $ups [expr {$vdd_y + 1.2}] 0.2 0.3
    join_stubs metal1 $downs [expr {$n_bottom - 0.35}] 0.26 0.26

    # tie rail-named tracks down to the vss rail
    foreach {net x} [expr {[dict exists $rows $row ties] ? [dict get $rows $row ties] : {}}] {
        set ty [track_y $row $net]
        via 2 $x $ty
        vwire metal2 $x $ty [expr {$y0 + 0.3}] 0.3
        via 1 $x [expr {$y0 + 0.3}]
        rect metal1 [expr {min($x, $x_max) - 0.3}] $y0 [expr {max($x, $x_max) + 0.3}] [expr {$y0 + 0.6}]
    }

    # draw tracks, shields and exits
    global x_vss
    foreach index [expr {[dict exists $rows $row shields] ? [dict get $rows $row shields] : {}}] {
        set sy [expr {$n_top + 1.0 + $index * [dict get $rows $row pitch]}]
        hwire metal3 $sy $x_vss $x_max
        via 2 $x_vss $sy
    }
    dict for {net span} [dict get $rows $row spans] {
        lassign $span a b
        hwire metal3 [track_y $row $net] [expr {$a - 0.1}] [expr {$b + 0.1}]
    }
    foreach exit [expr {[dict exists $rows $row exits] ? [dict get $rows $row exits] : {}}] {
        lassign $exit net x level
        if {$level > 0} { via $level $x [track_y $row $net] }
    }
}

# set rhigh parameters without guard ring or contact bar
proc rhigh_params {l} {
    global res_w
    set p [sg13g2::rhigh_defaults]
    dict set p w $res_w
    dict set p l $l
    dict set p bar 0
    dict set p guard 0
    dict set p vias 0
    dict set p doports 0
    return $p
}

# place an rhigh segment with its bounding box bottom centred at (x, y), and
# return its two end contacts
proc segment {x y} {
    global res_l
    set placed [device rhigh [rhigh_params $res_l] $x $y]
    return [list [center [dict get $placed end.bottom]] [center [dict get $placed end.top]]]
}

# place a MIM unit centred at (x, y)
# The kit's 0.2 um margin leaves a plate under 1.54 um without its TopVia1
# (MIM.h), so a small plate takes 0.1 um.
proc mim {x y w l} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w
    dict set p l $l
    dict set p doports 0
    if {min($w, $l) < 1.54} { dict set p cap_surround 0.1 }
    set found [probe cap_cmim $p]
    lassign [dict get $found bbox] - y1 - -
    device cap_cmim $p $x [expr {$y + $y1}]
}

set top gf_buffer_parts
load $top
drc off
snap internal
box values 0 0 0 0

# draw the summing network
# Twenty segments in one line, common-centroid across the four legs, with a
# dummy at each end. Each leg runs through its segments from left to right
# and turns at alternate ends, so links share the ends' tracks.
set legs {A {inp xp} B {cmp xp} C {inn xn} D {cmp xn}}
set res_x0 2.0
set res_y 7.0
set positions {}
for {set i 0} {$i < [string length $res_order]} {incr i} {
    dict lappend positions [string index $res_order $i] [expr {$i + 1}]
}
set slots [expr {[string length $res_order] + 2}]
set ends {}
for {set i 0} {$i < $slots} {incr i} {
    lassign [segment [expr {$res_x0 + $i * $res_pitch}] $res_y] bottom_end top_end
    dict set ends $i [list $bottom_end $top_end]
}
set res_bottom [lindex [dict get $ends 0] 0 1]
set res_top [lindex [dict get $ends 0] 1 1]
set x_res_end [expr {$res_x0 + ($slots - 1) * $res_pitch}]

# name the end nets of the summing network
set end_nets {}
dict for {leg io} $legs {
    lassign $io from to
    set slot_list [dict get $positions $leg]
    for {set k 0} {$k < 5} {incr k} {
        set slot [lindex $slot_list $k]
        if {$k == 0} {
            dict lappend end_nets bottom:$from $slot
        } elseif {$k % 2 == 1} {
            dict lappend end_nets bottom:$leg$k $slot
        } else {
            dict lappend end_nets bottom:$leg[expr {$k - 1}] $slot
        }
        if {$k == 4} {
            dict lappend end_nets top:$to $slot
        } elseif {$k % 2 == 0} {
            dict lappend end_nets top:$leg$k $slot
        } else {
            dict lappend end_nets top:$leg[expr {$k - 1}] $slot
        }
    }
}
dict lappend end_nets bottom:vss 0 [expr {$slots - 1}]
dict lappend end_nets top:vss 0 [expr {$slots - 1}]

# Give each end net a track. The nets that leave the network take the outer
# tracks, and a vss track runs between xn and xp.
set end_tracks {}
foreach side {bottom top} {
    set outer [expr {$side eq "bottom" ? {inp inn cmp vss} : {xn vss xp}}]
    set spans {}
    dict for {key slot_list} $end_nets {
        lassign [split $key :] s net
        if {$s ne $side || $net in $outer} { continue }
        lappend spans [list $net [tcl::mathfunc::min {*}$slot_list] [tcl::mathfunc::max {*}$slot_list]]
    }
    set taken {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net a b
        set t 0
        while {[dict exists $taken $t] && [dict get $taken $t] >= $a - 1} { incr t }
        dict set taken $t $b
        dict set end_tracks $side:$net $t
    }
    set inner [dict size $taken]
    foreach net $outer {
        dict set end_tracks $side:$net $inner
        incr inner
    }
}

proc end_track_y {side index} {
    global res_bottom res_top
    if {$side eq "bottom"} { return [expr {$res_bottom - 0.9 - $index * 0.7}] }
    return [expr {$res_top + 0.9 + $index * 0.7}]
}

set end_y {}
set end_x {}
dict for {key slot_list} $end_nets {
    lassign [split $key :] side net
    set y [end_track_y $side [dict get $end_tracks $key]]
    dict set end_y $key $y
    set xs {}
    foreach slot $slot_list {
        lassign [lindex [dict get $ends $slot] [expr {$side eq "top"}]] ex ey
        vwire metal1 $ex $ey $y
        via 1 $ex $y
        lappend xs $ex
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    dict set end_x $key $x1
    if {$net in {xp xn}} {
        set first [tcl::mathfunc::min {*}[dict get $end_nets top:xp] {*}[dict get $end_nets top:xn]]
        set x1 [expr {$res_x0 + $first * $res_pitch}]
    }
    if {$net in {xp xn cmp vss}} { set x2 [expr {$x_res_end + 1.5}] }
    hwire metal2 $y $x1 $x2
}

# Tie the top of each dummy down the outside of the line to its bottom.
foreach slot [list 0 [expr {$slots - 1}]] side {-1 1} {
    lassign [lindex [dict get $ends $slot] 1] ex ey
    set x_tie [expr {$ex + $side * 0.9}]
    hwire metal1 $ey $ex $x_tie
    vwire metal1 $x_tie $ey [dict get $end_y bottom:vss]
    lassign [lindex [dict get $ends $slot] 0] bx by
    hwire metal1 $by $bx $x_tie
}

# lay out the bus between the network and the rows
# vss and vdd run up on metal2 straps; nets between rows run on metal4 lines.
set x_bus [expr {$x_res_end + 2.5}]
set x_vss [expr {$x_bus + 0.6}]
set x_vdd [expr {$x_bus + 2.0}]
set bus_nets {xn cmp xp {} cm_up cm_dn up dn out}
set bus_x {}
foreach net $bus_nets {
    dict set bus_x $net [expr {$x_bus + 3.4 + [lsearch $bus_nets $net] * 0.8}]
}
set x_rows [expr {$x_bus + 3.4 + [llength $bus_nets] * 0.8 + 0.8}]
set bus_y {}
proc bus_reach {net y} {
    global bus_y
    dict lappend bus_y $net $y
}

# route the network exits
# xp and xn stay on metal2 down to the logic row, away from the bottom plate
# above the bus, which would load them more than the rest of their wiring.
foreach key {top:xp top:xn} {
    set net [lindex [split $key :] 1]
    hwire metal2 [dict get $end_y $key] $x_res_end [dict get $bus_x $net]
}
set y [dict get $end_y bottom:cmp]
set x_end [expr {$x_res_end + 1.5}]
via 2 $x_end $y
hwire metal3 $y $x_end [dict get $bus_x cmp]
via 3 [dict get $bus_x cmp] $y
bus_reach cmp $y
hwire metal2 [dict get $end_y bottom:vss] $x_res_end $x_vss

# measure column widths
proc spec_width {type spec} {
    if {![llength $spec]} { return 0 }
    lassign [dict get [probe sg13_lv_$type [mos_kind $type $spec] [mos_turn $type $spec]] bbox] x1 - x2 -
    return [expr {$x2 - $x1}]
}

set cursor $x_rows
proc place {row n p {space ""}} {
    global cursor column_space
    if {$space eq ""} { set space $column_space }
    set width [expr {max([spec_width nmos $n], [spec_width pmos $p])}]
    column $row [expr {$cursor + $width / 2.0}] $n $p
    set cursor [expr {$cursor + $width + $space}]
}

# define the repeated units
proc inverter {row n p in out} {
    place $row [list {*}$n $in $out vss] [list {*}$p $in $out vdd]
}

proc dummy_pair {row n p {turn 0}} {
    place $row [list {*}$n vss vss vss 1 $turn] [list {*}$p vdd vdd vdd 1 $turn]
}

# The input pair's long fingers stand turned, so ABBA stays narrow.
proc finger_pair {row n p in out} {
    place $row [list {*}$n $in $out vss 0 1] [list {*}$p $in $out vdd 0 1]
}

set nor_count 0
proc nor2 {row a b y} {
    global nor_n nor_p nor_count
    set mid mid[incr nor_count]
    place $row [list {*}$nor_n $a $y vss] [list {*}$nor_p $a up:$mid vdd]
    place $row [list {*}$nor_n $b $y vss] [list {*}$nor_p $b $y up:$mid]
}

# Tri-state unit: pull-up and pull-down resistors stand above the vdd rail,
# over the two series nMOS that have no pMOS.
set tri_count 0
set resistors {}
proc tristate {row up dn y} {
    global inv_n inv_p tri_pu tri_pd tri_count cursor resistors
    set k [incr tri_count]
    inverter $row $inv_n $inv_p $up upb$k
    place $row [list {*}$tri_pd $dn $y pd1_$k] [list {*}$tri_pu upb$k $y sp$k]
    set x_r1 [expr {$cursor + [spec_width nmos $tri_pd] / 2.0}]
    place $row [list {*}$tri_pd $dn pd1_$k pd2_$k] {}
    set x_r2 [expr {$cursor + [spec_width nmos $tri_pd] / 2.0}]
    place $row [list {*}$tri_pd $dn pd2_$k sn$k] {}
    row_exit $row sp$k $x_r1
    row_exit $row sn$k $x_r2
    dict lappend resistors $row [list $x_r1 sp$k $x_r2 sn$k]
}

proc row_resistors {row y_rail_above} {
    global resistors tri_res_l
    set p [rhigh_params $tri_res_l]
    set vdd_y [row_get $row vdd_y]
    foreach pair [expr {[dict exists $resistors $row] ? [dict get $resistors $row] : {}}] {
        lassign $pair x1 sp x2 sn
        foreach x [list $x1 $x2] far [list $sp $sn] {
            set placed [device rhigh $p $x [expr {$vdd_y + 1.6}]]
            lassign [center [dict get $placed end.bottom]] bx by
            lassign [center [dict get $placed end.top]] tx ty
            if {$far eq $sp} {
                vwire metal1 $bx $by $vdd_y
                stack $tx $ty 1 4
                vwire metal4 $tx $ty [track_y $row $sp]
            } else {
                vwire metal1 $tx $ty $y_rail_above
                stack $bx $by 1 4
                vwire metal4 $bx $by [track_y $row $sn]
            }
        }
    }
}

proc row_height {row} {
    global rows
    set top [expr {[row_get $row vdd_y] + 2.2}]
    if {[dict exists $rows $row res_l]} { set top [expr {$top + 1.6 + [row_get $row res_l]}] }
    return [expr {$top - [row_get $row y0]}]
}

# fill the logic row with both chains and the input pair, mirrored about the
# pair's axis
set cursor $x_rows
inverter logic $inv_n $inv_p pb p
inverter logic $inv_n $inv_p s2p pb
inverter logic $inv2_n $inv2_p s1p s2p
set finger_n [list $in_n_w $in_n_l]
set finger_p [list $in_p_w $in_p_l]
set pattern ""
for {set i 0} {$i < $in_fingers} {incr i} { append pattern [expr {$i % 2 ? "BA" : "AB"}] }
set pair_start $cursor
dummy_pair logic $finger_n $finger_p 1
foreach side [split $pattern ""] {
    if {$side eq "A"} {
        finger_pair logic $finger_n $finger_p xp s1p
    } else {
        finger_pair logic $finger_n $finger_p xn s1n
    }
}
dummy_pair logic $finger_n $finger_p 1
set pair_end [expr {$cursor - $column_space}]
set axis [expr {($pair_start + $pair_end) / 2.0}]
inverter logic $inv2_n $inv2_p s1n s2n
inverter logic $inv_n $inv_p s2n nb
inverter logic $inv_n $inv_p nb n
set logic_end $cursor

# xp and xn run between vss shields, so no switching track runs next to them.
# Their tracks are stretched to one span, because the A fingers of ABBA lie
# further out than the B fingers. The logic row keeps the common 0.8 um
# track pitch, because the height of the track gap sets the length of every
# drop from a drain to s1 or s2, and that wire load adds to the chain delay.
dict set rows logic fixed {xp 3 xn 1}
dict set rows logic shields {0 2 4}
dict set rows logic pitch 0.8
foreach net {xp xn} {
    row_exit logic $net [dict get $bus_x $net] 2
    row_exit logic $net [dict get $bus_x xn] 0
    row_exit logic $net $pair_end 0
}

# Chain outputs drop to the decoder row and on to the trim delay rows on
# metal4 lines about the axis, and the delayed outputs come back up beside
# them. p, n and the delayed pairs stand symmetrically. pb and nb stand at
# -2.0 and +4.6 from the axis, 6.6 um apart, at least 1.7 um from the tri-state
# resistor drops (-4.11, +2.83) and 3.3 um from line p's slow-node tap (+1.31).
# Side by side at 0.8 um they gave a dead zone of 1.3 mV at slow_cold, and
# 0.9 um from the drops they coupled into the degeneration nodes below them
# (doc/design_notes.md, Dead zone from the pb and nb lines). The delayed
# outputs keep 2.4 and 1.6 um between p, pbd and pd (n, nbd and nd), because
# at 0.8 um pd and pbd coupled 15 fF, which slowed the edges that the
# decoder sees (doc/design_notes.md, Chain delay with the trim delay).
foreach net {pb p nb n pbd pd nbd nd} offset {-2.0 -6.0 4.6 6.0 -8.4 -10.0 8.4 10.0} {
    dict set bus_x $net [expr {$axis + $offset}]
}
foreach net {pb p nb n} { row_exit logic $net [dict get $bus_x $net] }

# fill the decoder row, centred under the axis: output stage, then CM extractor
set nor_column [expr {max([spec_width nmos [list {*}$nor_n a y vss]], [spec_width pmos [list {*}$nor_p a up:m vdd]])}]
set decoder_width [expr {8 * ($nor_column + $column_space) - $column_space}]
set cursor [expr {$axis - $decoder_width / 2.0}]
nor2 decoder pbd nd up
nor2 decoder pd nbd dn
nor2 decoder p n cm_up
nor2 decoder pb nb cm_dn
foreach net {pb p nb n pbd pd nbd nd} { row_exit decoder $net [dict get $bus_x $net] }
foreach net {up dn cm_up cm_dn} { row_exit decoder $net [dict get $bus_x $net] }

# fill the tri-state rows, CM extractor units first
set units {}
for {set i 0} {$i < $n_cm} {incr i} { lappend units {cm_up cm_dn cmp} }
for {set i 0} {$i < $n_out} {incr i} { lappend units {up dn out} }
set tri_rows {}
proc fill_tri_rows {per_row} {
    global units tri_rows tri_count resistors rows cursor x_rows bus_x tri_res_l
    foreach row $tri_rows { dict unset rows $row }
    set tri_rows {}
    set tri_count 0
    set resistors {}
    for {set i 0} {$i < [llength $units]} {incr i $per_row} {
        set row tri[llength $tri_rows]
        lappend tri_rows $row
        set cursor $x_rows
        set nets {}
        foreach unit [lrange $units $i [expr {$i + $per_row - 1}]] {
            tristate $row {*}$unit
            lappend nets {*}$unit
        }
        dict set rows $row res_l $tri_res_l
        foreach net [lsort -unique $nets] { row_exit $row $net [dict get $bus_x $net] }
    }
}
set per_row 3
fill_tri_rows $per_row

# lay out one plate group of the trim strip
# A group holds the bank of one slow node in three rows:
# the small plates next to the block, so that their bottom plates, which the
# switch sees in series with the plate, have the shortest lines, then two
# rows of large plates. Each island is one bit's bottom plate on Metal5, and
# the tap island takes the node down from the group's TopMetal1 sheet.
# Offsets run right and down from the group's top left corner.

# The generator rounds a plate up to the 0.01 um grid, and plates of one
# island keep 0.62 um, so that MIM.b holds after the rounding.
proc drawn {size} { return [expr {ceil($size * 100.0 - 1e-6) / 100.0}] }

proc island_size {plate count cols} {
    set plate [drawn $plate]
    set lines [expr {int(ceil(double($count) / $cols))}]
    return [list [expr {$cols * $plate + ($cols - 1) * 0.62 + 1.2}] [expr {$lines * $plate + ($lines - 1) * 0.62 + 1.2}]]
}

# Islands keep 0.25 um, and 0.62 um between two rows of large plates,
# because two islands over 5 um wide that run side by side for 10 um need
# 0.6 um (M5.f).
set island_space 0.25
set wide_space 0.62

set group_rows [list \
    [list {b1 lsb 2 2} {b0 lsb 1 1} {bh half 1 1}] \
    [list {b4 big 2 2} {b3 big 1 1} {b2 lsb 4 2}] \
    [list {b5 big 4 4}]]
set tap_w 1.5
set tap_h 2.0
set group_items {}
set group_w 0
set row_top 0
set last_h 0
foreach items $group_rows index {0 1 2} {
    set x 0
    set row_h 0
    foreach item $items {
        lassign $item name size count cols
        set row_h [expr {max($row_h, [lindex [island_size [set plate_$size] $count $cols] 1])}]
    }
    if {$index > 0} { set row_top [expr {$row_top + ($row_h > 5.0 && $last_h > 5.0 ? $wide_space : $island_space)}] }
    set last_h $row_h
    foreach item $items {
        lassign $item name size count cols
        lassign [island_size [set plate_$size] $count $cols] w h
        # Lines from lower rows pass under the upper islands, so each row
        # takes its vias at its own offset from the island's left edge.
        set drop [expr {$index == 2 ? $x + 0.8 : ($index == 1 ? $x + 1.8 : $x + $w / 2.0)}]
        if {$drop > $x + $w - 0.5} { error "plate group: island $name is too narrow for its via" }
        lappend group_items [list $name $size $count $cols $x $row_top $w $h $drop]
        set x [expr {$x + $w + $island_space}]
    }
    set group_w [expr {max($group_w, $x - $island_space)}]
    set row_top [expr {$row_top + $row_h}]
}
set group_h $row_top

# The tap stands in the row of small plates, as far out and as high as the
# TopMetal1 sheet's enclosure of its via allows. Its place sets the shift of
# row LN and keeps line p's first tap between the axis lines.
set tap_x [expr {$group_w - 0.72 - $tap_w}]
set first_row [lsearch -all -inline -index 5 $group_items 0]
set row_end [tcl::mathfunc::max {*}[lmap item $first_row { expr {[lindex $item 4] + [lindex $item 6]} }]]
if {$row_end + $island_space > $tap_x} { error "plate group: no room for the tap in the row of small plates" }
lappend group_items [list tap - 0 0 $tap_x 0.72 $tap_w $tap_h [expr {$tap_x + $tap_w / 2.0}]]
set drops [lsort -real [lmap item $group_items { lindex $item end }]]
foreach a [lrange $drops 0 end-1] b [lrange $drops 1 end] {
    if {$b - $a < 0.75} { error "plate group: two island vias fall [format %.2f [expr {$b - $a}]] um apart" }
}

# place the four groups along the strip
# Line p's groups have their taps on the right, line n's are mirrored, and
# row LN is shifted so that each line's slow nodes meet their taps at the
# same offsets. The TopMetal1 sheets of two groups keep 1.64 um (TM1.b), and
# the strip keeps 0.6 um from the vss sheet above (M5.f).
set group_pitch [expr {$group_w + 0.5}]
set strip_x0 [expr {[dict get $bus_x cmp] + 1.2}]
set strip_top -0.62
set groups {}
# The lines' groups keep line_gap apart, so that the facing taps of lp_b
# and ln_a do not run close side by side.
set line_gap 4.0
foreach name {lp_c lp_h ln_c ln_h} node {lp_a lp_b ln_a ln_b} mirror {0 0 1 1} k {0 1 2 3} {
    dict set groups $name [list [expr {$strip_x0 + $k * $group_pitch + ($k > 1 ? $line_gap : 0)}] $mirror $node]
}
proc group_x {name offset} {
    global groups group_w
    lassign [dict get $groups $name] gx mirror
    return [expr {$mirror ? $gx + $group_w - $offset : $gx + $offset}]
}
set tap_offset [lindex [lsearch -inline -index 0 $group_items tap] end]
set line_shift [expr {[group_x ln_c $tap_offset] - [group_x lp_c $tap_offset]}]

# name the bottom plates and their switch gates
# Line p has the code's bank on s1 and the half plate on s2, and line n the
# other way round.
set bank_gates [dict create \
    lp_c {b0 trim0 b1 trim1 b2 trim2 b3 trim3 b4 trim4 b5 trim5 bh vss} \
    lp_h {b0 vss b1 vss b2 vss b3 vss b4 vss b5 vss bh half} \
    ln_c {b0 vss b1 vss b2 vss b3 vss b4 vss b5 vss bh half} \
    ln_h {b0 trim0 b1 trim1 b2 trim2 b3 trim3 b4 trim4 b5 trim5 bh vss}]
dict for {name group} $groups {
    lassign $group gx mirror node
    foreach item $group_items {
        lassign $item bit - - - - - - - drop
        set net [expr {$bit eq "tap" ? $node : "${name}_$bit"}]
        dict set bus_x $net [group_x $name $drop]
    }
}

# define the trim delay cells
# Each mux device has signals on both contacts, so each stands in a column
# of its own, closer than the usual column space. The two devices of each
# input stand side by side to keep the input's track short.
proc mux2 {row a b s sb y} {
    global mux_n mux_p
    place $row [list {*}$mux_n $sb $a $y] {} 0.6
    place $row {} [list {*}$mux_p $s $a $y] 0.6
    place $row [list {*}$mux_n $s $b $y] {} 0.6
    place $row {} [list {*}$mux_p $sb $b $y]
}

# The stack's fingers stand turned with the inner nodes t and t2 joined under
# the row, so only t1 and sn need tracks.
proc starve {row in out tag} {
    global starve_n starve_p starve_stack starve_fingers cursor
    place $row [list {*}$starve_n $in $out down:t$tag] [list {*}$starve_p $in $out vdd]
    set columns {}
    foreach {top bottom} [list t1$tag down:t$tag t1$tag down:t2$tag sn$tag down:t2$tag] {
        for {set i 0} {$i < $starve_fingers} {incr i} {
            set spec [list {*}$starve_stack vdd $top $bottom 0 1]
            lappend columns [expr {$cursor + [spec_width nmos $spec] / 2.0}]
            place $row $spec {}
        }
    }
    row_push $row starves [list sn$tag $columns]
}

proc trim_line {row line in in_b out out_b clock} {
    global inv_n inv_p
    mux2 $row $in $in_b trim6 sb ${line}_x
    inverter $row $inv_n $inv_p $in [lindex $clock 0]
    inverter $row $inv_n $inv_p [lindex $clock 0] [lindex $clock 1]
    starve $row ${line}_x ${line}_a ${line}_1
    inverter $row $inv_n $inv_p ${line}_a ${line}_a1
    inverter $row $inv_n $inv_p ${line}_a1 ${line}_a2
    starve $row ${line}_a2 ${line}_b ${line}_2
    inverter $row $inv_n $inv_p ${line}_b ${line}_bb
    inverter $row $inv_n $inv_p ${line}_bb ${line}_bs
    mux2 $row ${line}_bs ${line}_bb trim6 sb ${line}_y
    inverter $row $inv_n $inv_p ${line}_y $out_b
    inverter $row $inv_n $inv_p $out_b $out
}

# fill the trim delay rows
# From the bottom, row SW holds the sign inverter and the bank switches
# above their plates, row LP line p with the clock buffer next to its input,
# and row LN line n with the dummy buffer.
set trim_x0 $x_rows
set cursor $trim_x0
trim_line LP lp p pb pd pbd {ckb clk}
set cursor [expr {$trim_x0 + $line_shift}]
trim_line LN ln n nb nd nbd {dmb dm}
# The slow nodes run on these tracks, so the tracks stand 1.2 um apart to
# couple less to their neighbours.
foreach row {LP LN} {
    dict set rows $row lift 0.5
    dict set rows $row res_l $starve_res_l
    dict set rows $row pitch 1.2
}
foreach net {p pb pd pbd lp_a lp_b} { row_exit LP $net [dict get $bus_x $net] }
foreach net {n nb nd nbd ln_a ln_b} { row_exit LN $net [dict get $bus_x $net] }

dict set bus_x trim6 [dict get $bus_x dn]
dict set bus_x sb [dict get $bus_x out]
set cursor $x_rows
inverter SW $inv_n $inv_p trim6 sb
dict for {name group} $groups {
    set switches {}
    dict for {bit gate} [dict get $bank_gates $name] {
        lappend switches [list [dict get $bus_x ${name}_$bit] $gate ${name}_$bit]
    }
    # Each switch stands with its drain under its island's line, where the
    # row leaves room, to keep the bottom plate's wiring short.
    foreach switch [lsort -real -index 0 $switches] {
        lassign $switch x gate net
        set spec [list {*}$switch_n $gate $net vss]
        set cursor [expr {max($cursor, $x + 0.255 - [spec_width nmos $spec] / 2.0)}]
        place SW $spec {}
        row_exit SW $net $x
    }
}
# The bottom plates take the lowest tracks, next to their drains and lines.
dict set rows SW first [lmap net [dict keys $bus_x] { if {![regexp {^l[pn]_[ch]_b} $net]} continue; set net }]
set x_tie [expr {$cursor + 0.3}]
row_exit SW vss $x_tie 0
dict set rows SW ties [list vss $x_tie]
foreach row {SW LP LN} {
    foreach net {trim6 sb} { row_exit $row $net [dict get $bus_x $net] }
}

# choose the degeneration resistors' columns
# The resistors stand above the vdd rail of rows LP and LN and reach sn on
# metal4, so their columns keep clear of every line that passes the rows.
# Both lines take the same columns.
set passing [lmap net {p pb n nb pd pbd nd nbd lp_a lp_b ln_a ln_b} { dict get $bus_x $net }]
foreach tap {lp_a lp_b ln_a ln_b} {
    foreach net {p pb n nb pd pbd nd nbd} {
        if {abs([dict get $bus_x $tap] - [dict get $bus_x $net]) < 0.9} { error "the tap line of $tap meets the $net line" }
    }
}
proc clear_of {x lines} {
    foreach line $lines { if {abs($x - $line) < 0.9} { return 0 } }
    return 1
}
foreach p_starve [row_get LP starves] n_starve [row_get LN starves] {
    lassign $p_starve p_net p_columns
    lassign $n_starve n_net n_columns
    set chosen {}
    foreach px $p_columns nx $n_columns {
        if {[llength $chosen] == $starve_res_n} { break }
        if {[clear_of $px $passing] && [clear_of $nx $passing]} { lappend chosen [list $px $nx] }
    }
    if {[llength $chosen] < $starve_res_n} { error "starved stage $p_net: only [llength $chosen] columns clear of the passing lines" }
    foreach pair $chosen {
        lassign $pair px nx
        row_exit LP $p_net $px
        row_exit LN $n_net $nx
        row_push LP res [list $px $p_net]
        row_push LN res [list $nx $n_net]
    }
}

# place sn resistors above the vdd rail, from a metal4 drop to the rail above
proc sn_resistors {row y_rail_above} {
    global starve_res_l
    set p [rhigh_params $starve_res_l]
    set vdd_y [row_get $row vdd_y]
    foreach pair [row_get $row res] {
        lassign $pair x net
        set placed [device rhigh $p $x [expr {$vdd_y + 1.6}]]
        lassign [center [dict get $placed end.bottom]] bx by
        lassign [center [dict get $placed end.top]] tx ty
        vwire metal1 $tx $ty $y_rail_above
        stack $bx $by 1 4
        vwire metal4 $bx $by [track_y $row $net]
    }
}

# Give the paired tracks of the two lines one length, by stretching the
# shorter one to the right.
proc equalize_tracks {} {
    global rows
    foreach {a b} {p n pb nb pd nd pbd nbd lp_a ln_a lp_b ln_b} {
        lassign [dict get $rows LP spans $a] a1 a2
        lassign [dict get $rows LN spans $b] b1 b2
        set difference [expr {($a2 - $a1) - ($b2 - $b1)}]
        if {$difference < -0.01} {
            row_exit LP $a [expr {$a2 - $difference}] 0
        } elseif {$difference > 0.01} {
            row_exit LN $b [expr {$b2 + $difference}] 0
        }
    }
}
foreach row {SW LP LN} { row_place $row 0 }
equalize_tracks
set trim_rows {SW LP LN}

# stack the rows
# The logic row sits under the network's top ends, the decoder row under it,
# and the tri-state rows right under the decoders to keep up and dn short.
row_place logic 0
set top_track [tcl::mathfunc::max {*}[lmap key [dict keys $end_y top:*] { dict get $end_y $key }]]
set y_logic [expr {$top_track - 3.0 - [row_get logic vdd_y]}]
row_place decoder 0
set decoder_height [expr {[row_get decoder vdd_y] + 2.2}]
set y_decoder [expr {$y_logic - $decoder_height}]

# The tri-state rows stand 0.3 um under the decoder row, because the two 0.6 um
# vss rails face each other over the whole row and wide Metal1 needs 0.22 um.
set row_gap 0.3

# Long degeneration resistors make the rows taller. Put more units in each row
# until the stack fits under the decoder row, because a decoder row pushed up
# would carry the vdd and vss straps across the network's xp and xn exits.
set y_floor 1.0
set trim_height 0
foreach row $trim_rows { set trim_height [expr {$trim_height + [row_height $row]}] }
while {1} {
    set tri_height 0
    foreach row $tri_rows {
        row_place $row 0
        set tri_height [expr {$tri_height + [row_height $row]}]
    }
    if {$y_decoder - $row_gap - $tri_height - $trim_height >= $y_floor} { break }
    if {$per_row >= [llength $units]} {
        error [format "the tri-state row of %d units with %.2f um degeneration resistors (tri_res_l) is %.2f um tall, but only %.2f um lie under the decoder row" \
            [llength $units] $tri_res_l $tri_height [expr {$y_decoder - $row_gap - $trim_height - $y_floor}]]
    }
    fill_tri_rows [incr per_row]
}
# The trim rows stand on the floor, close to their plates under the block.
set y $y_floor
foreach row $trim_rows {
    row_place $row $y
    set y [expr {$y + [row_height $row]}]
}
set y_trim_top $y
set y [expr {$y_decoder - $row_gap - $tri_height}]
foreach row $tri_rows {
    row_place $row $y
    set y [expr {$y + [row_height $row]}]
}
set y_tri_top $y
row_place decoder $y_decoder
row_place logic $y_logic
set x_right $logic_end
set all_rows [list {*}$trim_rows {*}$tri_rows decoder logic]
foreach row $all_rows {
    set x_right [expr {max($x_right, [row_get $row x_max])}]
}
foreach row $all_rows {
    dict set rows $row left [expr {[row_get $row x_min] - $x_bus}]
    dict set rows $row right [expr {$x_right - [row_get $row x_max]}]
}
foreach row $all_rows {
    row_draw $row
}
rect metal1 $x_bus [expr {$y_trim_top - 0.6}] $x_right $y_trim_top
via 1 $x_vss [expr {$y_trim_top - 0.3}]
sn_resistors LP [expr {[row_get LN y0] + 0.3}]
sn_resistors LN [expr {$y_trim_top - 0.3}]

# check the axis lines against the tri-state rows' resistor drops
foreach net {p pb n nb pd pbd nd nbd} {
    dict for {row pairs} $resistors {
        foreach pair $pairs {
            foreach x [list [lindex $pair 0] [lindex $pair 2]] {
                if {abs($x - [dict get $bus_x $net]) < 0.9} { error "the $net line passes a resistor drop of row $row at x $x (axis $axis)" }
            }
        }
    }
}
foreach row $tri_rows next [list {*}[lrange $tri_rows 1 end] {}] {
    if {$next ne ""} {
        row_resistors $row [expr {[row_get $next y0] + 0.3}]
    } else {
        rect metal1 $x_bus [expr {$y_tri_top - 0.6}] $x_right $y_tri_top
        via 1 $x_vss [expr {$y_tri_top - 0.3}]
        row_resistors $row [expr {$y_tri_top - 0.3}]
    }
}

# tie the rails to the straps
set y_low [tcl::mathfunc::min 3.0 {*}[lmap row $all_rows { row_get $row y0 }]]
set y_high [expr {[row_get logic vdd_y] + 0.3}]
vwire metal2 $x_vss [expr {min([dict get $end_y bottom:vss], $y_low)}] $y_high 1.0
vwire metal2 $x_vdd $y_low $y_high 1.0
foreach row $all_rows {
    set y0 [row_get $row y0]
    via 1 $x_vss [expr {$y0 + 0.3}]
    stack $x_vss [expr {$y0 + 0.3}] 2 5
    via 1 $x_vdd [row_get $row vdd_y]
}

# drop xp and xn to the logic row
foreach net {xp xn} {
    vwire metal2 [dict get $bus_x $net] [dict get $end_y top:$net] [track_y logic $net]
}

# draw the bus lines
foreach row $all_rows {
    foreach exit [dict get $rows $row exits] {
        lassign $exit net x level
        if {$level == 3 && [dict exists $bus_x $net] && $x == [dict get $bus_x $net]} { bus_reach $net [track_y $row $net] }
    }
}

# size the block
set top_tracks [lmap key [dict keys $end_y top:*] { dict get $end_y $key }]
set height [expr {max([tcl::mathfunc::max {*}$top_tracks], [row_get logic vdd_y] + 2.0) + 1.0}]
set y_island [expr {$height - 1.3}]
set y_notch [expr {$height - 2.8}]

# place the MIM capacitors over the circuit
# Every unit keeps under the kit's largest MIM (MIM.g), so C_out is drawn as
# columns of the block height; LVS compares the total plate area. The column
# that carries a net's island ends below it at the top edge, the others
# span the block. The islands sit at the top edge, so that the lines from
# the trim switches drop freely to the strip under the bottom edge.
set full_h [expr {$height - 1.2}]
set short_h [expr {$y_notch - 0.6 - 0.6}]
set c_out_area [expr {$c_out_w * $c_out_l * $c_out_n}]
set c_cmp_area [expr {$c_cmp_w * $c_cmp_l}]
set cmp_w [expr {$c_cmp_area / $short_h}]
set out_columns [expr {int(ceil($c_out_area / $mim_max_area))}]
while {1} {
    set out_w [expr {$c_out_area / (($out_columns - 1) * $full_h + $short_h)}]
    if {$out_w * $full_h <= $mim_max_area} { break }
    incr out_columns
}

# Plates of one net share a TopMetal1 sheet; between nets the plates keep
# the TopMetal1 space (TM1.b), so that gap is wider.
set mim_x 0.6
set islands {}
foreach {net count w gap} [list cmp 1 $cmp_w 1.3 out $out_columns $out_w 0] {
    set w [q $w]
    set x_first $mim_x
    set island_done 0
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$mim_x + $w / 2.0}]
        # An out island left of the out bus line would cross the cmp line.
        if {!$island_done && ($net eq "cmp" || $x > [dict get $bus_x out] + 4.0)} {
            set island_done 1
            mim $x [expr {0.6 + $short_h / 2.0}] $w [q $short_h]
            lappend islands [list $net $x [expr {min($w, 6.0)}] $mim_x [expr {$mim_x + $w}]]
        } else {
            mim $x [expr {$height / 2.0}] $w [q $full_h]
        }
        set mim_x [expr {$mim_x + $w + 0.62}]
    }
    rect metal6 [expr {$x_first + 0.2}] 0.8 [expr {$mim_x - 0.82}] [expr {$height - 0.8}]
    lassign [lindex $islands end] - - - x1 x2
    box values [q [expr {$x1 - 0.82}]] [q [expr {$y_notch - 0.8}]] [q [expr {$x2 + 0.82}]] [q $height]
    erase metal6
    set mim_x [expr {$mim_x - 0.62 + $gap}]
}
set strip_end [expr {$strip_x0 + 3 * $group_pitch + $line_gap + $group_w}]
set width [expr {max($mim_x + 0.6, $x_right + 0.5, $strip_end + 0.6)}]
set strip_bottom [expr {$strip_top - $group_h}]
puts "block [format %.2f $width] x [format %.2f [expr {$height - $strip_bottom}]] um with the trim strip of [format %.2f [expr {-$strip_bottom}]] um, MIM cmp [format %.2f $cmp_w] x [format %.2f $short_h], out $out_columns x [format %.2f $out_w] um"

# draw the bottom plate sheet and the top plate islands
rect metal5 0 0 $width $height
foreach island $islands {
    lassign $island net x w x1 x2
    box values [q $x1] [q $y_notch] [q $x2] [q $height]
    erase metal5
    set h [expr {$w / 2.0}]
    rect metal6 [expr {$x - $h}] [expr {$y_notch - 1.6}] [expr {$x + $h}] [expr {$y_island + 0.7}]
    rect metal5 [expr {$x - $h}] [expr {$y_island - 0.7}] [expr {$x + $h}] [expr {$y_island + 0.7}]
    rect metal4 [expr {$x - $h}] [expr {$y_island - 0.7}] [expr {$x + $h}] [expr {$y_island + 0.7}]
    rect via5 [expr {$x - $h + 0.3}] [expr {$y_island - 0.4}] [expr {$x + $h - 0.3}] [expr {$y_island + 0.4}]
    rect via4 [expr {$x - $h + 0.3}] [expr {$y_island - 0.4}] [expr {$x + $h - 0.3}] [expr {$y_island + 0.4}]
    dict lappend island_x $net $x
}
foreach net {cmp out} {
    set xs [list {*}[dict get $island_x $net] [dict get $bus_x $net]]
    hwire metal4 $y_island [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 1.4
    bus_reach $net $y_island
}

# draw the trim strip under the block
# Each bit's island takes its switch's line at its via.
dict for {name group} $groups {
    lassign $group gx mirror node
    foreach item $group_items {
        lassign $item bit size count cols x y w h drop
        set x1 [group_x $name [expr {$mirror ? $x + $w : $x}]]
        set y_top [expr {$strip_top - $y}]
        set y_bottom [expr {$y_top - $h}]
        set vx [group_x $name $drop]
        set vy [expr {($y_top + $y_bottom) / 2.0}]
        if {$bit eq "tap"} {
            foreach layer {metal5 metal4} { rect $layer $x1 $y_bottom [expr {$x1 + $w}] $y_top }
            foreach layer {via4 via5} { rect $layer [expr {$x1 + 0.3}] [expr {$y_bottom + 0.3}] [expr {$x1 + $w - 0.3}] [expr {$y_top - 0.3}] }
            bus_reach $node $vy
            continue
        }
        rect metal5 $x1 $y_bottom [expr {$x1 + $w}] $y_top
        set plate [set plate_$size]
        set pitch [expr {[drawn $plate] + 0.62}]
        for {set i 0} {$i < $count} {incr i} {
            set column [expr {$i % $cols}]
            set line [expr {$i / $cols}]
            mim [expr {$x1 + 0.6 + [drawn $plate] / 2.0 + $column * $pitch}] \
                [expr {$y_top - 0.6 - [drawn $plate] / 2.0 - $line * $pitch}] $plate $plate
        }
        via 4 $vx $vy
        bus_reach ${name}_$bit $vy
    }
    rect metal6 [expr {$gx + 0.6}] [expr {$strip_bottom + 0.6}] [expr {$gx + $group_w - 0.6}] [expr {$strip_top - 0.6}]
}

# Give the paired lines of the two delay lines one length. The axis lines
# reach down to row LP, and line p's taps, which end one row lower, reach up
# as far as line n's.
foreach {a b} {p n pb nb pd nd pbd nbd} {
    set bottom [tcl::mathfunc::min {*}[dict get $bus_y $a] {*}[dict get $bus_y $b]]
    bus_reach $a $bottom
    bus_reach $b $bottom
}
foreach {a b} {lp_a ln_a lp_b ln_b} {
    set length {}
    foreach net [list $a $b] {
        set ys [dict get $bus_y $net]
        dict set length $net [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    }
    set longest [tcl::mathfunc::max {*}[dict values $length]]
    foreach net [list $a $b] {
        bus_reach $net [expr {[tcl::mathfunc::min {*}[dict get $bus_y $net]] + $longest}]
    }
}
dict for {net ys} $bus_y {
    vwire metal4 [dict get $bus_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# flatten into one cell
select top cell
flatten gf_buffer
load gf_buffer
select top cell

# label the ports and the probed nets
proc pin {name layer x y} {
    box values [q [expr {$x - 0.1}]] [q [expr {$y - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$y + 0.1}]]
    label $name c $layer
}
pin inp metal2 [dict get $end_x bottom:inp] [dict get $end_y bottom:inp]
pin inn metal2 [dict get $end_x bottom:inn] [dict get $end_y bottom:inn]
pin vss metal2 $x_vss [expr {$y_low + 2.0}]
pin vdd metal2 $x_vdd [expr {$y_low + 2.0}]
pin out metal4 [dict get $bus_x out] [expr {$y_island - 3.0}]
pin cmp metal4 [dict get $bus_x cmp] [expr {$y_island - 3.0}]
pin xp metal2 [dict get $bus_x xp] [expr {[track_y logic xp] + 3.0}]
pin xn metal2 [dict get $bus_x xn] [expr {[track_y logic xn] + 3.0}]

# label the pull-up gate of the first output unit
# The output units are alike, so LVS cannot carry the schematic's name
# over to any of their gates. The label names the first one as the schematic would.
set unit [expr {$n_cm + 1}]
set unit_row tri[expr {($unit - 1) / $per_row}]
lassign [dict get $rows $unit_row spans upb$unit] gate_a gate_b
pin xout_xu1_upb metal3 [expr {($gate_a + $gate_b) / 2.0}] [track_y $unit_row upb$unit]

# label the trim ports, the clock and the delayed decoder inputs
foreach net {trim6 trim5 trim4 trim3 trim2 trim1 trim0 half} {
    lassign [dict get $rows SW spans $net] a b
    pin $net metal3 [expr {($a + $b) / 2.0}] [track_y SW $net]
}
lassign [dict get $rows LP spans clk] a b
pin clk metal3 [expr {($a + $b) / 2.0}] [track_y LP clk]
foreach net {pd pbd nd nbd} {
    pin $net metal3 [dict get $bus_x $net] [track_y decoder $net]
}
set port_index 0
foreach name {inp inn out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss} {
    select clear
    port $name make [incr port_index]
}

# write the GDS
select top cell
lassign [box values] x1 y1 x2 y2
puts "area [format %.0f [expr {($x2 - $x1) * ($y2 - $y1)}]] um2"
gds write $out_file
quit -noprompt
