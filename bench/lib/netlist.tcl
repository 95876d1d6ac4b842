# subcircuit text as joined lines, from the netlist and the files it includes, or from
# cells/ for a level above them
proc subckt_lines {settings name} {
    global subckt_cache
    if {[info exists subckt_cache($name)]} { return $subckt_cache($name) }
    set netlist [dict get $settings netlist]
    set paths [list $netlist]
    foreach {-> path} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} [read_text $netlist]] {
        lappend paths [file normalize [file join [file dirname $netlist] $path]]
    }
    lappend paths [file join $::root cells $name.sp]
    foreach path $paths {
        set inside 0
        set lines {}
        foreach line [joined_lines [read_text $path]] {
            if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" "$line "]} { set inside 1 }
            if {$inside} { lappend lines $line }
            if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
                set subckt_cache($name) $lines
                return $lines
            }
        }
    }
    fail "no subcircuit $name in the netlist or cells/"
}

# continuation lines joined, comments and inline comments dropped
proc joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} { continue }
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}
