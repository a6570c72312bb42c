namespace eval ::otkeep::datasheets {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt_27 ss_n40 ff_125}

    # the keeper's own current, at these corners and with dyn held at these
    # shares of VDD
    variable keeper_corners {ss_n40 ff_125}
    variable keeper_levels {90 0.9 50 0.5}
    variable supplies {VPWR VPB VGND VNB}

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

    # Static composites of kit cells set beside a library cell.  Each
    # instance names its kit cell and the net on each of its pins, in the
    # order in which the logic settles.
    variable composites {
        otkeep_dor8_2 {
            short {2 nor4_1 + nand2_1}
            words {two sky130_fd_sc_hd__nor4_1, one on A to D and one on E to H, into one sky130_fd_sc_hd__nand2_1}
            inputs {A B C D E F G H}
            instances {
                low sky130_fd_sc_hd__nor4_1 {A A B B C C D D Y low}
                high sky130_fd_sc_hd__nor4_1 {A E B F C G D H Y high}
                join sky130_fd_sc_hd__nand2_1 {A low B high Y X}
            }
        }
    }

    proc fail {message} {
        error "datasheets: $message"
    }
}

uplevel #0 [list source [file join $::otkeep::datasheets::root otkeep.tcl]]
uplevel #0 [list source [file join $::otkeep::datasheets::root char plan.tcl]]

namespace eval ::otkeep::datasheets {
    source [file join $root common text_files.tcl]
    source [file join $root common liberty_reader.tcl]
    source [file join $root common rst.tcl]
    source [file join $root common toml_reader.tcl]
    source [file join $root common commit.tcl]
    source [file join $root studies keeper_probe.tcl]
    source [file join $root common sessions.tcl]
    source [file join $root common pool.tcl]
    source [file join $root common options.tcl]
}
source [file join $::otkeep::datasheets::root benches margins.tcl]
source [file join $::otkeep::datasheets::root benches margins_post.tcl]

# logic

# Answers the value, 1 or 0, of a Liberty function for a vector of its
# inputs.  It takes ! & | and parentheses, and * + ^ as Liberty allows.
proc ::otkeep::datasheets::function_truth {function vector} {
    set expression ""
    set rest $function
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {![dict exists $vector $name]} {
                fail "the function '$function' names $name, which is not one of its cell's inputs"
            }
            append expression [dict get $vector $name] " "
        } elseif {[regexp {^([!&*|+^()])(.*)$} $rest -> symbol rest]} {
            append expression [string map {& && * && | || + ||} $symbol] " "
        } else {
            fail "the function '$function' holds '[string index $rest 0]', which the bench does not read"
        }
    }
    # The expression holds only 0, 1, operators and parentheses.
    if {[catch {expr $expression} value] || ![string is integer -strict $value]} {
        fail "the function '$function' is malformed"
    }
    return [expr {$value != 0}]
}

# the output of a composite for a vector of its inputs, each instance
# settling in turn
proc ::otkeep::datasheets::composite_truth {composite logic vector} {
    set nets $vector
    foreach {name kit connections} [dict get $composite instances] {
        set pins [dict create]
        foreach pin [dict get $logic $kit inputs] {
            if {![dict exists $connections $pin] || ![dict exists $nets [dict get $connections $pin]]} {
                fail "instance $name of the composite leaves pin $pin of $kit undriven"
            }
            dict set pins $pin [dict get $nets [dict get $connections $pin]]
        }
        set output [dict get $logic $kit output]
        if {![dict exists $connections $output]} {
            fail "instance $name of the composite leaves the output $output of $kit open"
        }
        dict set nets [dict get $connections $output] [function_truth [dict get $logic $kit function] $pins]
    }
    if {![dict exists $nets X]} {
        fail "no instance of the composite drives X"
    }
    return [dict get $nets X]
}

# Answers the first state of the other inputs under which the pin alone
# decides the output, with the pin low, and 1 when the output follows
# the pin, 0 when it opposes it.  truth is a command that takes a vector.
proc ::otkeep::datasheets::deciding {truth inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    foreach vector [::char::vectors $others] {
        set low [{*}$truth [dict merge $vector [list $pin 0]]]
        set high [{*}$truth [dict merge $vector [list $pin 1]]]
        if {$low != $high} {
            return [list [dict merge $vector [list $pin 0]] $high]
        }
    }
    fail "no state of the other inputs lets $pin decide"
}

# the pair of one library cell

# Answers the cell and the sides set beside it, first its nearest kit
# cell and then any static composite, with the kit cells whose bench
# figures are compared with the kit's own Liberty.
proc ::otkeep::datasheets::pair {cell kit_path} {
    variable composites
    variable slew
    if {![regexp {^otkeep_([a-z0-9]+)_([0-9]+)$} $cell -> base drive]} {
        fail "$cell is not an otkeep cell name"
    }
    set entry [::otkeep::entry $base]
    if {![dict exists [dict get $entry drives] $drive]} {
        fail "$cell: the catalogue has no drive $drive of $base"
    }
    set inputs [dict get $entry inputs]
    set domino [expr {[dict get $entry kind] eq "domino"}]
    if {$domino} {
        set tree [::otkeep::parse_expression [dict get $entry pulldown]]
    } else {
        set tree [list input [lindex $inputs 0]]
    }
    set pair [dict create cell $cell short [::otkeep::margins::short $cell] kind [dict get $entry kind] \
        inputs $inputs function [dict get $entry function] tree $tree \
        paths [expr {$domino ? [::char::single_paths $tree $inputs] : {}}]]
    set sides [list [dict create side otkeep subckt $cell inputs $inputs truth [list ::char::truth $tree] \
        domino $domino output X]]

    # The catalogue names the nearest kit cell of a base, and the page sets
    # each drive beside the kit's cell of that drive.
    set kit sky130_fd_sc_hd__[regsub {_[0-9]+$} [dict get $entry nearest] ""]_$drive
    set library [kit_cell $kit_path $kit]
    set logic [dict create $kit [kit_logic $library $kit_path $kit]]
    set libraries [dict create $kit $library]
    lappend sides [dict create side kit subckt $kit column $kit short [string map {sky130_fd_sc_hd__ {}} $kit] \
        name $kit heading "Beside $kit" inputs [dict get $logic $kit inputs] \
        truth [list ::otkeep::datasheets::function_truth [dict get $logic $kit function]] \
        domino 0 output [dict get $logic $kit output] cells [list $kit]]
    set compared [list $kit]

    # a static composite of kit cells, which must compute the pull-down's
    # function
    if {[dict exists $composites $cell]} {
        set composite [dict get $composites $cell]
        set cells {}
        foreach {name member connections} [dict get $composite instances] {
            lappend cells $member
            if {![dict exists $logic $member]} {
                dict set libraries $member [kit_cell $kit_path $member]
                dict set logic $member [kit_logic [dict get $libraries $member] $kit_path $member]
            }
            if {$member ni $compared} {
                lappend compared $member
            }
        }
        if {[lsort [dict get $composite inputs]] ne [lsort $inputs]} {
            fail "the composite beside $cell has the inputs [dict get $composite inputs], not those of the cell"
        }
        set truth [list ::otkeep::datasheets::composite_truth $composite $logic]
        foreach vector [::char::vectors $inputs] {
            if {[{*}$truth $vector] != [::char::truth $tree $vector]} {
                fail "the composite beside $cell does not compute [dict get $entry pulldown]: it differs at [join [dict values $vector] {}] for [join $inputs {}]"
            }
        }
        lappend sides [dict create side static subckt composite_[dict get $pair short] \
            column [dict get $composite short] short [dict get $composite short] name "the static composite" \
            heading "Beside a static composite of kit cells" words [dict get $composite words] \
            inputs [dict get $composite inputs] truth $truth domino 0 output X cells $cells \
            instances [dict get $composite instances]]
    }
    dict set pair sides $sides
    if {$domino} {
        dict set pair keeper [dict get [::otkeep::circuit $base -drive $drive] keeper]
    }

    # the kit cells of the second opinion, each from its first input at
    # the load of its own table nearest the energy load, with the kit's
    # figures read before any run
    set opinions {}
    foreach member $compared {
        set library [dict get $libraries $member]
        set pin [lindex [dict get $logic $member inputs] 0]
        set output [dict get $logic $member output]
        set load [kit_load $library $kit_path $member $pin $output]
        lappend opinions [dict create kit $member pin $pin output $output \
            inputs [dict get $logic $member inputs] function [dict get $logic $member function] library $library \
            load $load liberty [kit_figures $library $kit_path $member $pin $slew $load $output]]
    }
    dict set pair opinions $opinions
    return $pair
}

proc ::otkeep::datasheets::side_of {pair key} {
    foreach side [dict get $pair sides] {
        if {[dict get $side side] eq $key} {
            return $side
        }
    }
    fail "[dict get $pair cell] has no side $key"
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

# One instance with its own supply, its pins' sources and its load on
# the output.  pins maps each input, CLK included, to {initial edges ramp}.
proc ::otkeep::datasheets::instance {name subckt ports pins load vdd {output X}} {
    set lines [list "vp_$name vp_$name 0 $vdd"]
    set connections {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend connections vp_$name }
            VGND - VNB { lappend connections 0 }
            default {
                if {$port eq $output} {
                    lappend connections x_$name
                    continue
                }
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

# the ports of a composite, as the bench wires it
proc ::otkeep::datasheets::composite_ports {side} {
    return [concat [dict get $side inputs] {VGND VNB VPB VPWR X}]
}

# the subcircuit of a composite, its instances wired by pin name
proc ::otkeep::datasheets::composite_subckt {side ports} {
    variable supplies
    set subckt [dict get $side subckt]
    set lines [list ".subckt $subckt [composite_ports $side]"]
    foreach {name kit connections} [dict get $side instances] {
        set nets {}
        foreach port [dict get $ports $kit] {
            if {$port in $supplies} {
                lappend nets $port
            } elseif {[dict exists $connections $port]} {
                lappend nets [dict get $connections $port]
            } else {
                fail "$kit has a port $port that the composite $subckt leaves open"
            }
        }
        lappend lines "x$name $nets $kit"
    }
    lappend lines ".ends $subckt"
    return $lines
}

proc ::otkeep::datasheets::constant {inputs vector} {
    set pins {}
    foreach pin $inputs {
        dict set pins $pin [list [dict get $vector $pin] {} 0]
    }
    return $pins
}

# three cycles of a static input, rising at 2 ns and falling at 7 ns
proc ::otkeep::datasheets::cycles {} {
    variable period
    set edges {}
    foreach cycle {0 1 2} {
        set start [expr {$cycle * $period}]
        lappend edges [list [expr {$start + 2.0}] 1] [list [expr {$start + 7.0}] 0]
    }
    return $edges
}

# Answers the instances and measures of one side of a pair at one VDD,
# and the names of what they measure, by kind.  Names start with the
# side and the cell's short name.  A static side's X rise and X fall are
# each measured from the input edge that makes them.
proc ::otkeep::datasheets::side_probes {pair side vdd ports} {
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
    set inputs [dict get $side inputs]
    set truth [dict get $side truth]
    set domino [dict get $side domino]
    set subckt [dict get $side subckt]
    set output [dict get $side output]
    set tag [dict get $side side]_[dict get $pair short]
    set own [dict get $ports $subckt]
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
            lassign [deciding $truth $inputs $pin] vector follows
            set pins [constant $inputs $vector]
            if {$domino} {
                dict set pins $pin [list 0 [list [list 3.0 1]] $ramp]
                dict set pins CLK [list 0 [list [list 2.0 1]] $fast]
                lappend measures "meas tran d_${name}_rise trig v(${pin}_$name) val=$half rise=1 targ v(x_$name) val=$half rise=1"
                dict lappend names input $name
            } else {
                set rising [expr {$follows ? "rise" : "fall"}]
                set falling [expr {$follows ? "fall" : "rise"}]
                dict set pins $pin [list 0 [list [list 2.0 1] [list 7.0 0]] $ramp]
                lappend measures "meas tran d_${name}_rise trig v(${pin}_$name) val=$half $rising=1 targ v(x_$name) val=$half rise=1" \
                    "meas tran d_${name}_fall trig v(${pin}_$name) val=$half $falling=1 targ v(x_$name) val=$half fall=1"
                dict lappend names edges $name
            }
            lappend lines {*}[instance $name $subckt $own $pins $load $vdd $output]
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
                lappend lines {*}[instance $name $subckt $own $pins $load $vdd $output]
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
            set pins [constant $inputs [lindex [deciding $truth $inputs $first] 0]]
            if {$activity eq "active"} {
                dict set pins $first [list 0 [cycles] $ramp]
            }
        }
        lappend lines {*}[instance $name $subckt $own $pins $energy_load $vdd $output]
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
            lappend lines {*}[instance $name $subckt $own $pins $energy_load $vdd $output]
            lappend measures "let l_$name = -i(vp_$name)" "print l_$name"
            dict lappend names leakage $name
        }
    }
    return [list $lines $measures $names]
}

proc ::otkeep::datasheets::opinion_name {pair opinion} {
    return opinion_[dict get $pair short]_[string map {sky130_fd_sc_hd__ {}} [dict get $opinion kit]]
}

# a kit cell alone at a load of its own table, for the second opinion
proc ::otkeep::datasheets::opinion_probes {pair opinion vdd ports} {
    variable slew
    variable period
    set ramp [expr {$slew / 0.6}]
    set half [expr {$vdd / 2.0}]
    set kit [dict get $opinion kit]
    set pin [dict get $opinion pin]
    set inputs [dict get $opinion inputs]
    set name [opinion_name $pair $opinion]
    lassign [deciding [list ::otkeep::datasheets::function_truth [dict get $opinion function]] $inputs $pin] vector follows
    set rising [expr {$follows ? "rise" : "fall"}]
    set falling [expr {$follows ? "fall" : "rise"}]
    set pins [constant $inputs $vector]
    dict set pins $pin [list 0 [cycles] $ramp]
    set lines [instance $name $kit [dict get $ports $kit] $pins [dict get $opinion load] $vdd [dict get $opinion output]]
    set measures [list "meas tran d_${name}_rise trig v(${pin}_$name) val=$half $rising=2 targ v(x_$name) val=$half rise=2" \
        "meas tran d_${name}_fall trig v(${pin}_$name) val=$half $falling=2 targ v(x_$name) val=$half fall=2" \
        "meas tran qp_$name integ i(vp_$name) from=[ns $period] to=[ns [expr {2 * $period}]]"]
    return [list $lines $measures]
}

# the netlists that a pair's deck includes
proc ::otkeep::datasheets::netlists {pair} {
    set subckts [list [dict get $pair cell]]
    foreach side [lrange [dict get $pair sides] 1 end] {
        foreach kit [dict get $side cells] {
            if {$kit ni $subckts} {
                lappend subckts $kit
            }
        }
    }
    return $subckts
}

# The keeper's own current at DC, from a copy of the cell whose keeper
# terminal on dyn is the port kdyn: CLK high, the inputs and X low, and dyn
# and kdyn held at each level, so that the source on kdyn carries only the
# keeper's current.
proc ::otkeep::datasheets::keeper_probes {pair vdd ports} {
    variable keeper_levels
    set cell [dict get $pair cell]
    set lines [list "vkeeper_supply keeper_supply 0 $vdd"]
    set measures {}
    foreach {level share} $keeper_levels {
        set held [format %g [expr {$share * $vdd}]]
        set nets {}
        foreach port $ports {
            switch -- $port {
                VPWR - VPB - CLK { lappend nets keeper_supply }
                default { lappend nets 0 }
            }
        }
        lappend lines "vkeeper_dyn_$level keeper_dyn_$level 0 $held" "vkeeper_k_$level keeper_k_$level 0 $held" \
            "xkeeper_$level [join $nets] keeper_dyn_$level keeper_k_$level ${cell}_probe"
        lappend measures "let keeper_$level = i(vkeeper_k_$level)" "print keeper_$level"
    }
    return [list $lines $measures]
}

# The deck of one pair at one corner.  op comes first, so that every
# leakage instance is read at its DC point, and the transient runs every
# other instance.  opinions adds the kit cells of the second opinion.
proc ::otkeep::datasheets::deck {pair conditions extracted models ports opinions {probe ""}} {
    variable period
    set vdd [dict get $conditions vdd]
    set lines [list "* datasheet bench of [dict get $pair cell] beside its kit neighbours" \
        ".lib $models [dict get $conditions process]"]
    foreach subckt [netlists $pair] {
        lappend lines ".include [file join $extracted $subckt.spice]"
    }
    if {$probe ne ""} {
        lappend lines ".include $probe"
    }
    foreach side [dict get $pair sides] {
        if {[dict get $side side] eq "static"} {
            lappend lines {*}[composite_subckt $side $ports]
            dict set ports [dict get $side subckt] [composite_ports $side]
        }
    }
    lappend lines ".temp [dict get $conditions temp]" ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    set control [list .control op]
    set after {}
    set probes {}
    foreach side [dict get $pair sides] {
        lappend probes [side_probes $pair $side $vdd $ports]
    }
    if {$opinions} {
        foreach opinion [dict get $pair opinions] {
            lappend probes [opinion_probes $pair $opinion $vdd $ports]
        }
    }
    if {$probe ne ""} {
        lappend probes [keeper_probes $pair $vdd [dict get $ports [dict get $pair cell]]]
    }
    foreach probe $probes {
        lassign $probe instances measures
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

proc ::otkeep::datasheets::measured {measures name} {
    set name [string tolower $name]
    if {![dict exists $measures $name]} {
        fail "the run has no measure $name"
    }
    return [dict get $measures $name]
}

# the slower edge of a static cell's arc, and which it is
proc ::otkeep::datasheets::slower {rise fall} {
    if {$fall > $rise} {
        return [list $fall fall]
    }
    return [list $rise rise]
}

# Answers the slowest input of a static side, {delay edge pin}, from each
# input's X rise and X fall delays.  On a tie the first input stays.
proc ::otkeep::datasheets::slowest {edges} {
    set worst {}
    dict for {pin delays} $edges {
        set value [slower {*}$delays]
        if {$worst eq "" || [lindex $value 0] > [lindex $worst 0]} {
            set worst [list {*}$value $pin]
        }
    }
    if {$worst eq ""} {
        fail "no input delay to take the slowest of"
    }
    return $worst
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

# Answers the figures of one side of a pair from the run's measures.
# Delays are in ps and energies in fJ, leakage in pW.
proc ::otkeep::datasheets::side_figures {pair side measures vdd} {
    variable loads
    variable energy_load
    set tag [dict get $side side]_[dict get $pair short]
    set domino [dict get $side domino]
    set figures [dict create]
    foreach load $loads {
        set point [format %g [expr {$load * 1000.0}]]
        if {$domino} {
            set worst {}
            foreach pin [dict get $side inputs] {
                set value [expr {[measured $measures d_${tag}_${pin}_${point}_rise] * 1e12}]
                if {$worst eq "" || $value > [lindex $worst 0]} {
                    set worst [list $value rise $pin]
                }
            }
            dict set figures delay $point $worst
            set clock ""
            for {set index 1} {$index <= [llength [dict get $pair paths]]} {incr index} {
                set value [expr {[measured $measures d_${tag}_CLK${index}_${point}_rise] * 1e12}]
                if {$clock eq "" || $value > $clock} {
                    set clock $value
                }
            }
            dict set figures clock $point $clock
        } else {
            set edges [dict create]
            foreach pin [dict get $side inputs] {
                dict set edges $pin [list [expr {[measured $measures d_${tag}_${pin}_${point}_rise] * 1e12}] \
                    [expr {[measured $measures d_${tag}_${pin}_${point}_fall] * 1e12}]]
            }
            dict set figures edges $point $edges
            dict set figures delay $point [slowest $edges]
        }
    }
    foreach activity {active idle} {
        set name ${tag}_$activity
        set clock [expr {$domino ? [measured $measures qc_$name] : 0.0}]
        dict set figures energy $activity [energy [measured $measures qp_$name] $clock $vdd $energy_load [expr {$activity eq "active"}]]
    }
    set leakage {}
    set prefix [string tolower l_${tag}_leak_]
    foreach name [lsearch -all -inline -glob [dict keys $measures] $prefix*] {
        dict set leakage [string range $name [string length $prefix] end] [expr {[dict get $measures $name] * $vdd * 1e12}]
    }
    if {[dict size $leakage] == 0} {
        fail "the run has no leakage of $tag"
    }
    dict set figures leakage $leakage
    return $figures
}

# the figures of every side of a pair at one corner, by side
proc ::otkeep::datasheets::figures {pair measures vdd} {
    set figures [dict create]
    foreach side [dict get $pair sides] {
        dict set figures [dict get $side side] [side_figures $pair $side $measures $vdd]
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

# kit Liberty and LEF

# Answers the library group that holds only the cell's group of the kit's
# Liberty, with the library's own attributes, which saves parsing the
# whole 13 MB file.  The file's text is read once.
proc ::otkeep::datasheets::kit_cell {path cell} {
    variable kit_texts
    if {![info exists kit_texts] || ![dict exists $kit_texts $path]} {
        dict set kit_texts $path [read_text $path]
    }
    set text [dict get $kit_texts $path]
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

# the input pins, the output pin and its function, of a kit cell
proc ::otkeep::datasheets::kit_logic {library path cell} {
    set where "$path, cell $cell"
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set inputs {}
    set outputs {}
    foreach pin [groups $group pin] {
        switch -- [attribute $pin direction] {
            input { lappend inputs [lindex [dict get $pin args] 0] }
            output { lappend outputs $pin }
        }
    }
    set output [only $outputs "output pin" $where]
    set name [lindex [dict get $output args] 0]
    if {[llength $inputs] == 0} {
        fail "$where has no input pin"
    }
    if {[attribute $output function] eq ""} {
        fail "$where, pin $name has no function"
    }
    return [dict create inputs $inputs output $name function [attribute $output function]]
}

# The kit's delays and energy for the arc from pin to the output at a
# grid point: cell_rise and cell_fall in ps, and the output's rise_power
# plus fall_power in fJ.
proc ::otkeep::datasheets::kit_point {library path cell pin slew load {output X}} {
    set where "$path, cell $cell"
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set pin_group [only [groups $group pin [list $output]] "pin ($output)" $where]
    set found {}
    foreach timing [groups $pin_group timing] {
        if {[attribute $timing related_pin] eq $pin} {
            lappend found $timing
        }
    }
    set timing [only $found "timing group related to $pin" "$where, pin $output"]
    set found {}
    foreach power [groups $pin_group internal_power] {
        if {[attribute $power related_pin] eq $pin} {
            lappend found $power
        }
    }
    set power [only $found "internal_power group related to $pin" "$where, pin $output"]
    if {[attribute $power when] ne ""} {
        fail "$where, pin $output: the internal_power group related to $pin holds when \"[attribute $power when]\", which the bench does not read"
    }
    set values [dict create]
    foreach {group table} [list $timing cell_rise $timing cell_fall $power rise_power $power fall_power] {
        set inner [only [groups $group $table] $table "$where, pin $output"]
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

# Answers whether each edge of the pin switches the output, whatever the
# other inputs hold.
proc ::otkeep::datasheets::always_switches {function inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    foreach vector [::char::vectors $others] {
        if {[function_truth $function [dict merge $vector [list $pin 0]]]
                == [function_truth $function [dict merge $vector [list $pin 1]]]} {
            return 0
        }
    }
    return 1
}

# Answers the energy that the kit books on the pin's own internal_power
# for one rise and one fall at the slew, in fJ, and whether the pin has
# that group.  The kit keeps this part of each edge's energy out of the
# output's tables, so a switching cycle spends both.  The kit gives a pin
# no internal_power of its own only where each edge of the pin switches
# the output, and then its output's tables hold the whole energy.
proc ::otkeep::datasheets::kit_input_energy {library path cell pin slew} {
    set where "$path, cell $cell"
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set pin_group [only [groups $group pin [list $pin]] "pin ($pin)" $where]
    set where "$where, pin $pin"
    set powers [groups $pin_group internal_power]
    if {[llength $powers] == 0} {
        set logic [kit_logic $library $path $cell]
        if {![always_switches [dict get $logic function] [dict get $logic inputs] $pin]} {
            fail "$where has no internal_power, yet it can switch without [dict get $logic output]"
        }
        return [list 0.0 0]
    }
    set power [only $powers internal_power $where]
    if {[attribute $power when] ne ""} {
        fail "$where: internal_power holds when \"[attribute $power when]\", which the bench does not read"
    }
    set energy 0.0
    foreach table {rise_power fall_power} {
        set inner [only [groups $power $table] $table "$where, internal_power"]
        set slews [table_index $inner index_1 "$where, $table"]
        set row [table_index $inner values "$where, $table"]
        if {[llength $row] != [llength $slews]} {
            fail "$where, $table has [llength $row] values for [llength $slews] slews"
        }
        set value [lindex $row [::otkeep::margins_post::position $slews $slew "$where, $table, index_1" 1e-5]]
        set energy [expr {$energy + $value * 1000.0}]
    }
    return [list $energy 1]
}

# The kit's figures of the arc for the second opinion: the delays, and
# the energy of a cycle, which is the output's part for the arc plus the
# input pin's own, each in fJ.
proc ::otkeep::datasheets::kit_figures {library path cell pin slew load output} {
    set point [kit_point $library $path $cell $pin $slew $load $output]
    lassign [kit_input_energy $library $path $cell $pin $slew] input booked
    return [dict create rise [dict get $point rise] fall [dict get $point fall] \
        energy [expr {[dict get $point energy] + $input}] output_energy [dict get $point energy] \
        input_energy $input input_booked $booked]
}

# the kit table's load nearest the energy load
proc ::otkeep::datasheets::kit_load {library path cell pin {output X}} {
    variable energy_load
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set pin_group [only [groups $group pin [list $output]] "pin ($output)" "$path, cell $cell"]
    foreach timing [groups $pin_group timing] {
        if {[attribute $timing related_pin] ne $pin} continue
        set table [only [groups $timing cell_rise] cell_rise "$path, cell $cell, pin $output"]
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

# the area of a kit cell in um2, from the SIZE of its LEF macro
proc ::otkeep::datasheets::kit_area {lef cell} {
    if {![regexp "MACRO $cell\\s.*?SIZE (\\S+) BY (\\S+) ;" $lef -> width height]} {
        fail "the kit's LEF has no SIZE for $cell"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        fail "the kit's LEF gives $cell the SIZE $width BY $height, not two numbers"
    }
    return [expr {$width * $height}]
}

# the area of a side: its kit cell's, or the sum of its composite's cells'
proc ::otkeep::datasheets::side_area {side lef} {
    set area 0.0
    foreach cell [dict get $side cells] {
        set area [expr {$area + [kit_area $lef $cell]}]
    }
    return $area
}

# runs

# the cells of the library that signoff judges
proc ::otkeep::datasheets::library_cells {path} {
    foreach entry [read_toml $path] {
        lassign $entry kind name values
        if {$kind eq "table" && $name eq "library" && [dict exists $values cells]} {
            return [dict get $values cells]
        }
    }
    fail "$path has no cells in \[library\]"
}

# Starts one batch run of a deck in its folder with one thread, and answers
# the pipe of its log.
proc ::otkeep::datasheets::start {folder deck} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    write_text [file join $folder bench.sp] $deck
    return [open |[list sh -c "cd [list $folder] && ngspice -b bench.sp 2>&1"] r]
}

# Runs each job {name folder deck}, at most workers at a time, the decks
# with the most instances first, and answers the names of the jobs whose
# ngspice failed.  After a failure no further job starts.
proc ::otkeep::datasheets::run {jobs workers} {
    set ordered [lsort -decreasing -integer -index 0 [lmap job $jobs {list [regexp -all -line {^x} [lindex $job 2]] {*}$job}]]
    set results [run_jobs [lmap job $ordered {
        lassign $job size name folder deck
        dict create name $name log [file join $folder bench.log] start [list start $folder $deck]
    }] $workers]
    set failed {}
    foreach job $ordered {
        set name [lindex $job 1]
        if {![dict exists $results $name]} continue
        set seconds [format %.1f [dict get $results $name seconds]]
        if {[dict get $results $name status]} {
            puts "$name: ngspice failed after $seconds s"
            lappend failed $name
        } else {
            puts "$name: $seconds s"
        }
    }
    return $failed
}

# Fails on the first job, {name folder deck}, whose folder holds no log,
# for pages made from runs of an earlier call.
proc ::otkeep::datasheets::ran {jobs} {
    foreach job $jobs {
        lassign $job name folder
        if {![file exists [file join $folder bench.log]]} {
            fail "$name has no run in [file join $folder bench.log]; run the part runs first"
        }
    }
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

proc ::otkeep::datasheets::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

proc ::otkeep::datasheets::heading {text underline} {
    return [list $text [string repeat $underline [string length $text]] ""]
}

# A figure of the signoff report.  The report holds only the cells that
# signoff/otkeep.toml lists.
proc ::otkeep::datasheets::reported {report name} {
    if {![dict exists $report figures $name]} {
        fail "[dict get $report path] has no figure $name; list the cell in signoff/otkeep.toml and run signoff run signoff/otkeep.toml"
    }
    return [dict get $report figures $name]
}

# The section that sets the cell beside one of its static sides: the
# figures at every corner, the ratios at tt_27, and in words where the
# cell is worse.
proc ::otkeep::datasheets::beside {pair side results area other} {
    variable corners
    variable slew
    variable energy_load
    variable period
    set cell [dict get $pair cell]
    set key [dict get $side side]
    set column [dict get $side column]
    set name [dict get $side name]
    set tt [dict get $results tt_27]
    set domino [expr {[dict get $pair kind] eq "domino"}]

    set lines [heading [dict get $side heading] -]
    if {$key eq "kit"} {
        lappend lines [format "Both cells are extracted by signoff extract and driven by straight ramps of %g ps from 20 to 80%% in one ngspice session for each cell and corner. Delays run from 50%% of the input to 50%% of X. Energy is taken over one %g ns cycle at a load of %g fF, less the load's C V^2 when X switches, from the supply and, for the domino cell, from the CLK driver." \
            [expr {$slew * 1000}] $period [expr {$energy_load * 1000}]] ""
    } else {
        lappend lines "The static composite, $column in the table, is [dict get $side words]. Its cells are extracted by signoff extract and simulated in the same session as $cell, with the same ramps, loads and cycle. Its delay is that of the slowest input and edge through both levels, each input rising and falling while the other inputs let it decide. Its area is the sum of its cells' areas in the kit's LEF." ""
    }
    set header [list quantity]
    foreach corner $corners {
        lappend header "$cell $corner" "$column $corner"
    }
    lappend header "ratio tt_27"
    set rows {}
    foreach point {1 5 20} {
        set row [list "slowest input to X, $point fF (ps)"]
        foreach corner $corners {
            set figures [dict get $results $corner]
            lappend row [figure [lindex [dict get $figures otkeep delay $point] 0]] [figure [lindex [dict get $figures $key delay $point] 0]]
        }
        lappend row [ratio [lindex [dict get $tt otkeep delay $point] 0] [lindex [dict get $tt $key delay $point] 0]]
        lappend rows $row
        if {[dict get $pair kind] eq "buffer"} {
            set pin [lindex [dict get $pair inputs] 0]
            foreach edge {rise fall difference} words {"$pin rise to X rise" "$pin fall to X fall" "fall less rise"} {
                set row [list "[subst $words], $point fF (ps)"]
                foreach corner $corners {
                    foreach part [list otkeep $key] {
                        lassign [dict get $results $corner $part edges $point $pin] rise fall
                        lappend row [figure [expr {$edge eq "rise" ? $rise : ($edge eq "fall" ? $fall : $fall - $rise)}]]
                    }
                }
                lassign [dict get $tt otkeep edges $point $pin] own_rise own_fall
                lassign [dict get $tt $key edges $point $pin] their_rise their_fall
                lappend row [expr {$edge eq "rise" ? [ratio $own_rise $their_rise] : ($edge eq "fall" ? [ratio $own_fall $their_fall] : "")}]
                lappend rows $row
            }
        }
        if {$domino} {
            set row [list "CLK rise to X rise, $point fF (ps)"]
            foreach corner $corners {
                lappend row [figure [dict get $results $corner otkeep clock $point]] ""
            }
            lappend row [ratio [dict get $tt otkeep clock $point] [lindex [dict get $tt $key delay $point] 0]]
            lappend rows $row
        }
    }
    foreach activity {active idle} words {"energy per cycle, switching (fJ)" "energy per cycle, idle (fJ)"} {
        set row [list $words]
        foreach corner $corners {
            lappend row [figure [dict get $results $corner otkeep energy $activity]] [figure [dict get $results $corner $key energy $activity]]
        }
        lappend row [ratio [dict get $tt otkeep energy $activity] [dict get $tt $key energy $activity]]
        lappend rows $row
    }
    set row [list "leakage, mean of the states (pW)"]
    foreach corner $corners {
        lappend row [figure [mean [dict values [dict get $results $corner otkeep leakage]]]] \
            [figure [mean [dict values [dict get $results $corner $key leakage]]]]
    }
    lappend row [ratio [mean [dict values [dict get $tt otkeep leakage]]] [mean [dict values [dict get $tt $key leakage]]]]
    lappend rows $row
    set row [list "area (um2)"]
    foreach corner $corners {
        lappend row [figure $area] [figure $other]
    }
    lappend row [ratio $area $other]
    lappend rows $row
    lappend lines {*}[table $header $rows]

    set delay [lindex [dict get $tt otkeep delay 5] 0]
    set theirs [lindex [dict get $tt $key delay 5] 0]
    set sentences {}
    if {[ratio $delay $theirs] > 1} {
        lappend sentences [format "Its slowest input reaches X in %.4g ps at 5 fF, %.3g times the %.4g ps of %s." $delay [expr {$delay / $theirs}] $theirs $name]
    }
    if {$domino && [ratio [dict get $tt otkeep clock 5] $theirs] > 1} {
        lappend sentences [format "CLK reaches X in %.4g ps at 5 fF, %.3g times as long." [dict get $tt otkeep clock 5] [expr {[dict get $tt otkeep clock 5] / $theirs}]]
    }
    if {[ratio $area $other] > 1} {
        lappend sentences [format "It takes %.4g um2, %.3g times the area of %s." $area [expr {$area / $other}] $name]
    }
    foreach activity {active idle} words {"a switching cycle" "an idle cycle"} {
        set own [dict get $tt otkeep energy $activity]
        set spent [dict get $tt $key energy $activity]
        if {[ratio $own $spent] > 1} {
            lappend sentences [format "It spends %.4g fJ in %s, %.3g times the %.4g fJ of %s." $own $words [expr {$own / $spent}] $spent $name]
        }
    }
    if {$domino && [ratio [dict get $tt otkeep energy idle] [dict get $tt $key energy idle]] > 1} {
        lappend sentences "An idle domino cell still charges its CLK pin every cycle, while an idle static cell only leaks."
    }
    if {[llength $sentences]} {
        lappend lines "At tt_27 $cell is worse than $name in these figures. [join $sentences { }]" ""
    }

    # what the second opinion covers of a composite
    if {$key eq "static"} {
        set members {}
        foreach kit [dict get $side cells] {
            dict incr members $kit
        }
        set arcs {}
        foreach opinion [dict get $pair opinions] {
            if {[dict exists $members [dict get $opinion kit]]} {
                lappend arcs "[dict get $opinion kit] from [dict get $opinion pin]"
            }
        }
        lassign [dict get $tt $key delay 5] delay edge pin
        set text [format "At tt_27 and 5 fF the composite's slowest input is %s, with X %s in %.4g ps." $pin [string map {rise rising fall falling} $edge] $delay]
        append text " The kit's Liberty has no entry for the composite, so none of its figures above is compared with the kit. The second opinion below compares its cells alone, [join $arcs { and }], each at a load of its own table rather than at the load and input slew that it meets inside the composite. The other inputs of these cells are not compared."
        dict for {kit count} $members {
            if {$count > 1} {
                append text " One comparison covers the $count instances of $kit, which are one kit cell."
            }
        }
        lappend lines $text ""
    }
    return $lines
}

# the second opinion on one kit cell
proc ::otkeep::datasheets::opinion_section {opinion} {
    variable slew
    variable kit_liberty
    variable delay_tolerance
    variable energy_tolerance
    set kit [dict get $opinion kit]
    set output [dict get $opinion output]
    set lines [heading "Second opinion on $kit" -]
    lappend lines [format "The bench's figures of %s for the arc from %s at %g ps and %g fF, at tt_27, are compared with the kit's own Liberty, %s, at tt and 25 C. Delays must agree within %g%% and energy within %g%%, which a factor of 2 leaves outside." \
        $kit [dict get $opinion pin] [expr {$slew * 1000}] [expr {[dict get $opinion load] * 1000}] $kit_liberty \
        [expr {$delay_tolerance * 100}] [expr {$energy_tolerance * 100}]] ""
    set pin [dict get $opinion pin]
    set liberty [dict get $opinion liberty]
    if {[dict get $liberty input_booked]} {
        lappend lines [format "The kit books part of the energy of each edge of %s on the internal_power of %s itself and leaves it out of that of %s. The Liberty's energy per cycle is therefore the rise_power and fall_power of %s for %s, %.4g fJ, plus those of %s, %.4g fJ." \
            $pin $pin $output $output $pin [dict get $liberty output_energy] $pin [dict get $liberty input_energy]] ""
    } else {
        lappend lines [format "%s has no internal_power of its own, as each of its edges switches %s, so the Liberty's energy per cycle is the rise_power and fall_power of %s for %s." \
            $pin $output $output $pin] ""
    }
    set rows {}
    foreach {key words} [list rise "$output rise (ps)" fall "$output fall (ps)" energy "energy per cycle (fJ)"] {
        lappend rows [list $words [figure [dict get $opinion bench $key]] [figure [dict get $opinion liberty $key]] \
            [ratio [dict get $opinion bench $key] [dict get $opinion liberty $key]] [dict get $opinion verdict $key]]
    }
    lappend lines {*}[table {quantity bench Liberty ratio verdict} $rows]
    return $lines
}

# The keeper's form, its size as -keeper spells it, and its measured current.
proc ::otkeep::datasheets::keeper_section {pair results} {
    variable keeper_corners
    variable keeper_levels
    lassign [dict get $pair keeper] form width length
    set size "[::otkeep::format_um $width]/[::otkeep::format_um $length] um"
    if {$form eq "single"} {
        set words "a single pfet of $size gated by X"
    } else {
        set words "a split keeper of $size, a pfet 0.15 um long gated by X in series with a pfet of length [::otkeep::format_um $length] um gated by VGND, both [::otkeep::format_um $width] um wide"
    }
    set lines [heading Keeper -]
    lappend lines "The keeper is $words, which -keeper spells [::otkeep::format_keeper [dict get $pair keeper]]. Its current below is its own drain current at DC with CLK high, the inputs and X at 0 V, and dyn held at the share of VDD given, measured on the extracted cell in the bench runs of this page." ""
    set rows {}
    foreach {level share} $keeper_levels {
        set row [list "[format %g [expr {$share * 100}]]% of VDD"]
        foreach corner $keeper_corners {
            if {![dict exists $results $corner keeper $level]} {
                fail "[dict get $pair cell] has no keeper current at $corner"
            }
            lappend row [figure [expr {[dict get $results $corner keeper $level] * 1e6}]]
        }
        lappend rows $row
    }
    lappend lines {*}[table [concat dyn [lmap corner $keeper_corners {format "%s (uA)" $corner}]] $rows]
    return $lines
}

proc ::otkeep::datasheets::page {pair results report library library_path areas opinions commit} {
    set cell [dict get $pair cell]
    set short [dict get $pair short]
    set domino [expr {[dict get $pair kind] eq "domino"}]

    set lines [list ".. generated by make datasheets (tclsh scripts/datasheets.tcl) at commit $commit; do not edit" "" \
        {*}[heading $cell =]]
    if {$domino} {
        lappend lines "$cell is a footed domino cell with a keeper. X is [dict get $pair function] while CLK is high, and low while CLK is low." ""
    } else {
        lappend lines "$cell is a static clock driver of two inverting stages. X follows A." ""
    }

    lappend lines {*}[heading Pins -] "Capacitance is that of lib/otkeep__tt_27.lib." ""
    lappend lines {*}[table {pin direction "capacitance (fF)" function} [pins $library $library_path $cell]]

    foreach side [lrange [dict get $pair sides] 1 end] {
        lappend lines {*}[beside $pair $side $results [dict get $areas otkeep] [dict get $areas [dict get $side side]]]
    }
    foreach opinion $opinions {
        lappend lines {*}[opinion_section $opinion]
    }

    if {$domino} {
        lappend lines {*}[keeper_section $pair $results]
        lappend lines {*}[heading Margins -] "These are the figures of the specification's margin rows in signoff's run, at the corner where each is judged, or at the worst corner." ""
        set rows {}
        foreach {row words limit} [list keeper_hold "keeper hold, droop of dyn (%)" "at most 10 at ff_125" \
                precharge "precharge, dyn as CLK starts to rise (%)" "at least 99 at every corner, the library's own bound" \
                keeper_contention "keeper contention, ratio" "at most 1 at ss_n40" \
                charge_sharing "charge sharing, peak of X (%)" "at most 25 at every corner" \
                noise_droop "noise hold, droop of dyn (%)" "under 10 at every corner, the library's own bound" \
                noise_xpeak "noise hold, peak of X (%)" "under 25 at every corner, the library's own bound"] {
            lappend rows [list $words [figure [reported $report spec.${row}_$short]] $limit]
        }
        lappend lines {*}[table {row figure limit} $rows]
        lassign [pulse_widths $library $library_path $cell] slews widths
        lappend lines {*}[heading "Minimum precharge width" -]
        lappend lines "lib/otkeep__tt_27.lib gives the minimum CLK low width below. signoff does not judge this entry. checks/widths_setups.tcl checks it with a second simulation at ss_n40 and ss_125." ""
        set rows {}
        foreach value $slews width $widths {
            lappend rows [list [figure [expr {$value * 1000}]] [figure [expr {$width * 1000}]]]
        }
        lappend lines {*}[table {"CLK slew (ps)" "minimum width (ps)"} $rows]

        lassign [setups $library $library_path $cell] clocks rows
        lappend lines {*}[heading "Setup of falling data" -]
        lappend lines "lib/otkeep__tt_27.lib gives the setup below, the least lead of a data input's 50% fall before CLK's 50% rise for which X stays below VDD/4 through that evaluate, with the worst charge sharing of the other stacks. It is never below 0, because inputs may only rise during evaluate. signoff does not simulate it. checks/widths_setups.tcl checks the setups of otkeep_dand4_1 and otkeep_dao21_1 with a second simulation at ss_n40 and ss_125." ""
        set columns [list pin "data slew (ps)"]
        foreach clock $clocks {
            lappend columns "CLK slew [figure [expr {$clock * 1000}]] ps"
        }
        lappend lines {*}[table $columns $rows]
    }

    lappend lines {*}[heading Run -] "``make datasheets`` at commit $commit made every bench figure, after ``signoff run signoff/otkeep.toml`` in the same tree gave the area and margin figures." ""
    return [join $lines \n]
}

# Answers what a cell's page needs and the tree lacks, in words, each
# with the step that makes it.  The runs alone pass an empty report, which
# is not read.
proc ::otkeep::datasheets::lacking {pair extracted library library_path report} {
    set cell [dict get $pair cell]
    set found {}
    if {![file exists [file join $extracted $cell.spice]]} {
        lappend found "[file join $extracted $cell.spice] (make extract)"
    }
    if {[llength [groups $library cell [list $cell]]] == 0} {
        lappend found "a cell in $library_path (make sim)"
    }
    if {$report eq ""} {
        return $found
    }
    set names [list $cell.area_um2]
    if {[dict get $pair kind] eq "domino"} {
        foreach row {keeper_hold precharge keeper_contention charge_sharing noise_droop noise_xpeak} {
            lappend names spec.${row}_[dict get $pair short]
        }
    }
    set absent {}
    foreach name $names {
        if {![dict exists $report figures $name]} {
            lappend absent $name
        }
    }
    if {[llength $absent] > 0} {
        lappend found "[join $absent {, }] in [dict get $report path] (signoff run signoff/otkeep.toml)"
    }
    return $found
}

# Compares the bench's figures of a kit cell at the grid point with the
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

proc ::otkeep::datasheets::usage {} {
    fail "usage: tclsh scripts/datasheets.tcl ?-j N? ?--cells \"CELL ...\"? ?--out DIR? ?--part all|runs|pages?"
}

proc ::otkeep::datasheets::main {arguments} {
    variable root
    variable corners
    variable keeper_corners
    variable keeper_levels
    variable kit_liberty
    set options [read_options $arguments [dict create -j "" --cells "" --out [file join $root doc datasheets] --part all]]
    set workers [worker_count [dict get $options -j]]
    set out [file normalize [dict get $options --out]]
    set part [dict get $options --part]
    if {$part ni {all runs pages}} {
        usage
    }
    cd $root
    set commit [commit $root]
    set limits [file join $root signoff otkeep.limits.toml]
    set extracted [file join $root build extracted]
    set work [file join $root build datasheets]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    # The runs need no signoff figure, so that they may go beside signoff.
    set report_path [file join $root build signoff otkeep report.json]
    set report [dict create path $report_path figures [dict create]]
    if {$part ne "runs"} {
        foreach {match name value} [regexp -all -inline {"([A-Za-z0-9_.]+)": ([-0-9.eE+]+)} [read_text $report_path]] {
            dict set report figures $name $value
        }
    }
    set kit_path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $kit_liberty]
    set kit_lef [read_text [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
    set library_path [file join $root lib otkeep__tt_27.lib]
    set library [read_liberty $library_path]

    # the cells, and what each page needs before any run starts
    set cells [dict get $options --cells]
    if {$cells eq ""} {
        set cells [library_cells [file join $root signoff otkeep.toml]]
    }
    set pairs {}
    set lacks {}
    foreach cell $cells {
        set pair [pair $cell $kit_path]
        lappend pairs $pair
        set found [lacking $pair $extracted $library $library_path [expr {$part eq "runs" ? "" : $report}]]
        if {[llength $found] > 0} {
            lappend lacks "  $cell lacks [join $found {; }]"
        }
    }
    if {[llength $lacks] > 0} {
        fail "no page is made until every cell has its netlist, Liberty and signoff figures; build them or leave the cells out with --cells:\n[join $lacks \n]"
    }

    # the kit cells' netlists, extracted once
    set kits {}
    foreach pair $pairs {
        foreach subckt [lrange [netlists $pair] 1 end] {
            if {$subckt ni $kits && ![file exists [file join $extracted $subckt.spice]]} {
                lappend kits $subckt
            }
        }
    }
    if {[llength $kits] > 0 && $part ne "pages"} {
        puts "extracting [join $kits {, }]"
        # signoff extract empties its log folder first, so it gets one of
        # its own here.
        if {[catch {exec signoff extract signoff/otkeep.toml {*}$kits -j $workers --out [file join $work extract] 2>@1} message]} {
            fail "signoff extract of [join $kits {, }] failed:\n$message"
        }
    }
    set ports [dict create]
    foreach pair $pairs {
        foreach subckt [netlists $pair] {
            dict set ports $subckt [ports [file join $extracted $subckt.spice] $subckt]
        }
    }

    # copies of the domino cells with the keeper's terminal on dyn brought out
    set probes [dict create]
    foreach pair $pairs {
        if {[dict get $pair kind] ne "domino"} continue
        set cell [dict get $pair cell]
        set path [file join $extracted $cell.spice]
        set probe [file join $work probes $cell.spice]
        file mkdir [file dirname $probe]
        write_text $probe [dict get [rewritten [read_text $path] $path $cell] text]
        dict set probes $cell $probe
    }

    # one run for each cell and corner, the second opinion at tt_27
    set jobs {}
    set decks [dict create]
    foreach pair $pairs {
        set cell [dict get $pair cell]
        foreach corner $corners {
            set probe ""
            if {[dict exists $probes $cell] && $corner in $keeper_corners} {
                set probe [dict get $probes $cell]
            }
            set deck [deck $pair [corner_of $limits $corner] $extracted $models $ports [expr {$corner eq "tt_27"}] $probe]
            dict set decks $cell $corner $deck
            lappend jobs [list "$cell $corner" [file join $work $cell $corner] $deck]
        }
    }
    if {$part eq "pages"} {
        ran $jobs
    } else {
        set started [clock milliseconds]
        set failed [run $jobs $workers]
        if {[llength $failed] > 0} {
            set logs [lmap name $failed {file join $work {*}$name bench.log}]
            fail "ngspice failed on [join $failed {, }]; see [join $logs {, }]"
        }
        puts "[llength $jobs] runs on $workers workers in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    }
    if {$part eq "runs"} {
        return
    }

    # figures, and the second opinions
    set results [dict create]
    set opinions [dict create]
    foreach pair $pairs {
        set cell [dict get $pair cell]
        foreach corner $corners {
            set log [file join $work $cell $corner bench.log]
            set measures [results [read_text $log] $log [measure_names [dict get $decks $cell $corner]]]
            set vdd [dict get [corner_of $limits $corner] vdd]
            dict set results $cell $corner [figures $pair $measures $vdd]
            if {[dict exists $probes $cell] && $corner in $keeper_corners} {
                foreach {level share} $keeper_levels {
                    dict set results $cell $corner keeper $level [measured $measures keeper_$level]
                }
            }
            if {$corner ne "tt_27"} continue
            set found {}
            foreach opinion [dict get $pair opinions] {
                set name [opinion_name $pair $opinion]
                set bench [dict create rise [measured $measures d_${name}_rise] fall [measured $measures d_${name}_fall] \
                    supply [measured $measures qp_$name]]
                lappend found [dict merge $opinion [opinion [dict get $opinion pin] [dict get $opinion load] $bench [dict get $opinion liberty] $vdd]]
            }
            dict set opinions $cell $found
        }
    }

    # pages and the summary
    file mkdir $out
    set summary {}
    foreach pair $pairs {
        set cell [dict get $pair cell]
        set areas [dict create otkeep [reported $report $cell.area_um2]]
        foreach side [lrange [dict get $pair sides] 1 end] {
            dict set areas [dict get $side side] [side_area $side $kit_lef]
        }
        write_text [file join $out $cell.rst] [page $pair [dict get $results $cell] $report $library $library_path $areas [dict get $opinions $cell] $commit]
        set tt [dict get $results $cell tt_27]
        foreach side [lrange [dict get $pair sides] 1 end] {
            set key [dict get $side side]
            lappend summary [list $cell [dict get $side short] \
                [ratio [lindex [dict get $tt otkeep delay 5] 0] [lindex [dict get $tt $key delay 5] 0]] \
                [expr {[dict get $pair kind] eq "domino" ? [ratio [dict get $tt otkeep clock 5] [lindex [dict get $tt $key delay 5] 0]] : ""}] \
                [ratio [dict get $tt otkeep energy active] [dict get $tt $key energy active]] \
                [ratio [dict get $tt otkeep energy idle] [dict get $tt $key energy idle]] \
                [ratio [dict get $areas otkeep] [dict get $areas $key]]]
        }
    }
    set text [join [table {cell "kit cell" "delay, slowest input" "delay, CLK" "energy, switching" "energy, idle" area} $summary] \n]
    write_text [file join $work summary.rst] $text
    puts "wrote [llength $pairs] pages in $out, and the ratios in build/datasheets/summary.rst:"
    puts $text
    foreach pair $pairs {
        foreach opinion [dict get $opinions [dict get $pair cell]] {
            dict for {key verdict} [dict get $opinion verdict] {
                if {$verdict ne "agrees"} {
                    fail "the bench's $key of [dict get $opinion kit] disagrees with the kit's Liberty"
                }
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
