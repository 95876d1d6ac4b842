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
# seconds to cpu.log in the deck's folder, one line an attempt
proc ngspice_command {path} {
    return [list /usr/bin/time -a -o [file join [file dirname $path] cpu.log] -f "[file tail $path] %U %S" ngspice -b $path]
}
