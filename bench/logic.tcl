set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib text.tcl]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

# reset test: the whole logic in Icarus, every output bit that is unknown after reset
set vvp [file join $dir reset.vvp]
set sources [lsort [glob [file join $root rtl *.sv]]]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $vvp \
        [file join $root tests rtl ilcm_ctrl_reset_tb.sv] {*}$sources 2>@1} message]} {
    fail "the reset test does not compile: $message"
}
if {[catch {exec vvp -n $vvp 2>@1} reset_log]} {
    fail "the reset test did not run: $reset_log"
}
write_text [file join $dir reset.log] $reset_log
if {![regexp -line {^unknown_outputs = (\d+)$} $reset_log -> unknown]} {
    fail "the reset test printed no count of unknown outputs"
}

# closed-loop cases around the phase-domain model, two at a time
set results [file join $dir cases.json]
set status 0
if {[catch {exec $python [file join $root bench logic cases.py] --jobs 2 --results $results 2>@1} cases_log options]} {
    set status [lindex [dict get $options -errorcode] end]
}
write_text [file join $dir cases.log] $cases_log
if {![regexp -line {^cases run (\d+), failed (\d+), could not run (\d+)$} $cases_log -> run failed errors]} {
    fail "the cases printed no summary, see [file join $dir cases.log]"
}
if {$status != 0 || $errors != 0 || $run == 0} {
    fail "$errors of $run cases could not run, see [file join $dir cases.log]"
}

# listed misses are the pending rows logic_case_NAME. Such a case still runs and is
# printed, and counts as a failure again once it passes, so the list stays true
set listed {}
foreach line [split [read_text [file join $root signoff pending]] \n] {
    if {[regexp {^logic_case_(\S+)\s} $line -> name]} { lappend listed $name }
}
set failures 0
set misses 0
set seen {}
foreach line [split $cases_log \n] {
    if {![regexp {^case (\S+): (pass|FAIL)} $line -> name result]} { continue }
    lappend seen $name
    if {$name in $listed} {
        if {$result eq "FAIL"} {
            incr misses
            puts "$line (listed miss)"
        } else {
            incr failures
            puts "$line (listed as a miss, so the list is stale)"
        }
    } else {
        if {$result eq "FAIL"} { incr failures }
        puts $line
    }
}
foreach name $listed {
    if {$name ni $seen} {
        incr failures
        puts "case $name: listed as a miss but not run"
    }
}

puts "failures = $failures"
puts "listed_misses = $misses"
puts "unknown_outputs = $unknown"
cpu_report $dir
