namespace eval ::otkeep::datasheets {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {otkeep_dand2_1 otkeep_dand4_1 otkeep_dor4_1 otkeep_dao21_1 otkeep_ckdrv_4}
    variable corners {tt_27 ss_n40 ff_125}

    # stimulus: one table slew, in ns from 20 to 80%, three loads in pF, the
    # load of the energy runs, and the clock period of the energy runs in ns
    variable slew 0.1224740
    variable loads {0.001 0.005 0.020}
    variable energy_load 0.005
    variable period 10.0
    variable fast [expr {0.01 / 0.6}]

    # the kit's own Liberty for the second opinion, and how near the bench
    # must come to it
    variable kit_liberty sky130_fd_sc_hd__tt_025C_1v80.lib
    variable delay_tolerance 0.20
    variable energy_tolerance 0.30

    proc fail {message} {
        error "datasheets: $message"
    }
}

uplevel #0 [list source [file join $::otkeep::datasheets::root otkeep.tcl]]
uplevel #0 [list source [file join $::otkeep::datasheets::root char plan.tcl]]

namespace eval ::otkeep::datasheets {
    source [file join $root scripts text_files.tcl]
    source [file join $root scripts liberty_reader.tcl]
    source [file join $root scripts rst.tcl]
    source [file join $root scripts toml_reader.tcl]
    source [file join $root scripts commit.tcl]
}
source [file join $::otkeep::datasheets::root scripts margins.tcl]
source [file join $::otkeep::datasheets::root benches margins_post.tcl]

# the pair of one library cell

proc ::otkeep::datasheets::pair {cell} {
    if {![regexp {^otkeep_([a-z0-9]+)_([0-9]+)$} $cell -> base drive]} {
        fail "$cell is not an otkeep cell name"
    }
    set entry [::otkeep::entry $base]
    set inputs [dict get $entry inputs]
    set pair [dict create cell $cell kind [dict get $entry kind] inputs $inputs \
        kit sky130_fd_sc_hd__[dict get $entry nearest] function [dict get $entry function]]
    if {[dict get $entry kind] eq "domino"} {
        dict set pair tree [::otkeep::parse_expression [dict get $entry pulldown]]
        dict set pair paths [dict get [::otkeep::margins::vectors $cell] paths]
    } else {
        dict set pair tree [list input [lindex $inputs 0]]
        dict set pair paths {}
    }
    return $pair
}

# the first state of the other inputs under which the pin decides
proc ::otkeep::datasheets::side {pair pin} {
    set sides [::char::sensitising [dict get $pair tree] [dict get $pair inputs] $pin]
    if {[llength $sides] == 0} {
        fail "[dict get $pair cell]: no state of the other inputs lets $pin decide"
    }
    return [lindex $sides 0]
}

# deck

proc ::otkeep::datasheets::ns {value} {
    return [format %.6fn $value]
}

# Answers the PWL of a pin from its level at 0 and its edges {time level},
# each a straight ramp of the given length.
proc ::otkeep::datasheets::wave {vdd initial edges ramp} {
    set points [list 0 [expr {$initial * $vdd}]]
    set level $initial
    foreach edge $edges {
        lassign $edge time target
        lappend points [ns $time] [expr {$level * $vdd}] [ns [expr {$time + $ramp}]] [expr {$target * $vdd}]
        set level $target
    }
    return "pwl([join $points])"
}

# One instance with its own supply, its pins' sources and its load.  pins
# maps each input, CLK included, to {initial edges ramp}.
proc ::otkeep::datasheets::instance {name subckt ports pins load vdd} {
    set lines [list "vp_$name vp_$name 0 $vdd"]
    set connections {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend connections vp_$name }
            VGND - VNB { lappend connections 0 }
            X { lappend connections x_$name }
            default {
                if {![dict exists $pins $port]} {
                    fail "$subckt has a port $port that the bench does not drive"
                }
                lassign [dict get $pins $port] initial edges ramp
                lappend connections ${port}_$name
                lappend lines "v${port}_$name ${port}_$name 0 [wave $vdd $initial $edges $ramp]"
            }
        }
    }
    lappend lines "x$name $connections $subckt" "c$name x_$name 0 [format %g [expr {$load * 1000.0}]]f"
    return $lines
}

proc ::otkeep::datasheets::ports {path subckt} {
    set text [read_text $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$subckt\\s+(.*)$" $text -> ports]} {
        fail "$path has no subcircuit $subckt"
    }
    return $ports
}

proc ::otkeep::datasheets::constant {inputs vector} {
    set pins {}
    foreach pin $inputs {
        dict set pins $pin [list [dict get $vector $pin] {} 0]
    }
    return $pins
}

# Answers the instances and measures of one pair at one VDD, and the names
# of what they measure, by kind.
proc ::otkeep::datasheets::probes {pair vdd extracted kit_load} {
    variable slew
    variable loads
    variable energy_load
    variable period
    variable fast
    set ramp [expr {$slew / 0.6}]
    set half [expr {$vdd / 2.0}]
    set lines {}
    set measures {}
    set names [dict create]
    set inputs [dict get $pair inputs]
    set short [::otkeep::margins::short [dict get $pair cell]]

    foreach side {otkeep kit} subckt [list [dict get $pair cell] [dict get $pair kit]] {
        set ports [ports [file join $extracted $subckt.spice] $subckt]
        set tag ${side}_$short
        set domino [expr {$side eq "otkeep" && [dict get $pair kind] eq "domino"}]
        set all_low [dict create]
        set all_high [dict create]
        foreach pin $inputs {
            dict set all_low $pin 0
            dict set all_high $pin 1
        }

        # delays through each input, and from CLK through each single path
        foreach load $loads {
            set point [format %g [expr {$load * 1000.0}]]
            foreach pin $inputs {
                set name ${tag}_${pin}_$point
                set pins [constant $inputs [dict merge [side $pair $pin] [list $pin 0]]]
                if {$domino} {
                    dict set pins $pin [list 0 [list [list 3.0 1]] $ramp]
                    dict set pins CLK [list 0 [list [list 2.0 1]] $fast]
                    lappend measures "meas tran d_${name}_rise trig v(${pin}_$name) val=$half rise=1 targ v(x_$name) val=$half rise=1"
                    dict lappend names input $name
                } else {
                    dict set pins $pin [list 0 [list [list 2.0 1] [list 7.0 0]] $ramp]
                    lappend measures "meas tran d_${name}_rise trig v(${pin}_$name) val=$half rise=1 targ v(x_$name) val=$half rise=1" \
                        "meas tran d_${name}_fall trig v(${pin}_$name) val=$half fall=1 targ v(x_$name) val=$half fall=1"
                    dict lappend names edges $name
                }
                lappend lines {*}[instance $name $subckt $ports $pins $load $vdd]
            }
            if {$domino} {
                set index 0
                foreach vector [dict get $pair paths] {
                    incr index
                    set name ${tag}_CLK${index}_$point
                    set pins [constant $inputs $all_low]
                    foreach pin $inputs {
                        if {[dict get $vector $pin]} {
                            dict set pins $pin [list 0 [list [list 1.0 1]] $fast]
                        }
                    }
                    dict set pins CLK [list 0 [list [list 3.0 1]] $ramp]
                    lappend lines {*}[instance $name $subckt $ports $pins $load $vdd]
                    lappend measures "meas tran d_${name}_rise trig v(CLK_$name) val=$half rise=1 targ v(x_$name) val=$half rise=1"
                    dict lappend names clock $name
                }
            }
        }

        # energy per cycle, active and idle, over the second of three cycles
        set first [lindex $inputs 0]
        foreach activity {active idle} {
            set name ${tag}_$activity
            if {$domino} {
                set clock {}
                foreach cycle {0 1 2} {
                    set start [expr {$cycle * $period}]
                    lappend clock [list [expr {$start + $period / 2.0}] 1] [list [expr {$start + $period}] 0]
                }
                set pins [constant $inputs [expr {$activity eq "active" ? $all_high : $all_low}]]
                dict set pins CLK [list 0 $clock $ramp]
                lappend measures "meas tran qc_$name integ i(vCLK_$name) from=[ns [expr {1.5 * $period - 0.1}]] to=[ns [expr {2 * $period - 0.1}]]"
            } else {
                set pins [constant $inputs [dict merge [side $pair $first] [list $first 0]]]
                if {$activity eq "active"} {
                    set edges {}
                    foreach cycle {0 1 2} {
                        set start [expr {$cycle * $period}]
                        lappend edges [list [expr {$start + 2.0}] 1] [list [expr {$start + 7.0}] 0]
                    }
                    dict set pins $first [list 0 $edges $ramp]
                }
            }
            lappend lines {*}[instance $name $subckt $ports $pins $energy_load $vdd]
            lappend measures "meas tran qp_$name integ i(vp_$name) from=[ns $period] to=[ns [expr {2 * $period}]]"
            dict lappend names energy $name
        }

        # leakage, each state held from the start
        # A one-input cell has two states only.
        set states [list low $all_low high $all_high]
        if {!$domino && [llength $inputs] > 1} {
            lappend states one [dict merge $all_low [list $first 1]]
        }
        foreach {label vector} $states {
            foreach clock [expr {$domino ? {0 1} : {{}}}] {
                set name ${tag}_leak_$label$clock
                set pins [constant $inputs $vector]
                if {$domino} {
                    dict set pins CLK [list $clock {} 0]
                }
                lappend lines {*}[instance $name $subckt $ports $pins $energy_load $vdd]
                lappend measures "let l_$name = -i(vp_$name)" "print l_$name"
                dict lappend names leakage $name
            }
        }
    }

    # the kit cell at a load of its own table, for the second opinion
    set kit [dict get $pair kit]
    set ports [ports [file join $extracted $kit.spice] $kit]
    set name opinion_$short
    set pins [constant $inputs [dict merge [side $pair $first] [list $first 0]]]
    set edges {}
    foreach cycle {0 1 2} {
        set start [expr {$cycle * $period}]
        lappend edges [list [expr {$start + 2.0}] 1] [list [expr {$start + 7.0}] 0]
    }
    dict set pins $first [list 0 $edges $ramp]
    lappend lines {*}[instance $name $kit $ports $pins $kit_load $vdd]
    lappend measures "meas tran d_${name}_rise trig v(${first}_$name) val=$half rise=2 targ v(x_$name) val=$half rise=2" \
        "meas tran d_${name}_fall trig v(${first}_$name) val=$half fall=2 targ v(x_$name) val=$half fall=2" \
        "meas tran qp_$name integ i(vp_$name) from=[ns $period] to=[ns [expr {2 * $period}]]"
    return [list $lines $measures $names]
}

# The deck of one corner.  op comes first, so that every leakage instance
# is read at its DC point, and the transient runs every other instance.
proc ::otkeep::datasheets::deck {pairs conditions extracted models kit_loads} {
    variable period
    set vdd [dict get $conditions vdd]
    set lines [list "* datasheet bench of the otkeep cells beside their kit neighbours" \
        ".lib $models [dict get $conditions process]"]
    foreach pair $pairs {
        foreach subckt [list [dict get $pair cell] [dict get $pair kit]] {
            lappend lines ".include [file join $extracted $subckt.spice]"
        }
    }
    lappend lines ".temp [dict get $conditions temp]" ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    set control [list .control op]
    set after {}
    foreach pair $pairs {
        lassign [probes $pair $vdd $extracted [dict get $kit_loads [dict get $pair cell]]] instances measures
        lappend lines {*}$instances
        foreach measure $measures {
            if {[string match "meas *" $measure]} {
                lappend after $measure
            } else {
                lappend control $measure
            }
        }
    }
    lappend control "tran 10p [ns [expr {3 * $period}]] 0 100p" {*}$after .endc
    return [join [concat $lines $control [list .end]] \n]\n
}

# reading

# Answers the measures of a run's log.  Any line that names an error, and
# any measure missing, garbled or printed twice, fails.
proc ::otkeep::datasheets::results {text path names} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(error|failed)\M} $line]} {
            fail "$path: $line"
        }
    }
    return [::otkeep::margins_post::measures $text $path $names]
}

# the slower edge of a static cell's arc, and which it is
proc ::otkeep::datasheets::slower {rise fall} {
    if {$fall > $rise} {
        return [list $fall fall]
    }
    return [list $rise rise]
}

# energy per cycle in fJ from the charge that the supply and the clock
# driver gave over the cycle, in C, less the load's C V^2 when X switched
proc ::otkeep::datasheets::energy {supply clock vdd load switched} {
    set energy [expr {-($supply + $clock) * $vdd * 1e15}]
    if {$switched} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd * 1e15}]
    }
    return $energy
}

# Answers the figures of one pair at one corner from the run's measures.
# Delays are in ps and energies in fJ, leakage in pW.
proc ::otkeep::datasheets::figures {pair measures vdd} {
    variable loads
    variable energy_load
    set lowered [dict create]
    dict for {name value} $measures {
        dict set lowered [string tolower $name] $value
    }
    set measures $lowered
    set short [::otkeep::margins::short [dict get $pair cell]]
    set figures [dict create]
    foreach side {otkeep kit} {
        set tag ${side}_$short
        set domino [expr {$side eq "otkeep" && [dict get $pair kind] eq "domino"}]
        foreach load $loads {
            set point [format %g [expr {$load * 1000.0}]]
            set worst {}
            foreach pin [dict get $pair inputs] {
                set name ${tag}_${pin}_$point
                if {$domino} {
                    set value [list [expr {[dict get $measures [string tolower d_${name}_rise]] * 1e12}] rise]
                } else {
                    set rise [expr {[dict get $measures [string tolower d_${name}_rise]] * 1e12}]
                    set fall [expr {[dict get $measures [string tolower d_${name}_fall]] * 1e12}]
                    set value [slower $rise $fall]
                    dict set figures $side edges $point $pin [list $rise $fall]
                }
                if {$worst eq "" || [lindex $value 0] > [lindex $worst 0]} {
                    set worst [list {*}$value $pin]
                }
            }
            dict set figures $side delay $point $worst
            if {$domino} {
                set index 0
                set clock ""
                foreach vector [dict get $pair paths] {
                    incr index
                    set value [expr {[dict get $measures [string tolower d_${tag}_CLK${index}_${point}_rise]] * 1e12}]
                    if {$clock eq "" || $value > $clock} {
                        set clock $value
                    }
                }
                dict set figures $side clock $point $clock
            }
        }
        foreach activity {active idle} {
            set name ${tag}_$activity
            set clock [expr {$domino ? [dict get $measures qc_$name] : 0.0}]
            dict set figures $side energy $activity [energy [dict get $measures qp_$name] $clock $vdd $energy_load [expr {$activity eq "active"}]]
        }
        set leakage {}
        foreach name [lsearch -all -inline -glob [dict keys $measures] l_${tag}_leak_*] {
            dict set leakage [string range $name [string length l_${tag}_leak_] end] [expr {[dict get $measures $name] * $vdd * 1e12}]
        }
        dict set figures $side leakage $leakage
    }
    return $figures
}

# every measure name of a deck, for the reader, in lower case as ngspice
# prints them
proc ::otkeep::datasheets::measure_names {deck} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^(?:meas tran|let) (\S+)} $deck] {
        lappend names [string tolower $name]
    }
    return $names
}

# kit Liberty

# Answers the library group that holds only the cell's group of the kit's
# Liberty, with the library's own attributes, which saves parsing the
# whole 13 MB file.
proc ::otkeep::datasheets::kit_cell {path cell} {
    set text [read_text $path]
    set first [string first "\n    cell (" $text]
    set start [string first "cell (\"$cell\")" $text]
    if {$first < 0 || $start < 0} {
        fail "$path has no cell ($cell)"
    }
    set depth 0
    set open [string first "\{" $text $start]
    for {set at $open} {$at < [string length $text]} {incr at} {
        set character [string index $text $at]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} break
        }
    }
    if {$depth != 0} {
        fail "$path ends inside cell ($cell); the file is truncated"
    }
    return [parse_liberty "[string range $text 0 $first]    [string range $text $start $at]\n\}\n" $path]
}

# The kit's delays and energy for the arc from pin to X at a grid point:
# cell_rise and cell_fall in ps, and rise_power plus fall_power in fJ.
proc ::otkeep::datasheets::kit_point {library path cell pin slew load} {
    set where "$path, cell $cell"
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set output [only [groups $group pin X] "pin (X)" $where]
    set found {}
    foreach timing [groups $output timing] {
        if {[attribute $timing related_pin] eq $pin} {
            lappend found $timing
        }
    }
    set timing [only $found "timing group related to $pin" "$where, pin X"]
    set found {}
    foreach power [groups $output internal_power] {
        if {[attribute $power related_pin] eq $pin} {
            lappend found $power
        }
    }
    set power [only $found "internal_power group related to $pin" "$where, pin X"]
    set values [dict create]
    foreach {group table} [list $timing cell_rise $timing cell_fall $power rise_power $power fall_power] {
        set inner [only [groups $group $table] $table "$where, pin X"]
        set slews [table_index $inner index_1 "$where, $table"]
        set loads [table_index $inner index_2 "$where, $table"]
        set rows [table_rows $inner values "$where, $table"]
        # The kit's power tables index the fourth slew at 0.1224745 ns where
        # its timing tables say 0.1224740 ns, so allow 10 ppm.
        set row [lindex $rows [::otkeep::margins_post::position $slews $slew "$where, $table, index_1" 1e-5]]
        dict set values $table [expr {[lindex $row [::otkeep::margins_post::position $loads $load "$where, $table, index_2" 1e-5]] * 1000.0}]
    }
    return [dict create rise [dict get $values cell_rise] fall [dict get $values cell_fall] \
        energy [expr {[dict get $values rise_power] + [dict get $values fall_power]}]]
}

# the kit table's load nearest the energy load
proc ::otkeep::datasheets::kit_load {library path cell pin} {
    variable energy_load
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set output [only [groups $group pin X] "pin (X)" "$path, cell $cell"]
    foreach timing [groups $output timing] {
        if {[attribute $timing related_pin] ne $pin} continue
        set table [only [groups $timing cell_rise] cell_rise "$path, cell $cell, pin X"]
        set best ""
        foreach load [table_index $table index_2 "$path, cell $cell, cell_rise"] {
            if {$best eq "" || abs($load - $energy_load) < abs($best - $energy_load)} {
                set best $load
            }
        }
        return $best
    }
    fail "$path, cell $cell has no timing group related to $pin"
}

# runs

proc ::otkeep::datasheets::corner_of {path name} {
    foreach values [toml_array [read_toml $path] corner] {
        if {[dict get $values name] eq $name} {
            return [dict create process [dict get $values process] vdd [dict get $values vdd] temp [dict get $values temp]]
        }
    }
    fail "$path has no \[\[corner\]\] named $name"
}

# Starts one batch run of a deck in its folder with one thread, and answers
# the pipe of its log.
proc ::otkeep::datasheets::start {folder deck} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    write_text [file join $folder bench.sp] $deck
    return [open "|sh -c [list "cd [list $folder] && ngspice -b bench.sp > bench.log 2>&1"]" r]
}

# pages

proc ::otkeep::datasheets::figure {value {digits 4}} {
    return [format "%.${digits}g" $value]
}

# the pins of the cell in the library at the page's corner, with their
# capacitance in fF
proc ::otkeep::datasheets::pins {library path cell} {
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set rows {}
    foreach pin [groups $group pin] {
        set name [lindex [dict get $pin args] 0]
        set direction [attribute $pin direction]
        set capacitance [attribute $pin capacitance]
        lappend rows [list $name $direction [expr {$capacitance eq "" ? "" : [figure [expr {$capacitance * 1000.0}]]}] \
            [expr {$name eq "X" ? [attribute $pin function] : ""}]]
    }
    return $rows
}

# the minimum CLK low width at each CLK slew, in ps
proc ::otkeep::datasheets::pulse_widths {library path cell} {
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set clock [only [groups $group pin CLK] "pin (CLK)" "$path, cell $cell"]
    foreach timing [groups $clock timing] {
        if {[attribute $timing timing_type] ne "min_pulse_width"} continue
        set table [only [groups $timing fall_constraint] fall_constraint "$path, cell $cell, pin CLK"]
        return [list [table_index $table index_1 $path] [table_index $table values $path]]
    }
    fail "$path, cell $cell has no min_pulse_width on CLK"
}

# the setup of each falling data pin against CLK's rise, in ps, as rows
# of pin, data slew and one value for each CLK slew, with the CLK slews
proc ::otkeep::datasheets::setups {library path cell} {
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set rows {}
    set clocks {}
    foreach pin [groups $group pin] {
        set name [lindex [dict get $pin args] 0]
        if {$name in {CLK X}} continue
        set table [setup_table $library $path $cell $name]
        set clock [dict get $table clock_slews]
        if {$clocks ne "" && $clock ne $clocks} {
            fail "$path, cell $cell, pin $name: the setup's CLK slews differ from those of the cell's other pins"
        }
        set clocks $clock
        foreach slew [dict get $table data_slews] row [dict get $table rows] {
            lappend rows [list $name [figure [expr {$slew * 1000}]] {*}[lmap value $row {figure [expr {$value * 1000}]}]]
        }
    }
    if {[llength $rows] == 0} {
        fail "$path, cell $cell has no data pin with a setup"
    }
    return [list $clocks $rows]
}

proc ::otkeep::datasheets::ratio {a b} {
    return [format %.3g [expr {double($a) / $b}]]
}

proc ::otkeep::datasheets::page {pair results report library library_path kit_area opinion commit} {
    variable corners
    variable slew
    variable energy_load
    variable delay_tolerance
    variable energy_tolerance
    set cell [dict get $pair cell]
    set kit [dict get $pair kit]
    set short [::otkeep::margins::short $cell]
    set tt [dict get $results tt_27]
    set domino [expr {[dict get $pair kind] eq "domino"}]
    set area [dict get $report figures $cell.area_um2]

    set lines [list ".. generated by make datasheets (tclsh scripts/datasheets.tcl) at commit $commit; do not edit" "" \
        $cell [string repeat = [string length $cell]] ""]
    if {$domino} {
        lappend lines "$cell is a footed domino cell with a keeper. X is [dict get $pair function] while CLK is high, and low while CLK is low." ""
    } else {
        lappend lines "$cell is a static clock driver of two inverting stages. X follows A." ""
    }

    lappend lines "Pins" "----" "" "Capacitance is that of lib/otkeep__tt_27.lib." ""
    lappend lines {*}[table {pin direction "capacitance (fF)" function} [pins $library $library_path $cell]]

    lappend lines "Beside $kit" [string repeat - [string length "Beside $kit"]] ""
    lappend lines [format "Both cells are extracted by signoff extract and driven by straight ramps of %g ps from 20 to 80%% in one ngspice session a corner. Delays run from 50%% of the input to 50%% of X. Energy is taken over one %g ns cycle at a load of %g fF, less the load's C V^2 when X switches, from the supply and, for the domino cell, from the CLK driver." \
        [expr {$slew * 1000}] $::otkeep::datasheets::period [expr {$energy_load * 1000}]] ""
    set header [list quantity]
    foreach corner $corners {
        lappend header "$cell $corner" "$kit $corner"
    }
    lappend header "ratio tt_27"
    set rows {}
    foreach point {1 5 20} {
        set row [list "slowest input to X, $point fF (ps)"]
        foreach corner $corners {
            set figures [dict get $results $corner]
            lappend row [figure [lindex [dict get $figures otkeep delay $point] 0]] [figure [lindex [dict get $figures kit delay $point] 0]]
        }
        lappend row [ratio [lindex [dict get $tt otkeep delay $point] 0] [lindex [dict get $tt kit delay $point] 0]]
        lappend rows $row
        if {[dict get $pair kind] eq "buffer"} {
            set pin [lindex [dict get $pair inputs] 0]
            foreach edge {rise fall difference} words {"$pin rise to X rise" "$pin fall to X fall" "fall less rise"} {
                set row [list "[subst $words], $point fF (ps)"]
                foreach corner $corners {
                    foreach side {otkeep kit} {
                        lassign [dict get $results $corner $side edges $point $pin] rise fall
                        lappend row [figure [expr {$edge eq "rise" ? $rise : ($edge eq "fall" ? $fall : $fall - $rise)}]]
                    }
                }
                lassign [dict get $tt otkeep edges $point $pin] own_rise own_fall
                lassign [dict get $tt kit edges $point $pin] kit_rise kit_fall
                lappend row [expr {$edge eq "rise" ? [ratio $own_rise $kit_rise] : ($edge eq "fall" ? [ratio $own_fall $kit_fall] : "")}]
                lappend rows $row
            }
        }
        if {$domino} {
            set row [list "CLK rise to X rise, $point fF (ps)"]
            foreach corner $corners {
                lappend row [figure [dict get $results $corner otkeep clock $point]] ""
            }
            lappend row [ratio [dict get $tt otkeep clock $point] [lindex [dict get $tt kit delay $point] 0]]
            lappend rows $row
        }
    }
    foreach activity {active idle} words {"energy per cycle, switching (fJ)" "energy per cycle, idle (fJ)"} {
        set row [list $words]
        foreach corner $corners {
            lappend row [figure [dict get $results $corner otkeep energy $activity]] [figure [dict get $results $corner kit energy $activity]]
        }
        lappend row [ratio [dict get $tt otkeep energy $activity] [dict get $tt kit energy $activity]]
        lappend rows $row
    }
    set own [dict values [dict get $tt otkeep leakage]]
    set theirs [dict values [dict get $tt kit leakage]]
    set row [list "leakage, mean of the states (pW)"]
    foreach corner $corners {
        set a [dict values [dict get $results $corner otkeep leakage]]
        set b [dict values [dict get $results $corner kit leakage]]
        lappend row [figure [expr {[tcl::mathop::+ {*}$a] / [llength $a]}]] [figure [expr {[tcl::mathop::+ {*}$b] / [llength $b]}]]
    }
    lappend row [ratio [expr {[tcl::mathop::+ {*}$own] / [llength $own]}] [expr {[tcl::mathop::+ {*}$theirs] / [llength $theirs]}]]
    lappend rows $row
    set row [list "area (um2)"]
    foreach corner $corners {
        lappend row [figure $area] [figure $kit_area]
    }
    lappend row [ratio $area $kit_area]
    lappend rows $row
    lappend lines {*}[table $header $rows]

    set delay [lindex [dict get $tt otkeep delay 5] 0]
    set theirs [lindex [dict get $tt kit delay 5] 0]
    set sentences {}
    if {[ratio $delay $theirs] > 1} {
        lappend sentences [format "Its slowest input reaches X in %.4g ps at 5 fF, %.3g times the %.4g ps of %s." $delay [expr {$delay / $theirs}] $theirs $kit]
    }
    if {$domino && [ratio [dict get $tt otkeep clock 5] $theirs] > 1} {
        lappend sentences [format "CLK reaches X in %.4g ps at 5 fF, %.3g times as long." [dict get $tt otkeep clock 5] [expr {[dict get $tt otkeep clock 5] / $theirs}]]
    }
    if {[ratio $area $kit_area] > 1} {
        lappend sentences [format "It takes %.4g um2, %.3g times the area of %s." $area [expr {$area / $kit_area}] $kit]
    }
    foreach activity {active idle} words {"a switching cycle" "an idle cycle"} {
        set own [dict get $tt otkeep energy $activity]
        set other [dict get $tt kit energy $activity]
        if {[ratio $own $other] > 1} {
            lappend sentences [format "It spends %.4g fJ in %s, %.3g times the %.4g fJ of %s." $own $words [expr {$own / $other}] $other $kit]
        }
    }
    if {$domino && [ratio [dict get $tt otkeep energy idle] [dict get $tt kit energy idle]] > 1} {
        lappend sentences "An idle domino cell still charges its CLK pin every cycle, while an idle static cell only leaks."
    }
    if {[llength $sentences]} {
        lappend lines "At tt_27 $cell is worse than $kit in these figures. [join $sentences { }]" ""
    }

    lappend lines "Second opinion on $kit" [string repeat - [string length "Second opinion on $kit"]] ""
    lappend lines [format "The bench's figures of %s for the arc from %s at %g ps and %g fF, at tt_27, are compared with the kit's own Liberty, %s, at tt and 25 C. Delays must agree within %g%% and energy within %g%%, which a factor of 2 leaves outside." \
        $kit [dict get $opinion pin] [expr {$slew * 1000}] [expr {[dict get $opinion load] * 1000}] $::otkeep::datasheets::kit_liberty \
        [expr {$delay_tolerance * 100}] [expr {$energy_tolerance * 100}]] ""
    set rows {}
    foreach {key words} {rise "X rise (ps)" fall "X fall (ps)" energy "energy per cycle (fJ)"} {
        lappend rows [list $words [figure [dict get $opinion bench $key]] [figure [dict get $opinion liberty $key]] \
            [ratio [dict get $opinion bench $key] [dict get $opinion liberty $key]] [dict get $opinion verdict $key]]
    }
    lappend lines {*}[table {quantity bench Liberty ratio verdict} $rows]

    if {$domino} {
        lappend lines "Margins" "-------" "" "These are the figures of the specification's margin rows in signoff's run, at the corner where each is judged, or at the worst corner." ""
        set rows {}
        foreach {row words limit} [list keeper_hold "keeper hold, droop of dyn (%)" "at most 10 at ff_125" \
                keeper_contention "keeper contention, ratio" "at most 1 at ss_n40" \
                charge_sharing "charge sharing, peak of X (%)" "at most 25 at every corner"] {
            lappend rows [list $words [figure [dict get $report figures spec.${row}_$short]] $limit]
        }
        lappend lines {*}[table {row figure limit} $rows]
        lassign [pulse_widths $library $library_path $cell] slews widths
        lappend lines "Minimum precharge width" "-----------------------" ""
        lappend lines "lib/otkeep__tt_27.lib gives the minimum CLK low width below. signoff does not judge this entry. scripts/pulse.tcl checks it with a second simulation at ss_n40 and ss_125." ""
        set rows {}
        foreach value $slews width $widths {
            lappend rows [list [figure [expr {$value * 1000}]] [figure [expr {$width * 1000}]]]
        }
        lappend lines {*}[table {"CLK slew (ps)" "minimum width (ps)"} $rows]

        lassign [setups $library $library_path $cell] clocks rows
        lappend lines "Setup of falling data" "---------------------" ""
        lappend lines "lib/otkeep__tt_27.lib gives the setup below, the least lead of a data input's 50% fall before CLK's 50% rise for which X stays below VDD/4 through that evaluate, with the worst charge sharing of the other stacks. It is never below 0, because inputs may only rise during evaluate. signoff does not simulate it. scripts/pulse.tcl checks the setups of otkeep_dand4_1 and otkeep_dao21_1 with a second simulation at ss_n40 and ss_125." ""
        set heading [list pin "data slew (ps)"]
        foreach clock $clocks {
            lappend heading "CLK slew [figure [expr {$clock * 1000}]] ps"
        }
        lappend lines {*}[table $heading $rows]
    }

    lappend lines "Run" "---" "" "``make datasheets`` at commit $commit made every bench figure, after ``signoff run signoff/otkeep.toml`` in the same tree gave the area and margin figures." ""
    return [join $lines \n]
}

# Compares the bench's figures of the kit cell at the grid point with the
# kit's Liberty.
proc ::otkeep::datasheets::opinion {pin load measures liberty vdd} {
    variable delay_tolerance
    variable energy_tolerance
    set bench [dict create rise [expr {[dict get $measures rise] * 1e12}] fall [expr {[dict get $measures fall] * 1e12}] \
        energy [energy [dict get $measures supply] 0.0 $vdd $load 1]]
    set verdicts [dict create]
    foreach key {rise fall energy} {
        set tolerance [expr {$key eq "energy" ? $energy_tolerance : $delay_tolerance}]
        set ratio [expr {[dict get $bench $key] / [dict get $liberty $key]}]
        dict set verdicts $key [expr {abs($ratio - 1.0) <= $tolerance ? "agrees" : "disagrees"}]
    }
    return [dict create pin $pin load $load bench $bench liberty $liberty verdict $verdicts]
}

proc ::otkeep::datasheets::main {arguments} {
    variable root
    variable cells
    variable corners
    variable slew
    variable kit_liberty
    if {[llength $arguments] > 2 || ([llength $arguments] == 2 && [lindex $arguments 0] ne "--out")} {
        fail "usage: tclsh scripts/datasheets.tcl ?--out DIR?"
    }
    set out [file join $root doc datasheets]
    if {[llength $arguments] == 2} {
        set out [file normalize [lindex $arguments 1]]
    }
    set commit [commit $root]
    set limits [file join $root signoff otkeep.limits.toml]
    set extracted [file join $root build extracted]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set report_path [file join $root build signoff otkeep report.json]
    set report [dict create figures [dict create]]
    foreach {match name value} [regexp -all -inline {"([A-Za-z0-9_.]+)": ([-0-9.eE+]+)} [read_text $report_path]] {
        dict set report figures $name $value
    }
    set kit_path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $kit_liberty]
    set kit_lef [read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]

    # the pairs, and each kit cell's grid load for the second opinion
    set pairs {}
    set kit_loads [dict create]
    set kit_libraries [dict create]
    foreach cell $cells {
        set pair [pair $cell]
        set kit [dict get $pair kit]
        set library [kit_cell $kit_path $kit]
        dict set kit_libraries $cell $library
        dict set kit_loads $cell [kit_load $library $kit_path $kit [lindex [dict get $pair inputs] 0]]
        lappend pairs $pair
        if {![file exists [file join $extracted $kit.spice]]} {
            exec signoff extract signoff/otkeep.toml $kit
        }
        if {![file exists [file join $extracted $cell.spice]]} {
            fail "[file join $extracted $cell.spice] is missing; run make extract first"
        }
    }

    # one session a corner, side by side
    set pipes [dict create]
    set decks [dict create]
    foreach corner $corners {
        set deck [deck $pairs [corner_of $limits $corner] $extracted $models $kit_loads]
        dict set decks $corner $deck
        dict set pipes $corner [start [file join $root build datasheets $corner] $deck]
    }
    set results [dict create]
    set opinions [dict create]
    foreach corner $corners {
        set pipe [dict get $pipes $corner]
        read $pipe
        if {[catch {close $pipe} message]} {
            fail "ngspice failed at $corner; see [file join $root build datasheets $corner bench.log]"
        }
        set log [file join $root build datasheets $corner bench.log]
        set measures [results [read_text $log] $log [measure_names [dict get $decks $corner]]]
        set vdd [dict get [corner_of $limits $corner] vdd]
        foreach pair $pairs {
            dict set results [dict get $pair cell] $corner [figures $pair $measures $vdd]
            if {$corner eq "tt_27"} {
                set cell [dict get $pair cell]
                set short [::otkeep::margins::short $cell]
                set pin [lindex [dict get $pair inputs] 0]
                set load [dict get $kit_loads $cell]
                set liberty [kit_point [dict get $kit_libraries $cell] $kit_path [dict get $pair kit] $pin $slew $load]
                set bench [dict create rise [dict get $measures [string tolower d_opinion_${short}_rise]] \
                    fall [dict get $measures [string tolower d_opinion_${short}_fall]] supply [dict get $measures [string tolower qp_opinion_$short]]]
                dict set opinions $cell [opinion $pin $load $bench $liberty $vdd]
            }
        }
    }

    # pages and the summary
    set library_path [file join $root lib otkeep__tt_27.lib]
    set library [read_liberty $library_path]
    file mkdir $out
    set summary {}
    foreach pair $pairs {
        set cell [dict get $pair cell]
        set kit [dict get $pair kit]
        if {![regexp "MACRO $kit\\s.*?SIZE (\\S+) BY (\\S+) ;" $kit_lef -> width height]} {
            fail "the kit's LEF has no SIZE for $kit"
        }
        set kit_area [expr {$width * $height}]
        write_text [file join $out $cell.rst] [page $pair [dict get $results $cell] $report $library $library_path $kit_area [dict get $opinions $cell] $commit]
        set tt [dict get $results $cell tt_27]
        lappend summary [list $cell [string map {sky130_fd_sc_hd__ {}} $kit] \
            [ratio [lindex [dict get $tt otkeep delay 5] 0] [lindex [dict get $tt kit delay 5] 0]] \
            [expr {[dict get $pair kind] eq "domino" ? [ratio [dict get $tt otkeep clock 5] [lindex [dict get $tt kit delay 5] 0]] : ""}] \
            [ratio [dict get $tt otkeep energy active] [dict get $tt kit energy active]] \
            [ratio [dict get $tt otkeep energy idle] [dict get $tt kit energy idle]] \
            [ratio [dict get $report figures $cell.area_um2] $kit_area]]
    }
    set text [join [table {cell "kit cell" "delay, slowest input" "delay, CLK" "energy, switching" "energy, idle" area} $summary] \n]
    write_text [file join $root build datasheets summary.rst] $text
    puts "wrote [llength $pairs] pages in $out, and the ratios in build/datasheets/summary.rst:"
    puts $text
    foreach pair $pairs {
        dict for {key verdict} [dict get $opinions [dict get $pair cell] verdict] {
            if {$verdict ne "agrees"} {
                fail "the bench's $key of [dict get $pair kit] disagrees with the kit's Liberty"
            }
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::datasheets::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
