namespace eval char {
    # unmeasured edges use the fastest table slew
    variable fast [expr {0.0100000 / 0.6}]

    # Internal nodes charge from dyn through a stack that is nearly off for
    # their last tenths of a volt, so the history holds the inputs high
    # for 10 ns.
    variable history_hold 10.0
    variable gap 0.3
}

# A straight ramp whose 20 to 80% time is the slew lasts slew / 0.6 from
# rail to rail.
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# waveform of one pin
#
# Events are {start duration level}, level 0 or 1 in units of VDD.

proc char::pwl {events vdd {initial 0}} {
    set points [list 0 [expr {$initial * $vdd}]]
    set last 0.0
    set level $initial
    foreach event [lsort -real -index 0 $events] {
        lassign $event start duration target width
        if {$start <= $last} {
            error "char: overlapping edges at [format %.4f $start] ns"
        }
        if {$target eq "pulse"} {
            if {$level != 1} {
                error "char: a low pulse at [format %.4f $start] ns starts from a low level"
            }
            lappend points {*}[lrange [pulse_pwl $start $duration $width $vdd] 2 end]
            set last [expr {$start + $width + $duration}]
            continue
        }
        lappend points $start [expr {$level * $vdd}]
        lappend points [expr {$start + $duration}] [expr {$target * $vdd}]
        set last [expr {$start + $duration}]
        set level $target
    }
    return $points
}

# Answers the PWL of a low CLK pulse whose 50% points lie width apart, the
# fall starting at start.  A pulse shorter than the ramp turns back at the
# meeting point of the two ramps.
proc char::pulse_pwl {start ramp width vdd} {
    if {$width <= 0} {
        error "char: a pulse width must be positive, not $width"
    }
    set points [list 0 $vdd $start $vdd]
    if {$width >= $ramp} {
        lappend points [expr {$start + $ramp}] 0
        if {$width > $ramp} {
            lappend points [expr {$start + $width}] 0
        }
    } else {
        lappend points [expr {$start + ($ramp + $width) / 2.0}] [expr {$vdd * ($ramp - $width) / (2.0 * $ramp)}]
    }
    lappend points [expr {$start + $width + $ramp}] $vdd
    return $points
}

# timelines of one copy
#
# Each answers a dict: events by pin, the measures and the stop time.  A
# measure is a dict with its type and times, in ns, and names the arc or
# pin it belongs to.

proc char::Timeline {} {
    return [dict create events {} measures {} levels {} initial {}]
}

proc char::Edge {timelineName pin start duration level} {
    upvar $timelineName timeline
    if {[dict exists $timeline levels $pin] && [dict get $timeline levels $pin] == $level} {
        return
    }
    set events {}
    if {[dict exists $timeline events $pin]} {
        set events [dict get $timeline events $pin]
    }
    lappend events [list $start $duration $level]
    dict set timeline events $pin $events
    dict set timeline levels $pin $level
}

# a low pulse whose 50% points lie width apart, the fall starting at start
proc char::Pulse {timelineName pin start ramp width} {
    upvar $timelineName timeline
    if {![dict exists $timeline levels $pin] || [dict get $timeline levels $pin] != 1} {
        error "char: a low pulse of $pin at [format %.4f $start] ns starts from a low level"
    }
    set events {}
    if {[dict exists $timeline events $pin]} {
        set events [dict get $timeline events $pin]
    }
    lappend events [list $start $ramp pulse $width]
    dict set timeline events $pin $events
}

proc char::Measure {timelineName args} {
    upvar $timelineName timeline
    dict lappend timeline measures [dict create {*}$args]
}

proc char::SetInputs {timelineName inputs vector start} {
    upvar $timelineName timeline
    variable fast
    foreach pin $inputs {
        Edge timeline $pin $start $fast [dict get $vector $pin]
    }
}

proc char::AllInputs {inputs level} {
    set vector {}
    foreach pin $inputs {
        dict set vector $pin $level
    }
    return $vector
}

# The evaluate arcs start from the slowest legal history, and the
# characteriser runs two.  The previous cycle evaluated true.  In the late
# history every input stays high for 10 ns into the precharge, so that
# every internal node charges from dyn through the stack, and the inputs
# that the arc's state holds low fall 0.3 ns before CLK rises.  In the low
# history those inputs are low through the precharge and the others high,
# so that the nodes above them charge and no falling gate couples them
# down.  vector is the state held through the precharge, every input high
# when empty.
proc char::History {timelineName inputs start {vector {}}} {
    upvar $timelineName timeline
    variable history_hold
    if {$vector eq ""} {
        set vector [AllInputs $inputs 1]
    }
    SetInputs timeline $inputs $vector $start
    return [expr {$start + $history_hold}]
}

# Every cell of a transient follows one schedule, whatever its arcs, so
# that its edges fall at the same times as the others' and the solver
# refines the step once for all of them.  window is the time after an
# input ramp that the output has to settle, and pins the most data inputs
# of any cell.

proc char::domino_timeline {plan slew window sides pins {quiet 1} {history late}} {
    variable fast
    variable gap
    variable history_hold
    if {$history ni {late low}} {
        error "char: no history '$history', only late or low"
    }
    set inputs [dict get $plan inputs]
    set ramp [ramp $slew]
    set timeline [Timeline]
    dict set timeline levels CLK 0
    foreach pin $inputs {
        dict set timeline levels $pin 0
    }
    set t 1.0

    # evaluate through the slowest enabling path
    if {$history eq "low"} {
        foreach pin [concat CLK $inputs] {
            dict set timeline levels $pin 1
            dict set timeline initial $pin 1
        }
        Edge timeline CLK $t $fast 0
        set t [History timeline $inputs $t [dict get $sides 0]]
    } else {
        set t [History timeline $inputs $t]
    }
    SetInputs timeline $inputs [dict get $sides 0] $t
    set t [expr {$t + $gap}]
    Edge timeline CLK $t $ramp 1
    set end [expr {$t + $ramp + $window}]
    Measure timeline type delay arc 0 pin CLK edge rise output rise at $t
    Measure timeline type slew arc 0 edge rise at $t
    Measure timeline type energy arc 0 from $t to $end
    Measure timeline type level arc 0 at $end level 1
    set t $end
    Edge timeline CLK $t $fast 0
    set t [expr {$t + $fast + $window}]
    SetInputs timeline $inputs [AllInputs $inputs 0] $t
    set t [expr {$t + $gap}]

    # precharge with the inputs that load dyn most still high
    SetInputs timeline $inputs [dict get $sides 1] $t
    set t [expr {$t + $gap}]
    Edge timeline CLK $t $fast 1
    set t [expr {$t + $fast + $window}]
    Edge timeline CLK $t $ramp 0
    set end [expr {$t + $ramp + $window}]
    Measure timeline type delay arc 1 pin CLK edge fall output fall at $t
    Measure timeline type slew arc 1 edge fall at $t
    Measure timeline type energy arc 1 from $t to $end
    Measure timeline type level arc 1 at $end level 0
    set t $end
    SetInputs timeline $inputs [AllInputs $inputs 0] $t
    set t [expr {$t + $gap}]

    # Each data input last, the others enabling.  The history of the next
    # data slot starts as CLK falls, so that its inputs take their
    # precharge levels through the precharge of this one.
    set arcs [dict get $plan arcs]
    set held 0
    for {set slot 0} {$slot < $pins} {incr slot} {
        set index [expr {$slot + 2}]
        set length [expr {$history_hold + 3 * $gap + 2 * $fast + $ramp + 2 * $window}]
        if {$index >= [llength $arcs]} {
            set t [expr {$t + $length}]
            continue
        }
        set pin [dict get [lindex $arcs $index] pin]
        set state [expr {$history eq "low" ? [dict get $sides $index] : {}}]
        if {!$held} {
            set t [History timeline $inputs $t $state]
        }
        SetInputs timeline $inputs [dict get $sides $index] $t
        set t [expr {$t + $gap}]
        Edge timeline CLK $t $fast 1
        set t [expr {$t + $fast + $gap}]
        Measure timeline type level arc $index at $t level 0
        Edge timeline $pin $t $ramp 1
        set end [expr {$t + $ramp + $window}]
        Measure timeline type delay arc $index pin $pin edge rise output rise at $t
        Measure timeline type slew arc $index edge rise at $t
        Measure timeline type energy arc $index from $t to $end
        Measure timeline type level arc $index at $end level 1
        set t $end
        Edge timeline CLK $t $fast 0
        set precharged [expr {$t + $fast + $window}]
        Measure timeline type level arc $index at $precharged level 0
        set held [expr {$slot + 1 < $pins && $index + 1 < [llength $arcs]}]
        if {$held} {
            set next [expr {$history eq "low" ? [dict get $sides [expr {$index + 1}]] : {}}]
            set t [expr {max([History timeline $inputs [expr {$t + $fast}] $next], $precharged)}]
            continue
        }
        SetInputs timeline $inputs [AllInputs $inputs 0] $precharged
        set t [expr {$precharged + $gap}]
    }

    # Each data input during precharge, then CLK with the pull-down off:
    # the input pins' own energy and capacitance with X still.  The inputs
    # go first, while the foot is still charged from the last data arc's
    # precharge, so that no input pays for charging it.
    if {!$quiet} {
        dict set timeline stop [expr {$t + 0.1}]
        return $timeline
    }
    set quiet [concat $inputs CLK]
    for {set slot 0} {$slot <= $pins} {incr slot} {
        if {$slot >= [llength $quiet]} {
            set t [expr {$t + 2 * ($ramp + $gap)}]
            continue
        }
        set pin [lindex $quiet $slot]
        if {$pin eq "CLK"} {
            # An unmeasured clock pulse discharges the foot first, so that
            # the measured one is that of a clock running with the inputs
            # low.
            foreach level {1 0} {
                Edge timeline CLK $t $fast $level
                set t [expr {$t + $fast + $gap}]
            }
        }
        foreach level {1 0} edge {rise fall} {
            Edge timeline $pin $t $ramp $level
            set end [expr {$t + $ramp + $gap}]
            Measure timeline type pin pin $pin edge $edge from $t to $end
            set t $end
        }
        Measure timeline type level arc quiet at $t level 0
    }
    dict set timeline stop [expr {$t + 0.1}]
    return $timeline
}

# A buffer's two edges fall where a domino cell's CLK edges do.
proc char::buffer_timeline {plan slew window sides pins} {
    variable history_hold
    variable gap
    set ramp [ramp $slew]
    set timeline [Timeline]
    dict set timeline levels A 0
    set t [expr {1.0 + $history_hold + $gap}]
    foreach index {0 1} level {1 0} edge {rise fall} {
        Edge timeline A $t $ramp $level
        set end [expr {$t + $ramp + $window}]
        Measure timeline type delay arc $index pin A edge $edge output $edge at $t
        Measure timeline type slew arc $index edge $edge at $t
        Measure timeline type energy arc $index from $t to $end
        Measure timeline type pin pin A edge $edge from $t to $end
        Measure timeline type level arc $index at $end level $level
        set t $end
    }
    dict set timeline stop [expr {$t + 0.1}]
    return $timeline
}

# leakage states
proc char::leakage_states {plan} {
    set inputs [dict get $plan inputs]
    if {[dict get $plan kind] eq "buffer"} {
        return [list [AllInputs $inputs 0] [AllInputs $inputs 1]]
    }
    set states {}
    foreach clock {0 1} {
        foreach level {0 1} {
            lappend states [dict merge [list CLK $clock] [AllInputs $inputs $level]]
        }
    }
    return $states
}

proc char::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# setup of falling data
#
# Each trial is one cycle.  The previous evaluate was true with every
# input high, so that dyn and every internal node start discharged.  CLK
# falls, the inputs take their precharge state at once, and after a full
# precharge CLK rises with its slew while the pin and any other input that
# the side state drops fall with their own, their 50% points lead ns
# before CLK's.  The other stacks open at CLK's 50% rise, the earliest
# that an input may rise.  The peak of X in that evaluate is measured.
# Every copy follows the same schedule, so that only the falls differ
# between them.
namespace eval char {
    variable setup_discharge 1.0
    variable setup_precharge 3.0
    variable setup_observe 3.0
    variable setup_margin 0.2
}

# Answers the lead bracket of a falling pin, 50% to 50%.  No lead below 0
# is searched, because the Liberty never holds one.  At the top the pin is
# low before CLK starts to rise.
proc char::setup_bracket {data_slew clock_slew} {
    variable setup_margin
    set half [expr {([ramp $data_slew] + [ramp $clock_slew]) / 2.0}]
    return [list 0.0 [expr {$half + $setup_margin}]]
}

# trials are dicts of pin, side, data_slew, clock_slew and lead
proc char::setup_timeline {plan trials} {
    variable fast
    variable gap
    variable setup_discharge
    variable setup_precharge
    variable setup_observe
    set inputs [dict get $plan inputs]
    set timeline [Timeline]
    dict set timeline levels CLK 0
    foreach pin $inputs {
        dict set timeline levels $pin 0
    }
    set t 1.0
    Edge timeline CLK $t $fast 1
    set t [expr {$t + $fast + $gap}]
    set slot 0
    foreach trial $trials {
        dict with trial {}
        if {$lead < 0} {
            error "char: a setup trial has the lead $lead ns, below 0"
        }
        set clock_ramp [ramp $clock_slew]
        set data_ramp [ramp $data_slew]

        # previous evaluate true
        SetInputs timeline $inputs [AllInputs $inputs 1] $t
        set t [expr {$t + $fast + $setup_discharge}]

        # precharge in the side state's precharge vector
        Edge timeline CLK $t $fast 0
        SetInputs timeline $inputs [dict get $side before] $t
        set t [expr {$t + $fast + $setup_precharge}]

        # evaluate with the pins falling and the other stacks opening
        set middle [expr {$t + $clock_ramp / 2.0}]
        Edge timeline CLK $t $clock_ramp 1
        foreach other [falling $side] {
            Edge timeline $other [expr {$middle - $lead - $data_ramp / 2.0}] $data_ramp 0
        }
        foreach other $inputs {
            if {[dict get $side after $other] && ![dict get $side before $other]} {
                Edge timeline $other [expr {$middle - $fast / 2.0}] $fast 1
            }
        }
        set end [expr {$middle + max($clock_ramp, $data_ramp) / 2.0 + $setup_observe}]
        Measure timeline type peak slot $slot from $t to $end
        incr slot
        set t $end
    }
    dict set timeline stop [expr {$t + 0.1}]
    return $timeline
}

# minimum precharge pulse width
#
# Each trial holds one CLK slew and width and runs one cycle for each
# evaluate.  In each cycle every input is high while CLK is high, so that
# dyn and every internal node discharge.  Before the enabling evaluate and
# one evaluate of each stack the inputs fall at CLK's fall, and the
# evaluate's vector rises at CLK's 50% rise.  A late evaluate follows a
# setup side state instead: at CLK's fall the inputs take its precharge
# vector, the inputs that it drops stay high into the precharge and fall
# with one data slew of the setup table, each with its 50% point its
# Liberty setup before CLK's 50% rise, the latest fall that the library
# allows, and its evaluate vector rises at CLK's 50% rise.  A dropped
# evaluate holds every input high into the precharge, as another domino
# stage does for one precharge delay, and drops each at a delay after
# CLK's 50% fall, or at its setup with the fastest data slew where that
# is sooner.  The inputs high in its stack rise again at CLK's 50% rise
# where their fall has ended by then, and stay high where it has not.
# The enabling evaluate is right when dyn ends below 10% of VDD and X
# above half of it, which at the heaviest load may still be rising.  Any
# other is right when X, once it has fallen below 10% of VDD, stays below
# VDD/4 to the end and dyn ends high.  CLK rises at the same time in
# every copy, longest after the start of its fall in the copy with the
# longest pulse.
namespace eval char {
    variable pulse_discharge 10.0
    variable pulse_observe 5.0
}

# trials are dicts of slew, width and longest; evaluates are dicts of kind
# and vector, for a dropped evaluate with its delay as drop and, where
# its margin is measured instead of its verdict, margin, or for a late
# evaluate of kind, side and the row of its data slew; setups holds the
# setup of each pin by data slew and CLK slew, as the characteriser found
# them
proc char::pulse_timeline {plan trials evaluates setups} {
    variable fast
    variable gap
    variable pulse_discharge
    variable pulse_observe
    variable pulse_slews
    set inputs [dict get $plan inputs]
    set timeline [Timeline]
    dict set timeline levels CLK 0
    foreach pin $inputs {
        dict set timeline levels $pin 0
    }
    SetInputs timeline $inputs [AllInputs $inputs 1] 1.0
    set t [expr {1.0 + $gap}]
    Edge timeline CLK $t $fast 1
    set t [expr {$t + $fast}]
    set slot 0
    foreach trial $trials {
        dict with trial {}
        set ramp [ramp $slew]
        set column [lsearch -exact -real $pulse_slews $slew]
        foreach evaluate $evaluates {
            set kind [dict get $evaluate kind]

            # previous evaluate true
            SetInputs timeline $inputs [AllInputs $inputs 1] $t
            set t [expr {$t + $fast + $pulse_discharge}]

            # The low pulse.  X must have settled within 1% of VDD first: at
            # the heaviest load a pulse after X at 98% is right where one
            # after a settled X is not.
            Measure timeline type level arc pulse at $t level 1 within 0.01
            set rise [expr {$t + $ramp / 2.0 + $longest}]
            set fall [expr {$rise - $width}]
            Pulse timeline CLK [expr {$fall - $ramp / 2.0}] $ramp $width
            if {[dict exists $evaluate side]} {
                set side [dict get $evaluate side]
                set row [dict get $evaluate row]
                if {$column < 0} {
                    error "char: pulse slew $slew ns has no column in the setup table"
                }
                set data_ramp [ramp [lindex $pulse_slews $row]]
                SetInputs timeline $inputs [dict get $side before] [expr {$fall - $fast / 2.0}]
                foreach pin [falling $side] {
                    if {![dict exists $setups $pin $row $column]} {
                        error "char: no setup of $pin at data slew [lindex $pulse_slews $row] ns and CLK slew $slew ns for the late evaluate"
                    }
                    set lead [setup_value [dict get $setups $pin $row $column]]
                    Edge timeline $pin [expr {$rise - $lead - $data_ramp / 2.0}] $data_ramp 0
                }
                foreach pin $inputs {
                    if {[dict get $side after $pin] && ![dict get $side before $pin]} {
                        Edge timeline $pin [expr {max($rise - $fast / 2.0, $fall + $fast)}] $fast 1
                    }
                }
            } elseif {[dict exists $evaluate drop]} {
                if {$column < 0} {
                    error "char: pulse slew $slew ns has no column in the setup table"
                }
                set vector [dict get $evaluate vector]
                foreach pin $inputs {
                    if {![dict exists $setups $pin 0 $column]} {
                        error "char: no setup of $pin at data slew [lindex $pulse_slews 0] ns and CLK slew $slew ns for the dropped evaluate"
                    }
                    set middle [expr {min($fall + [dict get $evaluate drop], $rise - [setup_value [dict get $setups $pin 0 $column]])}]
                    if {![dict get $vector $pin]} {
                        Edge timeline $pin [expr {$middle - $fast / 2.0}] $fast 0
                    } elseif {$middle + $fast < $rise} {
                        Edge timeline $pin [expr {$middle - $fast / 2.0}] $fast 0
                        Edge timeline $pin [expr {$rise - $fast / 2.0}] $fast 1
                    }
                }
            } else {
                SetInputs timeline $inputs [AllInputs $inputs 0] [expr {$fall - $fast / 2.0}]
                SetInputs timeline $inputs [dict get $evaluate vector] [expr {max($rise - $fast / 2.0, $fall + $fast)}]
            }
            set end [expr {$rise + $ramp / 2.0 + $pulse_observe}]
            if {$kind eq "enabling"} {
                Measure timeline type final slot $slot kind $kind at $end
            } elseif {[dict exists $evaluate margin]} {
                Measure timeline type margin slot $slot kind $kind from $t to $end
            } else {
                Measure timeline type kept slot $slot kind $kind from $t to $end
            }
            set t [expr {$end + $gap}]
        }
        incr slot
    }
    dict set timeline stop [expr {$t + 0.1}]
    return $timeline
}
