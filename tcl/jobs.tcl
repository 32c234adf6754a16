namespace eval tecapa::jobs {}

# the shell command of one deck, as the pool, GNU Parallel or a Slurm array runs it. The kit's
# .spiceinit finds its models through PDK, which the machine sets to another kit, and the
# installed ngspice starts two OpenMP threads unless told otherwise
proc tecapa::jobs::command {dir} {
    set dir [file normalize $dir]
    return "(cd [quote $dir] && { PDK=$tecapa::kit::kit OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1;\
        echo \"exit \$?\" > status; })"
}

proc tecapa::jobs::quote {text} {
    return "'[string map {' '\\''} $text]'"
}

# the exit status that the command left in the folder
proc tecapa::jobs::status {dir} {
    set path [file join $dir status]
    if {![file exists $path]} {
        return "not run (no status file)"
    }
    set text [string trim [tecapa::kit::read_file $path]]
    if {![regexp {^exit (\d+)$} $text -> code]} {
        return "unreadable status '$text'"
    }
    if {$code != 0} {
        return "ngspice exit status $code"
    }
    return ok
}

# status and the seconds that ngspice reports for itself
proc tecapa::jobs::read_run {dir} {
    set status [status $dir]
    if {$status ne "ok"} {
        return [dict create status $status seconds 0.0]
    }
    set log [file join $dir ngspice.log]
    if {![file exists $log]
            || ![regexp -line {^Total elapsed time \(seconds\) = (\S+)} [tecapa::kit::read_file $log] -> seconds]
            || ![tecapa::measure::finite $seconds]} {
        return [dict create status "no elapsed time in $log" seconds 0.0]
    }
    return [dict create status ok seconds $seconds]
}

# saved refinement of a corner, between tecapa jobs and tecapa collect
proc tecapa::jobs::save {path run} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f $run
    close $f
}

proc tecapa::jobs::load {path} {
    if {![file exists $path]} {
        error "no job list was written for this corner ($path): run tecapa jobs first"
    }
    set run [string trim [tecapa::kit::read_file $path]]
    if {[catch {dict size $run}] || ![dict exists $run state] || ![dict exists $run work] || ![dict exists $run cells]
            || ![dict exists $run reused]} {
        error "$path is not a saved job list"
    }
    return $run
}

# print the current round's commands, starting the refinement where none is saved
proc tecapa::jobs::list_jobs {options} {
    set build [dict get $options build]
    set lines {}
    foreach corner [dict get $options corners] {
        set path [tecapa::layout::path $build jobs $corner]
        if {[file exists $path]} {
            set run [load $path]
            same_cells $run $options $path
            if {[dict get $run done]} {
                puts stderr "$corner: the refinement has ended; remove $path to begin another"
                continue
            }
        } else {
            set run [tecapa::refine::advance [tecapa::refine::begin [dict get $options cells] $corner $build]]
            if {[dict get $run done]} {
                # every cell failed before its first deck
                tecapa::cli::store $corner [dict get $run state] $build stderr
                error "$corner: no cell could be planned"
            }
            set run [skip_reused $run]
            if {[dict get $run done]} {
                finish $corner $run $build $path stderr
                continue
            }
            save $path $run
        }
        foreach w [dict get $run work] {
            set dir [lindex $w 2]
            if {$dir ni [dict get $run reused]} {
                lappend lines [command $dir]
            }
        }
    }
    return $lines
}

# rounds whose every deck is reused are collected at once, so that a printed list is empty only
# when the refinement has ended
proc tecapa::jobs::skip_reused {run} {
    while {1} {
        set reused [lmap w [dict get $run work] {
            set dir [lindex $w 2]
            if {![tecapa::reuse::kept $dir]} continue
            set dir
        }]
        dict set run reused $reused
        if {[dict get $run done] || [llength $reused] < [llength [dict get $run work]]} {
            return $run
        }
        set run [tecapa::refine::advance [tecapa::refine::collect $run [read_runs $run]]]
    }
}

proc tecapa::jobs::read_runs {run} {
    set runs [dict create]
    foreach w [dict get $run work] {
        set dir [lindex $w 2]
        dict set runs $dir [dict merge [read_run $dir] [dict create reused [expr {$dir in [dict get $run reused]}]]]
    }
    return $runs
}

proc tecapa::jobs::finish {corner run build path {channel stdout}} {
    set status [tecapa::cli::store $corner [dict get $run state] $build $channel]
    save $path [dict create cells [dict get $run cells] done 1 state {} work {} reused {}]
    return $status
}

proc tecapa::jobs::same_cells {run options path} {
    if {[dict get $options cells_given] && [dict get $options cells] ne [dict get $run cells]} {
        error "$path holds the cells [join [dict get $run cells] ,], not [join [dict get $options cells] ,]"
    }
}

# read the run folders of the current round and plan the next; a finished corner writes its models
proc tecapa::jobs::collect {options} {
    set build [dict get $options build]
    set status 0
    foreach corner [dict get $options corners] {
        set path [tecapa::layout::path $build jobs $corner]
        set run [load $path]
        same_cells $run $options $path
        if {[dict get $run done]} {
            error "$corner: the refinement has ended; nothing to collect"
        }
        set round [dict get $run round]
        set run [skip_reused [tecapa::refine::advance [tecapa::refine::collect $run [read_runs $run]]]]
        if {[dict get $run done]} {
            if {[finish $corner $run $build $path]} {
                set status 1
            }
            puts "$corner: round $round collected, the refinement has ended"
        } else {
            save $path $run
            puts "$corner: round $round collected, [llength [dict get $run work]] jobs in round [dict get $run round],\
                [llength [dict get $run reused]] of them reused"
        }
    }
    return $status
}
