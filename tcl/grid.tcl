namespace eval tecapa::grid {}

proc tecapa::grid::lerp {x0 x1 y0 y1 x} {
    if {$x1 == $x0} {
        error "interval of zero width at $x0"
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# interval holding x
proc tecapa::grid::interval {axis x} {
    set count [llength $axis]
    if {$count < 2} {
        error "axis {$axis} has fewer than two points"
    }
    if {$x < [lindex $axis 0] || $x > [lindex $axis end]} {
        error "$x lies outside the axis [lindex $axis 0] to [lindex $axis end]"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$x < [lindex $axis [expr {$i + 1}]]} {
            return $i
        }
    }
    return [expr {$count - 2}]
}

# bilinear interpolation
proc tecapa::grid::bilinear {xs ys table x y} {
    set i [interval $xs $x]
    set j [interval $ys $y]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $j]
    set y1 [lindex $ys [expr {$j + 1}]]
    foreach key [list [list $x0 $y0] [list $x0 $y1] [list $x1 $y0] [list $x1 $y1]] {
        if {![dict exists $table $key]} {
            error "table has no value at $key"
        }
    }
    set low [lerp $x0 $x1 [dict get $table [list $x0 $y0]] [dict get $table [list $x1 $y0]] $x]
    set high [lerp $x0 $x1 [dict get $table [list $x0 $y1]] [dict get $table [list $x1 $y1]] $x]
    return [lerp $y0 $y1 $low $high $y]
}

# linear interpolation
proc tecapa::grid::linear {xs table x} {
    set i [interval $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    return [lerp $x0 $x1 [dict get $table $x0] [dict get $table $x1] $x]
}

# refinement probes
proc tecapa::grid::probe_points {axis} {
    set points {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend points [format %.6g [expr {sqrt($a * $b)}]]
    }
    return $points
}

# direct check points
proc tecapa::grid::check_points {axis} {
    set points {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend points [format %.6g [expr {$a + ($b - $a) / 3.0}]]
    }
    set a [lindex $axis end-1]
    set b [lindex $axis end]
    return [list $points [format %.6g [expr {$a + 2.0 * ($b - $a) / 3.0}]]]
}

# midpoints as signoff takes them
proc tecapa::grid::midpoints {axis} {
    set points {}
    foreach a [lrange $axis 0 end-1] b [lrange $axis 1 end] {
        lappend points [format %.6g [expr {($a + $b) / 2.0}]]
    }
    return $points
}
