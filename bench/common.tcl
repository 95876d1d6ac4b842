set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] text.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$name is not set: run this bench through signoff sim or signoff run"
        exit 2
    }
    return $::env($name)
}

proc corner_settings {} {
    return [dict create \
        header [need_env SIGNOFF_HEADER] \
        netlist [need_env SIGNOFF_NETLIST] \
        dir [need_env SIGNOFF_DIR] \
        corner [need_env SIGNOFF_CORNER] \
        vdd [need_env SIGNOFF_VDD]]
}

# LOOP_MODELS=behavioural puts the bench-only models of the ring, injector and
# divider in place of their transistors, to try a bench's sequence quickly
proc deck_preamble {settings title} {
    set text "$title\n"
    append text ".include [dict get $settings header]\n"
    if {[info exists ::env(LOOP_MODELS)] && $::env(LOOP_MODELS) eq "behavioural"} {
        foreach cell {ring_stage outbuf refbuf pulsegen spd bias idac} {
            append text ".include $::root/cells/$cell.sp\n"
        }
        foreach model {ring injector divider} {
            append text ".include $::root/bench/behavioural/$model.sp\n"
        }
        return $text
    }
    append text ".include [dict get $settings netlist]\n"
    append text ".include $::root/cells/ring.sp\n"
    return $text
}


# every deck echoes a marker at the end of its control script. ngspice can stop a
# transient early and still exit 0 and reach the marker, so each bench also checks
# its measures or the transient's end time
proc run_ngspice {dir deck} {
    set log [file join $dir [file rootname $deck].log]
    if {[catch {exec ngspice -b [file join $dir $deck] >& $log} message]} {
        puts stderr "ngspice failed on $deck: $message"
        exit 1
    }
    set text [read_text $log]
    if {![string match "*bench_complete*" $text]} {
        puts stderr "ngspice did not finish $deck, see $log"
        exit 1
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*doAnalyses*" $line] || [string match "*timestep too small*" $line]} {
            puts stderr "ngspice reported a failure in $deck: $line"
            exit 1
        }
    }
    return $log
}

proc python_measure {module args} {
    if {[catch {exec -ignorestderr env PYTHONPATH=[file join $::root model] python3 -m $module {*}$args} output]} {
        puts stderr $output
        exit 1
    }
    return $output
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

proc code_sources {code {prefix vcode} {node d}} {
    set text ""
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "$prefix$bit $node$bit 0 [level [expr {($code >> $bit) & 1}]]\n"
    }
    return $text
}

# free-running frequency of the ring with its bias, dac and every buffer, at each
# band and code of runs, as log lines 'tune BAND CODE FREQUENCY'
proc tune_ring {settings name runs} {
    set dir [dict get $settings dir]
    set deck [deck_preamble $settings "ring tuning at [dict get $settings corner]"]
    append deck ".param band=3 code=32\n"
    append deck "vdd vdd 0 {vdd}\nvring vring 0 {vdd}\n"
    for {set k 1} {$k <= 7} {incr k} {
        append deck "vband$k band$k 0 {band >= $k ? vdd : 0}\n"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        append deck "vcode$bit d$bit 0 {(floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}])) * vdd}\n"
    }
    append deck {
Xbias vring 0 vbn bias
Xidac vring 0 vbn d0 d1 d2 d3 d4 d5 vsn vsp idac
Xring vring 0 vsn vsp band1 band2 band3 band4 band5 band6 band7 n0 n1 n2 n3 n4 ring
Xinjector 0 vsn 0 n0 injector
Xout0 vdd 0 n0 ph0 outbuf
Xout1 vdd 0 n2 ph1 outbuf
Xout2 vdd 0 n4 ph2 outbuf
Xout3 vdd 0 n1 ph3 outbuf
Xout4 vdd 0 n3 ph4 outbuf
Xtap2 vdd 0 n2 tap2 outbuf
Xtap4 vdd 0 n4 tap4 outbuf

* phase loads, and routes as in the top level
Cload0 ph0 0 8f
Cload1 ph1 0 8f
Cload2 ph2 0 8f
Cload3 ph3 0 8f
Cload4 ph4 0 8f
Cwtap2 tap2 0 {2f*wire}
Cwtap4 tap4 0 {2f*wire}
Cwvbn vbn 0 {1f*wire}
Cwvsn vsn 0 {1f*wire}
Cwvsp vsp 0 {1f*wire}
Cwn0 n0 0 {1f*wire}
Cwn1 n1 0 {1f*wire}
Cwn2 n2 0 {1f*wire}
Cwn3 n3 0 {1f*wire}
Cwn4 n4 0 {1f*wire}

* start the ring mid-swing rather than from a bias ramp
.ic v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)=0
.options method=trap
.control
}
    set half [expr {[dict get $settings vdd] / 2.0}]
    foreach run $runs {
        lassign $run band code
        append deck "alterparam band=$band\nalterparam code=$code\nreset\n"
        append deck "tran 2p 6n 0 2p\n"
        append deck "let first = 0\nlet last = -1\n"
        append deck "meas tran first when v(ph0)=$half rise=3\n"
        append deck "meas tran last when v(ph0)=$half rise=9\n"
        append deck "let frequency = 6 / (last - first)\n"
        append deck "echo tune $band $code \$&frequency\n"
    }
    append deck "echo bench_complete\n.endc\n.end\n"
    write_text [file join $dir $name.sp] $deck
    return [run_ngspice $dir $name.sp]
}

# operating point of the bias and dac at one code, as .ic lines for the loop deck,
# whose own operating point does not converge with the dynamic divider in it
proc bias_point {settings code prefix} {
    set dir [dict get $settings dir]
    set deck "bias point at [dict get $settings corner]\n"
    append deck ".include [dict get $settings header]\n"
    append deck ".include [dict get $settings netlist]\n"
    append deck "vring vring 0 {vdd}\n"
    append deck [code_sources $code]
    append deck "Xbias vring 0 vbn bias\nXidac vring 0 vbn d0 d1 d2 d3 d4 d5 vsn vsp idac\n"
    append deck ".control\nop\nprint all > $dir/bias_point.txt\necho bench_complete\n.endc\n.end\n"
    write_text [file join $dir bias_point.sp] $deck
    run_ngspice $dir bias_point.sp
    set text ""
    foreach line [split [read_text [file join $dir bias_point.txt]] \n] {
        if {[regexp {^\s*(x(?:bias|idac)\.\S+|vbn|vsn|vsp)\s*=\s*(\S+)} $line -> node value]} {
            append text ".ic v($prefix$node)=$value\n"
        }
    }
    if {![string match "*vsn)*" $text] || ![string match "*vsp)*" $text] || ![string match "*vbn)*" $text]} {
        puts stderr "bias point lacks vbn, vsn or vsp, see $dir/bias_point.txt"
        exit 1
    }
    return $text
}
