namespace eval char {
    variable chunk 40
    variable chunk_bytes 16000
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ngspice in pipe mode
#
# One session holds one corner's circuit with its models loaded once.
# Every command is followed by an echo of a marker, and the reply is read
# up to that marker, so that a dead or hung reader shows as end of file.

proc char::open_session {deck folder log} {
    set here [pwd]
    cd $folder
    set status [catch {open [list |ngspice -p [file tail $deck] 2>@1] r+} channel]
    cd $here
    if {$status} {
        error "char: ngspice does not start: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel count 0 log [open $log w]]
    set reply [send session "echo ready"]
    check_reply $reply "loading [file tail $deck]"
    return $session
}

proc char::send {sessionName commands} {
    upvar $sessionName session
    variable chunk
    variable chunk_bytes
    set reply {}
    set part {}
    set bytes 0
    foreach line [split $commands \n] {
        if {[llength $part] > 0 && ([llength $part] >= $chunk || $bytes + [string length $line] > $chunk_bytes)} {
            lappend reply {*}[SendChunk session $part]
            set part {}
            set bytes 0
        }
        lappend part $line
        incr bytes [string length $line]
    }
    if {[llength $part] > 0} {
        lappend reply {*}[SendChunk session $part]
    }
    return $reply
}

# Sends a few commands and reads their reply before the next, because
# ngspice echoes each command and stops reading while its own output pipe
# is full.  A chunk holds at most chunk lines and, beyond its first line,
# chunk_bytes characters.
proc char::SendChunk {sessionName lines} {
    upvar $sessionName session
    set channel [dict get $session channel]
    set log [dict get $session log]
    dict incr session count
    set marker "@@reply[dict get $session count]"
    foreach command $lines {
        puts $log "> $command"
        puts $channel $command
    }
    puts $channel "echo $marker"
    set reply {}
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            return $reply
        }
        puts $log $line
        lappend reply $line
    }
    error "char: ngspice ended before answering; see [file tail [dict get $session log]]"
}

proc char::close_session {sessionName} {
    upvar $sessionName session
    set channel [dict get $session channel]
    catch {puts $channel quit}
    catch {close $channel}
    close [dict get $session log]
}

# Fails on any line that ngspice marks as an error or an abort.
proc char::check_reply {reply what} {
    foreach line $reply {
        if {[regexp -nocase {error|aborted|too small|singular|cannot|unknown|no such} $line]} {
            error "char: ngspice failed while $what: [string trim $line]"
        }
    }
}

# Answers a dict of every measure that the reply prints, by name.  A line
# that names a measure and holds no number fails.
proc char::measures {reply} {
    variable number
    set found [dict create]
    foreach line $reply {
        if {[regexp {^ngspice \d+ ->} $line]} continue
        if {[regexp "^(m\\d+)\\s+=\\s+($number)(\\s|\$)" $line -> name value]} {
            dict set found $name $value
        } elseif {[regexp {^(m\d+)\s*=} $line -> name]} {
            error "char: unreadable measure line: $line"
        }
    }
    return $found
}
