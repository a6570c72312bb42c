set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval otkeep {}
foreach part {catalogue circuit} {
    source [file join $root tcl $part.tcl]
}
foreach part {limits plan timeline session worker liberty models} {
    source [file join $root char $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh char/characterise.tcl ?-j N? ?--corners \"NAME ...\"? ?--out DIR?"
    exit 2
}

proc library_cells {path} {
    if {![file exists $path]} {
        error "char: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cells\s*=\s*\[(.*)\]\s*$} $text -> list]} {
        error "char: $path has no cells list"
    }
    return [regexp -all -inline {[A-Za-z0-9_]+} $list]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

set options [dict create -j [exec nproc] --corners {} --out lib --work build/char \
    --extracted build/extracted --limits signoff/otkeep.limits.toml --config signoff/otkeep.toml --cells {} --worker {}]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage
    }
    dict set options $key $value
}
if {[llength $argv] % 2} {
    usage
}
cd $root

set corners [char::read_corners [dict get $options --limits]]
set names [dict get $options --corners]
if {$names eq ""} {
    set names [lmap corner $corners {dict get $corner name}]
}
foreach name $names {
    char::corner $corners $name
}
set cells [library_cells [dict get $options --config]]
if {[dict get $options --cells] ne ""} {
    set cells [dict get $options --cells]
}
set plans [lmap cell $cells {char::cell_plan $cell}]
set work [dict get $options --work]

# one cell at one corner, in a worker process
set worker [dict get $options --worker]
if {$worker ne ""} {
    lassign $worker name cell
    set folder [file join $work $name $cell]
    file delete -force $folder
    set start [clock milliseconds]
    set results [char::run_corner [char::corner $corners $name] [list [char::cell_plan $cell]] $folder [dict get $options --extracted]]
    write_file [file join $folder results.tcl] [list set results $results]\n
    puts "$name $cell: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    exit 0
}

# workers side by side, at most -j at a time
set jobs [dict get $options -j]
if {![string is integer -strict $jobs] || $jobs < 1} {
    error "char: -j wants a positive count, not $jobs"
}
# A worker's time grows with its netlist and its count of inputs, and the
# longest start first, so that none starts last.
set sized {}
foreach cell $cells plan $plans {
    set path [file join [dict get $options --extracted] $cell.spice]
    set size [expr {[file exists $path] ? [file size $path] : 0}]
    lappend sized [list $cell [expr {$size * [llength [dict get $plan inputs]]}]]
}
set waiting {}
foreach entry [lsort -integer -decreasing -index 1 $sized] {
    foreach name $names {
        lappend waiting [list $name [lindex $entry 0]]
    }
}
set running {}
set failed {}
proc finished {channel name} {
    global running failed done
    if {[gets $channel line] >= 0} {
        puts "  $line"
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed [join $name /]
        puts stderr "[join $name /] failed:\n$message"
    }
    dict unset running $name
    set done 1
}
while {[llength $waiting] > 0 || [dict size $running] > 0} {
    while {[llength $waiting] > 0 && [dict size $running] < $jobs} {
        set name [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set command [list [info nameofexecutable] [info script] --worker $name]
        foreach key {--work --extracted --limits --config --cells} {
            lappend command $key [dict get $options $key]
        }
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $name]
        dict set running $name $channel
    }
    vwait done
}
if {[llength $failed] > 0} {
    puts stderr "char: failed: [join $failed {, }]"
    exit 1
}

# libraries
set lefs {}
foreach cell $cells {
    dict set lefs $cell [file join lef $cell.lef]
}
foreach name $names {
    set merged {}
    foreach cell $cells {
        set results {}
        source [file join $work $name $cell results.tcl]
        dict set merged corner [dict get $results corner]
        dict set merged cells $cell [dict get $results cells $cell]
    }
    set path [file join [dict get $options --out] otkeep__$name.lib]
    write_file $path [char::liberty $merged $plans $lefs]
    puts "wrote $path"
}
