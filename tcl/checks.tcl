namespace eval tecapa::checks {
    variable names {kit-capacitance direct-capacitance direct-receiver ac-capacitance settling specify dc-thresholds cv-window sdf paths pending provenance signoff-edge}
}

proc tecapa::checks::run {name options} {
    switch -- $name {
        direct-capacitance { return [tecapa::direct::run $options] }
        direct-receiver { return [tecapa::receivers::run $options] }
        kit-capacitance { return [tecapa::kitcap::run $options] }
        ac-capacitance { return [tecapa::ac::run $options] }
        settling { return [tecapa::settling::run $options] }
        specify { return [tecapa::specify::run $options] }
        dc-thresholds { return [tecapa::dcthresholds::run $options] }
        cv-window { return [tecapa::cvwindow::run $options] }
        sdf { return [tecapa::sdf::run $options] }
        paths { return [tecapa::paths::run $options] }
        pending { return [tecapa::pending::run $options] }
        provenance { return [tecapa::provenance::run $options] }
        signoff-edge { return [tecapa::edgecheck::run $options] }
        default { error "no check called '$name'" }
    }
}

# move a failed cell out
proc tecapa::checks::leave_out {build corner cell reason} {
    set lib [tecapa::layout::path $build lib $corner $cell]
    if {[file exists $lib]} {
        set rejected [tecapa::layout::path $build rejected $corner $cell]
        file mkdir [file dirname $rejected]
        file rename -force $lib $rejected
    }
    puts "$corner $cell: left out of build/lib: $reason"
}

proc tecapa::checks::record {build corner name lines} {
    tecapa::model::write_lines [tecapa::layout::path $build checks $corner $name] $lines
}

# one line per cell, "CELL PASS|FAIL LIBRARY_SHA256 FIGURE | WHERE", for the committed check report
proc tecapa::checks::verdicts {build corner name entries} {
    set lines {}
    foreach entry $entries {
        lassign $entry cell pass figure where
        if {[regexp {[\n|]} "$figure$where"]} {
            error "verdict of $cell holds a line break or a bar"
        }
        lappend lines "$cell [expr {$pass ? "PASS" : "FAIL"}] [library_digest $build $corner $cell] $figure | $where"
    }
    tecapa::model::write_lines [tecapa::layout::path $build verdicts $corner $name] $lines
}

# the written library of a cell, or the one a check moved out
proc tecapa::checks::library_digest {build corner cell} {
    foreach kind {lib rejected} {
        set path [tecapa::layout::path $build $kind $corner $cell]
        if {[file exists $path]} {
            return [tecapa::reuse::file_digest $path]
        }
    }
    return none
}

# cells to judge
proc tecapa::checks::written_cells {options corner} {
    set cells {}
    foreach cell [dict get $options cells] {
        if {![file exists [tecapa::layout::path [dict get $options build] lib $corner $cell]]} {
            error "$cell has no written library at $corner"
        }
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "no written library at $corner"
    }
    return $cells
}

proc tecapa::checks::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
}
