source [file join [file dirname [info script]] lib check.tcl]

set step_ps 2
set ramp_ns 100
# vbn charges its filter at the output current for about 200 ns at ss
set start_stop_ns 700
set release_ns 20
set release_stop_ns 700
set start_tolerance 0.02
set band 3

# code sequence of the settling run, as code and window in ns. Each window outlasts its
# step by several time constants of the vsn and vsp filters, so its final value is settled
set sequence {31 10 32 40 31 40 0 60 63 60 0 60}
set steps {lsb_up 1 lsb_down 2 full_up 4 full_down 5}
set codes {}
set windows {}
set window_starts {}
set stop 0
foreach {code window} $sequence {
    lappend codes $code
    lappend windows $window
    lappend window_starts $stop
    set stop [expr {$stop + $window}]
}

# ring stages in the pulse generator's replica chain, whose starving gates load vsn and vsp
set replica_stages 8

# arguments
set usage "usage: tclsh bench/bias_check.tcl tt|ss|ff ?-temp C? ?-vdd V? ?-rscale R? ?-cscale C? ?-range R?"
set settings [check_settings $usage $argv -options {range {1 {^[0-3]$} 1}}]
set settings [check_folder bias_check $settings]
dict with settings {}

proc header {title cells} {
    return [check_header $::settings $title $cells]
}

# bias and idac with the routes of the top level
proc bias_circuit {} {
    global range
    return "
* bias and idac at range $range
Xbias vdd 0 vbn bias
Xidac vdd 0 vbn range0 range1 d0 d1 d2 d3 d4 d5 vsn vsp idac
[range_sources $range]Cwvbn vbn 0 {1f*wire}
Cwvsn vsn 0 {1f*wire}
Cwvsp vsp 0 {1f*wire}
"
}

# code lines as a sequence of steps
proc code_steps {} {
    global codes window_starts vdd
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        set previous [expr {([lindex $codes 0] >> $bit) & 1 ? $vdd : 0}]
        set points "0 $previous"
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set level [expr {([lindex $codes $k] >> $bit) & 1 ? $vdd : 0}]
            set edge [lindex $window_starts $k]
            append points " ${edge}n $previous [expr {$edge + 0.03}]n $level"
            set previous $level
        }
        append text "vd$bit d$bit 0 pwl($points)\n"
    }
    return $text
}

# the starving devices of the stages on vsn and vsp, sized as in cells/ring_stage.sp and
# held still in triode, drain on source, so that each gate shows its full capacitance.
# Whole stages give the same load at ten times the nodes
proc starving_size {device} {
    global root
    if {![regexp -line "^$device \\S+ \\S+ \\S+ \\S+ \\S+ (l=\\S+ nfin=\\d+)" [read_text $root/cells/ring_stage.sp] -> size]} {
        fail "no $device in cells/ring_stage.sp"
    }
    return $size
}

proc replica_load {} {
    global replica_stages
    set nmos [starving_size Nstarven]
    set pmos [starving_size Nstarvep]
    set text "\n* pulse generator replicas, held still\n"
    for {set k 1} {$k <= $replica_stages} {incr k} {
        append text "Nreplican$k 0 vsn 0 0 nmos_lvt $nmos\nNreplicap$k vdd vsp vdd vdd pmos_lvt $pmos\n"
    }
    return $text
}

proc ring_load {} {
    set nmos [starving_size Nstarven]
    set pmos [starving_size Nstarvep]
    set text "\n* ring stages held still and the injectors\n"
    for {set k 1} {$k <= 5} {incr k} {
        append text "Nringn$k 0 vsn 0 0 nmos_lvt $nmos\nNringp$k vdd vsp vdd vdd pmos_lvt $pmos\n"
        append text "Xinjector$k 0 vsn 0 0 injector\n"
    }
    return "$text[replica_load]"
}

proc ring_circuit {} {
    global band
    set text "\n* ring at band $band, injector off\n[band_sources $band]"
    append text "Xring vdd 0 vsn vsp band1 band2 band3 band4 band5 band6 band7 n0 n1 n2 n3 n4 ring\n"
    append text "Xinjector 0 vsn 0 n0 injector\n"
    append text "Cwn0 n0 0 {1f*wire}\nCwn1 n1 0 {1f*wire}\nCwn2 n2 0 {1f*wire}\nCwn3 n3 0 {1f*wire}\nCwn4 n4 0 {1f*wire}\n"
    append text ".ic v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)=0\n"
    return "$text[replica_load]"
}

# uniform puts the data on the time step's grid, for averages by sample count
# A run from an operating point is tried again with other operating point options when
# it fails, as the tuning decks do: with the ring preset and the bias loops the plain
# newton step lands on a false operating point at ss, and each other option fails at
# some corner of its own
proc transient {stop vectors data {options ""} {uniform 0}} {
    global step_ps
    set text "\n.tran ${step_ps}p ${stop}n $options\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\nrun\n"
    if {$options ne "uic"} {
        foreach option {noopiter gminsteps=50} {
            append text "if length(time) < 3\necho retry with $option\noption $option\nrun\nend\n"
        }
    }
    append text "let t_end = time\[length(time) - 1\]\necho \"t_end = \$&t_end\"\n"
    if {$uniform} { append text "linearize $vectors\n" }
    append text "wrdata $data $vectors\n.endc\n.end\n"
    return $text
}

# decks
set deck [header "bias start-up from a ${ramp_ns} ns supply ramp, every node discharged" {bias idac injector}]
append deck "vdd vdd 0 pwl(0 0 ${ramp_ns}n {vdd})\n[bias_circuit]\n* code 32\n"
append deck "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvd4 d4 0 0\nRd5 d5 vdd 1\n"
append deck [ring_load]
append deck "\n.save v(vbn) v(vsn) v(xbias.vbp) @n.xbias.ndiode\[ids\]\n"
append deck [transient $start_stop_ns "v(vbn) v(vsn) v(xbias.vbp) @n.xbias.ndiode\[ids\]" start.data uic]
write_text $dir/start.sp $deck

set deck [header "bias released from its zero-current state at ${release_ns} ns" {bias idac injector}]
append deck "vdd vdd 0 {vdd}\n[bias_circuit][code_sources 32 vd][ring_load]"
append deck "\n* hold the core diode low and vbp high, then release\n"
append deck "vhold hold 0 pwl(0 1 ${release_ns}n 1 [expr {$release_ns + 0.01}]n 0)\n"
append deck "Sholdcore xbias.core 0 hold 0 holdswitch\nSholdvbp xbias.vbp vdd hold 0 holdswitch\n"
append deck ".model holdswitch sw vt=0.5 vh=0.01 ron=1 roff=1e15\n"
append deck "\n.save v(vbn) v(xbias.vbp)\n"
append deck [transient $release_stop_ns "v(vbn) v(xbias.vbp)" release.data uic]
write_text $dir/release.sp $deck

set deck [header "code sweep with the ring's starving gates on vsn and vsp" {bias idac injector}]
append deck "vdd vdd 0 {vdd}\n[bias_circuit][code_sources 0 vd][ring_load]\n"
append deck "\n* reltol at 1e-5, as the default 1e-3 leaves steps 0.1 lsb off. Tighter current\n"
append deck "* and voltage tolerances make some operating points fail at ff\n"
append deck ".options reltol=1e-5\n\n"
append deck ".control\nlet code = 0\nwhile code < 64\n  let rest = code\n  let bit = 0\n  while bit < 6\n"
append deck "    let high = rest - 2 * floor(rest / 2)\n    let rest = floor(rest / 2)\n    let level = high * $vdd\n"
append deck "    alter vd\$&bit dc = level\n    let bit = bit + 1\n  end\n  op\n"
append deck "  let supply = -i(vdd)\n"
append deck "  echo \"code \$&code \$&@n.xidac.nvsndiode\[ids\] \$&@n.xidac.nvspdiode\[ids\] \$&supply\"\n"
append deck "  let code = code + 1\nend\necho sweep_complete\n.endc\n.end\n"
write_text $dir/sweep.sp $deck

set deck [header "idac steps [join $codes { to }] after [join $windows {, }] ns, ring running" {bias idac ring_stage ring injector outbuf}]
append deck "vdd vdd 0 {vdd}\n[bias_circuit]\n* code steps\n[code_steps][ring_circuit]"
append deck [transient $stop "v(vsn) v(vsp) v(n0)" settle.data "" 1]
write_text $dir/settle.sp $deck

# two at a time, each to its end. Logs not scanned for failures, as a retried
# transient's first attempt stays in its log
proc run_decks {stems} {
    global dir
    run_checks $dir [lmap stem $stems {string cat $stem .sp}] 0
    foreach stem $stems {
        if {[regexp -line {^\.tran } [read_text $dir/$stem.sp]]} {
            check_end $dir $stem.sp
        } elseif {![string match *sweep_complete* [read_text $dir/$stem.log]]} {
            fail "$stem.sp did not finish, see $stem.log"
        }
    }
}

proc number {value what} {
    if {![string is double -strict $value]} { fail "no value for $what" }
    return $value
}

# time after start until the trace stays within a fraction of its final value
proc settle_time {times values start tolerance} {
    set final [lindex $values end]
    set last $start
    foreach t $times v $values {
        if {$t > $start && abs($v - $final) > $tolerance * abs($final)} { set last $t }
    }
    return [expr {$last - $start}]
}

# rising crossings by linear interpolation
proc rising {times values level} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

run_decks {start release sweep settle}
set results {}

# start-up
set columns [read_data $dir/start.data]
set times [dict get $columns time]
set start [settle_time $times [dict get $columns v(vbn)] [expr {$ramp_ns * 1e-9}] $start_tolerance]
set ibias [number [lindex [dict get $columns @n.xbias.ndiode\[ids\]] end] ibias]
set settled [settle_time $times [dict get $columns v(vbn)] 0 $start_tolerance]
lappend results bias_start_ns [format %.2f [expr {$start * 1e9}]] bias_settled_ns [format %.2f [expr {$settled * 1e9}]]
set core [settle_time $times [dict get $columns v(xbias.vbp)] 0 $start_tolerance]
lappend results core_settled_ns [format %.2f [expr {$core * 1e9}]]
lappend results ibias_ua [format %.3f [expr {$ibias * 1e6}]]
set columns [read_data $dir/release.data]
set release [settle_time [dict get $columns time] [dict get $columns v(vbn)] [expr {$release_ns * 1e-9}] $start_tolerance]
lappend results bias_release_ns [format %.2f [expr {$release * 1e9}]]
set release [settle_time [dict get $columns time] [dict get $columns v(xbias.vbp)] [expr {$release_ns * 1e-9}] $start_tolerance]
lappend results core_release_ns [format %.2f [expr {$release * 1e9}]]

# code sweep
set table "code,iref_ua,ivsp_ua,supply_ua\n"
foreach line [split [read_text $dir/sweep.log] \n] {
    if {[regexp {^code (\S+) (\S+) (\S+) (\S+)} $line -> code nmos pmos supply]} {
        set code [expr {int([number $code code])}]
        set iref($code) [expr {[number $nmos "iref at code $code"] * 1e6}]
        set ivsp($code) [expr {-[number $pmos "vsp diode current at code $code"] * 1e6}]
        set isupply($code) [expr {[number $supply "supply at code $code"] * 1e6}]
        append table [format "%d,%.4f,%.4f,%.3f\n" $code $iref($code) $ivsp($code) $isupply($code)]
    }
}
for {set code 0} {$code < 64} {incr code} {
    if {![info exists iref($code)]} { fail "sweep.log has no result for code $code" }
}
write_text $dir/sweep.csv $table
set lsb [expr {($iref(63) - $iref(0)) / 63}]
set lsb_vsp [expr {($ivsp(63) - $ivsp(0)) / 63}]
set monotonic 1
set dnl_worst 0
for {set code 1} {$code < 64} {incr code} {
    set step [expr {$iref($code) - $iref([expr {$code - 1}])}]
    if {$step <= 0} { set monotonic 0 }
    set dnl [expr {$step / $lsb - 1}]
    if {abs($dnl) > abs($dnl_worst)} { set dnl_worst $dnl }
}
lappend results iref_0_ua [format %.3f $iref(0)] iref_32_ua [format %.3f $iref(32)] iref_63_ua [format %.3f $iref(63)]
lappend results lsb_pct [format %.4f [expr {100 * $lsb / $iref(32)}]] dnl_worst_lsb [format %+.3f $dnl_worst] monotonic $monotonic
lappend results ivsp_32_ua [format %.3f $ivsp(32)] lsb_vsp_pct [format %.4f [expr {100 * $lsb_vsp / $ivsp(32)}]]
lappend results supply_32_ua [format %.2f $isupply(32)] supply_63_ua [format %.2f $isupply(63)]

# settling of vsn and vsp, each averaged over one ring period to remove the ring's ripple
set columns [read_data $dir/settle.data]
set times [dict get $columns time]
set edges [rising $times [dict get $columns v(n0)] [expr {$vdd / 2}]]
set early {}
foreach edge $edges { if {$edge > 3e-9 && $edge < [lindex $windows 0] * 1e-9} { lappend early $edge } }
if {[llength $early] < 10} { fail "ring not running before the first step" }
set period [expr {([lindex $early end] - [lindex $early 0]) / ([llength $early] - 1)}]
lappend results ring_ghz [format %.4f [expr {1e-9 / $period}]]
foreach node {vsn vsp} {
    set values [dict get $columns v($node)]
    set average {}
    set sum 0.0
    set first 0
    foreach t $times v $values {
        set sum [expr {$sum + $v}]
        while {[lindex $times $first] < $t - $period} {
            set sum [expr {$sum - [lindex $values $first]}]
            incr first
        }
        lappend average [expr {$sum / ([llength $average] + 1 - $first)}]
    }
    # final value of each window, the mean over its last 3 ns
    for {set k 0} {$k < [llength $codes]} {incr k} {
        set end [expr {([lindex $window_starts $k] + [lindex $windows $k]) * 1e-9}]
        set total 0.0
        set count 0
        foreach t $times a $average {
            if {$t > $end - 3e-9 && $t <= $end} { set total [expr {$total + $a}]; incr count }
        }
        if {$count == 0} { fail "no $node samples at the end of window $k" }
        set final($k) [expr {$total / $count}]
    }
    set lsb_volts [expr {abs($final(4) - $final(3)) / 63}]
    foreach {step k} $steps {
        set begin [expr {[lindex $window_starts $k] * 1e-9}]
        set last $begin
        foreach t $times a $average {
            if {$t > $begin && $t < $begin + ([lindex $windows $k] - 3) * 1e-9 && abs($a - $final($k)) > 0.5 * $lsb_volts} { set last $t }
        }
        set settle($node,$step) [expr {($last - $begin) * 1e9}]
    }
    lappend results ${node}_lsb_uv [format %.1f [expr {$lsb_volts * 1e6}]]
}
foreach {figure first second} {settle_lsb_ns lsb_up lsb_down settle_full_ns full_up full_down} {
    set worst 0
    foreach node {vsn vsp} { set worst [expr {max($worst, $settle($node,$first), $settle($node,$second))}] }
    lappend results $figure [format %.2f $worst]
}
foreach node {vsn vsp} {
    foreach {step k} $steps {
        lappend results settle_${node}_${step}_ns [format %.2f $settle($node,$step)]
    }
}

set report "corner = $label\n"
foreach {key value} $results { append report "$key = $value\n" }
write_text $dir/results.txt $report
puts -nonewline $report
puts "results in $dir/results.txt"
cpu_report $dir
