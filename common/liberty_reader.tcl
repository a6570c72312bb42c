# Liberty reading, sourced into the namespace of a check, whose fail and
# read_text procedures report its errors.

variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

proc line_of {text index} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$index - 1}]]] + 1}]
}

proc decimal {text} {
    variable number
    return [regexp -- $number $text]
}

# Answers the library group.  A group is a dict of its type, args, line,
# simple attributes, complex attributes {name args line} and groups.
proc read_liberty {path} {
    return [parse_liberty [read_text $path] $path]
}

proc parse_liberty {text path} {
    variable tokens
    variable at
    variable source
    variable last_line

    # Blank out comments and line continuations character for character,
    # so that every token keeps its line for the messages.
    set start 0
    while {[set open [string first /* $text $start]] >= 0} {
        set close [string first */ $text [expr {$open + 2}]]
        if {$close < 0} {
            fail "$path: the comment at line [line_of $text $open] never ends"
        }
        set blank [regsub -all {[^\n]} [string range $text $open [expr {$close + 1}]] " "]
        set text [string replace $text $open [expr {$close + 1}] $blank]
        set start [expr {$close + 2}]
    }
    set text [regsub -all {\\(?=[ \t\r]*\n)} $text " "]

    set tokens {}
    set line 1
    set previous 0
    foreach span [regexp -all -inline -indices {"[^"\n]*"|[(){}:;,]|[^\s(){}:;,"]+|"} $text] {
        lassign $span first last
        incr line [regexp -all \n [string range $text $previous [expr {$first - 1}]]]
        set previous $first
        lappend tokens [list [string range $text $first $last] $line]
    }
    set at 0
    set source $path
    set last_line [expr {$line + [regexp -all \n [string range $text $previous end]]}]

    set top [parse_body ""]
    set libraries [dict get $top groups]
    if {[llength $libraries] != 1 || [dict get [lindex $libraries 0] type] ne "library"
            || [dict size [dict get $top attributes]] > 0 || [llength [dict get $top complex]] > 0} {
        fail "$path does not hold one library group and nothing else"
    }
    return [lindex $libraries 0]
}

proc token_line {} {
    variable tokens
    variable at
    variable last_line
    if {$at >= [llength $tokens]} {
        return $last_line
    }
    return [lindex $tokens $at 1]
}

proc take {} {
    variable tokens
    variable at
    variable source
    if {$at >= [llength $tokens]} {
        fail "$source ends in the middle of a statement at line [token_line]; the file is truncated"
    }
    set token [lindex $tokens $at 0]
    incr at
    return $token
}

# a name or a value, without its quotes
proc word {what} {
    variable source
    variable last_line
    set line [token_line]
    set token [take]
    if {$token eq "\""} {
        if {$line == $last_line} {
            fail "$source ends inside a string at line $line; the file is truncated"
        }
        fail "$source line $line: a string that does not end on its line"
    }
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    if {$token in {( ) \{ \} : ; ,}} {
        fail "$source line $line: '$token' where $what should be"
    }
    return $token
}

proc expect {wanted after} {
    variable source
    set line [token_line]
    set token [take]
    if {$token ne $wanted} {
        fail "$source line $line: '$token' where '$wanted' should follow $after"
    }
}

proc parse_body {within} {
    variable tokens
    variable at
    variable source
    set body [dict create attributes [dict create] complex {} groups {}]
    while 1 {
        if {$at >= [llength $tokens]} {
            if {$within eq ""} {
                return $body
            }
            fail "$source ends inside $within; the file is truncated"
        }
        set line [token_line]
        if {[lindex $tokens $at 0] eq "\}"} {
            incr at
            if {$within eq ""} {
                fail "$source line $line: a closing brace with no group open"
            }
            return $body
        }
        set name [word "a name"]
        set after [take]
        if {$after eq ":"} {
            set value [word "the value of $name"]
            expect ";" "$name : $value"
            if {[dict exists $body attributes $name]} {
                fail "$source line $line sets $name a second time in its group"
            }
            dict set body attributes $name $value
        } elseif {$after eq "("} {
            set arguments {}
            if {[lindex $tokens $at 0] eq ")"} {
                incr at
            } else {
                while 1 {
                    lappend arguments [word "an argument of $name"]
                    set separator [take]
                    if {$separator eq ")"} break
                    if {$separator ne ","} {
                        fail "$source line $line: '$separator' in the arguments of $name"
                    }
                }
            }
            set opening [take]
            if {$opening eq "\{"} {
                set group [parse_body "$name ([join $arguments {, }]) of line $line"]
                dict set group type $name
                dict set group args $arguments
                dict set group line $line
                dict lappend body groups $group
            } elseif {$opening eq ";"} {
                dict lappend body complex [list $name $arguments $line]
            } else {
                fail "$source line $line: '$opening' after $name (...), where '\{' or ';' should be"
            }
        } else {
            fail "$source line $line: '$after' after $name, where ':' or '(' should be"
        }
    }
}

proc attribute {group name} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return ""
}

proc groups {group type {arguments *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($arguments eq "*" || [dict get $child args] eq $arguments)} {
            lappend found $child
        }
    }
    return $found
}

proc only {found what where} {
    if {[llength $found] == 0} {
        fail "$where has no $what"
    }
    if {[llength $found] > 1} {
        fail "$where has [llength $found] $what, the check takes one"
    }
    return [lindex $found 0]
}

# the arguments of the one complex attribute of that name, as rows of numbers
proc table_rows {group name where} {
    set found {}
    foreach complex [dict get $group complex] {
        if {[lindex $complex 0] eq $name} {
            lappend found $complex
        }
    }
    set rows {}
    foreach text [lindex [only $found $name $where] 1] {
        set row {}
        foreach item [split $text ,] {
            set item [string trim $item]
            if {![decimal $item]} {
                fail "$where: $name holds '$item', not a number"
            }
            lappend row $item
        }
        lappend rows $row
    }
    return $rows
}

proc table_index {group name where} {
    set rows [table_rows $group $name $where]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] == 0} {
        fail "$where: $name is not one list of numbers"
    }
    return [lindex $rows 0]
}

# ns and pF, as the kit's Liberty states them
proc check_units {library path} {
    if {[attribute $library time_unit] ne "1ns"} {
        fail "$path states time_unit '[attribute $library time_unit]', the check reads ns"
    }
    set found {}
    foreach complex [dict get $library complex] {
        if {[lindex $complex 0] eq "capacitive_load_unit"} {
            lappend found [lindex $complex 1]
        }
    }
    lassign [only $found capacitive_load_unit $path] scale unit
    if {![decimal $scale] || $scale != 1 || [string tolower $unit] ne "pf"} {
        fail "$path states capacitive_load_unit ($scale, $unit), the check reads pF"
    }
}

# Answers the delay table of the cell's X pin against CLK, or another
# related pin, cell_rise or cell_fall, as its slews, its loads and its
# rows of values, each row holding a value for every load.
proc clock_table {library path cell table {related CLK}} {
    set where "$path, cell $cell"
    set group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set pin [only [groups $group pin X] "pin (X)" $where]
    set found {}
    foreach timing [groups $pin timing] {
        if {[attribute $timing related_pin] eq $related && [llength [groups $timing $table]] > 0} {
            lappend found $timing
        }
    }
    set timing [only $found "timing group related to $related with a $table" "$where, pin X"]
    set where "$where, pin X, $table"
    set group [only [groups $timing $table] $table "$path, cell $cell, pin X"]
    set slews [table_index $group index_1 $where]
    set loads [table_index $group index_2 $where]
    set rows [table_rows $group values $where]
    if {[llength $rows] != [llength $slews]} {
        fail "$where has [llength $rows] rows of values for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            fail "$where has a row of [llength $row] values for [llength $loads] loads"
        }
    }
    return [dict create slews $slews loads $loads rows $rows where $where]
}

# Answers the setup_rising fall_constraint of a data pin as its data
# slews, CLK slews and rows of setups, one row for each data slew.
proc setup_table {library path cell pin} {
    set where "$path, cell $cell"
    set cell_group [only [groups $library cell [list $cell]] "cell ($cell)" $path]
    set group [only [groups $cell_group pin [list $pin]] "pin ($pin)" $where]
    set where "$where, pin $pin"
    set found {}
    foreach timing [groups $group timing] {
        if {[attribute $timing related_pin] eq "CLK" && [attribute $timing timing_type] eq "setup_rising"} {
            lappend found $timing
        }
    }
    set timing [only $found "setup_rising timing group related to CLK" $where]
    set where "$where, setup_rising"
    set constraint [only [groups $timing fall_constraint] fall_constraint $where]
    set where "$where fall_constraint"
    set data [table_index $constraint index_1 $where]
    set clock [table_index $constraint index_2 $where]
    set rows [table_rows $constraint values $where]
    if {[llength $rows] != [llength $data]} {
        fail "$where has [llength $rows] rows of values for [llength $data] data slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $clock]} {
            fail "$where has a row of [llength $row] values for [llength $clock] CLK slews"
        }
        foreach value $row {
            if {$value < 0} {
                fail "$where holds a setup of $value ns, below 0"
            }
        }
    }
    foreach slew [concat $data $clock] {
        if {$slew <= 0} {
            fail "$where has a slew of $slew ns"
        }
    }
    return [dict create data_slews $data clock_slews $clock rows $rows]
}
