proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice under /usr/bin/time, which appends the deck's name and its user and system
# seconds to cpu.log in the deck's folder, one line an attempt. A line as each deck
# starts and ends goes to the bench's deck log, which make follows while the bench runs
proc ngspice_command {path} {
    set folder [file dirname $path]
    set deck [file tail $path]
    set progress [file join $folder decks.log]
    set label $deck
    if {[info exists ::env(BENCH_DECK_LOG)]} {
        set progress $::env(BENCH_DECK_LOG)
        if {[file dirname $progress] ne $folder} { set label [file tail $folder]/$deck }
    }
    set script {
        echo "$(date +%T) $5 started" >> "$3"
        /usr/bin/time -a -o "$2/cpu.log" -f "$1 %U %S" ngspice -b "$4"
        status=$?
        echo "$(date +%T) $5 ended, exit status $status" >> "$3"
        exit $status
    }
    return [list sh -c $script ngspice $deck $folder $progress $path $label]
}

# CPU seconds of every deck in a bench's folder and in the folders below it, each deck's
# attempts added together, then the bench's own CPU with every child it has waited for
# (ngspice, the model and child benches alike), as figures
proc cpu_report {dir} {
    set decks {}
    foreach log [lsort [concat [glob -nocomplain -directory $dir cpu.log] [glob -nocomplain -directory $dir */cpu.log]]] {
        set prefix [expr {[file dirname $log] eq $dir ? "" : "[file tail [file dirname $log]]_"}]
        foreach line [split [string trim [read_text $log]] \n] {
            if {[regexp {^Command (exited with non-zero status|terminated by signal) } $line]} { continue }
            if {![regexp {^(\S+)\.sp (\S+) (\S+)$} $line -> deck user system]
                    || ![string is double -strict $user] || ![string is double -strict $system]} {
                fail "unread line in $log: $line"
            }
            dict set decks $prefix$deck [expr {([dict exists $decks $prefix$deck] ? [dict get $decks $prefix$deck] : 0.0) + $user + $system}]
        }
    }
    foreach deck [dict keys $decks] {
        puts "${deck}_cpu_s = [format %.1f [dict get $decks $deck]]"
    }
    set stat [read_text /proc/[pid]/stat]
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} { incr total [lindex $fields $index] }
    puts "bench_cpu_min = [format %.2f [expr {double($total) / $ticks / 60.0}]]"
}
