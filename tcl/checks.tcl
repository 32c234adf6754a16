namespace eval tecapa::checks {
    variable names {kit-capacitance direct-capacitance ac-capacitance settling specify pending}
}

proc tecapa::checks::run {name options} {
    switch -- $name {
        direct-capacitance { return [tecapa::direct::run $options] }
        kit-capacitance { return [tecapa::kitcap::run $options] }
        ac-capacitance { return [tecapa::ac::run $options] }
        settling { return [tecapa::settling::run $options] }
        specify { return [tecapa::specify::run $options] }
        pending { return [tecapa::pending::run $options] }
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
