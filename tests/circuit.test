package require tcltest
namespace import tcltest::*

# Keep every variable inside procs: tests/all.tcl sources this file at
# global level, where a test body's variables would reach its own.
namespace eval ::otkeep::circuit_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    foreach part {rules catalogue circuit euler place route} {
        uplevel #0 [list source [file join $root tcl $part.tcl]]
    }

    # Answer the error of a call that must fail, or what went wrong instead.
    proc refusal {args} {
        if {![catch {uplevel 1 $args} message]} {
            return "accepted: $message"
        }
        if {[llength [split $message \n]] != 1} {
            return "more than one line: $message"
        }
        return $message
    }

    # Answer the refusal of the command with each of the values as its last
    # argument, one a line.
    proc refusals {args} {
        set values [lindex $args end]
        set command [lrange $args 0 end-1]
        set answers {}
        foreach value $values {
            lappend answers [refusal {*}$command $value]
        }
        return [join $answers \n]
    }

    proc keeper_of {args} {
        return [dict get [otkeep::circuit {*}$args] keeper]
    }

    proc keeper_devices {args} {
        set circuit [otkeep::circuit {*}$args]
        set devices {}
        foreach device [dict get $circuit devices] {
            if {[dict get $device role] ne "keeper"} continue
            lappend devices [lmap key {name d g s w l} {dict get $device $key}]
        }
        return [list $devices [dict get $circuit internal]]
    }

    proc edges {text} {
        return [otkeep::network [otkeep::parse_expression $text] dyn foot]
    }

    proc inputs_of {text} {
        return [lsort [otkeep::expression_inputs [otkeep::parse_expression $text]]]
    }

    # catalogue entries

    proc missing_entries {} {
        set missing {}
        foreach base [otkeep::bases] {
            set entry [otkeep::entry $base]
            set domino [expr {[dict get $entry kind] eq "domino"}]
            set keys [expr {$domino ? {function pulldown inputs drives} : {function inputs drives}}]
            foreach key $keys {
                if {![dict exists $entry $key] || [dict get $entry $key] eq ""} {
                    lappend missing "$base $key"
                }
            }
            if {$domino} {
                set inputs [lsort [dict get $entry inputs]]
                if {[inputs_of [dict get $entry pulldown]] ne $inputs} {
                    lappend missing "$base pulldown inputs"
                }
                if {[inputs_of [dict get $entry function]] ne [lsort [concat $inputs CLK]]} {
                    lappend missing "$base function inputs"
                }
            }
            set sizes [expr {$domino ? {pulldown foot precharge keeper inverter fingers} : {stage1 stage2 fingers}}]
            dict for {drive defaults} [dict get $entry drives] {
                foreach key $sizes {
                    if {![dict exists $defaults $key]} {
                        lappend missing "${base}_$drive $key"
                    }
                }
                if {[catch {otkeep::circuit $base -drive $drive} message]} {
                    lappend missing "${base}_$drive does not build: $message"
                }
            }
        }
        return $missing
    }

    proc default_keepers {} {
        set checked 0
        set short {}
        foreach base [otkeep::bases] {
            set entry [otkeep::entry $base]
            if {[dict get $entry kind] ne "domino"} continue
            dict for {drive defaults} [dict get $entry drives] {
                lassign [dict get $defaults keeper] form width length
                incr checked
                if {$form ni {single split} || $width < 0.84 - 1e-9 || $length < 0.65 - 1e-9} {
                    lappend short "${base}_$drive $form:$width/$length"
                }
                if {[keeper_of $base -drive $drive] ne [list $form [expr {double($width)}] [expr {double($length)}]]} {
                    lappend short "${base}_$drive builds another keeper"
                }
            }
        }
        return [list $checked $short]
    }

    # schematics

    # Read the device lines of a schematic as {name drain gate source bulk
    # model w l}, failing on any line that is not a device, .subckt or .ends.
    proc devices {text} {
        set found {}
        foreach line [split [string trimright $text \n] \n] {
            if {[string match {.subckt *} $line] || [string match {.ends *} $line]} continue
            if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=([0-9.]+) l=([0-9.]+)$} $line -> name drain gate source bulk model width length]} {
                error "unparsed schematic line '$line'"
            }
            lappend found [list $name $drain $gate $source $bulk $model $width $length]
        }
        return $found
    }

    proc names {devices} {
        return [lmap device $devices {lindex $device 0}]
    }

    proc schematic_of {args} {
        return [otkeep::schematic [otkeep::circuit {*}$args]]
    }

    proc last_line {text} {
        return [list [lindex [split [string trimright $text \n] \n] end] [string index $text end]]
    }

    # Answer the dand2_1 schematic written in an interpreter that has only
    # the catalogue, the circuit builder and the Euler procedure, whether
    # that interpreter has the planner, and whether the text is the usual
    # one.
    proc schematic_alone {} {
        variable root
        set child [interp create]
        foreach part {catalogue circuit euler} {
            $child eval [list source [file join $root tcl $part.tcl]]
        }
        set text [$child eval {otkeep::schematic [otkeep::circuit dand2]}]
        set planner [$child eval {info commands otkeep::plan}]
        interp delete $child
        return [list planner $planner same [expr {$text eq [schematic_of dand2]}]]
    }

    # Sum the widths of each circuit device over its fingers, keyed by the
    # device name without the finger number.  Internal nodes of the
    # pull-down are all called n, since each copy has its own.
    proc totals {text} {
        set totals [dict create]
        foreach device [devices $text] {
            lassign $device name drain gate source bulk model width
            regsub {_[0-9]+$} $name {} base
            regsub {^n[0-9]+$} $drain n drain
            regsub {^n[0-9]+$} $source n source
            if {![dict exists $totals $base]} {
                dict set totals $base [list $drain $gate $source $bulk $model 0 0.0]
            }
            set entry [dict get $totals $base]
            lset entry 5 [expr {[lindex $entry 5] + 1}]
            lset entry 6 [otkeep::format_um [expr {[lindex $entry 6] + $width}]]
            dict set totals $base $entry
        }
        return $totals
    }

    # Compare dand4_2 with dand4_1 doubled in the pull-down, the foot and
    # the inverter, and answer the devices that differ.
    proc drive_two {} {
        set one [totals [schematic_of dand4 -drive 1]]
        set two [totals [schematic_of dand4 -drive 2]]
        set differences {}
        dict for {name entry} $one {
            if {$name eq "keeper"} continue
            set fingers [expr {[string match pulldown_* $name] || $name in {foot inverter_p inverter_n} ? 2 : 1}]
            lset entry 5 $fingers
            lset entry 6 [otkeep::format_um [expr {$fingers * [lindex $entry 6]}]]
            if {![dict exists $two $name] || [dict get $two $name] ne $entry} {
                lappend differences $name
            }
        }
        return [list [dict size $one] [dict size $two] $differences]
    }

    # Answer the internal nodes that the two copies of the dand4_2
    # pull-down share, and each copy's path of nodes from dyn to foot.
    proc copies {} {
        set nodes [dict create 1 {} 2 {}]
        set paths [dict create]
        foreach device [devices [schematic_of dand4 -drive 2]] {
            lassign $device name drain gate source
            if {![regexp {^pulldown_([A-Z])_([12])$} $name -> input copy]} continue
            dict lappend paths $copy [list $drain $gate $source]
            foreach node [list $drain $source] {
                if {$node ni {dyn foot}} {
                    dict lappend nodes $copy $node
                }
            }
        }
        set shared {}
        foreach node [dict get $nodes 1] {
            if {$node in [dict get $nodes 2]} {
                lappend shared $node
            }
        }
        set chains {}
        foreach copy {1 2} {
            set here dyn
            set chain dyn
            foreach step [dict get $paths $copy] {
                lassign $step drain gate source
                if {$drain ne $here} break
                lappend chain $gate $source
                set here $source
            }
            lappend chains [lmap item $chain {regsub {^n[0-9]+$} $item n}]
        }
        return [list [lsort -unique $shared] {*}$chains]
    }

    # the catalogue

    test circuit-release-cells {the catalogue holds every release-1 cell} -body {
        lsort [otkeep::release_cells]
    } -result [lsort {otkeep_dand2_1 otkeep_dand4_1 otkeep_dor4_1 otkeep_dao21_1 otkeep_ckdrv_4
        otkeep_dand4_2 otkeep_dor8_2 otkeep_dao22_1 otkeep_doa22_1}]

    test circuit-catalogue-entries {every entry has its expression, inputs and default sizes, and builds} -body {
        missing_entries
    } -result {}

    test circuit-default-keepers {every domino default keeper is at least 0.84 um wide and 0.65 um long} -body {
        default_keepers
    } -result {8 {}}

    # refusals of the circuit builder

    test circuit-unknown-cell {an unknown cell is refused by name} -body {
        refusal otkeep::circuit dand3
    } -match glob -result {otkeep: unknown cell 'dand3'; the catalogue has dand2, *}

    test circuit-bad-drive {drive 3 of dand2 is refused} -body {
        refusal otkeep::circuit dand2 -drive 3
    } -result {otkeep: bad drive '3' for dand2; the catalogue has 1}

    test circuit-drive-not-number {a drive that is not a number is refused} -body {
        refusal otkeep::circuit dand2 -drive two
    } -result {otkeep: bad drive 'two' for dand2; the catalogue has 1}

    test circuit-keeper-malformed {each malformed -keeper is refused with the expected form} -body {
        refusals otkeep::circuit dand2 -keeper {0.84x 0.84 /0.65 0.84/0.65/1 {} 0.84/ 0.84/0.65x}
    } -result [join {
        {otkeep: malformed -keeper '0.84x'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper '0.84'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper '/0.65'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper '0.84/0.65/1'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper ''; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper '0.84/'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper '0.84/0.65x'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
    } \n]

    test circuit-keeper-width-041 {a keeper 0.41 um wide is refused (DR-2)} -body {
        refusal otkeep::circuit dand2 -keeper 0.41/1.0
    } -match glob -result {otkeep: device keeper of otkeep_dand2_1 is 0.41 um wide, under the 0.42 um *}

    test circuit-keeper-width-0419 {a keeper 0.419 um wide is refused} -body {
        refusal otkeep::circuit dand2 -keeper 0.419/1.0
    } -match glob -result {otkeep: device keeper of otkeep_dand2_1 is 0.419 um wide, under the 0.42 um *}

    test circuit-keeper-width-042 {a keeper 0.42/1.0 is accepted as an override (DR-2, DR-3)} -body {
        keeper_of dand2 -keeper 0.42/1.0
    } -result {single 0.42 1.0}

    test circuit-keeper-single {W/L draws the single pfet gated by X from dyn to VPWR (DR-17)} -body {
        keeper_devices dand2 -keeper 0.42/1.0
    } -result {{{keeper dyn X VPWR 0.42 1.0}} {dyn foot n1}}

    test circuit-keeper-split {split:W/L draws a short pfet on X in series with a long one on VGND, both W wide (DR-17)} -body {
        keeper_devices dand2 -keeper split:0.84/1.3
    } -result {{{keeper dyn X keep 0.84 0.15} {keeper_long keep VGND VPWR 0.84 1.3}} {dyn foot keep n1}}

    test circuit-keeper-single-spelled {single:W/L is the single pfet, as W/L is} -body {
        keeper_of dand2 -keeper single:0.84/0.8
    } -result {single 0.84 0.8}

    test circuit-keeper-unknown-form {an unknown keeper form is refused by name} -body {
        refusals otkeep::circuit dand2 -keeper {double:0.84/0.65 Split:0.84/0.65 :0.84/0.65}
    } -result [join {
        {otkeep: unknown keeper form 'double' in -keeper 'double:0.84/0.65'; use W/L for the single pfet or split:W/L}
        {otkeep: unknown keeper form 'Split' in -keeper 'Split:0.84/0.65'; use W/L for the single pfet or split:W/L}
        {otkeep: unknown keeper form '' in -keeper ':0.84/0.65'; use W/L for the single pfet or split:W/L}
    } \n]

    test circuit-keeper-split-malformed {a split keeper without its size is refused as malformed} -body {
        refusals otkeep::circuit dand2 -keeper {split: split:0.84 split:0.84/0.65/1}
    } -result [join {
        {otkeep: malformed -keeper 'split:'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper 'split:0.84'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
        {otkeep: malformed -keeper 'split:0.84/0.65/1'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65}
    } \n]

    test circuit-keeper-split-width-041 {a split keeper 0.41 um wide is refused before drawing} -body {
        refusal otkeep::circuit dand2 -keeper split:0.41/1.0
    } -match glob -result {otkeep: device keeper of otkeep_dand2_1 is 0.41 um wide, under the 0.42 um *}

    test circuit-keeper-split-length-0649 {a split keeper whose long device is 0.649 um long is refused (DR-4)} -body {
        refusal otkeep::circuit dand2 -keeper split:0.84/0.649
    } -match glob -result {otkeep: keeper length 0.649 um is under 0.65 um, *}

    test circuit-keeper-split-length-065 {a split keeper whose long device is 0.65 um long is accepted} -body {
        keeper_of dand2 -keeper split:0.84/0.65
    } -result {split 0.84 0.65}

    test circuit-study-name {-study names a candidate after its cell} -body {
        dict get [otkeep::circuit dand4 -keeper split:1.0/0.8 -study split_100_080] name
    } -result {otkeep_dand4_1_split_100_080}

    test circuit-study-bad {a -study tag outside lower-case letters, digits and underscores is refused} -body {
        refusals otkeep::circuit dand2 -study {{} Split a-b {a b}}
    } -result [join {
        {otkeep: bad -study ''; use lower-case letters, digits and underscores}
        {otkeep: bad -study 'Split'; use lower-case letters, digits and underscores}
        {otkeep: bad -study 'a-b'; use lower-case letters, digits and underscores}
        {otkeep: bad -study 'a b'; use lower-case letters, digits and underscores}
    } \n]

    test circuit-keeper-length-050 {a keeper 0.50 um long is refused (DR-4)} -body {
        refusal otkeep::circuit dand2 -keeper 0.84/0.50
    } -match glob -result {otkeep: keeper length 0.5 um is under 0.65 um, *}

    test circuit-keeper-length-0649 {a keeper 0.649 um long is refused} -body {
        refusal otkeep::circuit dand2 -keeper 0.84/0.649
    } -match glob -result {otkeep: keeper length 0.649 um is under 0.65 um, *}

    test circuit-keeper-length-065 {a keeper 0.65 um long is accepted} -body {
        keeper_of dand2 -keeper 0.84/0.65
    } -result {single 0.84 0.65}

    test circuit-unknown-option {an unknown option is refused by name} -body {
        refusal otkeep::circuit dand2 -size 2
    } -result {otkeep: unknown option '-size'; use -drive, -keeper, -orient or -study}

    test circuit-option-without-value {an option without its value is refused} -body {
        refusal otkeep::circuit dand2 -drive
    } -result {otkeep: options of 'dand2' come in pairs: -drive}

    test circuit-buffer-keeper {-keeper on the buffer ckdrv is refused} -body {
        refusal otkeep::circuit ckdrv -keeper 0.84/0.65
    } -result {otkeep: ckdrv has no keeper}

    proc name_and_strips {args} {
        set circuit [otkeep::circuit {*}$args]
        return [list [dict get $circuit name] [dict get $circuit strips]]
    }

    test circuit-orient-flip {-orient flip draws dao21 in its rejected orientation under its own name} -body {
        name_and_strips dao21 -orient flip
    } -result {otkeep_dao21_1_flip {{dyn A1 n1 A2 foot B1 dyn}}}

    test circuit-orient-refusals {-orient is refused with a bad value, on a chain and on the buffer} -body {
        refusals otkeep::circuit dand2 -orient {sideways flip}
    } -result [join {
        {otkeep: bad -orient 'sideways'; use best or flip}
        {otkeep: the pull-down 'A & B' has no other orientation: every cover has 1 dyn regions}
    } \n]

    test circuit-orient-buffer {-orient on the buffer ckdrv is refused} -body {
        refusal otkeep::circuit ckdrv -orient flip
    } -result {otkeep: ckdrv has no pull-down to orient}

    # Run in a child interpreter without Magic: the refusal must come
    # before anything is loaded or written.
    proc flip_views {args} {
        variable root
        set child [interp create]
        $child eval [list namespace eval otkeep [list variable root $root]]
        $child eval {namespace eval otkeep {variable prefix otkeep; variable circuits {}}}
        $child eval [list source [file join $root tcl views.tcl]]
        catch {$child eval [list otkeep::views otkeep_dao21_1_flip -out [file join $root {*}$args]]} message
        interp delete $child
        return [string map [list $root ROOT] $message]
    }

    test circuit-flip-views {the rejected orientation's views are refused outside build/} -body {
        list [flip_views] [flip_views buildings] [flip_views build study]
    } -result {{otkeep: otkeep_dao21_1_flip is the rejected orientation, drawn for the orientation study only; give -out under ROOT/build} {otkeep: otkeep_dao21_1_flip is the rejected orientation, drawn for the orientation study only; give -out under ROOT/build} {otkeep: otkeep_dao21_1_flip was not drawn in this session; run otkeep::cell first}}

    proc study_views {args} {
        variable root
        set child [interp create]
        $child eval [list namespace eval otkeep [list variable root $root]]
        $child eval {namespace eval otkeep {variable prefix otkeep; variable circuits {otkeep_dand2_1_split_084_065 {}}}}
        $child eval [list source [file join $root tcl catalogue.tcl]]
        $child eval [list source [file join $root tcl views.tcl]]
        catch {$child eval [list otkeep::views otkeep_dand2_1_split_084_065 -out [file join $root {*}$args]]} message
        interp delete $child
        return [string map [list $root ROOT] $message]
    }

    test circuit-study-views {a study candidate's views are refused outside build/} -body {
        list [study_views] [study_views lef]
    } -result {{otkeep: otkeep_dand2_1_split_084_065 is a study candidate, not a library cell; give -out under ROOT/build} {otkeep: otkeep_dand2_1_split_084_065 is a study candidate, not a library cell; give -out under ROOT/build}}

    # The chosen cover puts A2 next to dyn, so the schematic's stack runs
    # dyn, A2, n1, A1, foot, as drawn.
    test circuit-stack-as-drawn {the dao21_1 schematic's series stack follows the chosen cover} -body {
        lrange [lmap device [dict get [otkeep::circuit dao21] devices] {
            list [dict get $device name] [dict get $device d] [dict get $device s]
        }] 0 2
    } -result {{pulldown_A1 n1 foot} {pulldown_A2 dyn n1} {pulldown_B1 dyn foot}}

    # expression parser

    test circuit-series-pair {a series pair gets one internal node} -body {
        edges {A & B}
    } -result {{A dyn n1} {B n1 foot}}

    test circuit-four-parallel {four inputs in parallel share dyn and foot} -body {
        edges {A | B | C | D}
    } -result {{A dyn foot} {B dyn foot} {C dyn foot} {D dyn foot}}

    test circuit-and-binds-tighter {& binds tighter than | in either order} -body {
        list [otkeep::parse_expression {A & B | C}] [otkeep::parse_expression {C | A & B}]
    } -result {{or {and {input A} {input B}} {input C}} {or {input C} {and {input A} {input B}}}}

    test circuit-sum-of-products {two series pairs in parallel get their own internal nodes} -body {
        edges {A1 & A2 | B1 & B2}
    } -result {{A1 dyn n1} {A2 n1 foot} {B1 dyn n2} {B2 n2 foot}}

    test circuit-product-of-sums {parallel pairs in series meet at one internal node} -body {
        edges {(A1 | A2) & (B1 | B2)}
    } -result {{A1 dyn n1} {A2 dyn n1} {B1 n1 foot} {B2 n1 foot}}

    test circuit-nested {a series pair inside a parallel branch inside a series chain} -body {
        edges {A & (B | C & D)}
    } -result {{A dyn n1} {B n1 foot} {C n1 n2} {D n2 foot}}

    test circuit-malformed-expressions {empty and malformed expressions fail naming the problem} -body {
        refusals otkeep::parse_expression {{} {   } {A &} {(A | B} {A $ B} {A B} {A & | B} {)}}
    } -result [join {
        {otkeep: malformed expression '': it is empty}
        {otkeep: malformed expression '   ': it is empty}
        {otkeep: malformed expression 'A &': it ends too soon}
        {otkeep: malformed expression '(A | B': missing ')'}
        {otkeep: malformed expression 'A $ B': unexpected '$'}
        {otkeep: malformed expression 'A B': unexpected 'B'}
        {otkeep: malformed expression 'A & | B': unexpected '|'}
        {otkeep: malformed expression ')': unexpected ')'}
    } \n]

    # schematic

    test circuit-schematic-ports {the dand2_1 schematic opens with its ports in order} -body {
        lindex [split [schematic_of dand2] \n] 0
    } -result {.subckt otkeep_dand2_1 A B CLK VGND VNB VPB VPWR X}

    # the domino cell of the plan (otkeep architecture, section Domino cell):
    # precharge pfet and keeper pfet (gate X) from VPWR to dyn, the pull-down
    # from dyn to foot, the foot nfet on CLK to VGND, and the inverter from
    # dyn to X
    test circuit-schematic-devices {the dand2_1 schematic has the seven domino devices} -body {
        devices [schematic_of dand2]
    } -result [list \
        {pulldown_A dyn A n1 VNB sky130_fd_pr__nfet_01v8 0.65 0.15} \
        {pulldown_B n1 B foot VNB sky130_fd_pr__nfet_01v8 0.65 0.15} \
        {foot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 0.65 0.15} \
        {precharge dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt 0.42 0.15} \
        {keeper dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt 0.84 0.65} \
        {inverter_p X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt 1 0.15} \
        {inverter_n X dyn VGND VNB sky130_fd_pr__nfet_01v8 0.42 0.15}]

    test circuit-schematic-ends {the dand2_1 schematic closes with .ends and a newline} -body {
        last_line [schematic_of dand2]
    } -result [list {.ends otkeep_dand2_1} \n]

    test circuit-schematic-circuit-only {the schematic needs only the catalogue, the circuit builder and the Euler procedure} -body {
        schematic_alone
    } -result {planner {} same 1}

    test circuit-drive-2-fingers {dand4_2 doubles the pull-down, foot and inverter with a second finger, and takes its own keeper} -body {
        drive_two
    } -result {9 9 {}}

    test circuit-drive-2-copies {the two copies of the dand4_2 pull-down share no internal node and each runs from dyn to foot} -body {
        copies
    } -result {{} {dyn A n B n C n D foot} {dyn A n B n C n D foot}}

    test circuit-drive-2-finger-names {each finger of dand4_2 is its own device line} -body {
        names [devices [schematic_of dand4 -drive 2]]
    } -result {pulldown_A_1 pulldown_A_2 pulldown_B_1 pulldown_B_2 pulldown_C_1 pulldown_C_2 pulldown_D_1 pulldown_D_2 foot_1 foot_2 precharge keeper inverter_p_1 inverter_p_2 inverter_n_1 inverter_n_2}
}

cleanupTests
