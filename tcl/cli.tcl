namespace eval tecapa::cli {
    variable usage "usage: tecapa characterise|write|sample|check|jobs|collect \[--corner C\]... \[--cells A,B\] \[--jobs N\] \[--build DIR\]
       tecapa thresholds \[--corner C\]... \[--cells A,B\] \[--jobs N\] \[--build DIR\]
       tecapa cv \[--corner C\] \[--cells A,B\] \[--jobs N\] \[--build DIR\]
       tecapa plots \[--corner C\]... \[--cells A,B\] \[--build DIR\]
       tecapa datasheet \[--cells A,B\] \[--build DIR\]
       tecapa check direct-capacitance|direct-receiver|kit-capacitance|ac-capacitance|settling|specify|pending|provenance|all \[options\]
       tecapa check dc-thresholds \[options\]
       tecapa synth|sta \[--corner C\]
       tecapa check sdf|paths \[--corner C\] \[--jobs N\]
       tecapa cells built|release|sample|everywhere \[--corner C\]
       tecapa shape \[--jobs N\] \[--build DIR\]"
}

# command-line options
proc tecapa::cli::options {arguments} {
    set options [dict create corners {} corners_given 0 cells {} cells_given 0 jobs 0 build build kit ihp-sg13g2 words {}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--corner --cells --jobs --build --kit}} {
            if {[llength $arguments] == 0 || [string match --* [lindex $arguments 0]] || [lindex $arguments 0] eq ""} {
                error "option $word needs a value"
            }
            set arguments [lassign $arguments value]
        } elseif {[string match -* $word]} {
            error "unknown option $word"
        }
        switch -- $word {
            --corner {
                dict lappend options corners $value
                dict set options corners_given 1
            }
            --cells {
                dict set options cells [split $value ,]
                dict set options cells_given 1
            }
            --jobs { dict set options jobs $value }
            --build { dict set options build $value }
            --kit { dict set options kit $value }
            default { dict lappend options words $word }
        }
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 0} {
        error "--jobs takes a whole number"
    }
    if {[llength [dict get $options corners]] == 0} {
        dict set options corners $tecapa::kit::built_corners
    }
    if {[llength [dict get $options cells]] == 0} {
        dict set options cells $tecapa::kit::built_cells
    }
    return $options
}

proc tecapa::cli::prepare {options} {
    tecapa::kit::use [dict get $options kit]
    foreach corner [dict get $options corners] {
        tecapa::kit::corner $corner
    }
    foreach cell [dict get $options cells] {
        tecapa::kit::cell $cell
    }
}

# thresholds of the own cells; every corner unless named
proc tecapa::cli::own_options {options} {
    if {![dict get $options corners_given]} {
        dict set options corners [dict keys $tecapa::kit::corners]
    }
    if {![dict get $options cells_given]} {
        dict set options cells [tecapa::kit::own_cells]
    }
    foreach cell [dict get $options cells] {
        if {$cell ni [tecapa::kit::own_cells]} {
            error "thresholds are measured for own cells only, and $cell is a kit cell"
        }
    }
    return $options
}

proc tecapa::cli::characterise {options} {
    set status 0
    set build [dict get $options build]
    foreach corner [dict get $options corners] {
        set started [clock milliseconds]
        file delete [tecapa::layout::path $build jobs $corner]
        set state [tecapa::refine::characterise [dict get $options cells] $corner $options]
        if {[store $corner $state $build]} {
            set status 1
        }
        puts [format "%s: characterised in %.1f s of wall time" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    return $status
}

# measured tables of a finished refinement, or the reason a cell has none; the summary goes to
# standard error where standard output is a job list
proc tecapa::cli::store {corner state build {channel stdout}} {
    set status 0
    set method [dict get [tecapa::provenance::method_digest [tecapa::kit::project_root]] method]
    dict for {cell entry} $state {
        set dir [tecapa::layout::path $build char $corner $cell]
        file delete -force $dir
        tecapa::model::write_lines [tecapa::layout::path $build method $corner $cell] [list $method]
        if {[dict get $entry error] ne ""} {
            tecapa::model::write_lines [tecapa::layout::path $build error $corner $cell] [list [dict get $entry error]]
            puts $channel "$corner $cell: not characterised: [dict get $entry error]"
            set status 1
            continue
        }
        tecapa::model::write $entry $build $corner $cell
        puts $channel [format "%s %s: %d transients in %d decks, %d decks reused, %.1f s of ngspice in the others, %s, added lines over %d grids: slews %d, loads %d" \
            $corner $cell [dict get $entry points] [dict get $entry decks] [dict get $entry reused] [dict get $entry seconds] \
            [tecapa::model::cost $entry] [dict size [dict get $entry grids]] {*}[tecapa::model::added $entry]]
    }
    return $status
}

proc tecapa::cli::check {options} {
    set names [dict get $options words]
    if {[llength $names] == 0 || $names eq "all"} {
        set names {kit-capacitance direct-capacitance direct-receiver ac-capacitance settling specify}
    }
    set status 0
    foreach name $names {
        if {[catch {tecapa::checks::run $name $options} result]} {
            puts "$name: FAIL (could not run: $result)"
            set status 1
        } elseif {!$result} {
            set status 1
        }
    }
    return $status
}

proc tecapa::cli::main {argv} {
    variable usage
    set arguments [lassign $argv command]
    if {$command ni {characterise thresholds cv plots datasheet write sample check jobs collect cells synth sta shape}} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        set options [options $arguments]
        if {$command eq "cv" && ![dict get $options cells_given]} {
            dict set options cells $tecapa::cv::cells
        }
        if {$command eq "thresholds" || ($command eq "check" && [dict get $options words] eq "dc-thresholds")} {
            set options [own_options $options]
        }
        prepare $options
    } message]} {
        puts stderr "tecapa: $message"
        puts stderr $usage
        return 2
    }
    switch -- $command {
        characterise { return [characterise $options] }
        thresholds { return [tecapa::hysteresis::run $options] }
        cv {
            if {[catch {tecapa::cv::run $options} result]} {
                puts stderr "tecapa: $result"
                return 1
            }
            return $result
        }
        write { return [tecapa::views::write $options] }
        plots {
            if {[catch {tecapa::plots::run $options} result]} {
                puts stderr "tecapa: $result"
                return 1
            }
            return $result
        }
        datasheet {
            if {[catch {tecapa::plots::datasheets [dict get $options build] [dict get $options cells]} result]} {
                puts stderr "tecapa: $result"
                return 1
            }
            return 0
        }
        synth - sta {
            if {[catch {
                foreach corner [dict get $options corners] {
                    if {$command eq "synth"} {
                        set netlist [tecapa::design::synth $corner]
                        puts "$corner: mapped [dict size [dict get $netlist instances]] instances to [tecapa::design::path netlist $corner]"
                    } else {
                        tecapa::design::sta $corner
                        puts "$corner: timed the mapped design, wrote [tecapa::design::path sdf $corner] and read it back"
                    }
                }
            } message]} {
                puts stderr "tecapa: $message"
                return 1
            }
            return 0
        }
        shape {
            if {[catch {tecapa::shape::run $options} result]} {
                puts stderr "tecapa: $result"
                return 1
            }
            return $result
        }
        sample {
            if {[catch {tecapa::samples::run $options} result]} {
                puts stderr "tecapa: $result"
                return 1
            }
            return $result
        }
        check { return [check $options] }
        jobs {
            if {[catch {tecapa::jobs::list_jobs $options} lines]} {
                puts stderr "tecapa: $lines"
                return 1
            }
            if {[llength $lines] > 0} {
                puts [join $lines \n]
            }
            return 0
        }
        collect {
            if {[catch {tecapa::jobs::collect $options} result]} {
                puts stderr "tecapa: $result"
                return 1
            }
            return $result
        }
        cells {
            if {[catch {puts [join [cell_list $options] ,]} message]} {
                puts stderr "tecapa: $message"
                return 2
            }
            return 0
        }
    }
}

# cell lists for scripts, comma-separated
proc tecapa::cli::cell_list {options} {
    set words [dict get $options words]
    if {[llength $words] != 1} {
        error "cells takes one of built, release, sample, everywhere"
    }
    switch -- [lindex $words 0] {
        built { return $tecapa::kit::built_cells }
        everywhere { return [tecapa::kit::sampled_everywhere] }
        release { return [tecapa::kit::cell_names] }
        sample {
            if {[llength [dict get $options corners]] != 1} {
                error "cells sample takes one corner"
            }
            return [tecapa::kit::sample_cells [lindex [dict get $options corners] 0]]
        }
        default { error "cells takes one of built, release, sample, everywhere, not '[lindex $words 0]'" }
    }
}
