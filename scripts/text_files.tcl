# Reading and writing whole files, sourced into the namespace of a check,
# whose fail procedure reports a missing file.

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
