namespace eval tecapa::samples {
    # own checks in the order they run, each with the check that produces it
    variable steps {
        kit-capacitance kit-capacitance
        direct-capacitance direct-capacitance
        direct-timing direct-capacitance
        direct-receiver direct-receiver
        ac-capacitance ac-capacitance
        settling settling
        specify specify
        dc-thresholds dc-thresholds
    }
}

# the own checks that a cell needs to pass before it is committed at a corner
proc tecapa::samples::required {corner cell} {
    variable steps
    set result {}
    foreach {name producer} $steps {
        if {$name eq "ac-capacitance" && $cell ne $tecapa::ac::cell} {
            continue
        }
        set own [expr {$cell in [tecapa::kit::own_cells]}]
        if {($name eq "kit-capacitance" && $own) || ($name eq "dc-thresholds" && !$own)} {
            continue
        }
        if {$name eq "specify" && $corner ne $tecapa::kit::typical_corner} {
            continue
        }
        lappend result $name
    }
    return $result
}

proc tecapa::samples::liberty_path {root corner cell} {
    return [file join $root liberty $corner $cell.lib]
}

proc tecapa::samples::verilog_path {root cell} {
    return [file join $root liberty verilog $cell.v]
}

proc tecapa::samples::report_path {root corner} {
    return [file join $root liberty $corner checks.txt]
}

# tables measured by the method of this tree, so that no committed file comes from older sources
proc tecapa::samples::check_characterised {build corner cells method} {
    foreach cell $cells {
        set path [tecapa::layout::path $build method $corner $cell]
        if {![file exists $path]} {
            error "$cell was not characterised at $corner in $build: run bin/tecapa characterise first"
        }
        if {[string trim [tecapa::kit::read_file $path]] ne $method} {
            error "$cell was characterised at $corner by other method sources, kit or ngspice than this tree's: run bin/tecapa characterise again"
        }
    }
}

# views of a corner, then the own checks over the cells still written, then the committed files;
# plots and datasheets come last, from the verdicts of this run
proc tecapa::samples::run {options} {
    if {[dict get $options cells_given] && [dict get $options cells] ne $tecapa::kit::built_cells} {
        error "the committed models hold every built cell, so sample takes no --cells"
    }
    if {[lsort [dict get $options corners]] ne [lsort $tecapa::kit::built_corners]} {
        error "the committed datasheets cover every built corner, so sample takes every one of [join $tecapa::kit::built_corners {, }]"
    }
    set build [dict get $options build]
    set root [tecapa::kit::project_root]
    set status 0
    set method [dict get [tecapa::provenance::method_digest $root] method]
    set reports [dict create]
    foreach corner [dict get $options corners] {
        check_characterised $build $corner [dict get $options cells] $method
        set written [tecapa::views::write_corner $build $corner [dict get $options cells]]
        foreach path [glob -nocomplain -directory [file join $build checks $corner] *.verdicts] {
            file delete $path
        }
        run_checks $options $corner
        set plan [compose $build $corner [dict get $options cells] $written]
        dict set reports $corner [commit $root $build $corner $plan]
        foreach line [dict get $plan report] {
            if {[string match "cell *" $line]} {
                puts "$corner: $line"
            }
        }
        if {[llength [dict get $plan committed]] < [llength [dict get $options cells]]} {
            set status 1
        }
    }
    tecapa::plots::run [dict replace $options corners [dict keys $tecapa::kit::corners] corners_given 1]
    finish $root $build $reports
    return $status
}

# the datasheets and example pictures, then every corner's report
proc tecapa::samples::finish {root build reports} {
    set views [commit_views $root $build]
    dict for {corner parts} $reports {
        lassign $parts files report
        if {$corner eq $tecapa::kit::typical_corner} {
            lappend files {*}$views
        }
        tecapa::model::write_lines [report_path $root $corner] [concat $files $report]
    }
}

proc tecapa::samples::run_checks {options corner} {
    variable steps
    set build [dict get $options build]
    set ran {}
    foreach {name producer} $steps {
        if {$producer in $ran} {
            continue
        }
        lappend ran $producer
        set cells {}
        foreach cell [dict get $options cells] {
            if {$name in [required $corner $cell] && [file exists [tecapa::layout::path $build lib $corner $cell]]} {
                lappend cells $cell
            }
        }
        if {[llength $cells] == 0} {
            continue
        }
        set given [dict replace $options corners [list $corner] cells $cells cells_given 1]
        if {[catch {tecapa::checks::run $producer $given} message]} {
            error "$producer could not run at $corner: $message"
        }
    }
}

# verdict lines of a check, by cell
proc tecapa::samples::read_verdicts {build corner name} {
    set path [tecapa::layout::path $build verdicts $corner $name]
    if {![file exists $path]} {
        return [dict create]
    }
    set result [dict create]
    foreach line [split [string trim [tecapa::kit::read_file $path]] \n] {
        if {![regexp {^(\S+) (PASS|FAIL) ([0-9a-f]{64}|none) (.+?) \| (.*)$} $line -> cell verdict digest figure where]} {
            error "$path: unreadable verdict '$line'"
        }
        if {[dict exists $result $cell]} {
            error "$path: two verdicts for $cell"
        }
        dict set result $cell [dict create verdict $verdict digest $digest figure $figure where $where]
    }
    return $result
}

# what each cell of the release gets at a corner, and the report lines
proc tecapa::samples::compose {build corner cells written} {
    variable steps
    set verdicts [dict create]
    foreach {name producer} $steps {
        dict set verdicts $name [read_verdicts $build $corner $name]
    }
    set report {}
    set committed {}
    foreach cell [tecapa::kit::cell_names] {
        if {$cell ni $cells} {
            lappend report "cell $cell not built at $corner"
            continue
        }
        if {[dict get $written $cell] ne ""} {
            set stage [expr {[file exists [tecapa::layout::path $build error $corner $cell]] ? "characterise" : "write"}]
            lappend report "cell $cell left out by $stage: [dict get $written $cell]"
            continue
        }
        set digest [tecapa::checks::library_digest $build $corner $cell]
        set lines {}
        set failed ""
        foreach name [required $corner $cell] {
            if {![dict exists $verdicts $name $cell]} {
                if {$failed ne ""} {
                    continue
                }
                error "$cell at $corner has no verdict of $name"
            }
            set verdict [dict get $verdicts $name $cell]
            if {[dict get $verdict digest] ne $digest} {
                error "the $name verdict of $cell at $corner judged another library than the one built"
            }
            lappend lines "check $cell $name [dict get $verdict verdict] [dict get $verdict figure] | [dict get $verdict where]"
            if {[dict get $verdict verdict] eq "FAIL" && $failed eq ""} {
                set failed "$name: [dict get $verdict figure]"
            }
        }
        if {$failed ne ""} {
            lappend report "cell $cell left out by $failed" {*}$lines
            continue
        }
        if {![file exists [tecapa::layout::path $build lib $corner $cell]]} {
            error "$cell at $corner passed every own check, yet its library is not in the build"
        }
        lappend committed $cell
        lappend report "cell $cell written" {*}$lines
    }
    return [dict create report $report committed $committed]
}

# the judged file itself, so that the fresh build of a sample cell equals it byte for byte
proc tecapa::samples::copy {from to} {
    if {![string match "*generated by tecapa*" [lindex [split [tecapa::kit::read_file $from] \n] 0]]} {
        error "$from does not begin with its generator"
    }
    file mkdir [file dirname $to]
    file copy -force $from $to
}

# the libraries of a corner, and its report as {file lines} {cell and check lines}
proc tecapa::samples::commit {root build corner plan} {
    set digests [tecapa::provenance::method_digest $root]
    set report [list "# generated by tecapa: make samples (bin/tecapa characterise --corner $corner, then bin/tecapa sample)" \
        "corner $corner" \
        "method sha256 [dict get $digests method]" \
        "sources sha256 [dict get $digests sources] over [dict get $digests count] files of tcl/, decks/ and cells/" \
        "kit sha256 [dict get $digests kit] of libs.tech/ngspice" \
        "ngspice [dict get $digests ngspice]" \
        "matplotlib [dict get $digests matplotlib]"]
    set typical [expr {$corner eq $tecapa::kit::typical_corner}]
    foreach cell [tecapa::kit::cell_names] {
        set lib [liberty_path $root $corner $cell]
        set verilog [verilog_path $root $cell]
        if {$cell ni [dict get $plan committed]} {
            file delete $lib
            if {$typical} {
                file delete $verilog
            }
            continue
        }
        copy [tecapa::layout::path $build lib $corner $cell] $lib
        lappend report "library $cell liberty/$corner/$cell.lib sha256 [tecapa::reuse::file_digest $lib]"
        if {$typical} {
            copy [tecapa::layout::path $build verilog $cell] $verilog
            lappend report "verilog $cell liberty/verilog/$cell.v sha256 [tecapa::reuse::file_digest $verilog]"
        }
    }
    return [list $report [dict get $plan report]]
}

proc tecapa::samples::datasheet_path {root cell} {
    return [file join $root liberty datasheet $cell.md]
}

proc tecapa::samples::example_path {root corner cell figure} {
    return [file join $root doc plots ${cell}_${figure}_$corner.png]
}

# every built cell's datasheet and the example pictures, with their report lines
proc tecapa::samples::commit_views {root build} {
    set lines {}
    foreach path [glob -nocomplain -directory [file join $root liberty datasheet] *.md] {
        file delete $path
    }
    foreach cell $tecapa::kit::built_cells {
        set path [datasheet_path $root $cell]
        copy [tecapa::layout::path $build datasheet $cell] $path
        lappend lines "datasheet $cell liberty/datasheet/$cell.md sha256 [tecapa::reuse::file_digest $path]"
    }
    foreach path [glob -nocomplain -directory [file join $root doc plots] *.png] {
        file delete $path
    }
    foreach {corner cell figure} $tecapa::plots::examples {
        set path [example_path $root $corner $cell $figure]
        file mkdir [file dirname $path]
        file copy -force [file join [tecapa::layout::path $build plots $corner $cell] $figure.png] $path
        lappend lines "example doc/plots/[file tail $path] sha256 [tecapa::reuse::file_digest $path]"
    }
    return $lines
}
