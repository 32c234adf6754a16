namespace eval tecapa::report {}

proc tecapa::report::span {values} {
    if {[llength $values] == 0} {
        return none
    }
    return [format "%.3f to %.3f" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# pins: for each pin, its stage outputs and the edge that enables a three-state output, if any
proc tecapa::report::cell {cell figures miller rows pins} {
    set lines [list "## $cell" "" \
        "| pin | edge | Liberty value | from | range | held | stage outputs | stage held | Miller part (switching less held) | stage Miller part (switching less stage held) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    dict for {pin pin_figures} $figures {
        foreach edge {rise fall} {
            set parts {}
            set stage_parts {}
            foreach row $miller {
                if {[dict get $row pin] eq $pin && [dict get $row edge] eq $edge} {
                    lappend parts [dict get $row miller]
                    lappend stage_parts [dict get $row stage_miller]
                }
            }
            set held [values $rows $pin $edge held]
            set stage_held [values $rows $pin $edge stage_held]
            lassign [dict get $pin_figures ${edge}_range] low high
            set stages [expr {[dict exists $pins $pin stages] ? [join [dict get $pins $pin stages] {, }] : ""}]
            if {[llength $stage_held] == 0 && [llength $held] > 0} {
                set stage_text "same as held"
            } else {
                set stage_text [span $stage_held]
            }
            lappend lines [format "| %s | %s | %.3f | %s | %.3f to %.3f | %s | %s | %s | %s | %s |" $pin $edge \
                [dict get $pin_figures $edge] [origin $pins $pin $edge [dict get $pin_figures ${edge}_origin]] \
                $low $high [span $held] $stages $stage_text [span $parts] [span $stage_parts]]
        }
    }
    lappend lines ""
    return $lines
}

proc tecapa::report::values {rows pin edge condition} {
    return [lmap row $rows {
        if {[dict get $row pin] ne $pin || [dict get $row edge] ne $edge || [dict get $row condition] ne $condition} continue
        dict get $row value
    }]
}

proc tecapa::report::origin {pins pin edge origin} {
    switch -- $origin {
        quiet { return "quiet condition (no sensitizing side state for this edge)" }
        disabled { return "driver off (three-state output), mean at the kit's slews" }
    }
    if {[dict exists $pins $pin enable] && [dict get $pins $pin enable] eq $edge} {
        return "switching on the enabling edge, output from the other rail, mean at the kit's index"
    }
    return "switching, mean at the kit's index"
}
