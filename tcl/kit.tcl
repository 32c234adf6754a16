namespace eval tecapa::kit {
    variable kits {ihp-sg13g2}

    # conditions as in signoff/tecapa.limits.toml
    variable corners {
        tt {section mos_tt vdd 1.20 temp 25 liberty sg13g2_stdcell_typ_1p20V_25C}
        ss {section mos_ss vdd 1.08 temp 125 liberty sg13g2_stdcell_slow_1p08V_125C}
        ff {section mos_ff vdd 1.32 temp -40 liberty sg13g2_stdcell_fast_1p32V_m40C}
    }

    # release cells. An own cell's output flips in about 50 ps at any input slew, and the inner stage
    # of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_ebufn_2 gives their output an edge of about 0.1 ns
    # at the slowest slews, so their decks step finer than a 400th of the transient, which put a few
    # time points on such an edge and moved its measured slew by up to 0.8 % (doc/method.rst, Decks
    # and runs). The own Schmitt triggers take their capacitance means over every slew of the index,
    # because they are placed where edges are slow (doc/method.rst, Capacitance model)
    variable cells {
        sg13g2_inv_1 {function "!A" output Y inputs {A} source kit}
        sg13g2_nand2_2 {function "!(A&B)" output Y inputs {A B} source kit}
        sg13g2_a21oi_1 {function "!((A1&A2)|B1)" output Y inputs {A1 A2 B1} source kit}
        sg13g2_mux2_1 {function "(S&A1)|(!S&A0)" output X inputs {A0 A1 S} source kit step_factor 4}
        sg13g2_xor2_1 {function "A^B" output X inputs {A B} source kit step_factor 4}
        sg13g2_ebufn_2 {function "A" output Z inputs {A TE_B} source kit three_state TE_B step_factor 2}
        tecapa_schmitt_1 {function "!A" output Y inputs {A} source own grid sg13g2_inv_1 step_factor 4
            capacitance_slews all}
        tecapa_schmitt_cascade_1 {function "A" output Y inputs {A} source own grid sg13g2_inv_1 step_factor 4
            capacitance_slews all}
        sg13g2_dfrbp_1 {kind ff output Q outputs {{Q IQ} {Q_N IQN}} inputs {CLK D RESET_B} clocked_on CLK
            next_state D clear RESET_B source kit}
    }

    # built so far
    variable built_cells [list sg13g2_inv_1 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 \
        sg13g2_ebufn_2 tecapa_schmitt_1 tecapa_schmitt_cascade_1 sg13g2_dfrbp_1]
    variable built_corners {tt ss ff}

    # the cells that CI characterises afresh; signoff judges the others from their files in liberty/.
    # The flip-flop costs about as much as the rest of the sample, so tt keeps the cells of the
    # budget and ss and ff only one kit cell and one own cell (the architecture, Budget of the
    # second release)
    variable ci_sample {
        tt {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_ebufn_2 tecapa_schmitt_1 sg13g2_dfrbp_1}
        ss {sg13g2_inv_1 tecapa_schmitt_1}
        ff {sg13g2_inv_1 tecapa_schmitt_1}
    }

    # the corner whose delays the Verilog specify blocks carry
    variable typical_corner tt

    variable kit ihp-sg13g2
    variable netlist_cache [dict create]
    variable library_cache [dict create]
    variable project [file dirname [file dirname [file normalize [info script]]]]

    variable slew_variables {input_net_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}
}

proc tecapa::kit::use {name} {
    variable kits
    variable kit
    if {$name ni $kits} {
        error "unknown kit '$name': tecapa knows only [join $kits {, }]"
    }
    set kit $name
    root
    return $name
}

proc tecapa::kit::root {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit can't be found"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit $kit not found under PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $path
}

proc tecapa::kit::path {what} {
    set root [root]
    set stdcell [file join $root libs.ref sg13g2_stdcell]
    switch -- $what {
        spice { set p [file join $stdcell spice sg13g2_stdcell.spice] }
        lef { set p [file join $stdcell lef sg13g2_stdcell.lef] }
        models { set p [file join $root libs.tech ngspice models] }
        spiceinit { set p [file join $root libs.tech ngspice .spiceinit] }
        default { error "no kit path called '$what'" }
    }
    if {![file exists $p]} {
        error "kit file missing: $p"
    }
    return $p
}

proc tecapa::kit::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name': known are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

proc tecapa::kit::liberty_path {corner} {
    set name [dict get [corner $corner] liberty]
    set p [file join [root] libs.ref sg13g2_stdcell lib $name.lib]
    if {![file exists $p]} {
        error "kit Liberty missing for corner $corner: $p"
    }
    return $p
}

proc tecapa::kit::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell '$name'"
    }
    return [dict get $cells $name]
}

# the condition under which the output is off, empty for a cell without three-state output
proc tecapa::kit::three_state {cell} {
    set info [cell $cell]
    return [expr {[dict exists $info three_state] ? [dict get $info three_state] : ""}]
}

proc tecapa::kit::sample_cells {corner} {
    variable ci_sample
    if {![dict exists $ci_sample $corner]} {
        error "no CI sample at corner '$corner'"
    }
    return [dict get $ci_sample $corner]
}

# the cells that CI characterises at every built corner
proc tecapa::kit::sampled_everywhere {} {
    variable built_cells
    variable built_corners
    return [lmap cell $built_cells {
        set everywhere 1
        foreach corner $built_corners {
            if {$cell ni [sample_cells $corner]} {
                set everywhere 0
            }
        }
        if {!$everywhere} continue
        set cell
    }]
}

proc tecapa::kit::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc tecapa::kit::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc tecapa::kit::project_root {} {
    variable project
    return $project
}

# subcircuit and ports
proc tecapa::kit::subckt {cell} {
    variable netlist_cache
    set info [cell $cell]
    if {[dict get $info source] eq "own"} {
        set file [file join [project_root] cells $cell.sp]
        if {![dict exists $netlist_cache $file]} {
            dict set netlist_cache $file [own_netlist $cell]
        }
    } else {
        set file [path spice]
        if {![dict exists $netlist_cache $file]} {
            dict set netlist_cache $file [read_file $file]
        }
    }
    set found [find_subckt [dict get $netlist_cache $file] $cell $file]
    if {[dict get $info source] eq "own"} {
        dict set found text [flatten [dict get $netlist_cache $file] $cell $file]
    }
    return $found
}

# an own cell with the own subcircuits it instantiates written out as devices, each inner net
# named INSTANCE_NET, so that stage outputs and levels are found across the stages
proc tecapa::kit::flatten {text cell origin} {
    set top [find_subckt $text $cell $origin]
    set lines [split [dict get $top text] \n]
    set body {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set instance [lindex $words 0]
        set nets [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
        set model [lindex $nets end]
        if {![string match -nocase x* $instance] || ![regexp -line -nocase "^\\s*\\.subckt\\s+$model\\s" $text]} {
            lappend body $line
            continue
        }
        set inner [find_subckt $text $model $origin]
        set nets [lrange $nets 0 end-1]
        if {[llength $nets] != [llength [dict get $inner ports]]} {
            error "$origin: $instance connects [llength $nets] nets to the [llength [dict get $inner ports]] ports of $model"
        }
        set map [dict create]
        foreach port [dict get $inner ports] net $nets {
            dict set map $port $net
        }
        foreach device [split [flatten $text $model $origin] \n] {
            set parts [regexp -inline -all {\S+} $device]
            if {[string tolower [lindex $parts 0]] in {.subckt .ends}} {
                continue
            }
            set renamed [list X${instance}_[string range [lindex $parts 0] 1 end]]
            foreach word [lrange $parts 1 end] {
                if {[string first = $word] >= 0 || [string match -nocase sg13_* $word]} {
                    lappend renamed $word
                } elseif {[dict exists $map $word]} {
                    lappend renamed [dict get $map $word]
                } else {
                    lappend renamed ${instance}_$word
                }
            }
            lappend body [join $renamed]
        }
    }
    return [join [concat [list [lindex $lines 0]] $body [list [lindex $lines end]]] \n]
}

# an own cell's file with its includes read in, since a run folder holds one cell.sp
proc tecapa::kit::own_netlist {cell} {
    if {[dict get [cell $cell] source] ne "own"} {
        error "$cell is not an own cell"
    }
    return [expand [file join [project_root] cells $cell.sp] {}]
}

proc tecapa::kit::expand {file parents} {
    if {![file exists $file]} {
        error "netlist missing: $file"
    }
    if {$file in $parents} {
        error "$file includes itself"
    }
    set lines {}
    foreach line [split [string trimright [read_file $file] \n] \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> name]} {
            lappend lines [string trimright [expand [file join [file dirname $file] $name] [concat $parents [list $file]]] \n]
        } else {
            lappend lines $line
        }
    }
    return "[join $lines \n]\n"
}

# own cells, whose thresholds are measured
proc tecapa::kit::own_cells {} {
    variable cells
    return [dict keys [dict filter $cells script {name info} {expr {[dict get $info source] eq "own"}}]]
}

proc tecapa::kit::find_subckt {text cell origin} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
        }
        if {$inside} {
            lappend lines $line
            if {$first eq ".ends"} {
                return [dict create ports $ports text [join $lines \n]]
            }
        }
    }
    error "cell $cell not found in $origin"
}

# kit Liberty header
proc tecapa::kit::library {corner} {
    variable library_cache
    if {![dict exists $library_cache $corner]} {
        set path [liberty_path $corner]
        set library [read_library [read_file $path] $path]
        check_conditions $library $corner
        dict set library_cache $corner $library
    }
    return [dict get $library_cache $corner]
}

# the kit's file of a corner must be for that corner's supply and temperature, so that no
# threshold, unit or index is read from another corner's header
proc tecapa::kit::check_conditions {library corner} {
    set conditions [corner $corner]
    set header [header_text [dict get $library text] [dict get $library origin]]
    foreach {name key} {nom_voltage vdd nom_temperature temp} {
        set value [attribute $header $name [dict get $library origin]]
        if {![string is double -strict $value] || abs($value - [dict get $conditions $key]) > 1e-9} {
            error "[dict get $library origin]: $name is '$value', not the [dict get $conditions $key] of corner $corner"
        }
    }
}

proc tecapa::kit::read_library {text origin} {
    set header [header_text $text $origin]
    set units [parse_units $header $origin]
    return [dict merge $units [dict create text $text origin $origin \
        thresholds [parse_thresholds $header $origin] derate [parse_derate $header $origin]]]
}

# header before the first cell
proc tecapa::kit::header_text {text origin} {
    set start [string first "library" $text]
    set end [string first "cell (" $text]
    if {$start < 0 || $end < 0} {
        error "$origin is not a Liberty library: no library group or no cell"
    }
    return [string range $text $start $end]
}

proc tecapa::kit::attribute {header name origin} {
    if {![regexp -line "^\\s*$name\\s*:\\s*\"?(\[^\";\]*?)\"?\\s*;" $header -> value]} {
        error "$origin: header has no $name"
    }
    return $value
}

proc tecapa::kit::parse_thresholds {header origin} {
    set names {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    set result [dict create]
    foreach name $names {
        set value [attribute $header $name $origin]
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            error "$origin: $name is '$value', not a percentage"
        }
        dict set result $name $value
    }
    foreach edge {rise fall} {
        if {[dict get $result slew_lower_threshold_pct_$edge] >= [dict get $result slew_upper_threshold_pct_$edge]} {
            error "$origin: slew thresholds of the $edge edge are out of order"
        }
    }
    return $result
}

proc tecapa::kit::parse_derate {header origin} {
    set value [attribute $header slew_derate_from_library $origin]
    if {![string is double -strict $value] || $value <= 0 || $value > 1} {
        error "$origin: slew_derate_from_library is '$value', not a number above 0 and at most 1"
    }
    return $value
}

# units in ns and pF
proc tecapa::kit::parse_units {header origin} {
    set time [attribute $header time_unit $origin]
    switch -- $time {
        1ps { set time_ns 0.001 }
        10ps { set time_ns 0.01 }
        100ps { set time_ns 0.1 }
        1ns { set time_ns 1.0 }
        default { error "$origin: time_unit '$time' is none of 1ps, 10ps, 100ps, 1ns" }
    }
    if {![regexp -line {^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*(\w+)\s*\)\s*;} $header -> scale unit]} {
        error "$origin: header has no capacitive_load_unit"
    }
    if {![string is double -strict $scale] || $scale <= 0} {
        error "$origin: capacitive_load_unit ($scale,$unit) has no positive scale"
    }
    switch -- [string tolower $unit] {
        ff { set cap_pf [expr {$scale * 0.001}] }
        pf { set cap_pf [expr {$scale * 1.0}] }
        default { error "$origin: capacitive_load_unit ($scale,$unit) is neither ff nor pf" }
    }
    return [dict create time_unit $time time_ns $time_ns cap_unit "($scale,$unit)" cap_pf $cap_pf]
}

proc tecapa::kit::header_value {corner name} {
    set library [library $corner]
    return [attribute [header_text [dict get $library text] [dict get $library origin]] $name [dict get $library origin]]
}

proc tecapa::kit::thresholds {corner} {
    return [dict get [library $corner] thresholds]
}

# slew and load index; an own cell takes the index of the kit cell named as its grid, whose
# stacks have the same devices
proc tecapa::kit::index {cell corner} {
    set info [cell $cell]
    if {[dict get $info source] eq "own"} {
        set cell [dict get $info grid]
    }
    return [table_index [library $corner] $cell]
}

proc tecapa::kit::table_index {library cell} {
    variable slew_variables
    variable load_variables
    set text [dict get $library text]
    set origin [dict get $library origin]
    set group [cell_group $text $cell $origin]
    set tables [groups $group {cell_rise|cell_fall|rise_transition|fall_transition} 1]
    if {[llength $tables] == 0} {
        error "$origin: $cell has no delay or slew table"
    }
    lassign $tables template body
    set layout [template $text $template $origin]
    foreach axis {1 2} {
        if {[regexp "index_$axis\\s*\\(\\s*\"(\[^\"\]+)\"\\s*\\)" $body -> values]} {
            dict set layout index_$axis $values
        }
        if {![dict exists $layout index_$axis]} {
            error "$origin: table $template of $cell has no index_$axis"
        }
    }
    set first [dict get $layout variable_1]
    set second [dict get $layout variable_2]
    if {$first in $slew_variables && $second in $load_variables} {
        set slews [dict get $layout index_1]
        set loads [dict get $layout index_2]
    } elseif {$first in $load_variables && $second in $slew_variables} {
        set slews [dict get $layout index_2]
        set loads [dict get $layout index_1]
    } else {
        error "$origin: template $template of $cell is indexed by $first and $second, not by input slew and output load"
    }
    return [list [scaled [split_numbers $slews] [dict get $library time_ns]] \
        [scaled [split_numbers $loads] [dict get $library cap_pf]]]
}

proc tecapa::kit::template {text name origin} {
    if {![regexp "lu_table_template\\s*\\(\\s*$name\\s*\\)\\s*\\x7b(\[^\\x7d\]*)\\x7d" $text -> body]} {
        error "$origin: no lu_table_template $name"
    }
    set layout [dict create]
    foreach axis {1 2} {
        if {![regexp "variable_$axis\\s*:\\s*(\\w+)\\s*;" $body -> variable]} {
            error "$origin: template $name has no variable_$axis"
        }
        dict set layout variable_$axis $variable
        if {[regexp "index_$axis\\s*\\(\\s*\"(\[^\"\]+)\"\\s*\\)" $body -> values]} {
            dict set layout index_$axis $values
        }
    }
    return $layout
}

proc tecapa::kit::split_numbers {text} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "not a number in index: '$word'"
        }
        lappend values $word
    }
    return $values
}

proc tecapa::kit::scaled {values factor} {
    return [lmap value $values {format %.6g [expr {$value * $factor}]}]
}

proc tecapa::kit::cell_group {text cell origin} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$origin: cell $cell is not in the library"
    }
    set next [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$next < 0} {
        set next end
    }
    return [string range $text $start $next]
}

# function against the kit
proc tecapa::kit::check_function {cell corner} {
    set info [cell $cell]
    if {[tecapa::sequential::is $cell]} {
        tecapa::sequential::check_kit $cell $corner
        return
    }
    if {[dict get $info source] ne "kit"} {
        return
    }
    compare_function $cell $info [library $corner]
}

proc tecapa::kit::compare_function {cell info library} {
    set origin [dict get $library origin]
    set pins [groups [cell_group [dict get $library text] $cell $origin] pin]
    set output [dict get $info output]
    if {![dict exists $pins $output]} {
        error "$origin: $cell has no pin $output"
    }
    set body [own_attributes [dict get $pins $output]]
    foreach name {function three_state} {
        set ours [expr {[dict exists $info $name] ? [dict get $info $name] : ""}]
        set theirs ""
        regexp "\\m$name\\s*:\\s*\"(\[^\"\]*)\"" $body -> theirs
        if {$ours eq "" && $theirs eq ""} {
            continue
        }
        if {$ours eq "" || $theirs eq ""
                || [catch {tecapa::logic::same $ours $theirs [dict get $info inputs]} same] || !$same} {
            error "$origin: $name of $cell is '$theirs' in the kit, and tecapa has '$ours'"
        }
    }
}

# group without subgroups
proc tecapa::kit::own_attributes {body} {
    while {[regsub -all {\{[^{}]*\}} $body {} body]} {}
    return $body
}

# kit pin capacitances and their ranges, in fF
proc tecapa::kit::pin_capacitances {cell corner} {
    set library [library $corner]
    set group [cell_group [dict get $library text] $cell [dict get $library origin]]
    set result [dict create]
    foreach {pin body} [groups $group pin] {
        set own [own_attributes $body]
        foreach name {capacitance rise_capacitance fall_capacitance} {
            if {[regexp -line "^\\s*$name\\s*:\\s*(\\S+)\\s*;" $own -> value]} {
                dict set result $pin $name [expr {$value * [dict get $library cap_pf] * 1000.0}]
            }
        }
        dict for {name ends} [pin_ranges $own [expr {[dict get $library cap_pf] * 1000.0}]] {
            dict set result $pin $name $ends
        }
    }
    return $result
}

# rise_range and fall_range of a pin group that has them, scaled by factor
proc tecapa::kit::pin_ranges {body factor} {
    set result [dict create]
    foreach edge {rise fall} {
        if {[regexp "${edge}_capacitance_range\\s*\\(\\s*(\\S+)\\s*,\\s*(\\S+)\\s*\\)" $body -> low high]} {
            dict set result ${edge}_range [list [expr {$low * $factor}] [expr {$high * $factor}]]
        }
    }
    return $result
}

# groups of a kind
proc tecapa::kit::groups {text kind {limit 0}} {
    set result {}
    set at 0
    while {[regexp -start $at -indices "\\m(?:$kind)\\s*\\((\\w*)\\)\\s*\\x7b" $text whole name]} {
        set open [lindex $whole 1]
        set depth 1
        set i [expr {$open + 1}]
        set length [string length $text]
        while {$depth > 0 && $i < $length} {
            switch -- [string index $text $i] {
                "\x7b" { incr depth }
                "\x7d" { incr depth -1 }
            }
            incr i
        }
        if {$depth > 0} {
            error "unbalanced braces in a $kind group"
        }
        lappend result [string range $text {*}$name] [string range $text [expr {$open + 1}] [expr {$i - 2}]]
        set at $i
        if {$limit > 0 && [llength $result] >= 2 * $limit} {
            break
        }
    }
    return $result
}

# area from the LEF
proc tecapa::kit::area {cell} {
    if {[dict get [cell $cell] source] eq "own"} {
        return [device_area [dict get [subckt $cell] text] $cell]
    }
    set text [read_file [path lef]]
    if {![regexp "MACRO $cell\\s.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "no SIZE for $cell in the kit's LEF"
    }
    return [format %.4f [expr {$width * $height}]]
}

# sum of W x L over the devices, in um2
proc tecapa::kit::device_area {text cell} {
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s.*\msg13_lv_[np]mos\M} $line]} {
            continue
        }
        foreach name {w l} {
            if {![regexp -nocase "\\m$name=(\[0-9.eE+-\]+)(u|n)?\\M" $line -> value unit]} {
                error "$cell: device line '$line' has no $name"
            }
            set $name [expr {$value * ([string tolower $unit] eq "n" ? 1e-3 : ([string tolower $unit] eq "u" ? 1.0 : 1e6))}]
        }
        set total [expr {$total + $w * $l}]
        incr count
    }
    if {$count == 0} {
        error "$cell has no device to give it an area"
    }
    return [format %.4f $total]
}
