namespace eval tecapa::report {}

proc tecapa::report::span {values} {
    if {[llength $values] == 0} {
        return none
    }
    return [format "%.3f to %.3f" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc tecapa::report::cell {cell figures miller rows} {
    set lines [list "## $cell" "" \
        "| pin | edge | Liberty value | from | range | held | Miller part (switching less held) |" \
        "| --- | --- | --- | --- | --- | --- | --- |"]
    dict for {pin pin_figures} $figures {
        foreach edge {rise fall} {
            set parts [lmap row $miller {
                if {[dict get $row pin] ne $pin || [dict get $row edge] ne $edge} continue
                dict get $row miller
            }]
            set held [lmap row $rows {
                if {[dict get $row pin] ne $pin || [dict get $row edge] ne $edge || [dict get $row condition] ne "held"} continue
                dict get $row value
            }]
            lassign [dict get $pin_figures ${edge}_range] low high
            set from [expr {[dict get $pin_figures ${edge}_origin] eq "quiet"
                ? "quiet condition (no sensitizing side state)" : "switching, mean at the kit's index"}]
            lappend lines [format "| %s | %s | %.3f | %s | %.3f to %.3f | %s | %s |" $pin $edge \
                [dict get $pin_figures $edge] $from $low $high [span $held] [span $parts]]
        }
    }
    lappend lines ""
    return $lines
}
