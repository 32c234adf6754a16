namespace eval tecapa::provenance {
    variable folders {tcl decks cells}

    # no figure or verdict of liberty/ depends on these
    variable left_out {tcl/checks/pending.tcl tcl/provenance.tcl}

    # committed example pictures
    variable example_limit 4
    variable example_bytes 400000
}

proc tecapa::provenance::source_files {root} {
    variable folders
    variable left_out
    set result {}
    foreach folder $folders {
        if {![file isdirectory [file join $root $folder]]} {
            continue
        }
        foreach name [tecapa::reuse::tree_files [file join $root $folder]] {
            set path $folder/$name
            if {$path ni $left_out} {
                lappend result $path
            }
        }
    }
    return [lsort $result]
}

# one sha256 of the method's sources, the kit's ngspice tree and the ngspice version
proc tecapa::provenance::method_digest {root} {
    set files [source_files $root]
    set sources [tecapa::reuse::listing_digest $root $files]
    set environment [tecapa::reuse::environment]
    set matplotlib [tecapa::plots::matplotlib_version]
    set method [tecapa::reuse::sha256 [join [list "sources $sources" "kit [dict get $environment kit_tree]" \
        "ngspice [dict get $environment ngspice_text]" "matplotlib $matplotlib"] \n]]
    return [dict create method $method sources $sources count [llength $files] \
        kit [dict get $environment kit_tree] ngspice [dict get $environment ngspice] matplotlib $matplotlib]
}

# the lines of a corner's checks.txt
proc tecapa::provenance::parse {text origin} {
    set report [dict create corner "" method "" sources "" kit "" ngspice "" matplotlib "" libraries {} verilog {} datasheets {} examples {} cells {} checks {}]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^corner (\S+)$} $line -> value]} {
            dict set report corner $value
        } elseif {[regexp {^(method|sources|kit) sha256 ([0-9a-f]{64})(?: .*)?$} $line -> name value]} {
            dict set report $name $value
        } elseif {[regexp {^(ngspice|matplotlib) (\S+)$} $line -> name value]} {
            dict set report $name $value
        } elseif {[regexp {^(library|verilog|datasheet) (\S+) (\S+) sha256 ([0-9a-f]{64})$} $line -> kind cell path digest]} {
            set key [dict get {library libraries verilog verilog datasheet datasheets} $kind]
            if {[dict exists $report $key $cell]} {
                error "$origin line $number: a second $kind line for $cell"
            }
            dict set report $key $cell [dict create path $path digest $digest]
        } elseif {[regexp {^example (\S+) sha256 ([0-9a-f]{64})$} $line -> path digest]} {
            if {[dict exists $report examples $path]} {
                error "$origin line $number: a second example line for $path"
            }
            dict set report examples $path $digest
        } elseif {[regexp {^cell (\S+) (written|not built at \S+|left out by (.+))$} $line -> cell state reason]} {
            if {[dict exists $report cells $cell]} {
                error "$origin line $number: a second cell line for $cell"
            }
            set kind [lindex $state 0]
            if {$kind eq "left"} {
                set kind left_out
            } elseif {$kind eq "not"} {
                set kind not_built
            }
            dict set report cells $cell [dict create state $kind reason $reason]
        } elseif {[regexp {^check (\S+) (\S+) (PASS|FAIL) (.+?) \| (.*)$} $line -> cell name verdict figure where]} {
            if {[dict exists $report checks $cell $name]} {
                error "$origin line $number: a second $name line for $cell"
            }
            dict set report checks $cell $name [dict create verdict $verdict figure $figure]
        } else {
            error "$origin line $number is not a line of a check report: '$line'"
        }
    }
    foreach name {corner method sources kit ngspice matplotlib} {
        if {[dict get $report $name] eq ""} {
            error "$origin has no $name line"
        }
    }
    return $report
}

# problems of the committed files of a corner, against the pending rows {key reason ...}
proc tecapa::provenance::judge_corner {root corner rows digests} {
    set problems {}
    set path [tecapa::samples::report_path $root $corner]
    if {![file exists $path]} {
        return [list "no check report liberty/$corner/checks.txt"]
    }
    if {[catch {parse [tecapa::kit::read_file $path] $path} report]} {
        return [list $report]
    }
    if {[dict get $report corner] ne $corner} {
        lappend problems "liberty/$corner/checks.txt is the report of corner [dict get $report corner]"
    }
    if {[dict get $report method] ne [dict get $digests method]} {
        set changed {}
        foreach name {sources kit} {
            if {[dict get $report $name] ne [dict get $digests $name]} {
                lappend changed $name
            }
        }
        if {[dict get $report ngspice] ne [dict get $digests ngspice]} {
            lappend changed "ngspice version"
        }
        if {[dict get $report matplotlib] ne [dict get $digests matplotlib]} {
            lappend changed "matplotlib version"
        }
        lappend problems "liberty/$corner/checks.txt was made from other method sources, kit or ngspice\
            (changed: [expr {[llength $changed] ? [join $changed {, }] : {the ngspice version text}}]): run make samples and commit its files"
    }
    set typical [expr {$corner eq $tecapa::kit::typical_corner}]
    foreach cell [tecapa::kit::cell_names] {
        if {![dict exists $report cells $cell]} {
            lappend problems "$cell has no cell line in liberty/$corner/checks.txt"
            continue
        }
        set entry [dict get $report cells $cell]
        set lib [tecapa::samples::liberty_path $root $corner $cell]
        set row_key "tecapa:liberty:$cell/$corner/present"
        switch -- [dict get $entry state] {
            written {
                lappend problems {*}[judge_file $report libraries $cell $lib "liberty/$corner"]
                if {$typical} {
                    lappend problems {*}[judge_file $report verilog $cell [tecapa::samples::verilog_path $root $cell] "liberty/verilog"]
                }
                foreach name [tecapa::samples::required $corner $cell] {
                    if {![dict exists $report checks $cell $name]} {
                        lappend problems "$cell at $corner has no $name verdict"
                    } elseif {[dict get $report checks $cell $name verdict] ne "PASS"} {
                        lappend problems "$cell at $corner is committed, yet failed $name: [dict get $report checks $cell $name figure]"
                    }
                }
            }
            left_out - not_built {
                if {[file exists $lib]} {
                    lappend problems "liberty/$corner/$cell.lib is committed, yet checks.txt says the cell is [string map {_ { }} [dict get $entry state]]"
                }
                if {![dict exists $rows $row_key]} {
                    lappend problems "$cell is [string map {_ { }} [dict get $entry state]] at $corner, and signoff/pending has no row $row_key"
                } elseif {[dict get $entry state] eq "left_out"
                        && [string first [dict get $entry reason] [dict get $rows $row_key]] < 0} {
                    lappend problems "the pending row $row_key does not quote '[dict get $entry reason]'"
                }
            }
        }
    }
    foreach file [glob -nocomplain -directory [file join $root liberty $corner] *.lib] {
        set cell [file rootname [file tail $file]]
        if {![dict exists $report cells $cell] || [dict get $report cells $cell state] ne "written"} {
            lappend problems "liberty/$corner/[file tail $file] is not a written cell of checks.txt"
        }
    }
    if {$typical} {
        foreach file [glob -nocomplain -directory [file join $root liberty verilog] *.v] {
            set cell [file rootname [file tail $file]]
            if {![dict exists $report verilog $cell]} {
                lappend problems "liberty/verilog/[file tail $file] is not listed in liberty/$corner/checks.txt"
            }
        }
        lappend problems {*}[judge_views $root $report $corner]
    }
    return $problems
}

# datasheets of every built cell and the example pictures, listed in the typical corner's report
proc tecapa::provenance::judge_views {root report corner} {
    variable example_limit
    variable example_bytes
    set problems {}
    foreach cell $tecapa::kit::built_cells {
        lappend problems {*}[judge_file $report datasheets $cell [tecapa::samples::datasheet_path $root $cell] "liberty/datasheet"]
    }
    foreach file [glob -nocomplain -directory [file join $root liberty datasheet] *] {
        set cell [file rootname [file tail $file]]
        if {![dict exists $report datasheets $cell] || [file extension $file] ne ".md"} {
            lappend problems "liberty/datasheet/[file tail $file] is not listed in liberty/$corner/checks.txt"
        }
    }
    set bytes 0
    dict for {path digest} [dict get $report examples] {
        if {![file exists [file join $root $path]]} {
            lappend problems "$path is missing"
        } elseif {[tecapa::reuse::file_digest [file join $root $path]] ne $digest} {
            lappend problems "$path differs from the file that checks.txt records"
        }
    }
    set files [glob -nocomplain -directory [file join $root doc plots] *]
    foreach file $files {
        set path doc/plots/[file tail $file]
        if {![dict exists $report examples $path]} {
            lappend problems "$path is not listed in liberty/$corner/checks.txt"
        }
        incr bytes [file size $file]
    }
    if {[llength $files] > $example_limit} {
        lappend problems "doc/plots holds [llength $files] files, more than $example_limit"
    }
    if {$bytes >= $example_bytes} {
        lappend problems "doc/plots holds $bytes bytes, not under $example_bytes"
    }
    return $problems
}

proc tecapa::provenance::judge_file {report kind cell path folder} {
    if {![dict exists $report $kind $cell]} {
        return [list "$cell is written, yet $folder has no $kind line for it in checks.txt"]
    }
    if {![file exists $path]} {
        return [list "$folder/[file tail $path] is missing"]
    }
    set digest [tecapa::reuse::file_digest $path]
    if {$digest ne [dict get $report $kind $cell digest]} {
        return [list "$folder/[file tail $path] differs from the file that checks.txt records (sha256 $digest)"]
    }
    return {}
}

# every built corner and every corner folder of liberty/
proc tecapa::provenance::judge {root} {
    set pending [file join $root signoff pending]
    if {![file exists $pending]} {
        return [list "no pending list signoff/pending"]
    }
    set rows [dict create]
    foreach row [dict get [tecapa::pending::judge [tecapa::kit::read_file $pending]] rows] {
        dict set rows {*}$row
    }
    set corners $tecapa::kit::built_corners
    foreach dir [glob -nocomplain -types d -directory [file join $root liberty] *] {
        set name [file tail $dir]
        if {$name ni {verilog datasheet} && $name ni $corners} {
            lappend corners $name
        }
    }
    set digests [method_digest $root]
    set problems {}
    foreach corner $corners {
        lappend problems {*}[judge_corner $root $corner $rows $digests]
    }
    return $problems
}

# the corners, [[rebuilt]] pairs and Verilog pattern of signoff/tecapa.toml, read line by line
proc tecapa::provenance::read_config {text} {
    set config [dict create corners {} rebuilt {} verilog ""]
    set section ""
    set array ""
    set entry {}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$array ne ""} {
            if {$line eq "]"} {
                set array ""
            } elseif {[regexp {^"([^"]*)",?$} $line -> value]} {
                dict lappend entry $array $value
            } elseif {[regexp {^(\[\s*[-+0-9.eE]+\s*,\s*[-+0-9.eE]+\s*\],?\s*)+$} $line]} {
                foreach {- pair} [regexp -all -inline {\[([^\]]*)\]} $line] {
                    dict lappend entry $array [lmap value [split $pair ,] {string trim $value}]
                }
            } elseif {$line ne ""} {
                error "signoff/tecapa.toml: unread line in the array $array: '$line'"
            }
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$section eq "corner"} {
                dict lappend config corners $entry
            } elseif {$section eq "rebuilt"} {
                dict lappend config rebuilt [list [dict get $entry committed] [dict get $entry built]]
            }
            set section $name
            set entry {}
        } elseif {[regexp {^(\w+)\s*=\s*\[\s*$} $line -> key]} {
            set array $key
            dict set entry $key {}
        } elseif {[regexp {^(\w+)\s*=\s*\[(.*)\]$} $line -> key values]} {
            dict set entry $key [regexp -all -inline {[^",\s]+} $values]
        } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set entry $key $value
            if {$section eq "library" && $key eq "verilog"} {
                dict set config verilog $value
            }
        }
    }
    return $config
}

# the libraries and [[rebuilt]] pairs that signoff must be given: the fresh files of the CI
# sample and the committed files of the other cells
proc tecapa::provenance::judge_config {root text} {
    set config [read_config $text]
    set problems {}
    if {[dict get $config verilog] ne "liberty/verilog/{cell}.v"} {
        lappend problems "signoff/tecapa.toml takes Verilog from '[dict get $config verilog]', not liberty/verilog/{cell}.v"
    }
    set pairs {}
    foreach corner $tecapa::kit::built_corners {
        set sample [tecapa::kit::sample_cells $corner]
        set expected {}
        foreach cell $tecapa::kit::built_cells {
            if {$cell in $sample} {
                lappend expected build/lib/$corner/$cell.lib
                lappend pairs [list liberty/$corner/$cell.lib build/lib/$corner/$cell.lib]
                if {$corner eq $tecapa::kit::typical_corner} {
                    lappend pairs [list liberty/verilog/$cell.v build/verilog/$cell.v]
                }
            } elseif {[file exists [tecapa::samples::liberty_path $root $corner $cell]]} {
                lappend expected liberty/$corner/$cell.lib
            }
        }
        set found [lmap c [dict get $config corners] {
            if {![dict exists $c name] || [dict get $c name] ne $corner} continue
            set c
        }]
        if {[llength $found] != 1} {
            lappend problems "signoff/tecapa.toml has [llength $found] corners called $corner"
            continue
        }
        set libs [expr {[dict exists [lindex $found 0] lib] ? [dict get [lindex $found 0] lib] : {}}]
        if {[lsort $libs] ne [lsort $expected]} {
            lappend problems "the lib of corner $corner in signoff/tecapa.toml is {[join [lsort $libs] {, }]}, not {[join [lsort $expected] {, }]}"
        }
    }
    foreach cell [tecapa::kit::sampled_everywhere] {
        lappend pairs [list liberty/datasheet/$cell.md build/datasheet/$cell.md]
    }
    if {[lsort [dict get $config rebuilt]] ne [lsort $pairs]} {
        lappend problems "the \[\[rebuilt\]\] pairs of signoff/tecapa.toml are {[join [lsort [dict get $config rebuilt]] {, }]}, not {[join [lsort $pairs] {, }]}"
    }
    return $problems
}

proc tecapa::provenance::run {options} {
    set root [tecapa::kit::project_root]
    set problems [judge $root]
    lappend problems {*}[judge_config $root [tecapa::kit::read_file [file join $root signoff tecapa.toml]]]
    foreach problem $problems {
        puts "provenance FAIL: $problem"
    }
    if {[llength $problems] == 0} {
        puts "provenance: every committed file of liberty/ and doc/plots is listed with its sha256 and its passed own checks,\
            the method sources are those of this tree, and signoff/tecapa.toml names the CI sample fresh and the other cells committed: PASS"
    }
    return [expr {[llength $problems] == 0}]
}
