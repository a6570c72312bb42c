namespace eval ::otkeep::pulse {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {ss_n40 ss_125}

    # stimulus, in ns and shares of VDD
    variable precharge 5.0
    variable evaluate 10.0
    variable settle 20.0
    variable shorter 0.7
    variable x_low 0.1
    variable dyn_high 0.9

    variable startup {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    variable options ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    variable supplies {VPWR VPB VGND VNB}

    proc fail {message} {
        error "pulse: $message"
    }

    # TOML, read by the procedures of scripts/toml_reader.tcl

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

    # Liberty, read by the procedures of scripts/liberty_reader.tcl

    # Answers a dict for each CLK slew of the min_pulse_width table, with the
    # slew, the width w, and the precharge delay d at the heaviest load of
    # cell_fall together with that load.
    proc cell_timing {library path cell} {
        set where "$path, cell $cell"
        set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]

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

        set table [clock_table $library $path $cell cell_fall]
        set where_fall [dict get $table where]
        set index_slews [dict get $table slews]
        set loads [dict get $table loads]
        set rows [dict get $table rows]
        set load [lindex $loads end]
        foreach value $loads {
            if {$value > $load} {
                fail "$where_fall: the last load of index_2, $load pF, is not the heaviest"
            }
        }

        set points {}
        foreach slew $slews width $widths {
            set found -1
            set position 0
            foreach candidate $index_slews {
                if {abs($candidate - $slew) <= 1e-6 * abs($slew)} {
                    set found $position
                    break
                }
                incr position
            }
            if {$found < 0} {
                fail "$where: the CLK slew $slew ns of min_pulse_width is not a slew of cell_fall"
            }
            set delay [lindex $rows $found end]
            if {$slew <= 0 || $width <= 0 || $delay <= 0} {
                fail "$where: slew $slew ns, width $width ns and delay $delay ns must all be positive"
            }
            lappend points [dict create slew $slew w $width d $delay load $load]
        }
        return $points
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

    # stimulus

    # Answers CLK as {time volts} pairs in ns.  Each ramp runs from 0 to 100%
    # in slew / 0.6.  CLK starts to rise when the precharge ends, falls one
    # evaluate after its rise with its midpoint at t_f, and rises again with
    # its midpoint at t_f + width.  Below a full ramp the two ramps meet, and
    # the runt's vertex is where they cross.
    proc clock_points {vdd slew width} {
        variable precharge
        variable evaluate
        set ramp [expr {$slew / 0.6}]
        set fall [fall_time $slew]
        if {$ramp >= $evaluate} {
            fail "a CLK slew of $slew ns does not fit the $evaluate ns evaluate"
        }
        set points [list 0 0 $precharge 0 [expr {$precharge + $ramp}] $vdd [expr {$fall - $ramp / 2}] $vdd]
        if {$width > $ramp} {
            lappend points [expr {$fall + $ramp / 2}] 0 [expr {$fall + $width - $ramp / 2}] 0
        } else {
            lappend points [expr {$fall + $width / 2}] [expr {$vdd * ($ramp - $width) / (2 * $ramp)}]
        }
        lappend points [expr {$fall + $width + $ramp / 2}] $vdd
        return $points
    }

    proc fall_time {slew} {
        variable precharge
        variable evaluate
        return [expr {$precharge + $slew / 0.6 / 2 + $evaluate}]
    }

    # every data input falls with the slew, its midpoint at t_f + delay
    proc data_points {vdd slew delay} {
        set ramp [expr {$slew / 0.6}]
        set middle [expr {[fall_time $slew] + $delay}]
        return [list 0 $vdd [expr {$middle - $ramp / 2}] $vdd [expr {$middle + $ramp / 2}] 0]
    }

    proc pwl {points} {
        set words {}
        foreach {time volts} $points {
            lappend words [format %.6fn $time] [format %.6g $volts]
        }
        return "pwl([join $words])"
    }

    proc check_time {slew width} {
        variable settle
        return [expr {[fall_time $slew] + $width + $settle}]
    }

    proc tag {cell index kind} {
        return ${cell}_s${index}_$kind
    }

    # Answers the cases of one corner, one dict for each cell and CLK slew.
    proc corner_cases {library path cells} {
        set cases {}
        foreach cell $cells {
            set index 0
            foreach point [cell_timing $library $path $cell] {
                lappend cases [dict merge $point [dict create cell $cell index [incr index]]]
            }
        }
        return $cases
    }

    proc widths {case} {
        variable shorter
        set width [dict get $case w]
        return [list full $width short [expr {$shorter * $width}]]
    }

    # the deck of one corner

    proc deck {corner conditions cases netlists models} {
        variable options
        variable supplies
        dict with conditions {}
        set lines [list "* minimum precharge pulse width of the domino cells at $corner"]
        lappend lines ".lib $models $process"
        foreach cell [lsort -unique [lmap case $cases {dict get $case cell}]] {
            lappend lines ".include [dict get $netlists $cell path]"
        }
        lappend lines ".temp $temp" ".option seed=1" $options "" "vpwr vpwr 0 $vdd"

        set end 0
        foreach case $cases {
            dict with case {}
            foreach {kind width} [widths $case] {
                set name [tag $cell $index $kind]
                set time [check_time $slew $width]
                set end [expr {max($end, $time)}]
                set nets [dict create CLK clk_$name X out_$name VPWR vpwr VPB vpwr VGND 0 VNB 0]
                lappend lines "" [format "* %s, slew %.4f ns, CLK low %.4f ns, data falling %.4f ns after CLK" $cell $slew $width $d]
                lappend lines "vclk_$name clk_$name 0 [pwl [clock_points $vdd $slew $width]]"
                set ports [dict get $netlists $cell ports]
                foreach port [data_ports $ports] {
                    dict set nets $port in_${port}_$name
                    lappend lines "v${port}_$name in_${port}_$name 0 [pwl [data_points $vdd $slew $d]]"
                }
                lappend lines "x$name [join [lmap port $ports {dict get $nets $port}]] $cell"
                lappend lines [format "c%s out_%s 0 %.10gp" $name $name $load]
                lappend lines [format ".meas tran x_%s find v(out_%s) at=%.6fn" $name $name $time]
                lappend lines [format ".meas tran dyn_%s find v(x%s.dyn) at=%.6fn" $name $name $time]
            }
        }
        lappend lines "" [format ".tran 10p %.6fn" [expr {$end + 1}]] ".end"
        return [join $lines \n]\n
    }

    # Starts one batch run with signoff's start-up file in its folder and
    # answers the pipe of its log.
    proc start_run {deck folder} {
        variable startup
        if {[auto_execok ngspice] eq ""} {
            fail "ngspice is not on PATH"
        }
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder .spiceinit] [join $startup \n]\n
        write_text [file join $folder deck.sp] $deck
        set saved [array get ::env SPICE_USERINIT_DIR]
        set ::env(SPICE_USERINIT_DIR) $folder
        set here [pwd]
        cd $folder
        set status [catch {open "|ngspice -b deck.sp < /dev/null 2> stderr.log" r} pipe]
        cd $here
        unset ::env(SPICE_USERINIT_DIR)
        array set ::env $saved
        if {$status} {
            fail "ngspice did not start in $folder: $pipe"
        }
        return $pipe
    }

    proc finish_run {pipe folder} {
        set log [file join $folder run.log]
        set errors [file join $folder stderr.log]
        set text [read $pipe]
        write_text $log $text
        set status [catch {close $pipe} message]
        set stderr [string trim [read_text $errors]]
        if {$status} {
            fail "ngspice failed ($message) in $folder: [lindex [split $stderr \n] 0]"
        }
        if {$stderr ne ""} {
            fail "ngspice wrote to stderr: [lindex [split $stderr \n] 0]; see $errors"
        }
        return $text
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
            if {$section eq "measures" && [regexp {^(\w+) *= *(\S+)$} $line -> name value]} {
                if {![decimal $value]} {
                    fail "measure $name is '$value' in $path"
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

    # Answers each case with right_full, right_short, pass and problem.  The
    # width passes when the next evaluate is right at w and wrong at 0.7 w.
    proc judge {cases measures vdd path} {
        variable x_low
        variable dyn_high
        set judged {}
        foreach case $cases {
            foreach kind {full short} {
                set name [tag [dict get $case cell] [dict get $case index] $kind]
                foreach probe {x dyn} {
                    set measure [string tolower ${probe}_$name]
                    if {![dict exists $measures $measure]} {
                        fail "measure $measure is missing from $path"
                    }
                    set value($probe) [dict get $measures $measure]
                }
                set right($kind) [expr {$value(x) < $x_low * $vdd && $value(dyn) > $dyn_high * $vdd}]
            }
            set problem ""
            if {!$right(full)} {
                set problem "wrong at w"
            } elseif {$right(short)} {
                set problem "right at 0.7 w too, so w is not the minimum"
            }
            lappend judged [dict merge $case [dict create right_full $right(full) right_short $right(short) \
                pass [expr {$problem eq ""}] problem $problem]]
        }
        return $judged
    }

    proc case_line {corner case} {
        dict with case {}
        set verdict [expr {$pass ? "pass" : "FAIL, $problem"}]
        return [format "%-16s %-7s %9.4f %9.4f %9.4f %10.6f  %-6s %-8s %s" $cell $corner $slew $w $d $load \
            [expr {$right_full ? "right" : "wrong"}] [expr {$right_short ? "right" : "wrong"}] $verdict]
    }

    proc heading {} {
        return [format "%-16s %-7s %9s %9s %9s %10s  %-6s %-8s %s" cell corner "slew ns" "w ns" "d ns" "load pF" "at w" "at 0.7 w" verdict]
    }

    proc main {arguments} {
        variable root
        variable corners
        variable x_low
        variable dyn_high
        variable settle

        set given [dict create --lib [file join $root lib] --out [file join $root build pulse report.txt]]
        if {[llength $arguments] % 2} {
            fail "usage: tclsh scripts/pulse.tcl ?--lib DIR? ?--out FILE?"
        }
        foreach {option value} $arguments {
            if {$option ni {--lib --out}} {
                fail "usage: tclsh scripts/pulse.tcl ?--lib DIR? ?--out FILE?"
            }
            dict set given $option $value
        }
        set library [file normalize [dict get $given --lib]]
        set out [file normalize [dict get $given --out]]

        # Remove the report of an earlier run first, so that a run that stops
        # leaves none to be mistaken for its own.
        file delete $out

        # cells, corners and timing
        set cells [domino_cells [file join $root signoff otkeep.toml]]
        set netlists [dict create]
        foreach cell $cells {
            set path [file join $root build extracted $cell.spice]
            dict set netlists $cell [dict create path $path ports [subckt_ports $path $cell]]
        }
        foreach corner $corners {
            set conditions($corner) [corner_conditions [file join $root signoff otkeep.limits.toml] $corner]
            set path [file join $library otkeep__$corner.lib]
            set liberty [read_liberty $path]
            check_units $liberty $path
            set cases($corner) [corner_cases $liberty $path $cells]
        }

        # models
        if {![info exists ::env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set"
        }
        set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        if {![file exists $models]} {
            fail "$models is missing"
        }

        # one run a corner, the corners side by side
        foreach corner $corners {
            set folder($corner) [file join $root build pulse $corner]
            set deck [deck $corner $conditions($corner) $cases($corner) $netlists $models]
            set pipe($corner) [start_run $deck $folder($corner)]
        }
        set lines {}
        set failed 0
        set total 0
        foreach corner $corners {
            set vdd [dict get $conditions($corner) vdd]
            set log [file join $folder($corner) run.log]
            set results [read_log [finish_run $pipe($corner) $folder($corner)] $log]
            if {[dict get $results temperature] != [dict get $conditions($corner) temp]} {
                fail "$log ran at [dict get $results temperature] C, corner $corner is at [dict get $conditions($corner) temp] C"
            }
            foreach case [judge $cases($corner) [dict get $results measures] $vdd $log] {
                lappend lines [case_line $corner $case]
                incr total
                if {![dict get $case pass]} {
                    incr failed
                }
            }
        }

        # verdict and report
        if {$failed == 0} {
            set verdict "PULSE PASS, right at w and wrong at 0.7 w in all $total cases"
        } else {
            set verdict "PULSE FAIL, $failed of $total cases failed"
        }
        puts [heading]
        puts [join $lines \n]
        puts $verdict
        set report [list "made by tclsh scripts/pulse.tcl [join $arguments] at commit [commit $root]"]
        lappend report "The Liberty is [file join $library otkeep__<corner>.lib], with one ngspice run a corner in build/pulse/<corner>."
        lappend report [format "A case is right when, %g ns after CLK rises at t_f + w, v(X) is below %g%% and v(dyn) above %g%% of VDD, with X at the heaviest table load." \
            $settle [expr {$x_low * 100}] [expr {$dyn_high * 100}]]
        lappend report "" [heading] {*}$lines "" $verdict
        write_text $out [join $report \n]\n
        puts "wrote $out"
        return [expr {$failed > 0}]
    }
}

namespace eval ::otkeep::pulse {
    source [file join $root scripts commit.tcl]
    source [file join $root scripts text_files.tcl]
    source [file join $root scripts liberty_reader.tcl]
    source [file join $root scripts toml_reader.tcl]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::otkeep::pulse::main $::argv} status]} {
        puts stderr $status
        puts stderr "PULSE FAIL: the check did not run"
        exit 1
    }
    exit $status
}
