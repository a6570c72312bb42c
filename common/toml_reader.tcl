# TOML, as far as the project's configuration uses it, sourced into the
# namespace of a check, whose fail, read_text and line_of procedures report
# its errors.

# Answers a list of {kind name values}, kind being top, table or array,
# one element for every [table] and every [[array]] entry.  Inline
# tables, dotted keys and dates are refused.
proc read_toml {path} {
    set text [read_text $path]
    set entries {}
    set kind top
    set name ""
    set values [dict create]
    set at 0
    set length [string length $text]
    while {$at < $length} {
        regexp -start $at -indices {\A[ \t\r]*(?:#[^\n]*)?} $text blank
        set at [expr {[lindex $blank 1] + 1}]
        if {$at >= $length} break
        if {[string index $text $at] eq "\n"} {
            incr at
            continue
        }
        set line [line_of $text $at]
        if {[regexp -start $at -indices {\A\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\]} $text match header]} {
            lappend entries [list $kind $name $values]
            set kind array
            set name [string range $text {*}$header]
            set values [dict create]
            set at [expr {[lindex $match 1] + 1}]
        } elseif {[regexp -start $at -indices {\A\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]} $text match header]} {
            lappend entries [list $kind $name $values]
            set kind table
            set name [string range $text {*}$header]
            set values [dict create]
            set at [expr {[lindex $match 1] + 1}]
        } elseif {[regexp -start $at -indices {\A([A-Za-z0-9_-]+)[ \t]*=[ \t]*} $text match key]} {
            set key [string range $text {*}$key]
            set at [expr {[lindex $match 1] + 1}]
            set value [toml_value $text at $path]
            if {[dict exists $values $key]} {
                fail "$path line $line sets $key a second time"
            }
            dict set values $key $value
        } else {
            fail "$path line $line is unreadable: [lindex [split [string range $text $at end] \n] 0]"
        }
        if {![regexp -start $at -indices {\A[ \t\r]*(?:#[^\n]*)?(?:\n|$)} $text rest]} {
            fail "$path line $line has more after its value: [lindex [split [string range $text $at end] \n] 0]"
        }
        set at [expr {[lindex $rest 1] + 1}]
    }
    lappend entries [list $kind $name $values]
    return $entries
}

# Reads one value at the index in the variable named by position, and
# moves it past the value.  Arrays may span lines.
proc toml_value {text position path} {
    upvar 1 $position at
    set line [line_of $text $at]
    set character [string index $text $at]
    if {[regexp -start $at -indices {\A"((?:[^"\\\n]|\\.)*)"} $text match body]} {
        set at [expr {[lindex $match 1] + 1}]
        return [subst -nocommands -novariables [string range $text {*}$body]]
    }
    if {[regexp -start $at -indices {\A'([^'\n]*)'} $text match body]} {
        set at [expr {[lindex $match 1] + 1}]
        return [string range $text {*}$body]
    }
    if {[regexp -start $at -indices {\A(?:true|false|[-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?)(?=[\s,\]#]|$)} $text match]} {
        set at [expr {[lindex $match 1] + 1}]
        return [string map {_ ""} [string range $text {*}$match]]
    }
    if {$character eq "\["} {
        incr at
        set items {}
        while 1 {
            regexp -start $at -indices {\A(?:\s|#[^\n]*)*} $text blank
            set at [expr {[lindex $blank 1] + 1}]
            if {$at >= [string length $text]} {
                fail "$path: the array of line $line never closes"
            }
            if {[string index $text $at] eq "\]"} {
                incr at
                return $items
            }
            lappend items [toml_value $text at $path]
            regexp -start $at -indices {\A(?:\s|#[^\n]*)*,?} $text blank
            set at [expr {[lindex $blank 1] + 1}]
        }
    }
    fail "$path line $line holds a value that this reader does not take: [lindex [split [string range $text $at end] \n] 0]"
}

proc toml_array {entries name} {
    set found {}
    foreach entry $entries {
        lassign $entry kind header values
        if {$kind eq "array" && $header eq $name} {
            lappend found $values
        }
    }
    return $found
}

# Answers the process, vdd and temp of the [[corner]] of a limits file
# named name.
proc corner_of {path name} {
    foreach values [toml_array [read_toml $path] corner] {
        if {[dict get $values name] eq $name} {
            return [dict create process [dict get $values process] vdd [dict get $values vdd] temp [dict get $values temp]]
        }
    }
    fail "$path has no \[\[corner\]\] named $name"
}
