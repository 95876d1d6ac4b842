source [file join [file dirname [info script]] common.tcl]

# corner and options from the command line. A crossing option overrides the corner's value
# and adds itself to the label, which names the folder. -options maps a bench's own option
# to its default, value pattern and 1 if it joins the label, -words a setting to its
# default and the pattern of a bare word that sets it, to its first group if it has one
proc check_settings {usage arguments args} {
    set extra [dict merge {-corners {} -options {} -words {}} $args]
    set corners [dict get $extra -corners]
    if {![llength $corners]} { set corners [check_corners] }
    set corner [lindex $arguments 0]
    if {![dict exists $corners $corner]} { fail $usage }
    set settings [dict merge [dict get $corners $corner] [dict create corner $corner label $corner wire 1]]
    dict for {key spec} [dict get $extra -options] { dict set settings $key [lindex $spec 0] }
    dict for {key spec} [dict get $extra -words] { dict set settings $key [lindex $spec 0] }
    set arguments [lrange $arguments 1 end]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set word ""
        dict for {key spec} [dict get $extra -words] {
            set groups [regexp -inline [lindex $spec 1] $option]
            if {[llength $groups]} {
                set word $key
                dict set settings $key [lindex $groups end]
                break
            }
        }
        if {$word ne ""} { continue }
        set arguments [lassign $arguments value]
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-"} { fail $usage }
        if {$key in $::crossing_options} {
            if {![string is double -strict $value]} { fail $usage }
            dict set settings $key $value
            dict append settings label _$key$value
        } elseif {[dict exists $extra -options $key]} {
            lassign [dict get $extra -options $key] default pattern labelled
            if {![regexp $pattern $value]} { fail $usage }
            dict set settings $key $value
            if {$labelled} { dict append settings label _$key$value }
        } else {
            fail $usage
        }
    }
    return $settings
}

# build folder, .spiceinit and model card. Deletes the folder's cpu.log, so that
# cpu_report counts this run alone
proc check_folder {bench settings} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set pdk $::env(PDK_ROOT) }
    set osdi $pdk/asap7/models/osdi/bsimcmg.osdi
    set models $pdk/asap7/models/ngspice/7nm_[dict get $settings card].pm
    foreach path [list $osdi $models] {
        if {![file readable $path]} { fail "missing $path" }
    }
    if {[auto_execok ngspice] eq ""} { fail "no ngspice on the path" }
    set dir [file join $::root build $bench [dict get $settings label]]
    file mkdir $dir
    file delete [file join $dir cpu.log]
    write_text [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nosdi $osdi\n"
    set ::env(SPICE_USERINIT_DIR) $dir
    return [dict merge $settings [dict create dir $dir models $models]]
}

proc print_settings {settings {keys {vdd temp rscale cscale}}} {
    puts "corner = [dict get $settings label]"
    foreach key $keys {
        puts "$key = [dict get $settings $key]"
    }
}

# deck title, corner and cells
proc check_header {settings title cells} {
    set text "* $title\n.include [dict get $settings models]\n.temp [dict get $settings temp]\n"
    append text ".param vdd=[dict get $settings vdd] rscale=[dict get $settings rscale]"
    append text " cscale=[dict get $settings cscale] wire=[dict get $settings wire]\n"
    append text ".options method=trap\n"
    foreach cell $cells {
        set path [file join $::root cells $cell.sp]
        if {![file readable $path]} { fail "missing $path" }
        append text ".include $path\n"
    }
    return $text
}

# decks width at a time, each log beside its deck, and their logs. ngspice starts in the
# decks' folder, where they write their data. Each bench checks its own measures or end
# time, as a deck of .meas lines can't echo an end marker: a .control section runs its
# transient a second time. strict 1 also fails a log with a failed analysis or measure
proc run_checks {dir decks {strict 1} {width 2}} {
    set checks [expr {$strict ? {exit clean} : {exit}}]
    set specs {}
    foreach deck $decks {
        set name [file rootname $deck]
        file delete [file join $dir $name.log] [file join $dir $name.data]
        lappend specs [dict create name $name dir $dir here $dir checks $checks]
    }
    return [deck_logs [run_deck_list $specs $width]]
}

# 'name = value' lines of a log
proc log_measures {log} {
    set measures {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set measures $key $value
        }
    }
    return $measures
}

# transient ran to its stop, echoed as 't_end = T', and wrote its data
proc check_end {dir deck} {
    set stem [file join $dir [file rootname $deck]]
    if {![regexp -line {^\.tran\s+\S+\s+([0-9.eE+-]+)([pnu]?)(\s|$)} [read_text [file join $dir $deck]] -> stop unit]
            || ![string is double -strict $stop]} {
        fail "$deck has no .tran line"
    }
    set stop [expr {$stop * [dict get {"" 1 p 1e-12 n 1e-9 u 1e-6} $unit]}]
    if {![regexp {t_end = (\S+)} [read_text $stem.log] -> t_end] || ![string is double -strict $t_end]} {
        fail "$stem.log: no end time"
    }
    if {$t_end < $stop * (1 - 1e-4)} { fail "$deck stopped at $t_end s of $stop s" }
    if {![file exists $stem.data]} { fail "missing $stem.data" }
}

# columns of a wrdata file with vector names
proc read_data {path} {
    set lines [split [string trim [read_text $path]] \n]
    set names [lindex $lines 0]
    set columns {}
    foreach name $names { dict set columns $name {} }
    foreach line [lrange $lines 1 end] {
        foreach name $names value $line { dict lappend columns $name $value }
    }
    return $columns
}
