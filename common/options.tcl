# The option loop, sourced into the namespace of a tool, whose usage
# procedure fails with the tool's usage.

# Answers defaults, a dict of each option and its value, with the values
# that arguments give.  A flag takes no value and is 1 when given, else 0.
# An unknown option, or one without its value, calls usage.
proc read_options {arguments defaults {flags {}}} {
    set options $defaults
    foreach flag $flags {
        dict set options $flag 0
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments key]
        if {$key in $flags} {
            dict set options $key 1
            continue
        }
        if {![dict exists $defaults $key] || [llength $arguments] == 0} {
            usage
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    return $options
}
