set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join [file dirname [info script]] text.tcl]
source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] ilcm.tcl]
source [file join [file dirname [info script]] tuning.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$name is not set: run this bench through signoff sim or signoff run"
        exit 2
    }
    return $::env($name)
}

# the deck log of a bench and of the benches it starts as children
proc corner_settings {} {
    if {![info exists ::env(BENCH_DECK_LOG)]} {
        set ::env(BENCH_DECK_LOG) [file join [need_env SIGNOFF_DIR] decks.log]
    }
    return [dict create \
        header [need_env SIGNOFF_HEADER] \
        netlist [need_env SIGNOFF_NETLIST] \
        dir [need_env SIGNOFF_DIR] \
        corner [need_env SIGNOFF_CORNER] \
        vdd [need_env SIGNOFF_VDD]]
}

proc deck_preamble {settings title} {
    set text "$title\n"
    append text ".include [dict get $settings header]\n"
    append text ".include [dict get $settings netlist]\n"
    append text ".include $::root/cells/ring.sp\n"
    return $text
}


# rising crossings of half in one column of a wrdata file with vector names
proc rising_edges {data column half} {
    set lines [split [string trim [read_text $data]] \n]
    set index [lsearch -exact [lindex $lines 0] $column]
    if {$index < 0} { fail "no column $column in $data" }
    set rises {}
    set previous ""
    foreach line [lrange $lines 1 end] {
        set time [lindex $line 0]
        set value [lindex $line $index]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $half && $value >= $half} {
                lappend rises [expr {$t0 + ($half - $v0) * ($time - $t0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return $rises
}

# first line of a log that reports a failed analysis, or empty
proc failure_line {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*doAnalyses*" $line] || [string match "*timestep too small*" $line]} {
            return $line
        }
    }
    return ""
}

# a deck already in dir, which must exit 0 and reach its end marker with no failed
# analysis. Every deck echoes a marker at the end of its control script. ngspice can stop
# a transient early and still exit 0 and reach the marker, so each bench also checks its
# measures or the transient's end time
proc run_ngspice {dir deck} {
    return [lindex [deck_logs [run_deck_list [list [dict create name [file rootname $deck] dir $dir]]]] 0]
}

# a deck of operating points, with a line '.options method=trap', run again with each
# operating point option but uic while one of its analyses fails. The bias deck's second
# point, one code away, failed its plain operating point on a copy with a smaller injector
proc run_ngspice_options {dir deck} {
    set spec [dict create name [file rootname $deck] dir $dir text [read_text [file join $dir $deck]] \
        options [lsearch -all -inline -not -exact $::operating_point_options uic]]
    return [lindex [deck_logs [run_deck_list [list $spec]]] 0]
}

# exit status and output of a model module. A crash, or an exit status not in accepted,
# ends the bench with exit 1
proc python_status {accepted module args} {
    set status 0
    if {[catch {exec -ignorestderr env PYTHONPATH=[file join $::root model] python3 -m $module {*}$args} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS" || [lindex $::errorCode 2] ni $accepted} {
            puts stderr $output
            exit 1
        }
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

proc python_measure {module args} {
    return [lindex [python_status {} $module {*}$args] 1]
}

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# thermometer lines of a 3-bit band, line k high for band k and above
proc band_sources {band {prefix vband}} {
    set text ""
    for {set k 1} {$k <= 7} {incr k} {
        append text "$prefix$k band$k 0 [level [expr {$band >= $k}]]\n"
    }
    return $text
}

proc range_sources {range {prefix vrange} {node range}} {
    set text ""
    for {set bit 0} {$bit < 2} {incr bit} {
        append text "$prefix$bit $node$bit 0 [level [expr {($range >> $bit) & 1}]]\n"
    }
    return $text
}

proc code_sources {code {prefix vcode} {node d}} {
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "$prefix$bit $node$bit 0 [level [expr {($code >> $bit) & 1}]]\n"
    }
    return $text
}

# the range, band and code lines of a preset
proc preset_sources {range band code} {
    return "[range_sources $range][band_sources $band][code_sources $code]"
}

# decks already in dir side by side, and their logs. Each must exit 0 and reach its end
# marker, and with strict 1 show no failed analysis. Decks that retry a failed analysis
# themselves and check their own measures take strict 0
proc run_parallel {dir decks {strict 1} {width 2}} {
    set checks [expr {$strict ? {exit marker clean} : {exit marker}}]
    set specs [lmap deck $decks { dict create name [file rootname $deck] dir $dir checks $checks }]
    return [deck_logs [run_deck_list $specs $width]]
}

# a line beside a figure that names the decks it comes from, as paths under the bench's
# folder joined by commas, for example 'spur_dbc_deck = rest_44.sp'. Each deck must be
# there
proc deck_line {dir figure decks} {
    if {![llength $decks]} { fail "$figure: no deck named" }
    foreach deck $decks {
        if {![file exists [file join $dir $deck]]} { fail "$figure: no deck $deck in $dir" }
    }
    puts "${figure}_deck = [join $decks ,]"
}

# decks under dir whose paths match one of patterns, sorted
proc decks_like {dir patterns} {
    set decks {}
    foreach pattern $patterns {
        foreach path [glob -nocomplain -directory $dir $pattern] {
            lappend decks [string range $path [string length $dir/] end]
        }
    }
    if {![llength $decks]} { fail "no deck like $patterns in $dir" }
    return [lsort -unique $decks]
}

proc check_log {deck log {strict 1}} {
    set text [read_text $log]
    if {![string match "*bench_complete*" $text]} {
        puts stderr "ngspice did not finish $deck, see $log"
        exit 1
    }
    if {!$strict} { return }
    set failure [failure_line $text]
    if {$failure ne ""} {
        puts stderr "ngspice reported a failure in $deck: $failure"
        exit 1
    }
}
