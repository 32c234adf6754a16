namespace eval tecapa::kit {
    variable kits {ihp-sg13g2}

    # corner conditions, as in signoff/tecapa.limits.toml
    variable corners {
        tt {section mos_tt vdd 1.20 temp 25 liberty sg13g2_stdcell_typ_1p20V_25C}
        ss {section mos_ss vdd 1.08 temp 125 liberty sg13g2_stdcell_slow_1p08V_125C}
        ff {section mos_ff vdd 1.32 temp -40 liberty sg13g2_stdcell_fast_1p32V_m40C}
    }

    # cells of the release, with their Liberty function and the output pin
    variable cells {
        sg13g2_inv_1 {function "!A" output Y inputs {A} source kit}
        sg13g2_nand2_2 {function "!(A&B)" output Y inputs {A B} source kit}
        sg13g2_a21oi_1 {function "!((A1&A2)|B1)" output Y inputs {A1 A2 B1} source kit}
        sg13g2_mux2_1 {function "(S&A1)|(!S&A0)" output X inputs {A0 A1 S} source kit}
        sg13g2_xor2_1 {function "A^B" output X inputs {A B} source kit}
        sg13g2_ebufn_2 {function "A" output Z inputs {A TE_B} source kit three_state TE_B}
        tecapa_schmitt_1 {function "!A" output Y inputs {A} source own}
        tecapa_schmitt_cascade_1 {function "A" output Y inputs {A} source own}
    }

    # what this release builds so far; the rest stands on signoff/pending
    variable built_cells {sg13g2_inv_1 sg13g2_nand2_2}
    variable built_corners {tt}

    variable kit ihp-sg13g2
    variable netlist_cache [dict create]
    variable project [file dirname [file dirname [file normalize [info script]]]]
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

# subcircuit text and port order of a cell
proc tecapa::kit::subckt {cell} {
    variable netlist_cache
    set info [cell $cell]
    if {[dict get $info source] eq "own"} {
        set file [file join [project_root] cells $cell.sp]
    } else {
        set file [path spice]
    }
    if {![dict exists $netlist_cache $file]} {
        dict set netlist_cache $file [read_file $file]
    }
    return [find_subckt [dict get $netlist_cache $file] $cell $file]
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

proc tecapa::kit::project_root {} {
    variable project
    return $project
}

# slew and delay thresholds of the kit's Liberty header
proc tecapa::kit::thresholds {corner} {
    return [parse_thresholds [read_file [liberty_path $corner]] [liberty_path $corner]]
}

proc tecapa::kit::parse_thresholds {text origin} {
    set header [header_text $text]
    set names {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*:\\s*(\\S+?)\\s*;" $header -> value]} {
            error "$origin: header has no $name"
        }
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

# the library group's own attributes, before the first cell
proc tecapa::kit::header_text {text} {
    set start [string first "library" $text]
    set end [string first "cell (" $text]
    if {$start < 0 || $end < 0} {
        error "not a Liberty library: no library group or no cell"
    }
    return [string range $text $start $end]
}

proc tecapa::kit::header_value {corner name} {
    set header [header_text [read_file [liberty_path $corner]]]
    if {![regexp -line "^\\s*$name\\s*(?::\\s*(.+?)\\s*;|(\\(.*\\))\\s*;)" $header -> value paren]} {
        error "kit Liberty of $corner has no $name"
    }
    return [expr {$value ne "" ? $value : $paren}]
}

# the slew and load index of the cell's first timing table in the kit
proc tecapa::kit::index {cell corner} {
    set text [read_file [liberty_path $corner]]
    set group [cell_group $text $cell]
    if {![regexp {index_1\s*\(\s*"([^"]+)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]+)"\s*\)} $group -> slews loads]} {
        error "kit Liberty of $corner has no timing index for $cell"
    }
    return [list [split_numbers $slews] [split_numbers $loads]]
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

proc tecapa::kit::cell_group {text cell} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "cell $cell not in the kit's Liberty"
    }
    set next [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$next < 0} {
        set next end
    }
    return [string range $text $start $next]
}

# pin capacitances of the kit, for the checks that compare with them
proc tecapa::kit::pin_capacitances {cell corner} {
    set group [cell_group [read_file [liberty_path $corner]] $cell]
    set result [dict create]
    foreach {pin body} [groups $group pin] {
        # attributes of the pin itself, not of its timing groups
        set own [regsub -all {\{[^{}]*\}} $body {}]
        while {[regsub -all {\{[^{}]*\}} $own {} own]} {}
        foreach name {capacitance rise_capacitance fall_capacitance} {
            if {[regexp -line "^\\s*$name\\s*:\\s*(\\S+)\\s*;" $own -> value]} {
                dict set result $pin $name $value
            }
        }
    }
    return $result
}

# name and body of every group of a kind, by matching braces
proc tecapa::kit::groups {text kind} {
    set result {}
    set at 0
    while {[regexp -start $at -indices "$kind \\((\\w+)\\)\\s*\\x7b" $text whole name]} {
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
            error "unbalanced braces in $kind group"
        }
        lappend result [string range $text {*}$name] [string range $text [expr {$open + 1}] [expr {$i - 2}]]
        set at $i
    }
    return $result
}

# cell area from the LEF size
proc tecapa::kit::area {cell} {
    set text [read_file [path lef]]
    if {![regexp "MACRO $cell\\s.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "no SIZE for $cell in the kit's LEF"
    }
    return [format %.4f [expr {$width * $height}]]
}
