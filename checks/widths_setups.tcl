namespace eval ::otkeep::pulse {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {ss_n40 ss_125}
    variable setup_corners {ss_n40 ss_125 ff_125}
    variable setup_cells {otkeep_dand4_1 otkeep_dao21_1 otkeep_dor8_2}

    # stimulus, in ns and shares of VDD
    variable fast 0.01
    variable discharge 7.0
    variable evaluate 5.0
    variable setup_discharge 2.0
    variable setup_precharge 5.0
    variable setup_settle 5.0
    variable late 1.0
    variable held 0.3

    # Dropped evaluates run at these delays after CLK's fall as well, each
    # row naming a cell, a corner and a CLK slew of the width table.
    variable drops {
        {otkeep_dand4_2 ss_n40 1.5 1.05}
        {otkeep_dand4_1 ss_125 0.122474 0.15}
    }
    variable push 0.1
    variable shorter 0.7
    variable x_settled 0.9
    variable x_enabled 0.5
    variable x_fallen 0.1
    variable x_low 0.25
    variable dyn_low 0.1
    variable dyn_high 0.9

    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    variable options ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable supplies {VPWR VPB VGND VNB}

    proc fail {message} {
        error "pulse: $message"
    }

    # TOML, read by the procedures of common/toml_reader.tcl

    # cells with a precharge on CLK low
    proc domino_cells {path} {
        set cells {}
        foreach entry [toml_array [read_toml $path] cell] {
            if {![dict exists $entry name]} {
                fail "$path has a \[\[cell\]\] entry without a name"
            }
            if {[dict exists $entry precharge] && [dict get $entry precharge] eq "!CLK"} {
                lappend cells [dict get $entry name]
            }
        }
        if {[llength $cells] == 0} {
            fail "$path names no cell with precharge = \"!CLK\""
        }
        return $cells
    }

    proc corner_conditions {path corner} {
        set found {}
        foreach entry [toml_array [read_toml $path] corner] {
            if {[dict exists $entry name] && [dict get $entry name] eq $corner} {
                lappend found $entry
            }
        }
        if {[llength $found] == 0} {
            fail "$path has no \[\[corner\]\] named $corner"
        }
        if {[llength $found] > 1} {
            fail "$path has [llength $found] \[\[corner\]\] tables named $corner"
        }
        set entry [lindex $found 0]
        foreach key {process vdd temp} {
            if {![dict exists $entry $key]} {
                fail "$path: corner $corner has no $key"
            }
        }
        set process [dict get $entry process]
        if {$process ni {tt ss ff}} {
            fail "$path: corner $corner has process '$process', the model library has tt, ss and ff"
        }
        if {![decimal [dict get $entry vdd]] || [dict get $entry vdd] <= 0} {
            fail "$path: corner $corner has vdd '[dict get $entry vdd]'"
        }
        if {![decimal [dict get $entry temp]]} {
            fail "$path: corner $corner has temp '[dict get $entry temp]'"
        }
        return [dict create process $process vdd [dict get $entry vdd] temp [dict get $entry temp]]
    }

    # Liberty functions

    # Answers the tree of a function of names, & | ! and parentheses, each
    # node {pin NAME}, {not TREE}, {and TREE ...} or {or TREE ...}.
    proc parse_function {text} {
        set tokens {}
        foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $text] {
            if {![regexp {^(?:[A-Za-z_][A-Za-z0-9_]*|[&|!()])$} $token]} {
                fail "function \"$text\" holds '$token'; the check reads names, &, |, ! and parentheses"
            }
            lappend tokens $token
        }
        set at 0
        set tree [function_sum $text $tokens at]
        if {$at < [llength $tokens]} {
            fail "function \"$text\" has '[lindex $tokens $at]' where it should end"
        }
        return $tree
    }

    proc function_sum {text tokens position} {
        upvar 1 $position at
        set terms [list [function_product $text $tokens at]]
        while {[lindex $tokens $at] eq "|"} {
            incr at
            lappend terms [function_product $text $tokens at]
        }
        if {[llength $terms] == 1} {
            return [lindex $terms 0]
        }
        return [list or {*}$terms]
    }

    proc function_product {text tokens position} {
        upvar 1 $position at
        set factors [list [function_factor $text $tokens at]]
        while {[lindex $tokens $at] eq "&"} {
            incr at
            lappend factors [function_factor $text $tokens at]
        }
        if {[llength $factors] == 1} {
            return [lindex $factors 0]
        }
        return [list and {*}$factors]
    }

    proc function_factor {text tokens position} {
        upvar 1 $position at
        set token [lindex $tokens $at]
        incr at
        if {$token eq "!"} {
            return [list not [function_factor $text $tokens at]]
        }
        if {$token eq "("} {
            set tree [function_sum $text $tokens at]
            if {[lindex $tokens $at] ne ")"} {
                fail "function \"$text\" misses a closing parenthesis"
            }
            incr at
            return $tree
        }
        if {$token eq ""} {
            fail "function \"$text\" ends where a name should be"
        }
        if {![regexp {^[A-Za-z_]} $token]} {
            fail "function \"$text\" has '$token' where a name should be"
        }
        return [list pin $token]
    }

    proc function_value {tree values} {
        switch -- [lindex $tree 0] {
            pin {
                return [dict get $values [lindex $tree 1]]
            }
            not {
                return [expr {![function_value [lindex $tree 1] $values]}]
            }
            and {
                foreach branch [lrange $tree 1 end] {
                    if {![function_value $branch $values]} {
                        return 0
                    }
                }
                return 1
            }
            or {
                foreach branch [lrange $tree 1 end] {
                    if {[function_value $branch $values]} {
                        return 1
                    }
                }
                return 0
            }
        }
    }

    # the names of a tree in the order they first appear
    proc function_pins {tree} {
        if {[lindex $tree 0] eq "pin"} {
            return [list [lindex $tree 1]]
        }
        set pins {}
        foreach branch [lrange $tree 1 end] {
            foreach pin [function_pins $branch] {
                if {$pin ni $pins} {
                    lappend pins $pin
                }
            }
        }
        return $pins
    }

    # every vector of count bits, counting up from all low
    proc vectors {count} {
        set found {}
        for {set number 0} {$number < (1 << $count)} {incr number} {
            lappend found [split [format %0${count}b $number] ""]
        }
        return $found
    }

    # Answers the data inputs in the order of the function and the table of
    # the pull-down function f, X with CLK high, from each vector of the
    # inputs to 0 or 1.
    proc pulldown {text} {
        set tree [parse_function $text]
        set pins [function_pins $tree]
        if {"CLK" ni $pins} {
            fail "function \"$text\" does not hold CLK"
        }
        set inputs [lsearch -all -inline -not -exact $pins CLK]
        if {[llength $inputs] == 0 || [llength $inputs] > 8} {
            fail "function \"$text\" has [llength $inputs] data inputs, the check takes 1 to 8"
        }
        set table [dict create]
        foreach vector [vectors [llength $inputs]] {
            set values [dict create]
            foreach input $inputs bit $vector {
                dict set values $input $bit
            }
            if {[function_value $tree [dict replace $values CLK 0]]} {
                fail "function \"$text\" is true with CLK low at [vector_text $inputs $vector]"
            }
            dict set table $vector [function_value $tree [dict replace $values CLK 1]]
        }

        # a pull-down network conducts more as inputs rise
        dict for {vector value} $table {
            foreach position [positions $vector 0] {
                if {$value && ![dict get $table [lreplace $vector $position $position 1]]} {
                    fail "function \"$text\" turns false when [lindex $inputs $position] rises at [vector_text $inputs $vector]"
                }
            }
        }
        set count [llength $inputs]
        if {[dict get $table [lrepeat $count 0]] || ![dict get $table [lrepeat $count 1]]} {
            fail "function \"$text\" with CLK high is not false with all inputs low and true with all high"
        }
        return [dict create inputs $inputs table $table]
    }

    # the positions that hold the bit
    proc positions {vector bit} {
        return [lsearch -all -exact $vector $bit]
    }

    proc vector_text {inputs vector} {
        set words {}
        foreach input $inputs bit $vector {
            lappend words $input=$bit
        }
        return [join $words]
    }

    # the names of the high inputs
    proc high_text {inputs vector} {
        set high {}
        foreach position [positions $vector 1] {
            lappend high [lindex $inputs $position]
        }
        if {[llength $high] == 0} {
            return "all low"
        }
        return [join $high &]
    }

    # vectors with f true that turn false when any one high input falls
    proc enabling_paths {pulldown} {
        set table [dict get $pulldown table]
        set paths {}
        dict for {vector value} $table {
            if {!$value} continue
            set single 1
            foreach position [positions $vector 1] {
                if {[dict get $table [lreplace $vector $position $position 0]]} {
                    set single 0
                }
            }
            if {$single} {
                lappend paths $vector
            }
        }
        return $paths
    }

    # vectors with f false that turn true when any one low input rises
    proc stacks {pulldown} {
        set table [dict get $pulldown table]
        set found {}
        dict for {vector value} $table {
            if {$value} continue
            set largest 1
            foreach position [positions $vector 0] {
                if {![dict get $table [lreplace $vector $position $position 1]]} {
                    set largest 0
                }
            }
            if {$largest} {
                lappend found $vector
            }
        }
        return $found
    }

    # Answers the side states of a data pin, each a pair of a precharge
    # vector and an evaluate vector.  In the single side states the pin is
    # high and alone decides f before the evaluate, and the evaluate vector
    # is a stack with the pin low and no other input lower.  In the others
    # every input is high before the evaluate, and the inputs low in a stack
    # with the pin and another input low fall together.
    proc side_states {pulldown pin} {
        set found [single_sides $pulldown $pin]
        set position [lsearch -exact [dict get $pulldown inputs] $pin]
        set high [lrepeat [llength [dict get $pulldown inputs]] 1]
        foreach stack [stacks $pulldown] {
            if {[lindex $stack $position] == 0 && [llength [positions $stack 0]] > 1} {
                lappend found [list $high $stack]
            }
        }
        return $found
    }

    proc single_sides {pulldown pin} {
        set table [dict get $pulldown table]
        set position [lsearch -exact [dict get $pulldown inputs] $pin]
        if {$position < 0} {
            fail "$pin is no input of the pull-down function"
        }
        set stacks [stacks $pulldown]
        set found {}
        dict for {vector value} $table {
            if {[lindex $vector $position] == 0 || !$value} continue
            if {[dict get $table [lreplace $vector $position $position 0]]} continue
            foreach stack $stacks {
                if {[lindex $stack $position] != 0} continue
                set higher 1
                for {set index 0} {$index < [llength $vector]} {incr index} {
                    if {$index != $position && [lindex $stack $index] < [lindex $vector $index]} {
                        set higher 0
                    }
                }
                if {$higher} {
                    lappend found [list $vector $stack]
                }
            }
        }
        if {[llength $found] == 0} {
            fail "data pin $pin has no side state"
        }
        return $found
    }

    # the other inputs before and after the evaluate, as A1,A2=00->10
    proc side_text {inputs pin side} {
        lassign $side before after
        set position [lsearch -exact $inputs $pin]
        set others [lreplace $inputs $position $position]
        return "[join $others ,]=[join [lreplace $before $position $position] {}]->[join [lreplace $after $position $position] {}]"
    }

    # Liberty, read by the procedures of common/liberty_reader.tcl

    proc cell_group {library path cell} {
        return [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    }

    proc cell_function {library path cell} {
        set group [cell_group $library $path $cell]
        set pin [only [groups $group pin X] "pin (X)" "$path, cell $cell"]
        set function [attribute $pin function]
        if {$function eq ""} {
            fail "$path, cell $cell, pin X has no function"
        }
        return $function
    }

    # Answers a dict for each CLK slew of the min_pulse_width table, with the
    # slew, the width w and the heaviest load of cell_fall.
    proc cell_timing {library path cell} {
        set where "$path, cell $cell"
        set group [cell_group $library $path $cell]

        set pin [only [groups $group pin CLK] "pin (CLK)" $where]
        set found {}
        foreach timing [groups $pin timing] {
            if {[attribute $timing related_pin] eq "CLK" && [attribute $timing timing_type] eq "min_pulse_width"} {
                lappend found $timing
            }
        }
        set timing [only $found "min_pulse_width timing group related to CLK" "$where, pin CLK"]
        set where_pulse "$where, pin CLK, min_pulse_width"
        set constraint [only [groups $timing fall_constraint] fall_constraint $where_pulse]
        set slews [table_index $constraint index_1 "$where_pulse fall_constraint"]
        set widths [table_index $constraint values "$where_pulse fall_constraint"]
        if {[llength $slews] != [llength $widths]} {
            fail "$where_pulse fall_constraint has [llength $slews] slews and [llength $widths] values"
        }
        set load [table_load $library $path $cell cell_fall heaviest]

        set points {}
        foreach slew $slews width $widths {
            if {$slew <= 0 || $width <= 0} {
                fail "$where: slew $slew ns and width $width ns must both be positive"
            }
            lappend points [dict create slew $slew w $width load $load]
        }
        return $points
    }

    # the heaviest or the lightest load of a delay table from CLK to X,
    # which must be the last or the first of its index_2
    proc table_load {library path cell table which} {
        set loads [dict get [clock_table $library $path $cell $table] loads]
        set sorted [lsort -real $loads]
        if {$which eq "heaviest"} {
            lassign [list last [lindex $loads end] [lindex $sorted end]] place load wanted
        } else {
            lassign [list first [lindex $loads 0] [lindex $sorted 0]] place load wanted
        }
        if {$load != $wanted} {
            fail "$path, cell $cell, pin X, $table: the $place load of index_2, $load pF, is not the $which"
        }
        if {$load <= 0} {
            fail "$path, cell $cell, pin X, $table: load $load pF is not positive"
        }
        return $load
    }

    # extracted netlists

    proc subckt_ports {path cell} {
        variable supplies
        set text [read_text $path]
        if {![regexp -line -nocase -- {^[ \t]*\.subckt[ \t]+(\S+)([^\n]*(?:\n\+[^\n]*)*)} $text -> name rest]} {
            fail "$path has no .subckt line"
        }
        if {$name ne $cell} {
            fail "$path holds subcircuit $name, not $cell"
        }
        set ports [regexp -all -inline {[^\s+]+} $rest]
        foreach port [concat CLK X $supplies] {
            if {$port ni $ports} {
                fail "$path: $cell has no port $port"
            }
        }
        if {[llength [data_ports $ports]] == 0} {
            fail "$path: $cell has no data input"
        }
        if {"dyn" ni [regexp -all -inline {\S+} $text]} {
            fail "$path: $cell has no net dyn to probe"
        }
        return $ports
    }

    proc data_ports {ports} {
        variable supplies
        set inputs {}
        foreach port $ports {
            if {$port ni [concat CLK X $supplies]} {
                lappend inputs $port
            }
        }
        return $inputs
    }

    # waveforms

    # Answers the {time volts} pairs in ns of a waveform that starts at
    # level 0 or 1 and toggles at each edge {middle slew}.  Each edge is a
    # straight ramp from rail to rail lasting slew / 0.6 with its 50% point
    # at middle.  Where an edge starts before the previous one ends, the
    # waveform turns back where the two ramps cross.
    proc wave {vdd level edges} {
        set points [list 0 [expr {$level * $vdd}]]
        set turned 0
        foreach edge $edges {
            lassign $edge middle slew
            set ramp [ramp $slew]
            set begin [expr {$middle - $ramp / 2}]
            set end [expr {$middle + $ramp / 2}]
            set from [expr {$level * $vdd}]
            set to [expr {(1 - $level) * $vdd}]
            set last [lindex $points end-1]
            if {$begin <= 0} {
                fail "an edge at $middle ns with a slew of $slew ns starts before 0"
            }
            if {$begin > $last + 1e-6} {
                lappend points $begin $from $end $to
            } elseif {$begin >= $last - 1e-6} {
                lappend points $end $to
            } else {
                # the previous ramp, from its start to its end
                lassign [lrange $points end-3 end] start_time start_volts last_time last_volts
                set previous [expr {$last_time - $start_time}]
                if {$turned || $begin <= $start_time} {
                    fail "the edge at $middle ns overlaps more than the previous ramp"
                }
                set cross [expr {(1 + $start_time / $previous + $begin / $ramp) / (1 / $previous + 1 / $ramp)}]
                set volts [expr {$start_volts + ($last_volts - $start_volts) * ($cross - $start_time) / $previous}]
                set points [lreplace $points end-1 end $cross $volts $end $to]
                set turned 1
                set level [expr {1 - $level}]
                continue
            }
            set turned 0
            set level [expr {1 - $level}]
        }
        return $points
    }

    proc pwl {points} {
        set words {}
        foreach {time volts} $points {
            lappend words [format %.6fn $time] [format %.6g $volts]
        }
        return "pwl([join $words])"
    }

    proc ramp {slew} {
        return [expr {$slew / 0.6}]
    }

    # Answers the times of a width case: CLK's 50% fall t_f and rise, the
    # end of its rise ramp and the check.
    proc width_times {slew width} {
        variable discharge
        variable evaluate
        set ramp [ramp $slew]
        set fall [expr {$discharge + $ramp / 2}]
        set rise [expr {$fall + $width}]
        set end [expr {$rise + $ramp / 2}]
        return [dict create start $discharge fall $fall rise $rise end $end check [expr {$end + $evaluate}]]
    }

    # Answers the waveform of CLK and of each input of a width case, all
    # high until CLK falls, the inputs high in the vector rising again with
    # CLK.
    proc width_waves {vdd slew width inputs vector} {
        variable fast
        set times [width_times $slew $width]
        set waves [dict create CLK [wave $vdd 1 [list [list [dict get $times fall] $slew] [list [dict get $times rise] $slew]]]]
        foreach input $inputs bit $vector {
            set edges [list [list [dict get $times fall] $fast]]
            if {$bit} {
                lappend edges [list [dict get $times rise] $fast]
            }
            dict set waves $input [wave $vdd 1 $edges]
        }
        return $waves
    }

    # Answers the setup of a pin in row of its table at a CLK slew, and the
    # data slew of that row.
    proc setup_at {setups pin row clock_slew} {
        set table [dict get $setups $pin]
        set column [lsearch -exact -real [dict get $table clock_slews] $clock_slew]
        if {$column < 0} {
            fail "the setup table of $pin has no CLK slew $clock_slew ns, a slew of the min_pulse_width table"
        }
        return [list [lindex [dict get $table rows] $row-1 $column] [lindex [dict get $table data_slews] $row-1]]
    }

    # Answers the waveform of CLK and of each input of one evaluate of a
    # width point.
    proc evaluate_waves {vdd point width evaluate} {
        variable fast
        variable held
        set slew [dict get $point slew]
        set inputs [dict get $point inputs]
        set setups [dict get $point setups]
        set kind [dict get $evaluate kind]
        if {$kind in {enabling sharing}} {
            return [width_waves $vdd $slew $width $inputs [dict get $evaluate vector]]
        }
        set times [width_times $slew $width]
        set fall [dict get $times fall]
        set rise [dict get $times rise]
        set waves [dict create CLK [wave $vdd 1 [list [list $fall $slew] [list $rise $slew]]]]
        if {$kind eq "deciding"} {
            set pin [dict get $evaluate pin]
            lassign [setup_at $setups $pin 1 $slew] lead data_slew
            return [dict merge $waves [side_waves $vdd $inputs $pin [dict get $evaluate side] $fall $rise [expr {$rise - $lead}] $data_slew]]
        }
        set row [expr {$kind eq "setup" ? [dict get $evaluate row] : 1}]
        foreach input $inputs bit [dict get $evaluate vector] {
            set edges {}
            if {!$bit || $kind eq "dropped"} {
                lassign [setup_at $setups $input $row $slew] lead data_slew
                set middle [expr {$rise - $lead}]
                if {$kind in {held dropped}} {
                    set delay [expr {[dict exists $evaluate drop] ? [dict get $evaluate drop] : $held}]
                    set middle [expr {min($fall + $delay, $middle)}]
                }
                if {!$bit} {
                    lappend edges [list $middle $data_slew]
                } elseif {$middle + [ramp $data_slew] / 2 < $rise - [ramp $fast] / 2} {
                    lappend edges [list $middle $data_slew] [list $rise $fast]
                }
            }
            dict set waves $input [wave $vdd 1 $edges]
        }
        return $waves
    }

    # Answers the times of a setup case: CLK's 50% fall, the start of its
    # rise ramp and its 50% rise, the pin's 50% fall, and the end of the
    # window in which the peak of X is taken.
    proc setup_times {data_slew clock_slew lead} {
        variable fast
        variable setup_discharge
        variable setup_precharge
        variable setup_settle
        set fall [expr {$setup_discharge + [ramp $fast] / 2}]
        set start [expr {$fall + $setup_precharge}]
        set rise [expr {$start + [ramp $clock_slew] / 2}]
        set data [expr {$rise - $lead}]
        if {$data - [ramp $data_slew] / 2 < $fall + [ramp $fast] / 2} {
            fail "a lead of $lead ns with a data slew of $data_slew ns starts the fall before the precharge vector is set"
        }
        set end [expr {max($rise + [ramp $clock_slew] / 2, $data + [ramp $data_slew] / 2) + $setup_settle}]
        return [dict create fall $fall start $start rise $rise data $data end $end]
    }

    # Answers the waveform of CLK and of each input of a setup case, the
    # pin falling lead before CLK's rise.
    proc setup_waves {vdd data_slew clock_slew lead inputs pin side} {
        variable fast
        set times [setup_times $data_slew $clock_slew $lead]
        set fall [dict get $times fall]
        set rise [dict get $times rise]
        set waves [dict create CLK [wave $vdd 1 [list [list $fall $fast] [list $rise $clock_slew]]]]
        return [dict merge $waves [side_waves $vdd $inputs $pin $side $fall $rise [dict get $times data] $data_slew]]
    }

    # Answers the waveform of each input of a side state.  The inputs low
    # in the precharge vector fall at fall, the pin and every other input
    # that the stack drops fall with their 50% point at middle, and the
    # inputs that the stack raises rise at rise.
    proc side_waves {vdd inputs pin side fall rise middle data_slew} {
        variable fast
        set waves [dict create]
        lassign $side before after
        foreach input $inputs precharged $before evaluated $after {
            set edges {}
            if {$input eq $pin || ($precharged && !$evaluated)} {
                lappend edges [list $middle $data_slew]
            } elseif {!$precharged} {
                lappend edges [list $fall $fast]
                if {$evaluated} {
                    lappend edges [list $rise $fast]
                }
            }
            dict set waves $input [wave $vdd 1 $edges]
        }
        return $waves
    }

    # cases

    # Answers the width points of one cell, one dict for each CLK slew, each
    # with its evaluates and the setup table of each data pin.  The inputs
    # fall at CLK's fall before the enabling and charge-sharing evaluates.
    # Before the others the inputs stay high into the precharge: those low
    # in a stack fall 0.3 ns after CLK's fall, or together at their setups
    # at each data slew, or one pin falls at its setup in a single side
    # state.  In a dropped evaluate every input falls 0.3 ns after CLK's
    # fall and those high in the stack rise again with CLK, as when another
    # domino stage drives them.  drops holds {slew delay} pairs, each adding
    # the dropped evaluates of every stack at that delay to the point of
    # that CLK slew.
    proc width_points {library path cell pulldown {drops {}}} {
        set inputs [dict get $pulldown inputs]
        set setups [dict create]
        foreach pin $inputs {
            dict set setups $pin [setup_table $library $path $cell $pin]
        }
        set data_slews [dict get [lindex [dict values $setups] 0] data_slews]
        set evaluates {}
        set count 0
        foreach vector [enabling_paths $pulldown] {
            lappend evaluates [dict create id p[incr count] kind enabling vector $vector \
                label "path [high_text $inputs $vector]"]
        }
        set count 0
        foreach vector [stacks $pulldown] {
            lappend evaluates [dict create id c[incr count] kind sharing vector $vector \
                label "stack [high_text $inputs $vector]"]
        }
        set count 0
        foreach vector [stacks $pulldown] {
            lappend evaluates [dict create id l[incr count] kind held vector $vector \
                label "stack [high_text $inputs $vector], the others held"]
        }
        set count 0
        foreach vector [stacks $pulldown] {
            lappend evaluates [dict create id f[incr count] kind dropped vector $vector \
                label "stack [high_text $inputs $vector], every input dropped"]
        }
        set row 0
        foreach data_slew $data_slews {
            incr row
            set count 0
            foreach vector [stacks $pulldown] {
                lappend evaluates [dict create id t${row}_[incr count] kind setup vector $vector row $row \
                    label [format "stack %s, the others at their setups with %.4f ns" [high_text $inputs $vector] $data_slew]]
            }
        }
        set count 0
        foreach pin $inputs {
            foreach side [single_sides $pulldown $pin] {
                lappend evaluates [dict create id d[incr count] kind deciding pin $pin side $side \
                    label "$pin at its setup, [side_text $inputs $pin $side]"]
            }
        }
        set points {}
        set index 0
        set timing [cell_timing $library $path $cell]
        foreach pair $drops {
            lassign $pair slew delay
            if {[lsearch -exact -real [lmap point $timing {dict get $point slew}] $slew] < 0} {
                fail "$path: cell $cell has no CLK slew $slew ns in its width table for the fall at $delay ns"
            }
        }
        foreach point $timing {
            set more {}
            set count 0
            foreach pair $drops {
                lassign $pair slew delay
                if {$slew != [dict get $point slew]} continue
                incr count
                set number 0
                foreach vector [stacks $pulldown] {
                    lappend more [dict create id g${count}_[incr number] kind dropped vector $vector drop $delay \
                        label [format "stack %s, every input dropped at %g ns" [high_text $inputs $vector] $delay]]
                }
            }
            lappend points [dict merge $point [dict create cell $cell index [incr index] inputs $inputs \
                setups $setups evaluates [concat $evaluates $more]]]
        }
        return $points
    }

    # Answers by cell and corner the {slew delay} pairs of the rows of
    # drops, each of which must name a domino cell, a corner of the width
    # check and a delay above 0.
    proc row_drops {rows cells corners} {
        set found [dict create]
        foreach row $rows {
            if {[llength $row] != 4} {
                fail "the fall \"$row\" wants a cell, a corner, a CLK slew and a delay"
            }
            lassign $row cell corner slew delay
            if {$cell ni $cells} {
                fail "the fall \"$row\" names $cell, which is not a domino cell"
            }
            if {$corner ni $corners} {
                fail "the fall \"$row\" names corner $corner, where the width is not simulated"
            }
            if {![string is double -strict $slew] || ![string is double -strict $delay] || $delay <= 0} {
                fail "the fall \"$row\" wants a CLK slew and a delay above 0 in ns"
            }
            dict lappend found $cell,$corner [list $slew $delay]
        }
        return $found
    }

    # Answers the setup points of one cell, one dict for each data pin and
    # point of its table, each with the side states of the pin.
    proc setup_points {library path cell pulldown} {
        set inputs [dict get $pulldown inputs]
        set load [table_load $library $path $cell cell_rise lightest]
        set points {}
        foreach pin $inputs {
            set sides {}
            set count 0
            foreach side [side_states $pulldown $pin] {
                lappend sides [dict create id [incr count] side $side label [side_text $inputs $pin $side]]
            }
            set table [setup_table $library $path $cell $pin]
            set row 0
            foreach data_slew [dict get $table data_slews] values [dict get $table rows] {
                incr row
                set column 0
                foreach clock_slew [dict get $table clock_slews] setup $values {
                    incr column
                    lappend points [dict create cell $cell pin $pin row $row column $column data_slew $data_slew \
                        clock_slew $clock_slew s $setup load $load inputs $inputs sides $sides]
                }
            }
        }
        return $points
    }

    proc widths {point} {
        variable shorter
        set width [dict get $point w]
        return [list full $width short [expr {$shorter * $width}]]
    }

    # Where s is 0 a lead 30 % short of it does not exist.  The late lead
    # takes its place, at which the pin falls only 1 ns after CLK's rise
    # ramp has ended, so that at least one side state must be wrong there.
    proc leads {point} {
        variable shorter
        set setup [dict get $point s]
        if {$setup == 0} {
            return [list full 0 late [late_lead [dict get $point data_slew] [dict get $point clock_slew]]]
        }
        return [list full $setup short [expr {$shorter * $setup}]]
    }

    proc late_lead {data_slew clock_slew} {
        variable late
        return [expr {-([ramp $data_slew] / 2 + [ramp $clock_slew] / 2 + $late)}]
    }

    proc width_tag {point kind evaluate} {
        return [dict get $point cell]_s[dict get $point index]_${kind}_[dict get $evaluate id]
    }

    proc setup_tag {point kind side} {
        dict with point {}
        return ${cell}_${pin}_r${row}c${column}_${kind}_[dict get $side id]
    }

    # the deck of one corner

    # the sources, instance and load of one cell under test
    proc instance_lines {name cell ports waves load} {
        set nets [dict create CLK clk_$name X out_$name VPWR vpwr VPB vpwr VGND 0 VNB 0]
        set lines [list "vclk_$name clk_$name 0 [pwl [dict get $waves CLK]]"]
        foreach port [data_ports $ports] {
            if {![dict exists $waves $port]} {
                fail "the netlist of $cell has input $port, which its function does not hold"
            }
            dict set nets $port in_${port}_$name
            lappend lines "v${port}_$name in_${port}_$name 0 [pwl [dict get $waves $port]]"
        }
        lappend lines "x$name [join [lmap port $ports {dict get $nets $port}]] $cell"
        lappend lines [format "c%s out_%s 0 %.10gp" $name $name $load]
        return $lines
    }

    # Answers the lines of the evaluates of one width point at w and 0.7 w,
    # and the last time they need.
    #
    # Every evaluate but the enabling one watches y = X - push, where push
    # rises from 0 to VDD right after the check.  y then falls below 10 %
    # of VDD at least once after CLK's fall, so that the first fall of y
    # below 10 % and its last fall below VDD/4 are always measured.  X
    # stayed below VDD/4 from its first fall below 10 % to the check when
    # that last fall comes before the first fall below 10 %.
    proc width_lines {point vdd netlists} {
        variable push
        variable x_fallen
        variable x_low
        dict with point {}
        set ports [dict get $netlists $cell ports]
        set lines {}
        set last 0
        foreach {kind width} [widths $point] {
            set times [width_times $slew $width]
            set check [dict get $times check]
            set start [dict get $times start]
            foreach evaluate $evaluates {
                set name [width_tag $point $kind $evaluate]
                lappend lines "" [format "* %s, CLK slew %.4f ns, CLK low %.4f ns, %s" $cell $slew $width [dict get $evaluate label]]
                set waves [evaluate_waves $vdd $point $width $evaluate]
                lappend lines {*}[instance_lines $name $cell $ports $waves $load]
                lappend lines [format ".meas tran start_%s find v(out_%s) at=%.6fn" $name $name $start]
                lappend lines [format ".meas tran x_%s find v(out_%s) at=%.6fn" $name $name $check]
                lappend lines [format ".meas tran dyn_%s find v(x%s.dyn) at=%.6fn" $name $name $check]
                set last [expr {max($last, $check)}]
                if {[dict get $evaluate kind] ne "enabling"} {
                    lappend lines "vpush_$name push_$name 0 [pwl [list 0 0 $check 0 [expr {$check + $push}] $vdd]]"
                    lappend lines "ey_$name y_$name 0 out_$name push_$name 1"
                    lappend lines [format ".meas tran first_%s when v(y_%s)=%.6g fall=1 td=%.6fn" $name $name [expr {$x_fallen * $vdd}] $start]
                    lappend lines [format ".meas tran last_%s when v(y_%s)=%.6g fall=last" $name $name [expr {$x_low * $vdd}]]
                    set last [expr {max($last, $check + $push)}]
                }
            }
        }
        return [list $lines $last]
    }

    # Answers the lines of the side states of one setup point at s and
    # 0.7 s, or at 0 and the late lead, and the last time they need.
    proc setup_lines {point vdd netlists} {
        dict with point {}
        set ports [dict get $netlists $cell ports]
        set lines {}
        set last 0
        foreach {kind lead} [leads $point] {
            set times [setup_times $data_slew $clock_slew $lead]
            foreach side $sides {
                set name [setup_tag $point $kind $side]
                lappend lines "" [format "* %s, %s falling with %.4f ns %.4f ns before CLK rising with %.4f ns, %s" \
                    $cell $pin $data_slew $lead $clock_slew [dict get $side label]]
                set waves [setup_waves $vdd $data_slew $clock_slew $lead $inputs $pin [dict get $side side]]
                lappend lines {*}[instance_lines $name $cell $ports $waves $load]
                lappend lines [format ".meas tran peak_%s max v(out_%s) from=%.6fn to=%.6fn" \
                    $name $name [dict get $times start] [dict get $times end]]
                set last [expr {max($last, [dict get $times end])}]
            }
        }
        return [list $lines $last]
    }

    proc deck {title conditions widths setups netlists} {
        variable options
        dict with conditions {}
        set lines [list "* $title"]
        lappend lines {*}[::char::models_section $process]
        set cells [lsort -unique [concat [lmap point $widths {dict get $point cell}] [lmap point $setups {dict get $point cell}]]]
        foreach cell $cells {
            lappend lines ".include [dict get $netlists $cell path]"
        }
        lappend lines ".temp $temp" ".option seed=1" $options "" "vpwr vpwr 0 $vdd"
        set end 0
        foreach point $widths {
            lassign [width_lines $point $vdd $netlists] more last
            lappend lines {*}$more
            set end [expr {max($end, $last)}]
        }
        foreach point $setups {
            lassign [setup_lines $point $vdd $netlists] more last
            lappend lines {*}$more
            set end [expr {max($end, $last)}]
        }
        lappend lines "" [format ".tran 10p %.6fn" [expr {$end + 1}]] ".end"
        return [join $lines \n]\n
    }

    # Runs each {key deck folder} of runs in its folder with signoff's
    # start-up file, at most limit at a time, and answers by key the text
    # of each log.  Once a run has failed no other starts.  Runs start in
    # their order, so the first failure in that order is reported, after
    # the other started runs have ended, before any run that did not start.
    proc run_decks {runs limit} {
        if {[auto_execok ngspice] eq ""} {
            fail "ngspice is not on PATH"
        }
        set jobs [lmap run $runs {
            lassign $run key deck folder
            dict create name $key log [file join $folder run.log] start [list start_run $deck $folder]
        }]
        set results [run_jobs $jobs $limit]
        check_ngspice [lmap run $runs {list [lindex $run 0] [lindex $run 2]}] $results
        set logs [dict create]
        foreach run $runs {
            lassign $run key deck folder
            dict set logs $key [read_text [file join $folder run.log]]
        }
        return $logs
    }

    # Starts one batch run in a folder of its own, and answers the pipe of
    # its output.  The log is read through the pipe rather than written by a
    # redirection, so that the end of the pipe tells that the run has ended.
    proc start_run {deck folder} {
        variable startup
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder deck.sp] $deck
        return [start_ngspice $folder deck.sp $startup]
    }

    # Every line of the log must be a measure, a node of the initial
    # solution or a known note, so that no error or second analysis is read
    # past.  Answers the measures and the temperature.
    proc read_log {text path} {
        set notes {
            {^Circuit: }
            {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
            {^Using KLU as Direct Linear Solver$}
            {^-+$}
            {^Node +Voltage$}
            {^-+ +-+$}
            {^Total analysis time \(seconds\) = \S+$}
            {^Total elapsed time \(seconds\) = \S+$}
            {^Total DRAM available = .* MB\.$}
            {^DRAM currently available = .* MB\.$}
            {^Maximum ngspice program size = .* MB\.$}
            {^Current ngspice program size = .* MB\.$}
            {^Shared ngspice pages = .* MB\.$}
            {^Text \(code\) pages = .* MB\.$}
            {^Stack = .* bytes\.$}
            {^Library pages = .* MB\.$}
            {^ngspice-\S+ done$}
        }
        set measures [dict create]
        set temperatures {}
        set compatible 0
        set section ""
        foreach line [split $text \n] {
            set line [string trimright $line]
            if {$line eq ""} continue
            if {$line eq "Note: Compatibility modes selected: hs a"} {
                set compatible 1
                continue
            }
            if {[regexp {^Doing analysis at TEMP = (\S+) and TNOM = \S+$} $line -> temperature]} {
                lappend temperatures $temperature
                continue
            }
            if {$line eq "Initial Transient Solution"} {
                set section initial
                continue
            }
            if {[regexp {^No\. of Data Rows : [0-9]+$} $line]} {
                set section ""
                continue
            }
            if {[regexp {^ *Measurements for Transient Analysis$} $line]} {
                set section measures
                continue
            }
            set known 0
            foreach pattern $notes {
                if {[regexp $pattern $line]} {
                    set known 1
                    break
                }
            }
            if {$known} {
                if {$section eq "measures"} {
                    set section ""
                }
                continue
            }
            if {$section eq "measures" && [regexp {^(\w+) *= *(\S+)(?: +at= *(\S+))?$} $line -> name value time]} {
                if {![decimal $value] || ($time ne "" && ![decimal $time])} {
                    fail "measure $name is '[string trim [string range $line [string first = $line]+1 end]]' in $path"
                }
                if {[dict exists $measures $name]} {
                    fail "measure $name is printed twice in $path"
                }
                dict set measures $name $value
            } elseif {$section eq "initial" && [regexp {^\S+ +\S+$} $line]} {
                continue
            } else {
                fail "unparsed line in $path: $line"
            }
        }
        if {!$compatible} {
            fail "ngspice did not read the start-up file with ngbehavior=hsa; see $path"
        }
        if {[llength $temperatures] != 1} {
            fail "$path holds [llength $temperatures] analyses, the deck runs one"
        }
        return [dict create measures $measures temperature [lindex $temperatures 0]]
    }

    # verdict

    proc measure {measures name path} {
        set name [string tolower $name]
        if {![dict exists $measures $name]} {
            fail "measure $name is missing from $path"
        }
        return [dict get $measures $name]
    }

    # Each verdict below answers {right|wrong|undecided reason}.

    # X settled high at the start of CLK's fall, or else the evaluate after
    # it shows nothing about the width
    proc settled_verdict {start vdd} {
        variable x_settled
        if {$start < $x_settled * $vdd} {
            return [list undecided [format "X at %.3f V at the start of CLK's fall" $start]]
        }
        return {right ""}
    }

    # X above half of VDD and dyn low at the check.  X at the heaviest load
    # may still be rising.
    proc enabling_verdict {x dyn vdd} {
        variable x_enabled
        variable dyn_low
        if {$x <= $x_enabled * $vdd} {
            return [list wrong [format "X at %.3f V" $x]]
        }
        if {$dyn >= $dyn_low * $vdd} {
            return [list wrong [format "dyn at %.3f V" $dyn]]
        }
        return {right ""}
    }

    # X first below 10 % of VDD after CLK's fall and then below VDD/4 to
    # the check, and dyn high at the check.  first is the first fall of
    # X - push below 10 % and last its last fall below VDD/4, in s, check
    # in ns.
    proc sharing_verdict {first last check x dyn vdd} {
        variable x_low
        variable dyn_high
        if {$first * 1e9 >= $check} {
            return {wrong "X never fell below 10 % of VDD"}
        }
        if {$last >= $first} {
            return {wrong "X rose above VDD/4 after its fall below 10 % of VDD"}
        }
        if {$x >= $x_low * $vdd} {
            return [list wrong [format "X at %.3f V" $x]]
        }
        if {$dyn <= $dyn_high * $vdd} {
            return [list wrong [format "dyn at %.3f V" $dyn]]
        }
        return {right ""}
    }

    proc setup_verdict {peak vdd} {
        variable x_low
        if {$peak >= $x_low * $vdd} {
            return [list wrong [format "X peaked at %.3f V" $peak]]
        }
        return {right ""}
    }

    # Answers each width point with the evaluates wrong at w and at 0.7 w,
    # those undecided, pass and problem.  A width passes when every
    # evaluate is right at w and at least one is wrong at 0.7 w.
    proc judge_widths {points measures vdd path} {
        set judged {}
        foreach point $points {
            set wrong [dict create full {} short {}]
            set undecided {}
            foreach {kind width} [widths $point] {
                set check [dict get [width_times [dict get $point slew] $width] check]
                foreach evaluate [dict get $point evaluates] {
                    set name [width_tag $point $kind $evaluate]
                    set start [measure $measures start_$name $path]
                    set x [measure $measures x_$name $path]
                    set dyn [measure $measures dyn_$name $path]
                    if {[dict get $evaluate kind] eq "enabling"} {
                        lassign [enabling_verdict $x $dyn $vdd] verdict reason
                    } else {
                        lassign [sharing_verdict [measure $measures first_$name $path] \
                            [measure $measures last_$name $path] $check $x $dyn $vdd] verdict reason
                    }
                    if {[lindex [settled_verdict $start $vdd] 0] ne "right"} {
                        lassign [settled_verdict $start $vdd] verdict reason
                    }
                    set text "[dict get $evaluate label] ($reason)"
                    if {$verdict eq "wrong"} {
                        dict lappend wrong $kind $text
                    } elseif {$verdict eq "undecided"} {
                        lappend undecided "$text at [expr {$kind eq "full" ? "w" : "0.7 w"}]"
                    }
                }
            }
            set problem ""
            if {[llength $undecided] > 0} {
                set problem "undecided: [join $undecided {; }]"
            } elseif {[llength [dict get $wrong full]] > 0} {
                set problem "wrong at w: [join [dict get $wrong full] {; }]"
            } elseif {[llength [dict get $wrong short]] == 0} {
                set problem "right at 0.7 w in every evaluate, so w is not the minimum"
            }
            lappend judged [dict merge $point [dict create wrong_full [dict get $wrong full] \
                wrong_short [dict get $wrong short] pass [expr {$problem eq ""}] problem $problem]]
        }
        return $judged
    }

    # Answers each setup point with the side states wrong at s, at 0.7 s
    # and at the late lead, pass and problem.  A setup above 0 passes when
    # every side state is right at s and at least one is wrong at 0.7 s, a
    # setup of 0 when every side state is right at 0 and at least one is
    # wrong at the late lead.
    proc judge_setups {points measures vdd path} {
        set judged {}
        foreach point $points {
            set wrong [dict create full {} short {} late {}]
            set late_lead ""
            foreach {kind lead} [leads $point] {
                if {$kind eq "late"} {
                    set late_lead $lead
                }
                foreach side [dict get $point sides] {
                    set peak [measure $measures peak_[setup_tag $point $kind $side] $path]
                    lassign [setup_verdict $peak $vdd] verdict reason
                    if {$verdict ne "right"} {
                        dict lappend wrong $kind "[dict get $side label] ($reason)"
                    }
                }
            }
            set zero [expr {[dict get $point s] == 0}]
            set problem ""
            if {[llength [dict get $wrong full]] > 0} {
                set problem "wrong at s: [join [dict get $wrong full] {; }]"
            } elseif {$zero && [llength [dict get $wrong late]] == 0} {
                set problem [format "right at the late lead of %.4f ns in every side state, so the bench shows no disturbance at this point" $late_lead]
            } elseif {!$zero && [llength [dict get $wrong short]] == 0} {
                set problem "right at 0.7 s in every side state, so s is not the minimum"
            }
            lappend judged [dict merge $point [dict create zero $zero late_lead $late_lead wrong_full [dict get $wrong full] \
                wrong_short [dict get $wrong short] wrong_late [dict get $wrong late] pass [expr {$problem eq ""}] problem $problem]]
        }
        return $judged
    }

    # report

    proc width_heading {} {
        return [format "%-16s %-7s %9s %9s %10s  %-6s %-8s %s" cell corner "slew ns" "w ns" "load pF" "at w" "at 0.7 w" verdict]
    }

    proc width_line {corner point} {
        dict with point {}
        set notes {}
        if {!$pass} {
            lappend notes $problem
        }
        if {[llength $wrong_short] > 0} {
            lappend notes "wrong at 0.7 w: [join $wrong_short {; }]"
        }
        return [format "%-16s %-7s %9.4f %9.4f %10.6f  %-6s %-8s %s, %s" $cell $corner $slew $w $load \
            [expr {[llength $wrong_full] ? "wrong" : "right"}] [expr {[llength $wrong_short] ? "wrong" : "right"}] \
            [expr {$pass ? "pass" : "FAIL"}] [join $notes "; "]]
    }

    proc setup_heading {} {
        return [format "%-16s %-7s %-4s %9s %9s %9s %10s  %-6s %-8s %-7s %s" cell corner pin "data ns" "CLK ns" "s ns" "load pF" "at s" "at 0.7 s" "at late" verdict]
    }

    proc setup_line {corner point} {
        dict with point {}
        set notes {}
        if {!$pass} {
            lappend notes $problem
        }
        if {$zero} {
            lappend notes "s = 0, so a lead 30 % short of s does not exist"
            if {[llength $wrong_late] > 0} {
                lappend notes [format "wrong at the late lead of %.4f ns: %s" $late_lead [join $wrong_late {; }]]
            }
            set short -
            set late [expr {[llength $wrong_late] ? "wrong" : "right"}]
        } else {
            if {[llength $wrong_short] > 0} {
                lappend notes "wrong at 0.7 s: [join $wrong_short {; }]"
            }
            set short [expr {[llength $wrong_short] ? "wrong" : "right"}]
            set late -
        }
        return [format "%-16s %-7s %-4s %9.4f %9.4f %9.4f %10.6f  %-6s %-8s %-7s %s, %s" $cell $corner $pin $data_slew $clock_slew $s $load \
            [expr {[llength $wrong_full] ? "wrong" : "right"}] $short $late [expr {$pass ? "pass" : "FAIL"}] [join $notes "; "]]
    }

    # Answers the verdict line of the judged points of every corner, given
    # as corner and points.
    proc verdict {widths setups} {
        set width_total 0
        set width_failed 0
        foreach {corner points} $widths {
            foreach point $points {
                incr width_total
                incr width_failed [expr {![dict get $point pass]}]
            }
        }
        set setup_total 0
        set setup_failed 0
        set zero_total 0
        set zero_failed 0
        foreach {corner points} $setups {
            foreach point $points {
                if {[dict get $point zero]} {
                    incr zero_total
                    incr zero_failed [expr {![dict get $point pass]}]
                } else {
                    incr setup_total
                    incr setup_failed [expr {![dict get $point pass]}]
                }
            }
        }
        if {$width_total == 0 || $setup_total + $zero_total == 0} {
            fail "no point was judged"
        }
        if {$width_failed + $setup_failed + $zero_failed == 0} {
            set above [expr {$setup_total ? "all $setup_total points above 0 right at s and wrong at 0.7 s" : "no point above 0"}]
            set zeros [expr {$zero_total ? "all $zero_total points at s = 0 right at 0 and wrong at the late lead" : "no point at s = 0"}]
            return "PULSE PASS, width: all $width_total points right at w and wrong at 0.7 w; setup: $above, and $zeros"
        }
        return "PULSE FAIL, width: $width_failed of $width_total points failed;\
            setup: $setup_failed of $setup_total points above 0 and $zero_failed of $zero_total points at s = 0 failed"
    }

    proc usage {} {
        fail "usage: tclsh checks/widths_setups.tcl ?--lib DIR? ?--out FILE? ?-j RUNS?"
    }

    proc main {arguments} {
        variable root
        variable corners
        variable setup_corners
        variable setup_cells
        variable held
        variable drops
        variable x_settled
        variable x_enabled
        variable x_fallen
        variable x_low
        variable dyn_low
        variable dyn_high
        variable discharge
        variable evaluate
        variable setup_discharge
        variable setup_precharge
        variable setup_settle
        variable late
        variable fast

        set given [read_options $arguments [dict create --lib [file join $root lib] --out [file join $root build pulse report.txt] -j ""]]
        set library [file normalize [dict get $given --lib]]
        set out [file normalize [dict get $given --out]]
        set jobs [worker_count [dict get $given -j]]

        # Remove the report of an earlier run first, so that a run that stops
        # leaves none to be mistaken for its own.
        file delete $out

        # cells and netlists
        set cells [domino_cells [file join $root signoff otkeep.toml]]
        foreach cell $setup_cells {
            if {$cell ni $cells} {
                fail "signoff/otkeep.toml has no domino cell $cell, whose setup the check simulates"
            }
        }
        set netlists [dict create]
        foreach cell $cells {
            set path [file join $root build extracted $cell.spice]
            dict set netlists $cell [dict create path $path ports [subckt_ports $path $cell]]
        }

        # corners, functions and timing
        set falls [row_drops $drops $cells $corners]
        set all_corners [lsort -unique [concat $corners $setup_corners]]
        foreach corner $all_corners {
            set conditions($corner) [corner_conditions [file join $root signoff otkeep.limits.toml] $corner]
            set path [file join $library otkeep__$corner.lib]
            set liberty [read_liberty $path]
            check_units $liberty $path
            foreach cell $cells {
                set function [cell_function $liberty $path $cell]
                set pulldown [pulldown $function]
                set ports [data_ports [dict get $netlists $cell ports]]
                if {[lsort [dict get $pulldown inputs]] ne [lsort $ports]} {
                    fail "$path: cell $cell has the function \"$function\", its netlist the inputs $ports"
                }
                if {$corner in $corners} {
                    set pairs [expr {[dict exists $falls $cell,$corner] ? [dict get $falls $cell,$corner] : {}}]
                    foreach point [width_points $liberty $path $cell $pulldown $pairs] {
                        set parts($corner,$cell,width,[dict get $point index]) [list $point]
                    }
                }
                if {$corner in $setup_corners && $cell in $setup_cells} {
                    foreach point [setup_points $liberty $path $cell $pulldown] {
                        lappend parts($corner,$cell,setup,[dict get $point pin]) $point
                    }
                }
            }
        }

        # One run for each width point and for the setup points of each pin,
        # since the cost of a run grows with the product of its instances and
        # time points.  The setup runs take the longest and start first.
        foreach corner $all_corners {
            file delete -force [file join $root build pulse $corner]
        }
        set runs {}
        foreach part {setup width} {
            foreach key [lsort -dictionary [array names parts *,$part,*]] {
                lassign [split $key ,] corner cell - which
                set folder($key) [file join $root build pulse $corner $cell-$part-$which]
                if {$part eq "width"} {
                    set deck [deck "minimum CLK-low width of $cell at $corner, CLK slew [dict get [lindex $parts($key) 0] slew] ns" \
                        $conditions($corner) $parts($key) {} $netlists]
                } else {
                    set deck [deck "setup of falling data of $cell $which at $corner" $conditions($corner) {} $parts($key) $netlists]
                }
                lappend runs [list $key $deck $folder($key)]
            }
        }
        set logs [run_decks $runs $jobs]

        # verdict of each run
        set judged_widths {}
        set judged_setups {}
        foreach corner $all_corners {
            set vdd [dict get $conditions($corner) vdd]
            set widths {}
            set setups {}
            foreach cell $cells {
                foreach part {width setup} {
                    foreach key [lsort -dictionary [array names parts $corner,$cell,$part,*]] {
                        set log [file join $folder($key) run.log]
                        set results [read_log [dict get $logs $key] $log]
                        if {[dict get $results temperature] != [dict get $conditions($corner) temp]} {
                            fail "$log ran at [dict get $results temperature] C, corner $corner is at [dict get $conditions($corner) temp] C"
                        }
                        set measures [dict get $results measures]
                        if {$part eq "width"} {
                            lappend widths {*}[judge_widths $parts($key) $measures $vdd $log]
                        } else {
                            lappend setups {*}[judge_setups $parts($key) $measures $vdd $log]
                        }
                    }
                }
            }
            if {$corner in $corners} {
                lappend judged_widths $corner $widths
            }
            if {$corner in $setup_corners} {
                lappend judged_setups $corner $setups
            }
        }

        # verdict and report
        set width_lines {}
        foreach {corner points} $judged_widths {
            foreach point $points {
                lappend width_lines [width_line $corner $point]
            }
        }
        set setup_lines {}
        foreach {corner points} $judged_setups {
            foreach point $points {
                lappend setup_lines [setup_line $corner $point]
            }
        }
        set verdict [verdict $judged_widths $judged_setups]
        puts [width_heading]
        puts [join $width_lines \n]
        puts [setup_heading]
        puts [join $setup_lines \n]
        puts $verdict

        set report [list "made by tclsh checks/widths_setups.tcl [join $arguments] at commit [commit $root]"]
        lappend report "The Liberty is [file join $library otkeep__<corner>.lib]. Each width point runs in its own ngspice deck, in build/pulse/<corner>/<cell>-width-<point>,\
            and the setup points of each pin in build/pulse/<corner>/<cell>-setup-<pin>, [llength $runs] runs with at most $jobs at a time.\
            The widths are simulated at [join $corners { and }] and the setups at [join $setup_corners {, }]."
        lappend report "" "Minimum CLK-low width" ""
        lappend report [format "CLK and every input are high for %g ns, so that X settles high at the heaviest load of cell_fall. CLK falls with the table slew, its 50%% point at t_f, and rises again with its 50%% point at t_f + w. Before the enabling and charge-sharing evaluates every input falls with %g ns at t_f." \
            $discharge $fast]
        lappend report [format "An evaluate is undecided, which fails, when X is below %g%% of VDD at the start of CLK's fall." \
            [expr {$x_settled * 100}]]
        lappend report [format "An enabling evaluate raises the inputs of one single enabling path at CLK's 50%% rise and is right when, %g ns after CLK's rise ramp ends, dyn is below %g%% of VDD and X above %g%%." \
            $evaluate [expr {$dyn_low * 100}] [expr {$x_enabled * 100}]]
        lappend report [format "A charge-sharing evaluate raises the inputs high in one stack at CLK's 50%% rise and is right when X first falls below %g%% of VDD after CLK's fall and then stays below %g%% until %g ns after CLK's rise ramp ends, and dyn is then above %g%% of VDD." \
            [expr {$x_fallen * 100}] [expr {$x_low * 100}] $evaluate [expr {$dyn_high * 100}]]
        lappend report [format "In the other evaluates the inputs stay high while CLK falls, and each is judged as a charge-sharing evaluate. In a held evaluate the inputs low in one stack fall %g ns after t_f with the fastest data slew of their setup tables, or at their setups there where that is sooner. In a setup evaluate they fall together with one data slew of their setup tables, each pin's 50%% point its setup at that data slew and the CLK slew before CLK's 50%% rise. In both the stack's high inputs stay high. In a dropped evaluate every input falls as the low inputs of a held evaluate do, and the inputs high in the stack rise again at CLK's 50%% rise, where their fall ends before CLK's rise begins. In a deciding evaluate one pin falls at its setup at the fastest data slew in one of its single side states, the other inputs taking the precharge vector at t_f and rising with CLK as the stack raises them." \
            $held]
        foreach row $drops {
            lassign $row cell corner slew delay
            lappend report [format "%s at %s with the CLK slew of %g ns also has a dropped evaluate of every stack with the inputs falling %g ns after t_f." $cell $corner $slew $delay]
        }
        lappend report "A width passes when every evaluate is right at w and at least one is wrong at 0.7 w. Each line names the evaluates wrong at 0.7 w, a stack by its high inputs."
        lappend report "" [width_heading] {*}$width_lines
        lappend report "" "Setup of falling data, [join $setup_cells {, }]" ""
        lappend report [format "CLK and every input are high for %g ns. CLK falls with %g ns as the inputs take the precharge vector, and begins to rise with its table slew %g ns after its 50%% fall. The pin falls with its slew, its 50%% point the lead before CLK's 50%% rise, and the inputs that the stack raises rise at CLK's 50%% rise, X at the lightest load of cell_rise." \
            $setup_discharge $fast $setup_precharge]
        lappend report [format "A side state is right when X stays below %g%% of VDD from the start of CLK's rise to %g ns after the later of the two ramps ends." \
            [expr {$x_low * 100}] $setup_settle]
        lappend report "A setup s above 0 passes when every side state is right at s and at least one is wrong at 0.7 s."
        lappend report [format "A lead 30%% short of a setup of 0 does not exist. A setup of 0 passes when every side state is right at 0 and at least one is wrong at the late lead, the negative lead at which the pin begins to fall %g ns after CLK's rise ramp has ended, so that the bench is shown to be disturbed at that point." \
            $late]
        lappend report "Each side state is named by the other inputs of the cell before and after the evaluate. Every input that is high before the evaluate and low in it falls with the pin, which in a single side state is the pin alone."
        lappend report "" [setup_heading] {*}$setup_lines "" $verdict
        write_text $out [join $report \n]\n
        puts "wrote $out"
        return [string match "PULSE FAIL*" $verdict]
    }
}

uplevel #0 [list source [file join $::otkeep::pulse::root char models.tcl]]
namespace eval ::otkeep::pulse {
    source [file join $root common commit.tcl]
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root common toml_reader.tcl]
    source [file join $root common sessions.tcl]
    source [file join $root common pool.tcl]
    source [file join $root common options.tcl]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::pulse::main $::argv} status]} {
        puts stderr $status
        puts stderr "PULSE FAIL: the check did not run"
        exit 1
    }
    exit $status
}
