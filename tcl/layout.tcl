namespace eval tecapa::layout {}

# build layout
proc tecapa::layout::path {build what args} {
    set layout {
        lib {corner cell} {lib $corner $cell.lib}
        rejected {corner cell} {rejected $corner $cell.lib}
        char {corner cell} {char $corner $cell}
        model {corner cell} {char $corner $cell capacitance.csv}
        timing {corner cell} {char $corner $cell timing.csv}
        sequential {corner cell} {char $corner $cell sequential.csv}
        disable {corner cell} {char $corner $cell disable.csv}
        grid {corner cell} {char $corner $cell grid.txt}
        error {corner cell} {char $corner $cell error.txt}
        method {corner cell} {char $corner $cell method.sha256}
        miller {corner cell} {char $corner $cell miller.csv}
        receiver {corner cell} {char $corner $cell receiver.csv}
        charge {corner cell} {char $corner $cell charge.csv}
        run {corner cell job} {run $corner $cell $job}
        jobs {corner} {run $corner jobs.state}
        direct {corner cell job} {run direct $corner $cell $job}
        ac {corner cell job} {run ac $corner $cell $job}
        dc {corner cell} {run dc $corner $cell}
        thresholds {corner cell} {thresholds $corner $cell.csv}
        loop {corner cell} {thresholds $corner ${cell}_loop.csv}
        cv {corner cell} {cv $corner $cell.csv}
        cv_report {corner} {report $corner cv.md}
        verilog {cell} {verilog $cell.v}
        report {corner} {report $corner capacitance.md}
        checks {corner check} {checks $corner $check.txt}
        verdicts {corner check} {checks $corner $check.verdicts}
        points {corner check cell} {checks $corner $check $cell.csv}
        plots {corner cell} {plots $corner $cell}
        datasheet {cell} {datasheet $cell.md}
    }
    foreach {kind names parts} $layout {
        if {$kind ne $what} {
            continue
        }
        if {[llength $args] != [llength $names]} {
            error "build path $what takes [join $names {, }]"
        }
        lassign $args {*}$names
        return [file join $build {*}[subst $parts]]
    }
    error "no build path called '$what'"
}
