namespace eval tecapa::pool {
    variable queue {}
    variable running 0
    variable results {}
    variable finished 0
    variable total 0
    variable done_count 0
    variable quiet 0
    variable output
    array set output {}
}

proc tecapa::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# run decks
proc tecapa::pool::run {dirs {count 0} {label ""}} {
    variable queue
    variable running
    variable results
    variable finished
    variable total
    variable done_count
    variable quiet
    if {$count <= 0} {
        set count [cores]
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    set queue {}
    set results [dict create]
    foreach dir $dirs {
        if {[tecapa::reuse::kept $dir]} {
            dict set results $dir [dict create status [tecapa::jobs::status $dir] seconds 0.0 reused 1]
        } else {
            lappend queue $dir
        }
    }
    set running 0
    set finished 0
    set total [llength $queue]
    set done_count 0
    if {!$quiet && [llength $dirs] > 0} {
        puts "${label}[llength $dirs] decks, [expr {[llength $dirs] - $total}] reused, $total to run"
        flush stdout
    }
    if {$total == 0} {
        return $results
    }
    while {$running < $count && [llength $queue] > 0} {
        start_next $label
    }
    vwait tecapa::pool::finished
    return $results
}

proc tecapa::pool::start_next {label} {
    variable queue
    variable running
    set dir [lindex $queue 0]
    set queue [lrange $queue 1 end]
    # the shell holds the pipe until ngspice ends, so end of file marks the end of the run
    set channel [open [list | sh -c [tecapa::jobs::command $dir]] r]
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list tecapa::pool::finish $channel $dir [clock milliseconds] $label]
}

proc tecapa::pool::finish {channel dir started label} {
    variable queue
    variable running
    variable results
    variable finished
    variable total
    variable done_count
    variable quiet
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    unset output($channel)
    if {[catch {close $channel} message]} {
        set status "run failed: [lindex [split $message \n] 0]"
    } else {
        set status [tecapa::jobs::status $dir]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set results $dir [dict create status $status seconds $seconds reused 0]
    incr running -1
    incr done_count
    if {!$quiet} {
        puts [format "%s\[%d/%d\] %s %.1f s %s" $label $done_count $total [file tail $dir] $seconds [expr {$status eq "ok" ? "" : $status}]]
        flush stdout
    }
    if {[llength $queue] > 0} {
        start_next $label
    } elseif {$running == 0} {
        set finished 1
    }
}
