package require tcltest
tcltest::configure {*}$argv
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require tecapa

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# the cut ends inside the library group, so close it behind one empty cell
proc library_text {header} {
    return "$header\n  cell (sg13g2_inv_1) \{\n  \}\n\}\n"
}

set fixture [file join $here fixtures typ_1p20V_header.lib]
set header [read_text $fixture]

test kit-thresholds-good {the kit's typ header gives all eight thresholds} -body {
    lsort -stride 2 [tecapa::kit::parse_thresholds [library_text $header] $fixture]
} -result [list \
    input_threshold_pct_fall 50 input_threshold_pct_rise 50 \
    output_threshold_pct_fall 50 output_threshold_pct_rise 50 \
    slew_lower_threshold_pct_fall 20 slew_lower_threshold_pct_rise 20 \
    slew_upper_threshold_pct_fall 80 slew_upper_threshold_pct_rise 80]

test kit-thresholds-missing {a header without slew_upper_threshold_pct_rise fails and names it} -body {
    set cut [regsub -line {^.*slew_upper_threshold_pct_rise.*$} $header {}]
    if {[string first slew_upper_threshold_pct_rise $cut] >= 0} {
        error "the attribute is still in the header"
    }
    tecapa::kit::parse_thresholds [library_text $cut] cut.lib
} -returnCodes error -match glob -result {cut.lib: header has no slew_upper_threshold_pct_rise}

test kit-thresholds-garbled {a value that is no number fails and names the attribute} -body {
    set garbled [string map {"slew_lower_threshold_pct_fall : 20;" "slew_lower_threshold_pct_fall : 2O;"} $header]
    if {$garbled eq $header} {
        error "the fixture holds no slew_lower_threshold_pct_fall : 20"
    }
    tecapa::kit::parse_thresholds [library_text $garbled] garbled.lib
} -returnCodes error -match glob -result {*slew_lower_threshold_pct_fall is '2O', not a percentage}

test kit-use-unknown {a kit other than ihp-sg13g2 fails and is named} -body {
    tecapa::kit::use nokit
} -returnCodes error -match glob -result {*'nokit'*}

test kit-use-keeps-kit {a refused kit leaves the current kit} -body {
    catch {tecapa::kit::use nokit}
    set tecapa::kit::kit
} -result ihp-sg13g2

test kit-cell-unknown {an unknown cell fails and is named} -body {
    tecapa::kit::cell sg13g2_nocell_1
} -returnCodes error -match glob -result {*sg13g2_nocell_1*}

test kit-corner-unknown {an unknown corner fails and is named} -body {
    tecapa::kit::corner xx
} -returnCodes error -match glob -result {*'xx'*}

test kit-index-inverter {the kit's grid of sg13g2_inv_1 at tt} -body {
    lassign [tecapa::kit::index sg13g2_inv_1 tt] slews loads
    list [llength $slews] [lindex $slews 0] [llength $loads]
} -result {7 0.0186 7}

# corners of the limits file
proc toml_corners {path} {
    set corners [dict create]
    foreach {block body} [regexp -all -inline {\[\[corner\]\]([^\[]*)} [read_text $path]] {
        set fields [dict create]
        foreach {line key value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(.*?)\s*$} $body] {
            dict set fields $key [string trim $value \"]
        }
        dict set corners [dict get $fields name] $fields
    }
    return $corners
}

test kit-corners-limits {the corner table agrees with signoff/tecapa.limits.toml} -body {
    set limits [toml_corners [file join [file dirname $here] signoff tecapa.limits.toml]]
    set differences {}
    foreach name [lsort -unique [concat [dict keys $limits] [dict keys $tecapa::kit::corners]]] {
        if {![dict exists $limits $name] || ![dict exists $tecapa::kit::corners $name]} {
            lappend differences "$name: in one table only"
            continue
        }
        set ours [dict get $tecapa::kit::corners $name]
        set theirs [dict get $limits $name]
        if {[dict get $ours section] ne "mos_[dict get $theirs process]"} {
            lappend differences "$name: section [dict get $ours section], process [dict get $theirs process]"
        }
        foreach key {vdd temp} {
            if {[dict get $ours $key] != [dict get $theirs $key]} {
                lappend differences "$name: $key [dict get $ours $key] against [dict get $theirs $key]"
            }
        }
    }
    list [lsort [dict keys $limits]] $differences
} -result {{ff ss tt} {}}

# each corner reads its own kit header; the load index of sg13g2_ebufn_2 includes its output pin's
# capacitance, which differs between the corners
test kit-index-per-corner {the index of sg13g2_ebufn_2 is read from each corner's own file} -body {
    lmap corner {tt ss ff} {lindex [tecapa::kit::index sg13g2_ebufn_2 $corner] 1 0}
} -result {0.0054993 0.00486468 0.00594229}

test kit-index-written-per-corner {every table of the committed sg13g2_ebufn_2 starts at its own corner's first load} -body {
    lmap corner {tt ss ff} {
        set text [read_text [file join [file dirname $here] liberty $corner sg13g2_ebufn_2.lib]]

        # the driver waveform's second index is the normalised voltage, not a load
        foreach group {"lu_table_template (tecapa_driver_waveform_" "normalized_driver_waveform ("} {
            set start [string first $group $text]
            set end [string first "\n  \}" $text $start]
            if {$start < 0 || $end < 0} {
                error "$corner: no $group group"
            }
            set text [string replace $text $start [expr {$end + 3}]]
        }
        lsort -unique [lmap {whole first} [regexp -all -inline {index_2 \("([^,"]+)} $text] {set first}]
    }
} -result {0.0054993 0.00486468 0.00594229}

test kit-conditions-per-corner {each corner's header names that corner's supply and temperature} -body {
    lmap corner {tt ss ff} {list [tecapa::kit::header_value $corner nom_voltage] [tecapa::kit::header_value $corner nom_temperature]}
} -result {{1.2 25} {1.08 125} {1.32 -40}}

test kit-conditions-other-corner {the slow corner's file taken for tt is refused} -body {
    set path [tecapa::kit::liberty_path ss]
    tecapa::kit::check_conditions [tecapa::kit::read_library [tecapa::kit::read_file $path] $path] tt
} -returnCodes error -match glob -result {*sg13g2_stdcell_slow_1p08V_125C.lib: nom_voltage is '1.08', not the 1.20 of corner tt}

test kit-conditions-temperature {a file with the right supply and another temperature is refused} -body {
    set path [tecapa::kit::liberty_path ff]
    set text [string map {"nom_temperature : -40;" "nom_temperature : 25;"} [tecapa::kit::read_file $path]]
    tecapa::kit::check_conditions [tecapa::kit::read_library $text copy] ff
} -returnCodes error -result {copy: nom_temperature is '25', not the -40 of corner ff}

test kit-template-names {one index gives one template name, another index of the same shape another} -body {
    set first [tecapa::liberty::template_name {0.0186 0.1} {0.001 0.01}]
    set again [tecapa::liberty::template_name {0.0186 0.1} {0.001 0.01}]
    set other [tecapa::liberty::template_name {0.0186 0.2} {0.001 0.01}]
    list [string match tecapa_delay_2x2_* $first] [expr {$first eq $again}] [expr {$first ne $other}] [string match tecapa_delay_2x2_* $other]
} -result {1 1 1 1}

cleanupTests
