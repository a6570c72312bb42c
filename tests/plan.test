package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::plan_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    foreach part {rules catalogue circuit euler place route} {
        uplevel #0 [list source [file join $root tcl $part.tcl]]
    }
    variable plans [dict create]

    # a plan by base name, or by base and drive as in dand4:2
    proc plan {key} {
        variable plans
        if {![dict exists $plans $key]} {
            lassign [split $key :] base drive
            set options [expr {$drive eq "" ? {} : [list -drive $drive]}]
            dict set plans $key [otkeep::plan [otkeep::circuit $base {*}$options]]
        }
        return [dict get $plans $key]
    }

    proc near {a b} {
        return [expr {abs($a - $b) < 1e-6}]
    }

    proc whole {value} {
        return [near $value [expr {round($value)}]]
    }

    proc refusal {args} {
        if {![catch {uplevel 1 $args} message]} {
            return "accepted: $message"
        }
        if {[llength [split $message \n]] != 1} {
            return "more than one line: $message"
        }
        return $message
    }

    # Answer whether the shape is one of the supply rails, which run the
    # whole width centred on y = 0 or on the cell height.
    proc rail {shape width} {
        lassign $shape layer net x1 y1 x2 y2
        set centre [expr {($y1 + $y2) / 2.0}]
        return [expr {$net in {VGND VPWR} && [near $x1 0] && [near $x2 $width]
            && ([near $centre 0] || [near $centre $otkeep::rules::cell_height])}]
    }

    # checks of a plan

    proc conflicts {base} {
        set shapes [dict get [plan $base] shapes]
        return [list [expr {[llength $shapes] > 50}] [otkeep::spacing_conflicts $shapes]]
    }

    proc sites {base} {
        set width [dict get [plan $base] width]
        return [list [expr {$width > 0}] [whole [expr {$width / $otkeep::rules::site_width}]]]
    }

    # Answer the number of rails and the li and met1 shapes that leave the
    # cell, or with margins, come nearer its left or right edge than the
    # layer's edge rule.
    proc outside {base {margins 0}} {
        set width [dict get [plan $base] width]
        set height $otkeep::rules::cell_height
        set rails 0
        set found {}
        foreach shape [dict get [plan $base] shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {$layer ni {li met1}} continue
            if {[rail $shape $width]} {
                incr rails
                continue
            }
            set margin [expr {$margins ? [otkeep::rule ${layer}_edge] : 0}]
            if {$x1 < $margin - 1e-6 || $x2 > $width - $margin + 1e-6 || $y1 < -1e-6 || $y2 > $height + 1e-6} {
                lappend found $shape
            }
        }
        return [list $rails $found]
    }

    # Answer the pinned nets, the signal ports, and every pin off the grid
    # or without a li square of its own net centred on it.
    proc pins {base} {
        lassign $otkeep::rules::pin_grid xoffset xpitch yoffset ypitch
        set plan [plan $base]
        set signals {}
        foreach port [dict get $plan ports] {
            if {$port ni {VGND VNB VPB VPWR}} {
                lappend signals $port
            }
        }
        set wrong {}
        foreach pin [dict get $plan pins] {
            lassign $pin net x y
            if {![whole [expr {($x - $xoffset) / $xpitch}]] || ![whole [expr {($y - $yoffset) / $ypitch}]]} {
                lappend wrong "$net off the grid at $x $y"
            }
            set squares 0
            foreach shape [dict get $plan shapes] {
                lassign $shape layer owner x1 y1 x2 y2
                if {$layer eq "li" && $owner eq $net
                        && [near $x1 [expr {$x - 0.085}]] && [near $y1 [expr {$y - 0.085}]]
                        && [near $x2 [expr {$x + 0.085}]] && [near $y2 [expr {$y + 0.085}]]} {
                    incr squares
                }
            }
            if {$squares == 0} {
                lappend wrong "$net has no li square at $x $y"
            }
        }
        set nets [lsort [lmap pin [dict get $plan pins] {lindex $pin 0}]]
        return [list $nets [lsort $signals] $wrong]
    }

    proc narrow_devices {base} {
        set devices [dict get [plan $base] devices]
        set narrow {}
        foreach device $devices {
            set diffusion [lsearch -inline -index 0 [otkeep::device_model $device] diff]
            set drawn [expr {[lindex $diffusion 5] - [lindex $diffusion 3]}]
            if {[dict get $device w] < 0.42 - 1e-9 || $drawn < 0.42 - 1e-6} {
                lappend narrow [dict get $device name]
            }
        }
        return [list [llength $devices] $narrow]
    }

    # the spacing check on two shapes

    proc both_orders {a b} {
        return [list [llength [otkeep::spacing_conflicts [list $a $b]]] [llength [otkeep::spacing_conflicts [list $b $a]]]]
    }

    proc fails {args} {
        return [catch {uplevel 1 $args}]
    }

    # plans of the central cells

    foreach base {dand2 dand4 dor4 dao21 ckdrv dand4:2 dor8:2 dao22 doa22} devices {7 9 9 8 10 16 24 9 9} \
            signals {{A B CLK X} {A B C CLK D X} {A B C CLK D X} {A1 A2 B1 CLK X} {A X}
                {A B C CLK D X} {A B C CLK D E F G H X} {A1 A2 B1 B2 CLK X} {A1 A2 B1 B2 CLK X}} {
        test plan-$base-spacing "the $base plan has shapes and no spacing conflict" -body [list conflicts $base] \
            -result {1 {}}

        test plan-$base-sites "the $base plan is a whole number of sites" -body [list sites $base] \
            -result {1 1}

        test plan-$base-inside "every li and met1 shape of $base but the rails lies inside the cell" \
            -body [list outside $base] -result {4 {}}

        # A neighbour's shape at its own edge margin then stands the
        # layer's spacing away.
        test plan-$base-edge-margin "every li and met1 shape of $base but the rails keeps its edge margin" \
            -body [list outside $base 1] -result {4 {}}

        test plan-$base-pins "every signal pin of $base is on the pin grid with a li square of its net" \
            -body [list pins $base] -result [list $signals $signals {}]

        test plan-$base-device-widths "every device of $base is at least 0.42 um wide" \
            -body [list narrow_devices $base] -result [list $devices {}]
    }

    # pull-down drawn as the chosen cover

    # Answer the drawn pull-down from left to right as regions and gates,
    # with a bar where the diffusion breaks.
    proc drawn_strips {base args} {
        set plan [otkeep::plan [otkeep::circuit $base {*}$args]]
        set gates {}
        foreach device [dict get $plan devices] {
            if {[string match pulldown_* [dict get $device name]]} {
                lappend gates [list [dict get $device x] $device]
            }
        }
        set gates [lsort -real -index 0 $gates]
        set text [dict get [lindex $gates 0 1] left]
        set previous ""
        foreach entry $gates {
            set gate [lindex $entry 1]
            if {$previous ne "" && [dict get $previous right] ne [dict get $gate left]} {
                append text " | [dict get $gate left]"
            }
            append text " [dict get $gate gate] [dict get $gate right]"
            set previous $gate
        }
        return $text
    }

    foreach base {dand2 dand4 dor4 dao21 dao22 doa22} {
        test plan-$base-cover "the $base pull-down is drawn in the chosen cover's order" -body \
            [list drawn_strips $base] \
            -result [otkeep::strip_text [dict get [otkeep::pulldown_cover [dict get [otkeep::entry $base] pulldown]] strips]]
    }

    # a finger's gate is its input, A for edge A_2
    foreach base {dand4 dor8} {
        set strips [dict get [otkeep::pulldown_cover [dict get [otkeep::entry $base] pulldown] best 2] strips]
        test plan-$base-2-cover "the ${base}_2 pull-down is drawn in the chosen cover's order" -body \
            [list drawn_strips $base -drive 2] -result [regsub -all {_[12]\M} [otkeep::strip_text $strips] {}]
    }
    unset strips

    # finger joins

    proc joins {key} {
        set plan [plan $key]
        set straps {}
        foreach shape [dict get $plan shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {$layer eq "met1" && $net in {A B C D E F G H} && $x2 - $x1 > 1.0} {
                lappend straps [list $net [expr {($y1 + $y2) / 2.0}]]
            }
        }
        return [lsort -unique $straps]
    }

    test plan-joins-dand4-2 {dand4_2 joins B, C and D by straps, the innermost highest, and A as a pair} -body {
        list [joins dand4:2] [dict get [otkeep::finger_joins [otkeep::circuit dand4 -drive 2] \
            [otkeep::strip_layout [dict get [otkeep::circuit dand4 -drive 2] strips]]] A kind]
    } -result {{{B 2.21} {C 1.87} {D 1.53}} pair}

    test plan-joins-dor8-2 {dor8_2 joins every input as a pair and needs no strap} -body {
        joins dor8:2
    } -result {}

    # straps over a span of gates {first last}, nested as in a folded stack
    proc straps {spans} {
        set joins [dict create]
        foreach span $spans name [lrange {B C D E} 0 [llength $spans]-1] {
            dict set joins $name [dict create kind strap gates $span]
        }
        return [otkeep::strap_tracks $joins]
    }

    test plan-straps-three {three nested straps take the three lines, the shortest highest, in either order} -body {
        list [straps {{2 5} {1 6} {0 7}}] [straps {{0 7} {1 6} {2 5}}]
    } -result {{B 2.21 C 1.87 D 1.53} {D 2.21 C 1.87 B 1.53}}

    test plan-straps-four {a fourth nested strap finds no line} -body {
        refusal straps {{3 4} {2 5} {1 6} {0 7}}
    } -result {otkeep: no line of the pin grid is free for the strap of input E}

    test plan-straps-apart {straps whose spans do not meet share a line} -body {
        straps {{0 2} {4 6}}
    } -result {B 2.21 C 2.21}

    proc flip_conflicts {{base dao21}} {
        return [otkeep::spacing_conflicts [dict get [otkeep::plan [otkeep::circuit $base -orient flip]] shapes]]
    }

    test plan-dao21-flip {the rejected orientation of dao21 plans with its own strip and no spacing conflict} -body {
        list [drawn_strips dao21 -orient flip] [flip_conflicts]
    } -result {{dyn A1 n1 A2 foot B1 dyn} {}}

    test plan-doa22-flip {the rejected orientation of doa22 plans with its own strip and no spacing conflict} -body {
        list [drawn_strips doa22 -orient flip] [flip_conflicts doa22]
    } -result {{dyn A1 n1 B1 foot B2 n1 A2 dyn} {}}

    # met1 of one net on the high line, at y = 1.19 um
    proc high_line {base args} {
        set plan [otkeep::plan [otkeep::circuit $base {*}$args]]
        set nets {}
        foreach shape [dict get $plan shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {$layer eq "met1" && $y1 <= 1.19 - 0.07 + 1e-6 && $y2 >= 1.19 + 0.07 - 1e-6 && $x2 - $x1 > 0.5} {
                lappend nets $net
            }
        }
        return [lsort -unique $nets]
    }

    test plan-doa22-high-line {only the rejected doa22 runs a trunk along the high line, that of n1} -body {
        list [high_line doa22] [high_line doa22 -orient flip] [high_line dao22]
    } -result {{} n1 {}}

    # trunks

    proc tracks {strips {under_straps 0}} {
        set trunks [dict get [otkeep::trunks [otkeep::strip_layout $strips] test $under_straps] trunks]
        return [lsort [lmap {net trunk} $trunks {list $net [dict get $trunk track] [dict get $trunk regions]}]]
    }

    # a split keeper's devices in order, with the VGND strip under the long gate
    proc split_keeper {base keeper} {
        set plan [otkeep::plan [otkeep::circuit $base -keeper $keeper]]
        set devices [lmap device [dict get $plan devices] {
            if {[dict get $device role] ni {precharge keeper inverter}} continue
            dict get $device name
        }]
        set long [lsearch -inline -index 0 [lmap device [dict get $plan devices] {list [dict get $device name] $device}] keeper_long]
        set x [dict get [lindex $long 1] x]
        set strip 0
        foreach shape [dict get $plan shapes] {
            lassign $shape layer net x1 y1 x2 y2
            if {$layer eq "li" && $net eq "VGND" && $x1 <= $x - 0.085 + 1e-6 && $x2 >= $x + 0.085 - 1e-6
                    && $y1 <= $otkeep::rules::li_rail_width / 2.0 + 1e-6 && $y2 >= [dict get [otkeep::rows] channel] - 1e-6} {
                set strip 1
            }
        }
        set keep [lsearch -inline -index 0 [dict get $plan labels] keep]
        return [list $devices $strip [expr {$keep ne ""}] [llength [otkeep::spacing_conflicts [dict get $plan shapes]]]]
    }

    test plan-split-keeper-chain {a split keeper on dand2 stands between the precharge and the inverter, its long gate on VGND} -body {
        split_keeper dand2 split:0.84/0.65
    } -result {{precharge keeper keeper_long inverter_p inverter_n} 1 1 0}

    test plan-split-keeper-or {a split keeper on dor4 with the longest candidate length plans the same way} -body {
        split_keeper dor4 split:1.0/1.3
    } -result {{precharge keeper keeper_long inverter_p inverter_n} 1 1 0}

    test plan-trunks-chain {a chain's dyn runs on the low trunk and foot needs none} -body {
        tracks {{dyn A n1 B foot}}
    } -result {{dyn low 0}}

    test plan-trunks-or4 {dor4's foot takes the low trunk and dyn the channel} -body {
        tracks {{foot A dyn B foot C dyn D foot}}
    } -result {{dyn channel {1 3}} {foot low {0 2 4}}}

    test plan-trunks-break {a strip that does not end in foot gives the foot device a region of its own} -body {
        tracks {{dyn A1 n1 A2 foot B1 dyn}}
    } -result {{dyn channel {0 3}} {foot low {2 4}}}

    # dyn's channel riser would cross n1 on the high track, so dyn takes
    # the high track and climbs through n1's channel trunk.
    test plan-trunks-doa22 {doa22's n1 takes the channel trunk and dyn the high track, from which it climbs} -body {
        set trunks [otkeep::trunks [otkeep::strip_layout {{foot A1 n1 B1 dyn B2 n1 A2 foot}}] test]
        list [tracks {{foot A1 n1 B1 dyn B2 n1 A2 foot}}] [dict get $trunks climbs] [dict get $trunks rising]
    } -result {{{dyn high 2} {foot low {0 4}} {n1 channel {1 3}}} 2 {1 3}}

    test plan-trunks-doa22-flip {the rejected doa22 keeps dyn on the channel trunk and n1 climbs to the high track} -body {
        set trunks [otkeep::trunks [otkeep::strip_layout {{dyn A1 n1 B1 foot B2 n1 A2 dyn}}] test]
        list [tracks {{dyn A1 n1 B1 foot B2 n1 A2 dyn}}] [dict get $trunks climbs] [dict get $trunks rising]
    } -result {{{dyn channel {0 4}} {foot low {2 5}} {n1 high {1 3}}} {1 3} {0 4}}

    test plan-trunks-high-rise {on the high track a region under a channel trunk climbs and one clear of it rises in li} -body {
        set strips {{foot A n1 B dyn C n2 D n1 E foot F n2}}
        set trunks [otkeep::trunks [otkeep::strip_layout $strips] test]
        list [tracks $strips] [dict get $trunks climbs] [dict get $trunks rising]
    } -result {{{dyn high 2} {foot low {0 5 7}} {n1 channel {1 4}} {n2 high {3 6}}} {2 3} {1 4 6}}

    test plan-trunks-fourth {a pull-down of three parallel pairs in series needs a fourth trunk and is refused} -body {
        set cover [otkeep::pulldown_cover {(A1 | A2) & (B1 | B2) & (C1 | C2)}]
        list [otkeep::strip_text [dict get $cover strips]] \
            [refusal otkeep::trunks [otkeep::strip_layout [dict get $cover strips]] otkeep_doa222_1]
    } -result {{foot A1 n1 B1 n2 C1 dyn C2 n2 B2 n1 A2 foot} {otkeep: otkeep_doa222_1 needs a fourth trunk to join nets foot, dyn, n1, n2, and the domino template draws three}}

    # dyn's channel trunk over regions 0 and 4 rises at region 4
    proc crosses {high} {
        set dyn {track channel span {0 4} regions {0 4}}
        set other [dict create track high span $high regions $high]
        return [list [otkeep::riser_crosses dyn $dyn $other] [otkeep::trunk_fits [dict create n1 $other] dyn $dyn] \
            [otkeep::trunk_fits [dict create dyn $dyn] n1 $other]]
    }

    test plan-trunks-riser {a high trunk that reaches dyn's channel riser does not fit, in either order, and one that stops short fits} -body {
        list [crosses {1 3}] [crosses {1 4}] [crosses {4 6}] [crosses {5 6}]
    } -result {{0 1 1} {1 0 0} {1 0 0} {0 1 1}}

    test plan-trunks-riser-other {a net other than dyn on the channel trunk has no riser to cross} -body {
        otkeep::riser_crosses n2 {track channel span {0 4} regions {0 4}} {track high span {4 6} regions {4 6}}
    } -result 0

    # n1 ends at region 2 and foot starts at region 3, so both fit on the
    # low trunk, while n2 overlaps foot and joins dyn's channel trunk.
    test plan-trunks-apart {nets whose spans do not overlap share a trunk} -body {
        tracks {{n1 A dyn B n1 C foot D n2 E foot F n2}}
    } -result {{dyn channel 1} {foot low {3 5 7}} {n1 low {0 2}} {n2 channel {4 6}}}

    test plan-trunks-straps {under straps dyn rises in metal from its one region, and two regions are refused} -body {
        list [tracks {{foot D_1 n1 A_1 dyn A_2 n2 D_2 foot}} 1] \
            [refusal otkeep::trunks [otkeep::strip_layout {{foot A dyn B foot C dyn D foot}}] test 1]
    } -result {{{dyn metal 2} {foot low {0 4}}} {otkeep: test has 2 dyn regions under the finger straps, and the domino template draws one}}

    # the spacing check

    test plan-spacing-016 {li of two nets 0.16 um apart is reported in both orders} -body {
        list [otkeep::spacing_conflicts {{li A 0 0 1 1} {li B 1.16 0 2 1}}] \
            [otkeep::spacing_conflicts {{li B 1.16 0 2 1} {li A 0 0 1 1}}]
    } -result {{{{li A 0 0 1 1} {li B 1.16 0 2 1}}} {{{li B 1.16 0 2 1} {li A 0 0 1 1}}}}

    test plan-spacing-017 {li of two nets 0.17 um apart is not reported in either order} -body {
        both_orders {li A 0 0 1 1} {li B 1.17 0 2 1}
    } -result {0 0}

    test plan-spacing-vertical {li of two nets 0.16 um apart one above the other is reported, 0.17 is not} -body {
        list [both_orders {li A 0 0 1 1} {li B 0 1.16 1 2}] [both_orders {li A 0 0 1 1} {li B 0 1.17 1 2}]
    } -result {{1 1} {0 0}}

    test plan-spacing-same-net {li of one net 0.16 um apart is reported until a shape of the net closes the gap} -body {
        list [both_orders {li A 0 0 1 1} {li A 1.16 0 2 1}] \
            [llength [otkeep::spacing_conflicts {{li A 0 0 1 1} {li A 1.16 0 2 1} {li A 1 0 1.16 1}}]] \
            [both_orders {li A 0 0 1 1} {li A 1.17 0 2 1}] \
            [both_orders {li A 0 0 1 1} {li A 1 0 2 1}]
    } -result {{1 1} 0 {0 0} {0 0}}

    # A shape that closes only part of the gap leaves notches, and is itself
    # too near the far shape when it stops short of it.
    test plan-spacing-same-net-part {a gap closed in part, short of one side or on another layer is reported} -body {
        list [llength [otkeep::spacing_conflicts {{li A 0 0 1 1} {li A 1.16 0 2 1} {li A 1 0.2 1.16 0.8}}]] \
            [llength [otkeep::spacing_conflicts {{li A 0 0 1 1} {li A 1.16 0 2 1} {li A 1 0 1.1 1}}]] \
            [llength [otkeep::spacing_conflicts {{li A 0 0 1 1} {li A 1.16 0 2 1} {met1 A 1 0 1.16 1}}]]
    } -result {1 2 1}

    # 0.12 by 0.12 um straight across is 0.1697 um, as in plan-spacing-corner.
    test plan-spacing-same-net-corner {corners of one net 0.12 by 0.12 um apart are reported, 0.12 by 0.121 um are not} -body {
        list [both_orders {li A 0 0 1 1} {li A 1.12 1.12 2 2}] \
            [both_orders {li A 0 0 1 1} {li A 1.12 1.121 2 2}] \
            [llength [otkeep::spacing_conflicts {{li A 0 0 1 1} {li A 1.12 1.12 2 2} {li A 0.5 0.5 1.5 1.5}}]]
    } -result {{1 1} {0 0} 0}

    test plan-spacing-other-layers {li against met1 is not reported, met1 at 0.13 um is and at 0.14 um is not} -body {
        list [both_orders {li A 0 0 1 1} {met1 B 1.05 0 2 1}] \
            [both_orders {met1 A 0 0 1 1} {met1 B 1.13 0 2 1}] \
            [both_orders {met1 A 0 0 1 1} {met1 B 1.14 0 2 1}]
    } -result {{0 0} {1 1} {0 0}}

    # 0.12 by 0.12 um is 0.1697 um straight across and 0.12 by 0.121 um is
    # 0.1704 um, while either is under 0.17 um along each axis.
    test plan-spacing-corner {corners 0.12 by 0.12 um apart are reported, 0.12 by 0.121 um are not} -body {
        list [both_orders {li A 0 0 1 1} {li B 1.12 1.12 2 2}] \
            [both_orders {li A 0 0 1 1} {li B 1.12 1.121 2 2}] \
            [both_orders {li A 0 0 1 1} {li B 1.121 1.12 2 2}]
    } -result {{1 1} {0 0} {0 0}}

    test plan-spacing-garbled {a shape with a missing or garbled coordinate fails in either place} -body {
        list [fails otkeep::spacing_conflicts {{li A 0 0 1} {li B 2 0 3 1}}] \
            [fails otkeep::spacing_conflicts {{li B 2 0 3 1} {li A 0 0 1}}] \
            [fails otkeep::spacing_conflicts {{li A 0 0 x 1} {li B 2 0 3 1}}]
    } -result {1 1 1}

    # A shape on a misspelt layer is neither drawn nor checked, so the
    # check must not pass it in silence.
    test plan-spacing-unknown-layer {a shape on a layer the planner does not know fails} -body {
        fails otkeep::spacing_conflicts {{li1 A 0 0 1 1} {li1 B 1.05 0 2 1}}
    } -result 1

    # contact strips

    test plan-contact-height-fits {a band 0.165 um either side of the centre takes a 0.17 um contact} -body {
        otkeep::contact_height 0.235 0.885 0.395 0.725
    } -result 0.17

    test plan-contact-height-band-low {a band 0.164 um below the centre fails} -body {
        refusal otkeep::contact_height 0.235 0.885 0.396 0.725
    } -result {otkeep: a device from 0.235 to 0.885 um leaves no room for a contact between 0.396 and 0.725 um}

    test plan-contact-height-band-high {a band 0.164 um above the centre fails} -body {
        refusal otkeep::contact_height 0.235 0.885 0.395 0.724
    } -result {otkeep: a device from 0.235 to 0.885 um leaves no room for a contact between 0.395 and 0.724 um}

    test plan-contact-height-diffusion {a diffusion 0.29 um tall takes a 0.17 um contact, 0.289 um fails} -body {
        list [otkeep::contact_height 0.5 0.79 0 2] [refusal otkeep::contact_height 0.5 0.789 0 2]
    } -result {0.17 {otkeep: a device from 0.5 to 0.789 um leaves no room for a contact between 0 and 2 um}}

    test plan-contact-height-garbled {a missing band edge fails} -body {
        fails otkeep::contact_height 0.235 0.885 0.395 {}
    } -result 1

    # A pin that meets its own net corner to corner is refused; one that
    # faces it is left to fill_notches.
    test plan-pin-corner {a new shape 0.12 by 0.12 um from its own net's corner conflicts, 0.12 by 0.121 um and a facing gap do not} -body {
        list [otkeep::corner_conflicts {{li X 1.12 1.12 2 2}} {{li X 0 0 1 1}}] \
            [otkeep::corner_conflicts {{li X 1.12 1.121 2 2}} {{li X 0 0 1 1}}] \
            [otkeep::corner_conflicts {{li X 1.16 0 2 1}} {{li X 0 0 1 1}}] \
            [otkeep::corner_conflicts {{li X 0 0 1 1}} {{li X 1.12 1.12 2 2}}]
    } -result {1 0 0 1}

    # contacts on a shared region

    proc device {w y0 y1 height} {
        return [dict create w $w y0 $y0 y1 $y1 contact_height $height]
    }

    proc gaps {left right args} {
        lmap gap $args {format %.3f [otkeep::contact_gap $left $right $gap]}
    }

    test plan-contact-gap-level {level contacts merge up to touching and stand apart past it} -body {
        set inverter [device 1.0 1.485 2.485 0.8]
        gaps $inverter $inverter 0.29 0.365 0.46 0.465 0.63 0.7
    } -result {0.290 0.365 0.460 0.630 0.630 0.700}

    test plan-contact-gap-uneven {contacts of different heights stand apart in either order} -body {
        set keeper [device 0.84 1.485 2.325 0.72]
        set inverter [device 1.0 1.485 2.485 0.8]
        list [gaps $keeper $inverter 0.365 0.629 0.63] [gaps $inverter $keeper 0.365 0.629 0.63]
    } -result {{0.630 0.630 0.630} {0.630 0.630 0.630}}

    test plan-contact-gap-offset {contacts of one height 0.005 um apart in y stand apart} -body {
        gaps [device 1.0 1.485 2.485 0.8] [device 1.0 1.49 2.49 0.8] 0.365
    } -result 0.630

    test plan-level {the narrower device is centred on the wider, both with the smaller contact, in either order} -body {
        set keeper [device 0.84 1.485 2.325 0.72]
        set inverter [device 1.0 1.485 2.485 0.8]
        set one [otkeep::level $keeper $inverter]
        set two [otkeep::level $inverter $keeper]
        list [lmap device $one {dict values $device}] [expr {$one eq [lreverse $two]}]
    } -result {{{0.84 1.565 2.405 0.72} {1.0 1.485 2.485 0.72}} 1}

    test plan-level-full {a narrower device's own contact height bounds the pair} -body {
        set keeper [device 0.42 1.485 1.905 0.3]
        set inverter [device 1.0 1.485 2.485 0.8]
        lmap device [otkeep::level $keeper $inverter] {dict values $device}
    } -result {{0.42 1.775 2.195 0.3} {1.0 1.485 2.485 0.3}}

    test plan-level-garbled {a wider device without a contact height, or a width that is no number, fails} -body {
        list [fails otkeep::level [device 0.84 1.485 2.325 0.72] [dict create w 1.0 y0 1.485 y1 2.485]] \
            [fails otkeep::level [device 0.84 1.485 2.325 0.72] [device x 1.485 2.485 0.8]]
    } -result {1 1}
}

cleanupTests
