set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval otkeep {}
foreach part {catalogue circuit euler} {
    source [file join $root tcl $part.tcl]
}
source [file join $root common commit.tcl]

set bases {dao21 doa22}
set drive 1
set tolerance 0.10
set bench [file join $root benches orientation.sp]
set folder [file join $root build study orientation]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {message} {
    error "orientation: $message"
}

source [file join $root common text_files.tcl]

# extracted netlist

# Any card but a transistor or a capacitor stops the study, because the
# hand calculation would miss what it holds.
proc read_netlist {path cell} {
    set text [read_text $path]
    set ports {}
    set devices {}
    set capacitors {}
    set number $::number
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq "" || [string index $card 0] eq "*" || $card eq ".ends"} continue
        if {$card eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                fail "$path holds subcircuit [lindex $words 1], not $cell"
            }
            set ports [lrange $words 2 end]
        } elseif {[string index $card 0] eq "x" && [llength $words] >= 6} {
            lassign $words name drain gate source bulk model
            set device [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model]
            foreach pair [lrange $words 6 end] {
                if {![regexp "^(\\w+)=($number)\$" $pair -> key value]} {
                    fail "$path: unreadable parameter '$pair' in: $line"
                }
                dict set device [string tolower $key] $value
            }
            lappend devices $device
        } elseif {[string index $card 0] eq "c" && [llength $words] == 4 && [string is double -strict [lindex $words 3]]} {
            lappend capacitors $words
        } else {
            fail "$path: unparsed line: $line"
        }
    }
    if {$ports eq ""} {
        fail "$path has no .subckt card for $cell"
    }
    if {"dyn" in $ports} {
        fail "$path already has dyn as a port"
    }
    return [dict create text $text devices $devices capacitors $capacitors]
}

# strip against the netlist
proc check_strip {cell netlist cover} {
    foreach edge [dict get $cover edges] {
        lassign $edge input top bottom
        set found {}
        foreach device [dict get $netlist devices] {
            if {[dict get $device gate] eq $input} {
                lappend found $device
            }
        }
        if {[llength $found] != 1} {
            fail "$cell has [llength $found] transistors gated by $input, the strip has one"
        }
        set device [lindex $found 0]
        set nodes [lsort [list [dict get $device drain] [dict get $device source]]]
        if {$nodes ne [lsort [list $top $bottom]]} {
            fail "$cell: $input joins [join $nodes { and }] in the extracted netlist, the strip [otkeep::strip_text [dict get $cover strips]] puts it between $top and $bottom"
        }
    }
}

# pull-down terminals on dyn
proc dyn_terminals {cell netlist} {
    set terminals {}
    foreach device [dict get $netlist devices] {
        if {[dict get $device model] ne "sky130_fd_pr__nfet_01v8" || [dict get $device gate] eq "dyn"} continue
        foreach terminal {drain source} letter {d s} {
            if {[dict get $device $terminal] ne "dyn"} continue
            foreach key [list a$letter p$letter w l] {
                if {![dict exists $device $key]} {
                    fail "$cell: [dict get $device name] has no $key"
                }
            }
            if {[dict exists $device nf] && [dict get $device nf] != 1} {
                fail "$cell: [dict get $device name] has nf=[dict get $device nf]; the hand calculation takes one finger"
            }
            lappend terminals [list [dict get $device gate] $terminal \
                [dict get $device a$letter] [dict get $device p$letter] [dict get $device w]]
        }
    }
    if {[llength $terminals] == 0} {
        fail "$cell has no pull-down nfet on dyn"
    }
    return [lsort -index 0 $terminals]
}

# devices on dyn, less the pull-down junctions
proc dyn_neighbours {netlist} {
    set found {}
    foreach device [dict get $netlist devices] {
        set size [lmap key {w l} {expr {[dict exists $device $key] ? [dict get $device $key] : "none"}}]
        set model [dict get $device model]
        if {[dict get $device gate] eq "dyn"} {
            lappend found [list $model gate {*}$size]
        }
        foreach terminal {drain source} letter {d s} {
            if {[dict get $device $terminal] ne "dyn"} continue
            if {$model eq "sky130_fd_pr__nfet_01v8"} {
                lappend found [list $model pull-down {*}$size]
                continue
            }
            set junction [lmap key [list a$letter p$letter] {expr {[dict exists $device $key] ? [dict get $device $key] : "none"}}]
            lappend found [list $model [dict get $device gate] $terminal {*}$junction {*}$size]
        }
    }
    return [lsort $found]
}

proc wire_capacitance {netlist} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name a b farads
        if {"dyn" in [list $a $b]} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# the bench

proc bench_setting {text pattern what} {
    if {![regexp -line -- $pattern $text -> value]} {
        fail "benches/orientation.sp states no $what"
    }
    return $value
}

# The bench must charge each cell's dyn through its own instance, since a
# copied line that instantiates the other cell would pass unnoticed.
proc bench_instance {text cell node} {
    set found [regexp -all -inline -line -- "^x\\w+\\s.*\\s$node\\s+(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        fail "benches/orientation.sp has [expr {[llength $found] / 2}] instances on $node, the study takes one"
    }
    if {[lindex $found 1] ne $cell} {
        fail "benches/orientation.sp puts [lindex $found 1] on $node, not $cell"
    }
}

# one batch run with signoff's start-up file
proc simulate {bench folder} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set lines {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }
    write_text [file join $folder .spiceinit] [join $lines \n]\n
    set log [file join $folder run.log]
    set errors [file join $folder stderr.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $bench > $log 2> $errors} message]
    cd $here
    if {$status} {
        fail "ngspice failed ($message); see $log"
    }
    set stderr [string trim [read_text $errors]]
    if {$stderr ne ""} {
        fail "ngspice wrote to stderr: [lindex [split $stderr \n] 0]; see $errors"
    }
    return [read_text $log]
}

# Every line of the log must be a measure, a showmod parameter or a known
# note, so that no error or second analysis is read past.
proc read_log {text path names} {
    set number $::number
    set notes {
        {^Circuit: }
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Using KLU as Direct Linear Solver$}
        {^No\. of Data Rows : [0-9]+$}
        {^ BSIM4v5 models \(.*\)$}
        {^ +model \S+$}
        {^ngspice-\S+ done$}
    }
    set measures [dict create]
    set parameters [dict create]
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
        if {[regexp {^ *Measurements for Transient Analysis$} $line]} {
            set section measures
            continue
        }
        if {[regexp {^ BSIM4v5 models } $line]} {
            set section parameters
        }
        set known 0
        foreach pattern $notes {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {$known} continue
        if {$section eq "measures" && [regexp {^(\w+) *=\s+(\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "measure $name $value in $path"
            }
            if {[dict exists $measures $name]} {
                fail "measure $name is printed twice in $path"
            }
            dict set measures $name $value
        } elseif {$section eq "parameters" && [regexp "^ +(\\w+) +($number)\$" $line -> name value]} {
            dict set parameters $name $value
        } else {
            fail "unparsed line in $path: $line"
        }
    }
    if {!$compatible} {
        fail "ngspice did not read the start-up file with ngbehavior=hsa; see $path"
    }
    if {[llength $temperatures] != 1} {
        fail "$path holds [llength $temperatures] analyses, the bench runs one"
    }
    foreach name $names {
        if {![dict exists $measures $name]} {
            fail "measure $name is missing from $path"
        }
    }
    foreach name {cjs mjs pbs cjsws mjsws pbsws cjswgs mjswgs pbswgs tcj tcjsw tcjswg tpb tpbsw tpbswg tnom permod dwj xw} {
        if {![dict exists $parameters $name]} {
            fail "showmod printed no $name in $path"
        }
    }
    return [dict create measures $measures parameters $parameters temperature [lindex $temperatures 0]]
}

# hand calculation

# the junction charge from 0 V to a reverse bias, as BSIM4 integrates it
proc junction_charge {zero potential grading volts} {
    if {$grading >= 1} {
        fail "a grading coefficient of $grading has no charge formula"
    }
    return [expr {$zero * $potential / (1.0 - $grading) * (pow(1.0 + $volts / $potential, 1.0 - $grading) - 1.0)}]
}

proc swing_capacitance {zero potential grading low high} {
    set charge [expr {[junction_charge $zero $potential $grading $high] - [junction_charge $zero $potential $grading $low]}]
    return [expr {$charge / ($high - $low)}]
}

# Answers {total area sidewall gate-edge} in fF.  The kit sets scale=1u, so
# w, ad and pd are in um and um2.  With permod 1 BSIM4 takes the gate edge
# off the extracted perimeter and charges it at cjswgs instead.
proc junction_capacitance {terminals parameters kelvin low high} {
    dict with parameters {}
    set delta [expr {$kelvin - $tnom}]
    foreach part {area sidewall gate} scale {tcj tcjsw tcjswg} potential {tpb tpbsw tpbswg} zero {cjs cjsws cjswgs} built {pbs pbsws pbswgs} {
        set unit($part) [expr {[set $zero] * (1.0 + [set $scale] * $delta)}]
        set volts($part) [expr {[set $built] - [set $potential] * $delta}]
        if {$unit($part) < 0 || $volts($part) < 0.01} {
            fail "the $part junction parameters leave the model's range at $kelvin K"
        }
    }
    set area 0.0
    set sidewall 0.0
    set gate 0.0
    foreach terminal $terminals {
        lassign $terminal input which surface perimeter width
        set edge [expr {$width * 1e-6 + $xw - 2.0 * $dwj}]
        set side [expr {$perimeter * 1e-6 - ($permod ? $edge : 0.0)}]
        if {$side < 0} {
            fail "the $which of $input has a perimeter of $perimeter um, shorter than its gate edge"
        }
        set area [expr {$area + [swing_capacitance [expr {$unit(area) * $surface * 1e-12}] $volts(area) $mjs $low $high]}]
        set sidewall [expr {$sidewall + [swing_capacitance [expr {$unit(sidewall) * $side}] $volts(sidewall) $mjsws $low $high]}]
        set gate [expr {$gate + [swing_capacitance [expr {$unit(gate) * $edge}] $volts(gate) $mjswgs $low $high]}]
    }
    return [lmap value [list [expr {$area + $sidewall + $gate}] $area $sidewall $gate] {expr {$value * 1e15}}]
}

proc main {arguments} {
    global root bases drive tolerance bench folder
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "--out"} {
        fail "usage: tclsh studies/orientation.tcl --out REPORT"
    }
    set out [file normalize [lindex $arguments 1]]
    set made "made by tclsh studies/orientation.tcl [join $arguments] at commit [commit $root]"
    set benchtext [read_text $bench]

    # netlists with dyn as a port
    file delete -force $folder
    file mkdir $folder
    set names {}
    foreach base $bases {
        set expression [dict get [otkeep::entry $base] pulldown]
        set cell [otkeep::full_name $base $drive]
        set orientations($base) [list chosen $cell best flip ${cell}_flip flip]
        foreach {orientation name orient} $orientations($base) {
            set cover($base,$orientation) [otkeep::pulldown_cover $expression $orient]
            set netlist($base,$orientation) [read_netlist [file join $root build extracted $name.spice] $name]
            check_strip $name $netlist($base,$orientation) $cover($base,$orientation)
            set patched [regsub -line -nocase "^\\.subckt\\s+$name\\s.*\$" [dict get $netlist($base,$orientation) text] "& dyn"]
            write_text [file join $folder $name.spice] $patched
            bench_instance $benchtext $name dyn_${base}_$orientation
            lappend names t10_${base}_$orientation t90_${base}_$orientation c_dyn_${base}_${orientation}_ff
        }

        # The hand calculation covers only the pull-down junctions and the
        # wires, so everything else on dyn must match.
        if {[dyn_neighbours $netlist($base,chosen)] ne [dyn_neighbours $netlist($base,flip)]} {
            fail "the devices on dyn of $cell differ between the orientations beyond the pull-down junctions, which the hand calculation does not cover"
        }
    }

    # bench settings
    set section [bench_setting $benchtext {^\.lib\s+\S+\s+(\w+)\s*$} "model section"]
    set vdd [bench_setting $benchtext {^\.param\s+vdd=([0-9.]+)} "vdd"]
    set fractions {}
    foreach {match fraction} [regexp -all -inline -line -- {^\.meas\s+tran\s+\w+\s+when\s+v\(dyn_\w+\)='([0-9.]+)\*vdd'} $benchtext] {
        lappend fractions $fraction
    }
    set fractions [lsort -unique -real $fractions]
    if {[llength $fractions] != 2} {
        fail "benches/orientation.sp measures dyn at [llength $fractions] fractions of vdd, the swing takes two"
    }
    lassign $fractions bottom top
    set low [expr {$bottom * $vdd}]
    set high [expr {$top * $vdd}]

    # simulation
    set results [read_log [simulate $bench $folder] [file join $folder run.log] $names]
    set measures [dict get $results measures]
    set parameters [dict get $results parameters]
    set celsius [dict get $results temperature]
    set kelvin [expr {$celsius + 273.15}]

    set lines [list $made]
    lappend lines [format "bench benches/orientation.sp, process %s, VDD %.2f V, %g C, one ngspice run in build/study/orientation" $section $vdd $celsius]
    lappend lines [format "C of dyn is the charge that a current source puts on dyn from %g%% to %g%% of VDD, divided by that swing" \
        [expr {$bottom * 100}] [expr {$top * 100}]]

    foreach base $bases {
        set cell [lindex $orientations($base) 1]

        # each orientation
        foreach {orientation name orient} $orientations($base) {
            set simulated($orientation) [dict get $measures c_dyn_${base}_${orientation}_ff]
            set terminals [dyn_terminals $name $netlist($base,$orientation)]
            set junction($orientation) [junction_capacitance $terminals $parameters $kelvin $low $high]
            set wire($orientation) [expr {[wire_capacitance $netlist($base,$orientation)] * 1e15}]
            set described [lmap terminal $terminals {
                lassign $terminal input which square perimeter
                format "%s %s %s um2 %s um" $input $which $square $perimeter
            }]
            lappend lines "" "$cell $orientation orientation"
            lappend lines [format "  %-22s%s" cell $name]
            lappend lines [format "  %-22s%s" strip [otkeep::strip_text [dict get $cover($base,$orientation) strips]]]
            lappend lines [format "  %-22s%d" "dyn regions" [dict get $cover($base,$orientation) dyn]]
            lappend lines [format "  %-22s%.4f fF" "C of dyn" $simulated($orientation)]
            lappend lines [format "  %-22s%s" "dyn junctions" [join $described ", "]]
            lappend lines [format "  %-22s%.4f fF, area %.4f fF, sidewall %.4f fF, gate edge %.4f fF" "junction C" {*}$junction($orientation)]
            lappend lines [format "  %-22s%.4f fF" "wire C" $wire($orientation)]
        }

        # hand calculation against simulation
        set difference [expr {$simulated(flip) - $simulated(chosen)}]
        set junctions [expr {[lindex $junction(flip) 0] - [lindex $junction(chosen) 0]}]
        set wires [expr {$wire(flip) - $wire(chosen)}]
        set hand [expr {$junctions + $wires}]
        if {$hand == 0} {
            fail "the hand calculation finds no difference between the orientations of $cell"
        }
        lappend lines "" "$cell hand calculation"
        lappend lines [format "  %-22s%.4f fF, junctions %.4f fF and wire %.4f fF" "hand difference" $hand $junctions $wires]
        lappend lines [format "  %-22s%.4f fF" "simulated difference" $difference]
        lappend lines [format "  %-22s%.4f, allowed %.2f to %.2f" ratio [expr {$difference / $hand}] [expr {1 - $tolerance}] [expr {1 + $tolerance}]]
    }

    # the model of every hand calculation
    dict with parameters {}
    lappend lines "" "junction model"
    lappend lines [format "  %-22s%s" model "sky130_fd_pr__nfet_01v8 of section $section, printed by showmod in the same run"]
    lappend lines [format "  %-22scjs %s F/m2, mjs %s, pbs %s V, tcj %s /K, tpb %s V/K" area $cjs $mjs $pbs $tcj $tpb]
    lappend lines [format "  %-22scjsws %s F/m, mjsws %s, pbsws %s V, tcjsw %s /K, tpbsw %s V/K" sidewall $cjsws $mjsws $pbsws $tcjsw $tpbsw]
    lappend lines [format "  %-22scjswgs %s F/m, mjswgs %s, pbswgs %s V, tcjswg %s /K, tpbswg %s V/K" "gate edge" $cjswgs $mjswgs $pbswgs $tcjswg $tpbswg]
    lappend lines [format "  %-22s%.2f K against tnom %s K" temperature $kelvin $tnom]
    set included [expr {$permod ? "include the gate edge (permod 1), so the sidewall takes P - W" : "leave the gate edge out (permod 0), so the sidewall takes P"}]
    lappend lines [format "  %-22spd and ps %s" perimeter $included]
    lappend lines [format "  %-22sW - 2 dwj + xw at cjswgs, with dwj %s m and xw %s m" "gate edge width" $dwj $xw]
    write_text $out [join $lines \n]\n
    puts "wrote [lindex $arguments 1]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
