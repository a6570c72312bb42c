namespace eval char {
    # input slews (20 to 80%) and loads of the kit's hd tables, in ns and pF,
    # as sky130_fd_sc_hd__tt_025C_1v80.lib gives them for the nearest kit cell
    variable slews {0.0100000 0.0230506 0.0531329 0.1224740 0.2823110 0.6507430 1.5000000}
    variable loads {
        and2_1 {0.0005000 0.0013055 0.0034085 0.0088993 0.0232356 0.0606665 0.1583960}
        and4_1 {0.0005000 0.0013092 0.0034281 0.0089762 0.0235034 0.0615419 0.1611430}
        and4_2 {0.0005000 0.0014523 0.0042186 0.0122536 0.0355929 0.1033860 0.3003030}
        or4_1 {0.0005000 0.0013178 0.0034729 0.0091529 0.0241225 0.0635748 0.1675510}
        or4_2 {0.0005000 0.0014604 0.0042652 0.0124574 0.0363842 0.1062670 0.3103740}
        a21o_1 {0.0005000 0.0013306 0.0035412 0.0094240 0.0250797 0.0667436 0.1776220}
        a22o_1 {0.0005000 0.0013067 0.0034150 0.0089250 0.0233250 0.0609586 0.1593117}
        o22a_1 {0.0005000 0.0013104 0.0034346 0.0090016 0.0235923 0.0618331 0.1620583}
        clkbuf_4 {0.0005000 0.0015901 0.0050570 0.0160823 0.0511456 0.1626550 0.5172830}
    }

    # CLK slews of the minimum pulse width, points of the slew index
    variable pulse_slews {0.0100000 0.1224740 1.5000000}

    # copies of each cell in a transient, one for each load
    variable copies 7
}

proc char::truth {tree vector} {
    switch -- [lindex $tree 0] {
        input {
            return [dict get $vector [lindex $tree 1]]
        }
        and {
            foreach branch [lrange $tree 1 end] {
                if {![truth $branch $vector]} {
                    return 0
                }
            }
            return 1
        }
        or {
            foreach branch [lrange $tree 1 end] {
                if {[truth $branch $vector]} {
                    return 1
                }
            }
            return 0
        }
    }
    error "char: unknown node [lindex $tree 0] in an expression"
}

# every vector of the inputs, as dicts, the first input changing slowest
proc char::vectors {inputs} {
    set vectors [list {}]
    foreach input $inputs {
        set longer {}
        foreach vector $vectors {
            lappend longer [dict merge $vector [list $input 0]] [dict merge $vector [list $input 1]]
        }
        set vectors $longer
    }
    return $vectors
}

# Answers the data vectors that make the pull-down conduct, and for a data
# pin those of the other inputs under which that pin alone decides.
proc char::enabling {tree inputs} {
    set found {}
    foreach vector [vectors $inputs] {
        if {[truth $tree $vector]} {
            lappend found $vector
        }
    }
    return $found
}

proc char::sensitising {tree inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set found {}
    foreach vector [vectors $others] {
        if {![truth $tree [dict merge $vector [list $pin 0]]] && [truth $tree [dict merge $vector [list $pin 1]]]} {
            lappend found [dict merge $vector [list $pin 0]]
        }
    }
    return $found
}

# Answers the minimal paths, the vectors that make the pull-down conduct
# and stop doing so when any high input falls, and the single paths, the
# enabling vectors that hold one minimal path alone.  A single path may
# hold high inputs off its path that open the top of another stack, whose
# internal nodes then load dyn.  In an OR every second high input closes a
# second path, so its single paths are its minimal ones (design review
# DR-11).  The stacks are the largest vectors that leave the pull-down
# off, each of which opens the top of a stack above an input that stays
# low.
proc char::minimal_paths {tree inputs} {
    set found {}
    foreach vector [vectors $inputs] {
        if {![truth $tree $vector]} continue
        set minimal 1
        foreach pin $inputs {
            if {[dict get $vector $pin] && [truth $tree [dict merge $vector [list $pin 0]]]} {
                set minimal 0
            }
        }
        if {$minimal} {
            lappend found $vector
        }
    }
    return $found
}

proc char::single_paths {tree inputs} {
    set minimal [minimal_paths $tree $inputs]
    set found {}
    foreach vector [vectors $inputs] {
        if {![truth $tree $vector]} continue
        set held 0
        foreach path $minimal {
            set inside 1
            foreach pin $inputs {
                if {[dict get $path $pin] && ![dict get $vector $pin]} {
                    set inside 0
                }
            }
            incr held $inside
        }
        if {$held == 1} {
            lappend found $vector
        }
    }
    return $found
}

proc char::stacks {tree inputs} {
    set found {}
    foreach vector [vectors $inputs] {
        if {[truth $tree $vector]} continue
        set largest 1
        foreach pin $inputs {
            if {![dict get $vector $pin] && ![truth $tree [dict merge $vector [list $pin 1]]]} {
                set largest 0
            }
        }
        if {$largest} {
            lappend found $vector
        }
    }
    return $found
}

# Answers the side states of the setup of a falling data pin.  Each holds
# the inputs in precharge and in evaluate, and every input high in the
# first and low in the second falls with the pin.  In a single side state
# the pin is high in precharge with the others sensitising it, and in
# evaluate the pin is low and those inputs have risen that open the top
# of another stack.  Inputs only rise during evaluate, so the evaluate
# vector is a stack that covers the precharge one.  A stack with more
# than one input low adds a side state in which every input is high in
# precharge and those low in the stack fall together.  It stands under
# the first of them alone, and its lead binds each of them.
proc char::setup_sides {tree inputs pin} {
    set found {}
    foreach side [sensitising $tree $inputs $pin] {
        foreach stack [stacks $tree $inputs] {
            if {[dict get $stack $pin]} continue
            set covers 1
            foreach other $inputs {
                if {[dict get $side $other] > [dict get $stack $other]} {
                    set covers 0
                }
            }
            if {$covers} {
                lappend found [dict create before [dict merge $side [list $pin 1]] after $stack]
            }
        }
    }
    foreach stack [stacks $tree $inputs] {
        set low {}
        foreach input $inputs {
            if {![dict get $stack $input]} {
                lappend low $input
            }
        }
        if {[llength $low] > 1 && [lindex $low 0] eq $pin} {
            lappend found [dict create before [all_on $inputs] after $stack]
        }
    }
    return $found
}

# the inputs that a side state drops
proc char::falling {side} {
    set pins {}
    dict for {pin level} [dict get $side before] {
        if {$level && ![dict get $side after $pin]} {
            lappend pins $pin
        }
    }
    return $pins
}

# The precharge arc takes the all-on vector alone.  With every input high
# the precharge charges dyn together with every internal node of the
# pull-down.
proc char::all_on {inputs} {
    set vector {}
    foreach pin $inputs {
        dict set vector $pin 1
    }
    return $vector
}

proc char::liberty_function {text} {
    return "([string map {{ } {}} $text])"
}

# Answers the characterisation plan of one library cell: its pins, loads
# and arcs, each arc with the side states to try.  The CLK evaluate arc
# tries the single enabling paths and the all-on vector, and the precharge
# arc the all-on vector alone, rather than every enabling vector, so that
# an eight-input OR needs nine candidates rather than 255 (design review
# DR-11).  At a slow CLK ramp the all-on vector can be the slowest,
# because its extra paths add their gate and junction charge to dyn
# before they help pull it down.
proc char::cell_plan {name} {
    variable loads
    if {![regexp {^otkeep_([a-z0-9]+)_([0-9]+)$} $name -> base drive]} {
        error "char: $name is not an otkeep cell name"
    }
    set entry [otkeep::entry $base]
    if {![dict exists $entry drives $drive]} {
        error "char: $base has no drive $drive in the catalogue"
    }
    set nearest [otkeep::nearest $base $drive]
    if {![dict exists $loads $nearest]} {
        error "char: no load index for $nearest, the nearest kit cell of $name"
    }
    set inputs [dict get $entry inputs]
    set plan [dict create name $name base $base drive $drive kind [dict get $entry kind] \
        inputs $inputs loads [dict get $loads $nearest] nearest $nearest \
        function [liberty_function [dict get $entry function]]]

    switch -- [dict get $entry kind] {
        domino {
            set tree [otkeep::parse_expression [dict get $entry pulldown]]
            set evaluates [single_paths $tree $inputs]
            if {[all_on $inputs] ni $evaluates} {
                lappend evaluates [all_on $inputs]
            }
            set arcs [list [dict create pin CLK edge rise role evaluate sides $evaluates]]
            lappend arcs [dict create pin CLK edge fall role precharge sides [list [all_on $inputs]]]
            foreach pin $inputs {
                lappend arcs [dict create pin $pin edge rise role data sides [sensitising $tree $inputs $pin]]
            }
            set setups {}
            foreach pin $inputs {
                dict set setups $pin [setup_sides $tree $inputs $pin]
            }
            dict set plan pins [linsert $inputs 0 CLK]
            dict set plan tree $tree
            dict set plan setups $setups
            dict set plan stacks [stacks $tree $inputs]
        }
        buffer {
            set arcs [list [dict create pin A edge rise role buffer sides {{}}] [dict create pin A edge fall role buffer sides {{}}]]
            dict set plan pins $inputs
        }
        default {
            error "char: $name is of kind [dict get $entry kind], which the characteriser does not know"
        }
    }
    dict set plan arcs $arcs
    return $plan
}
