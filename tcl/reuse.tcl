namespace eval tecapa::reuse {
    variable key_file inputs.sha256
    variable environment {}
    variable kept [dict create]
}

proc tecapa::reuse::sha256 {text} {
    set digest [lindex [exec sha256sum << $text] 0]
    if {![regexp {^[0-9a-f]{64}$} $digest]} {
        error "sha256sum gave '$digest'"
    }
    return $digest
}

# sha256 of each file, as {path digest ...}
proc tecapa::reuse::file_digests {paths} {
    set result {}
    if {[llength $paths] == 0} {
        return $result
    }
    foreach line [split [string trim [exec sha256sum -- {*}$paths]] \n] {
        if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> digest path]} {
            error "sha256sum gave '$line'"
        }
        lappend result $path $digest
    }
    if {[llength $result] != 2 * [llength $paths]} {
        error "sha256sum gave [expr {[llength $result] / 2}] digests for [llength $paths] files"
    }
    return $result
}

proc tecapa::reuse::file_digest {path} {
    return [dict get [file_digests [list $path]] $path]
}

# every file below a folder, by its path relative to the folder
proc tecapa::reuse::tree_files {dir} {
    set result {}
    foreach path [glob -nocomplain -directory $dir * .*] {
        set name [file tail $path]
        if {$name in {. ..}} {
            continue
        }
        if {[file isdirectory $path]} {
            foreach inner [tree_files $path] {
                lappend result [file join $name $inner]
            }
        } else {
            lappend result $name
        }
    }
    return [lsort $result]
}

# one digest over the names and contents of files below a folder
proc tecapa::reuse::listing_digest {dir names} {
    if {[llength $names] == 0} {
        error "no files below $dir"
    }
    set lines {}
    foreach {path digest} [file_digests [lmap name $names {file join $dir $name}]] name $names {
        lappend lines "$digest $name"
    }
    return [sha256 [join $lines \n]]
}

proc tecapa::reuse::tree_digest {dir} {
    return [listing_digest $dir [tree_files $dir]]
}

proc tecapa::reuse::ngspice_version {} {
    if {[catch {exec ngspice -v 2>@1} text]} {
        error "ngspice -v failed: [lindex [split $text \n] 0]"
    }
    if {![regexp {ngspice-(\S+)} $text word]} {
        error "ngspice -v names no version"
    }
    return [dict create name $word text [string trim $text]]
}

# what a run depends on beside its folder: the kit's ngspice tree (model chain and OSDI files),
# PDK, PDK_ROOT and the ngspice version; read once per process
proc tecapa::reuse::environment {} {
    variable environment
    if {[dict size $environment] == 0} {
        set version [ngspice_version]
        set environment [dict create \
            kit_tree [tree_digest [file join [tecapa::kit::root] libs.tech ngspice]] \
            pdk $tecapa::kit::kit pdk_root $::env(PDK_ROOT) \
            ngspice [dict get $version name] ngspice_text [dict get $version text]]
    }
    return $environment
}

# the sha256 of a run's inputs
proc tecapa::reuse::key {deck netlist spiceinit} {
    set lines {}
    foreach {name text} [list deck $deck netlist $netlist spiceinit $spiceinit] {
        lappend lines "$name [string length $text]" $text
    }
    dict for {name value} [environment] {
        lappend lines "$name [string length $value]" $value
    }
    return [sha256 [join $lines \n]]
}

# the files that the readers of a run need beside its inputs: ngspice's log and every file that
# the deck writes with wrdata
proc tecapa::reuse::outputs {deck} {
    set names [list ngspice.log]
    foreach {line name} [regexp -all -inline -line {^\s*wrdata\s+(\S+)} $deck] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# a finished run with a clean status, exactly these inputs and all of its outputs
proc tecapa::reuse::finished {dir key files} {
    variable key_file
    set path [file join $dir $key_file]
    if {![file exists $path] || [string trim [tecapa::kit::read_file $path]] ne $key} {
        return 0
    }
    dict for {name text} $files {
        set file [file join $dir $name]
        if {![file exists $file] || [tecapa::kit::read_file $file] ne $text} {
            return 0
        }
    }
    if {[tecapa::jobs::status $dir] ne "ok"} {
        return 0
    }
    foreach name [outputs [dict get $files deck.sp]] {
        if {![file isfile [file join $dir $name]]} {
            return 0
        }
    }
    return 1
}

proc tecapa::reuse::record {dir key} {
    variable key_file
    set f [open [file join $dir $key_file] w]
    puts $f $key
    close $f
}

proc tecapa::reuse::keep {dir} {
    variable kept
    dict set kept [file normalize $dir] 1
}

proc tecapa::reuse::forget {dir} {
    variable kept
    dict unset kept [file normalize $dir]
}

# a folder left as it was by the last deck written to it
proc tecapa::reuse::kept {dir} {
    variable kept
    return [dict exists $kept [file normalize $dir]]
}
