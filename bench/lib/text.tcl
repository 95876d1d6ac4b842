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
