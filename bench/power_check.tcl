source [file join [file dirname [info script]] lib common.tcl]
# the loop bench's run layout, ratio and reference
source [file join [file dirname [info script]] lib loop.tcl]

# the loop bench takes power_mw in its step run, before the first step. Meter its
# resting run at the highest code where tracking rests over the same periods, as the step
# deck with meters stopped within 0.2 ns at tt with every operating point option
set first_step [tcl::mathfunc::min {*}[lmap move $steps { lindex $move 1 }]]

# the one value of a pattern in the loop bench's log
proc one_line {log pattern what} {
    set matches [regexp -all -inline -line $pattern $log]
    if {[llength $matches] != 2} { fail "[expr {[llength $matches] / 2}] lines of $what in the loop bench's command.log" }
    return [lindex $matches 1]
}

if {[llength $argv] > 1} { fail "usage: tclsh bench/power_check.tcl ?LOOP_RUN_DIR?" }
set loop_dir [file normalize [lindex [concat $argv [file join $root build signoff ilcm spec loop tt]] 0]]
set dir [file join $root build power_check]
file mkdir $dir
set pdk /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} { set pdk $env(PDK_ROOT) }
set osdi $pdk/asap7/models/osdi/bsimcmg.osdi
if {![file readable $osdi]} { fail "missing $osdi" }
write_text $dir/.spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi $osdi\n"
set env(SPICE_USERINIT_DIR) $dir
if {[auto_execok ngspice] eq ""} { fail "no ngspice on the path" }

# the loop bench's option, step and power for this run
set log [read_text [file join $loop_dir command.log]]
set run rest_[one_line $log {^resting_high = (\d+)$} resting_high]
set step [one_line $log "^${run}_step_ps = (\\S+)$" ${run}_step_ps]p
set loop_power [one_line $log {^power_mw = (\S+)$} power_mw]
if {![string is double -strict $loop_power]} { fail "unreadable power_mw $loop_power" }
set options [regexp -all -inline -line "^$run: operating point with options '(\[^'\]*)'$" $log]
switch [llength $options] {
    0 { set option "" }
    2 { set option [lindex $options 1] }
    default { fail "more than one operating point option for $run in the loop bench's command.log" }
}
if {$option ni $operating_point_options} { fail "unknown operating point option '$option'" }

# the deck, the ilcm it includes and the supply it runs at
set deck [read_text [file join $loop_dir $run.sp]]
set includes [regexp -all -inline -line {^\.include (\S+)$} $deck]
set netlist ""
set vdd ""
foreach {line path} $includes {
    if {[file tail $path] eq "ilcm.sp"} {
        if {$netlist ne ""} { fail "$run.sp includes more than one ilcm.sp" }
        set netlist $path
    }
    regexp -line {^\.param vdd=(\S+)\s*$} [read_text $path] -> vdd
}
if {$netlist eq ""} { fail "$run.sp includes no ilcm.sp" }
if {![string is double -strict $vdd]} { fail "no .param vdd in the files that $run.sp includes" }
foreach source {{vdd vdd 0 {vdd}} {vring vring 0 {vdd}}} {
    if {[lsearch -exact [split $deck \n] $source] < 0} { fail "$run.sp lacks the supply '$source'" }
}
if {![regexp -line {^\.tran \S+ (\S+) 0 \S+} $deck -> stop] || ![string is double -strict $stop]} {
    fail "$run.sp has no .tran line"
}
# check the tracking filter's build first, as ngspice hangs on a missing one
foreach {line vvp} [regexp -all -inline -line {sim_args=\["([^"]+)"\]} $deck] {
    if {![file readable $vvp]} { fail "missing $vvp, which $run.sp runs: run make first" }
}

# the ilcm subcircuit with a 0 V meter, named after the instance, between each
# instance's supply pin and the supply it is wired to
set lines {}
foreach line [split [string trimright [read_text $netlist]] \n] {
    if {[string match "+*" $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
    } else {
        lappend lines $line
    }
}
set inside 0
set found 0
set text ""
set meters {}
set unmetered {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt" && [lindex $words 1] eq "ilcm"} {
        set inside 1
        incr found
        set ports [lrange $words 2 end]
        if {"vdd" ni $ports || "vring" ni $ports} { fail "the ilcm in $netlist has no vdd or vring port" }
    }
    if {$inside && [string match x* $keyword]} {
        set name [string range [lindex $words 0] 1 end]
        set cell [lindex $words end]
        set nodes [lrange $words 1 end-1]
        if {[string match *=* $line]} { fail "instance with parameters in $netlist: $line" }
        set supplies [lsearch -all -regexp $nodes {^(vdd|vring)$}]
        if {[llength $supplies] > 1} { fail "more than one supply pin on $line" }
        if {[llength $supplies] == 0} {
            lappend unmetered $name:$cell
            append text $line\n
            continue
        }
        set pin [lindex $supplies 0]
        set supply [lindex $nodes $pin]
        set net ${name}_supply
        if {[regexp "\\m$net\\M" [join $lines \n]]} { fail "$netlist already has a net $net" }
        append text "[lindex $words 0] [lreplace $nodes $pin $pin $net] $cell\n"
        append text "V$name $supply $net 0\n"
        lappend meters $name:$cell
    } else {
        append text $line\n
    }
    if {$inside && $keyword eq ".ends"} { set inside 0 }
}
if {$found != 1} { fail "$found subcircuits ilcm in $netlist" }
if {[llength $meters] == 0} { fail "no instance of the ilcm in $netlist is on vdd or vring" }
set metered_netlist [file join $dir ilcm.sp]
write_text $metered_netlist $text

# the deck with that ilcm, an option and step, and the meters written out
proc metered_deck {deck option step} {
    global run vdd netlist metered_netlist meters data
    set text [operating_point_variant $deck $option $step $vdd]
    if {![regexp -line "^\\.tran $step \\S+ 0 $step" $text]} { fail "cannot set the step $step in $run.sp" }
    if {$option eq "uic"} {
        if {![regexp -line {^\.tran .* uic$} $text]} { fail "cannot set uic in $run.sp" }
    } elseif {$option ne "" && ![regexp -line "^\\.options method=trap .*\\m$option\\M" $text]} {
        fail "cannot set the option $option in $run.sp"
    }
    set text [string map [list "\n.include $netlist\n" "\n.include $metered_netlist\n"] $text]
    if {![string match "*\n.include $metered_netlist\n*" $text]} { fail "cannot include $metered_netlist in $run.sp" }
    set vectors "v(ref) v(ph0) i(vdd) i(vring)"
    foreach meter $meters {
        append vectors " i(v.xilcm.v[string tolower [lindex [split $meter :] 0]])"
    }
    if {[regexp -all -line {^wrdata } $text] != 1} { fail "$run.sp has [regexp -all -line {^wrdata } $text] wrdata lines, not one" }
    regsub -line {^wrdata \S+ .*$} $text "wrdata $data $vectors" text
    return $text
}

# start with the loop bench's option and step, and take its next attempt on a deck that
# stops short, as the meters move the operating point
puts "loop_run = $loop_dir"
set data [file join $dir $run.txt]
set attempt [list $option $step]
while {1} {
    lassign $attempt option step
    write_text [file join $dir $run.sp] [metered_deck $deck $option $step]
    # remove the last run's data, so that a run that writes none cannot pass on it
    file delete $data
    set log [file join $dir $run.log]
    catch {exec {*}[ngspice_command [file join $dir $run.sp]] >& $log}
    if {[reached_stop $log $stop]} { break }
    set failed [file join $dir ${run}_[string map {= {}} $option]_$step.log]
    file rename -force $log $failed
    puts "$run: no transient to the stop time with options '$option' and $step steps, see $failed"
    set attempt [next_attempt $failed $option $step $loop_step_ladder $operating_point_options]
    if {$attempt eq ""} { fail "$run: every operating point option and step failed" }
}
check_log $run.sp $log
puts "${run}_step_ps = [string map {p {}} $step]"
puts "${run}_option = '$option'"

set arguments {}
foreach meter $meters { lappend arguments --meter $meter }
foreach name $unmetered { lappend arguments --unmetered $name }
set reference [format %g [expr {1 / $reference_period}]]
puts [python_measure nukilcm.power --vdd $vdd --ratio $loop_ratio --reference $reference --stop $stop \
    --first-step $first_step --meters $data {*}$arguments --deck [file join $loop_dir $run.txt] --loop-power-mw $loop_power]
