# The job pool, sourced into the namespace of a tool.

# Runs each job, a dict of name, start and log, at most workers at a time
# in the order given.  start is a script, run in the tool's namespace, that
# starts the job and answers the pipe of its output, which is copied into
# the file log.  Once a job has failed to start or has ended with an error,
# no other starts, and the running ones are waited for.  Answers by name
# the status (0 or 1), message and seconds of every job that was started.
proc run_jobs {jobs workers} {
    variable pool
    if {![string is integer -strict $workers] || $workers < 1} {
        fail "the job pool wants a positive count of workers, not '$workers'"
    }
    set pool [dict create running 0 ended {}]
    set results [dict create]
    set waiting $jobs
    set failed 0
    while 1 {
        while {!$failed && [dict get $pool running] < $workers && [llength $waiting] > 0} {
            set waiting [lassign $waiting job]
            set name [dict get $job name]
            set started [clock milliseconds]
            if {[catch {namespace eval [namespace current] [dict get $job start]} pipe]} {
                dict set results $name [dict create status 1 message $pipe seconds 0.0]
                set failed 1
                continue
            }
            if {[catch {open [dict get $job log] w} log]} {
                catch {close $pipe}
                dict set results $name [dict create status 1 message "its log could not be opened: $log" seconds 0.0]
                set failed 1
                continue
            }
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list [namespace current]::job_output $name $pipe $log $started]
            dict incr pool running
        }
        if {[dict get $pool running] == 0} break
        vwait [namespace current]::pool
        foreach {name status message seconds} [dict get $pool ended] {
            dict set results $name [dict create status $status message $message seconds $seconds]
            if {$status} {
                set failed 1
            }
        }
        dict set pool ended {}
    }
    return $results
}

# copies a job's output, and at its end records its status
proc job_output {name pipe log started} {
    variable pool
    if {[catch {puts -nonewline $log [read $pipe]} message]} {
        fileevent $pipe readable {}
        catch {close $pipe}
        catch {close $log}
        dict lappend pool ended $name 1 "its log could not be written: $message" 0.0
        dict incr pool running -1
        return
    }
    if {![eof $pipe]} return
    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    dict lappend pool ended $name $status $message [expr {([clock milliseconds] - $started) / 1000.0}]
    dict incr pool running -1
}
