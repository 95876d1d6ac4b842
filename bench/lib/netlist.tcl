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

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

# ports of a subcircuit and the nets of an instance line, as the cell and a map from port
# to net. Named apart from the spacing bench's own port_map, which takes a parsed instance
proc instance_ports {settings instance} {
    set nets [lrange [words $instance] 1 end]
    set cell [lindex $nets end]
    set ports [lrange [words [lindex [subckt_lines $settings $cell] 0]] 2 end]
    if {[llength $ports] != [llength $nets] - 1} { fail "$cell: [llength $ports] ports against '$instance'" }
    set map {}
    foreach port $ports net [lrange $nets 0 end-1] { dict set map $port $net }
    return [list $cell $map]
}

proc instance_line {settings name} {
    foreach line [subckt_lines $settings ilcm] {
        if {[lindex [words $line] 0] eq $name} { return $line }
    }
    fail "the top level has no $name"
}

# devices of a cell whose gate is on one of ports, as loads on the nets the map gives
# them, with drain and source on the rail of their bulk, where a device with no current
# sits, those on nets missing from present left out. Fails when the cell has none
proc gate_loads {settings cell map ports prefix {present {}}} {
    set text ""
    set count 0
    foreach line [lrange [subckt_lines $settings $cell] 1 end-1] {
        set fields [words $line]
        if {![string match -nocase n* [lindex $fields 0]]} { continue }
        lassign $fields name drain gate source bulk
        if {$gate ni $ports} { continue }
        incr count
        foreach node [list $gate $bulk] {
            if {![dict exists $map $node]} { fail "$cell: $name has $node, which is not a port" }
        }
        if {[llength $present] && ![dict exists $present [dict get $map $gate]]} { continue }
        set rail [dict get $map $bulk]
        append text "N${prefix}_[string range $name 1 end] $rail [dict get $map $gate] $rail $rail [join [lrange $fields 5 end]]\n"
    }
    if {$count == 0} { fail "$cell: no device on [join $ports {, }]" }
    return $text
}

# part of the top level as a subcircuit called name, to be placed with the top level's
# instance name so that held nodes and the bias point keep their names: the top level's
# instances in keep, the routes of their nets, and the input devices of the blocks in
# loads on the nets that remain. loads holds triples of instance, input ports and the
# block's name in the comment. The top level's ports on kept nets stay ports, but for
# those in internal. replace maps a net of an instance line to another. Returns the
# subcircuit's text up to its .ends and its ports
proc top_level_part {settings name keep loads internal {replace {}}} {
    set lines [lrange [subckt_lines $settings ilcm] 1 end-1]
    set body ""
    set nets {}
    set found {}
    foreach line $lines {
        set fields [words $line]
        set instance [lindex $fields 0]
        if {![string match -nocase x* $instance] || $instance ni $keep} { continue }
        lappend found $instance
        set fields [lreplace $fields 1 end-1 {*}[lmap net [lrange $fields 1 end-1] {
            expr {[dict exists $replace $net] ? [dict get $replace $net] : $net}
        }]]
        append body "[join $fields]\n"
        foreach net [lrange $fields 1 end-1] { dict set nets $net 1 }
    }
    foreach instance $keep {
        if {$instance ni $found} { fail "the top level has no $instance" }
    }
    if {[llength $loads]} {
        set blocks [lmap {instance ports block} $loads { string cat $block 's }]
        set noun [expr {[llength $blocks] > 1 ? "blocks" : "block"}]
        append body "\n* the [join $blocks { and }] input devices in place of the $noun\n"
        foreach {instance ports block} $loads {
            lassign [instance_ports $settings [instance_line $settings $instance]] cell map
            append body [gate_loads $settings $cell $map $ports $cell $nets]
        }
    }
    append body "\n* routes\n"
    foreach line $lines {
        set fields [words $line]
        if {[string match -nocase c* [lindex $fields 0]] && [dict exists $nets [lindex $fields 1]]} {
            append body $line\n
        }
    }
    set ports {}
    foreach port [lrange [words [lindex [subckt_lines $settings ilcm] 0]] 2 end] {
        if {[dict exists $nets $port] && $port ni $internal} { lappend ports $port }
    }
    return [list ".subckt $name $ports\n$body" $ports]
}
