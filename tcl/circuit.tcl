namespace eval otkeep {}

# expression parser
#
# The grammar is the usual one: | binds looser than &, parentheses group,
# and an input is a letter followed by letters and digits.

proc otkeep::tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z][A-Za-z0-9]*)(.*)$} $rest -> name rest]} {
            lappend tokens $name
        } elseif {[regexp {^([&|()])(.*)$} $rest -> symbol rest]} {
            lappend tokens $symbol
        } else {
            error "otkeep: malformed expression '$text': unexpected '[string index $rest 0]'"
        }
        set rest [string trimleft $rest]
    }
    if {[llength $tokens] == 0} {
        error "otkeep: malformed expression '$text': it is empty"
    }
    return $tokens
}

proc otkeep::parse_expression {text} {
    set tokens [tokens $text]
    set position 0
    set tree [ParseOr $text $tokens position]
    if {$position != [llength $tokens]} {
        error "otkeep: malformed expression '$text': unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc otkeep::ParseOr {text tokens positionName} {
    upvar $positionName position
    return [ParseChain $text $tokens position | or ParseAnd]
}

proc otkeep::ParseAnd {text tokens positionName} {
    upvar $positionName position
    return [ParseChain $text $tokens position & and ParseFactor]
}

proc otkeep::ParseChain {text tokens positionName symbol kind inner} {
    upvar $positionName position
    set terms [list [$inner $text $tokens position]]
    while {[lindex $tokens $position] eq $symbol} {
        incr position
        lappend terms [$inner $text $tokens position]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [list $kind {*}$terms]
}

proc otkeep::ParseFactor {text tokens positionName} {
    upvar $positionName position
    set token [lindex $tokens $position]
    if {$token eq "("} {
        incr position
        set tree [ParseOr $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "otkeep: malformed expression '$text': missing ')'"
        }
        incr position
        return $tree
    }
    if {[regexp {^[A-Za-z][A-Za-z0-9]*$} $token]} {
        incr position
        return [list input $token]
    }
    if {$token eq ""} {
        error "otkeep: malformed expression '$text': it ends too soon"
    }
    error "otkeep: malformed expression '$text': unexpected '$token'"
}

proc otkeep::expression_inputs {tree} {
    if {[lindex $tree 0] eq "input"} {
        return [list [lindex $tree 1]]
    }
    set names {}
    foreach branch [lrange $tree 1 end] {
        lappend names {*}[expression_inputs $branch]
    }
    return $names
}

# series-parallel network
#
# Each edge is {input top bottom}.  Series factors run from top to bottom
# in the order written and get internal nodes n1, n2 and so on.

proc otkeep::network {tree top bottom} {
    set counter 0
    return [NetworkEdges $tree $top $bottom counter]
}

proc otkeep::NetworkEdges {tree top bottom counterName} {
    upvar $counterName counter
    switch -- [lindex $tree 0] {
        input {
            return [list [list [lindex $tree 1] $top $bottom]]
        }
        or {
            set edges {}
            foreach branch [lrange $tree 1 end] {
                lappend edges {*}[NetworkEdges $branch $top $bottom counter]
            }
            return $edges
        }
        and {
            set edges {}
            set factors [lrange $tree 1 end]
            set upper $top
            foreach factor [lrange $factors 0 end-1] {
                set lower n[incr counter]
                lappend edges {*}[NetworkEdges $factor $upper $lower counter]
                set upper $lower
            }
            lappend edges {*}[NetworkEdges [lindex $factors end] $upper $bottom counter]
            return $edges
        }
    }
}

# options and sizes

# A keeper is a form with its width and length.  W/L names the single pfet
# gated by X, and split:W/L the short pfet gated by X in series with a pfet
# of length L gated by VGND, both W wide.
proc otkeep::parse_keeper {text} {
    variable keeper_forms
    set form single
    set size $text
    if {[regexp {^([^:/]*):(.*)$} $text -> form size]} {
        if {$form ni $keeper_forms} {
            error "otkeep: unknown keeper form '$form' in -keeper '$text'; use W/L for the single pfet or split:W/L"
        }
    }
    if {![regexp {^([0-9]*\.?[0-9]+)/([0-9]*\.?[0-9]+)$} $size -> width length]} {
        error "otkeep: malformed -keeper '$text'; give the width and length in um as W/L or split:W/L, for example 0.84/0.65"
    }
    return [list $form [expr {double($width)}] [expr {double($length)}]]
}

proc otkeep::format_keeper {keeper} {
    lassign $keeper form width length
    set size [format_um $width]/[format_um $length]
    return [expr {$form eq "single" ? $size : "$form:$size"}]
}

proc otkeep::cell_options {base arguments} {
    set entry [entry $base]
    set drives [dict keys [dict get $entry drives]]
    set options [dict create drive [lindex $drives 0] keeper {} orient best study {}]
    if {[llength $arguments] % 2 != 0} {
        error "otkeep: options of '$base' come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        switch -- $option {
            -drive {
                if {![string is integer -strict $value] || $value ni $drives} {
                    error "otkeep: bad drive '$value' for $base; the catalogue has [join $drives {, }]"
                }
                dict set options drive $value
            }
            -keeper {
                if {[dict get $entry kind] ne "domino"} {
                    error "otkeep: $base has no keeper"
                }
                dict set options keeper [parse_keeper $value]
            }
            -orient {
                if {[dict get $entry kind] ne "domino"} {
                    error "otkeep: $base has no pull-down to orient"
                }
                if {$value ni {best flip}} {
                    error "otkeep: bad -orient '$value'; use best or flip"
                }
                dict set options orient $value
            }
            -study {
                if {![regexp {^[a-z0-9_]+$} $value]} {
                    error "otkeep: bad -study '$value'; use lower-case letters, digits and underscores"
                }
                dict set options study $value
            }
            default {
                error "otkeep: unknown option '$option'; use -drive, -keeper, -orient or -study"
            }
        }
    }
    return $options
}

proc otkeep::format_um {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# circuit builder
#
# The circuit is the one source of the schematic and of the layout's
# devices.  It refuses a bad size here, before Magic draws anything.

proc otkeep::circuit {base args} {
    variable narrowest
    variable shortest
    variable keeper_shortest

    set entry [entry $base]
    set options [cell_options $base $args]
    set drive [dict get $options drive]
    set sizes [dict get $entry drives $drive]
    set name [full_name $base $drive]
    set inputs [dict get $entry inputs]

    set devices {}
    switch -- [dict get $entry kind] {
        domino {
            set fingers [dict get $sizes fingers]
            set keeper [dict get $options keeper]
            if {$keeper eq ""} {
                set keeper [dict get $sizes keeper]
            }
            lassign $keeper keeper_form keeper_width keeper_length
            if {$keeper_length < $keeper_shortest} {
                error "otkeep: keeper length [format_um $keeper_length] um is under [format_um $keeper_shortest] um, where the ss model of a narrow hvt pfet is not monotonic in L"
            }

            set cover [pulldown_cover [dict get $entry pulldown] [dict get $options orient] $fingers]
            if {[dict get $options orient] eq "flip"} {
                append name _flip
            }
            if {[dict get $options study] ne ""} {
                append name _[dict get $options study]
            }

            # each pull-down finger is a device of its own, with its own nodes
            set edges {}
            foreach input $inputs {
                for {set finger 1} {$finger <= $fingers} {incr finger} {
                    set edge_name [expr {$fingers > 1 ? "${input}_$finger" : $input}]
                    set edge [lsearch -inline -index 0 [dict get $cover edges] $edge_name]
                    lappend edges $edge
                    lassign $edge -> top bottom
                    lappend devices [Device pulldown_$edge_name n $top $input $bottom [dict get $sizes pulldown] $shortest 1 pulldown]
                }
            }
            lassign [dict get $sizes inverter] inverter_p inverter_n
            lappend devices [Device foot n foot CLK VGND [dict get $sizes foot] $shortest $fingers foot]
            lappend devices [Device precharge p dyn CLK VPWR [dict get $sizes precharge] $shortest 1 precharge]
            if {$keeper_form eq "single"} {
                lappend devices [Device keeper p dyn X VPWR $keeper_width $keeper_length 1 keeper]
            } else {
                lappend devices [Device keeper p dyn X keep $keeper_width $shortest 1 keeper]
                lappend devices [Device keeper_long p keep VGND VPWR $keeper_width $keeper_length 1 keeper]
            }
            lappend devices [Device inverter_p p X dyn VPWR $inverter_p $shortest $fingers inverter]
            lappend devices [Device inverter_n n X dyn VGND $inverter_n $shortest $fingers inverter]
            set internal [expr {$keeper_form eq "single" ? {dyn foot} : {dyn foot keep}}]
            foreach edge $edges {
                foreach node [lrange $edge 1 2] {
                    if {$node ni $internal} {
                        lappend internal $node
                    }
                }
            }
            set pulldown $edges
            set strips [dict get $cover strips]
        }
        buffer {
            lassign [dict get $sizes stage1] stage1_p stage1_n
            lassign [dict get $sizes stage2] stage2_p stage2_n
            set fingers [dict get $sizes fingers]
            lappend devices [Device stage1_p p mid A VPWR $stage1_p $shortest 1 stage1]
            lappend devices [Device stage1_n n mid A VGND $stage1_n $shortest 1 stage1]
            lappend devices [Device stage2_p p X mid VPWR $stage2_p $shortest $fingers stage2]
            lappend devices [Device stage2_n n X mid VGND $stage2_n $shortest $fingers stage2]
            set internal {mid}
            set pulldown {}
            set strips {}
            set keeper {}
        }
    }

    foreach device $devices {
        set width [dict get $device w]
        set length [dict get $device l]
        if {$width < $narrowest - 1e-9} {
            error "otkeep: device [dict get $device name] of $name is [format_um $width] um wide, under the [format_um $narrowest] um that the nfet_01v8 and pfet_01v8_hvt models and the gencell allow"
        }
        if {$length < $shortest - 1e-9} {
            error "otkeep: device [dict get $device name] of $name is [format_um $length] um long, under [format_um $shortest] um"
        }
    }

    set ports [concat [lsort [concat $inputs [expr {[dict get $entry kind] eq "domino" ? "CLK" : ""}]]] {VGND VNB VPB VPWR X}]
    return [dict create name $name base $base drive $drive kind [dict get $entry kind] \
        function [dict get $entry function] inputs $inputs ports $ports internal $internal \
        devices $devices pulldown $pulldown strips $strips keeper $keeper]
}

proc otkeep::Device {name type drain gate source width length fingers role} {
    if {$type eq "n"} {
        set model sky130_fd_pr__nfet_01v8
        set bulk VNB
    } else {
        set model sky130_fd_pr__pfet_01v8_hvt
        set bulk VPB
    }
    return [dict create name $name type $type model $model d $drain g $gate s $source b $bulk \
        w [expr {double($width)}] l [expr {double($length)}] fingers $fingers role $role]
}

# schematic
#
# Written from the circuit, never from the layout.  Each finger is its own
# device, as drawn.

proc otkeep::schematic {circuit} {
    set lines [list ".subckt [dict get $circuit name] [join [dict get $circuit ports]]"]
    foreach device [dict get $circuit devices] {
        for {set finger 1} {$finger <= [dict get $device fingers]} {incr finger} {
            set instance X[dict get $device name]
            if {[dict get $device fingers] > 1} {
                append instance _$finger
            }
            lappend lines [format "%s %s %s %s %s %s w=%s l=%s" $instance \
                [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
                [dict get $device model] [format_um [dict get $device w]] [format_um [dict get $device l]]]
        }
    }
    lappend lines ".ends [dict get $circuit name]"
    return [join $lines \n]\n
}
