source [file join [file dirname [info script]] lib check.tcl]

set usage "usage: tclsh bench/divider_check.tcl tt|ss|ff|sscold|ffhot ?-temp C? ?-vdd V? ?-rscale R? ?-cscale C? ?wire=N?"

# required clock in GHz at each process corner
set required_ghz {tt 7.6 ss 6.6 ff 7.6}
set frequencies {3.0 4.0 5.5 6.6 7.6 11.0 15.0}
# ratio and its code r1 r0
set ratios {14 {0 0} 16 {0 1} 18 {1 0}}
set periods 2

# arguments, the required clock stays the process corner's
set settings [check_settings $usage $argv -corners [check_corners {sscold ffhot}] \
    -words {wire {1 {^wire=([0-9.]+)$}}}]
if {[dict get $settings wire] != 1} {
    dict append settings label _wire[string map {. g} [dict get $settings wire]]
}
set settings [check_folder divider_check $settings]
dict with settings {}
set required [dict get $required_ghz $process]
print_settings $settings {vdd temp rscale cscale wire}

proc tag {f} { return [string map {. g} $f] }
proc ps {t} { return [format %.2fp [expr {$t * 1e12}]] }

proc deck {f} {
    global settings label vdd ratios periods wire
    set period [expr {1e-9 / $f}]
    set start 0.1e-9
    # flush five half-rate cycles before release, with margin
    set release [expr {$start + 14 * $period}]
    set settled [expr {$start + 11 * $period}]
    set stop [expr {$release + (12 + ($periods + 1) * 18) * $period}]
    set step [expr {min(1e-12, $period / 100)}]
    set mid [expr {$vdd / 2}]

    set d {}
    lappend d ""
    lappend d "Vvss vss 0 0"
    lappend d "Vvdd vdd 0 $vdd"
    lappend d "Vhigh high 0 $vdd"
    lappend d "Vreset rst_n 0 pwl(0 0 [ps $release] 0 [ps [expr {$release + 20e-12}]] $vdd)"
    lappend d ""
    lappend d "* clock through two kit inverters"
    lappend d "Vsource source 0 pulse(0 $vdd [ps $start] 10p 10p [ps [expr {$period / 2 - 10e-12}]] [ps $period])"
    lappend d "Nsource_p source_bar source vdd vdd pmos_lvt l=21n nfin=2"
    lappend d "Nsource_n source_bar source vss vss nmos_lvt l=21n nfin=2"
    lappend d "Nclock_p clk source_bar vdd vdd pmos_lvt l=21n nfin=4"
    lappend d "Nclock_n clk source_bar vss vss nmos_lvt l=21n nfin=4"
    lappend d "Cclk clk vss {1f*wire}"
    foreach {ratio code} $ratios {
        lassign $code r1 r0
        set pins [list [expr {$r0 ? "high" : "vss"}] [expr {$r1 ? "high" : "vss"}]]
        lappend d ""
        lappend d "* ratio $ratio, own supply for power"
        lappend d "Vsupply$ratio supply$ratio 0 $vdd"
        lappend d "Xdivider$ratio supply$ratio vss clk rst_n [join $pins] div$ratio divider"
        lappend d "Croute$ratio div$ratio vss {1f*wire}"
        lappend d "Nlogic${ratio}_p logic$ratio div$ratio vdd vdd pmos_lvt l=21n nfin=2"
        lappend d "Nlogic${ratio}_n logic$ratio div$ratio vss vss nmos_lvt l=21n nfin=2"
    }
    lappend d ""
    lappend d ".tran [ps $step] [ps $stop] 0 [ps $step] uic"
    foreach {ratio code} $ratios {
        set node "v(div$ratio)"
        lappend d ".meas tran held$ratio max $node from=[ps $settled] to=[ps $release]"
        for {set k 1} {$k <= $periods} {incr k} {
            lappend d ".meas tran period${ratio}_$k trig $node val=$mid td=[ps $release] rise=$k targ $node val=$mid td=[ps $release] rise=[expr {$k + 1}]"
        }
        lappend d ".meas tran rise$ratio trig $node val=[expr {0.1 * $vdd}] td=[ps $release] rise=1 targ $node val=[expr {0.9 * $vdd}] td=[ps $release] rise=1"
        lappend d ".meas tran fall$ratio trig $node val=[expr {0.9 * $vdd}] td=[ps $release] fall=1 targ $node val=[expr {0.1 * $vdd}] td=[ps $release] fall=1"
        lappend d ".meas tran current$ratio avg i(Vsupply$ratio) from=[ps [expr {$release + 12 * $period}]] to=[ps $stop]"
    }
    lappend d ".meas tran finish find v(vdd) at=[ps [expr {$stop - $step}]]"
    lappend d ".end"
    return "[check_header $settings "divider check, corner $label, wire $wire, clock $f GHz" divider][join $d \n]"
}

# one deck at a time. Logs not scanned for failures, as measures above the required
# clock may fail
proc simulate {f} {
    global dir
    set deck divider_[tag $f].sp
    write_text [file join $dir $deck] "[deck $f]\n"
    return [log_measures [lindex [run_checks $dir [list $deck] 0 1] 0]]
}

set fmax 0.0
set passing 1
set ok [dict create]
foreach {ratio code} $ratios { dict set ok $ratio 1 }
set reset_ok 1
set power {}
set edges {}

foreach f $frequencies {
    set m [simulate $f]
    set within [expr {$f <= $required + 1e-9}]
    if {![dict exists $m finish]} {
        fail "transient stopped early at $f GHz"
    }
    set all 1
    set line {}
    foreach {ratio code} $ratios {
        foreach key [list held$ratio current$ratio] {
            if {![dict exists $m $key]} {
                fail "measure $key missing at $f GHz"
            }
        }
        if {[dict get $m held$ratio] > 0.1 * $vdd} {
            set reset_ok 0
        }
        set counts {}
        set good 1
        for {set k 1} {$k <= $periods} {incr k} {
            set key period${ratio}_$k
            if {![dict exists $m $key]} {
                if {$within} {
                    fail "measure $key missing at $f GHz"
                }
                set good 0
                lappend counts -
                continue
            }
            set count [expr {[dict get $m $key] * $f * 1e9}]
            lappend counts [format %.2f $count]
            if {abs($count - $ratio) > 0.25} {
                set good 0
            }
        }
        if {!$good} {
            set all 0
            if {$within} { dict set ok $ratio 0 }
        }
        lappend line "$ratio: [join $counts {, }]"
        if {$f == 4.0 && $ratio == 16} {
            set power [expr {-[dict get $m current$ratio] * $vdd * 1e6}]
            if {[dict exists $m rise$ratio] && [dict exists $m fall$ratio]} {
                set edges [list [expr {[dict get $m rise$ratio] * 1e12}] [expr {[dict get $m fall$ratio] * 1e12}]]
            }
        }
    }
    puts "* $label, clock $f GHz, clock cycles per div period [join $line {; }]"
    if {!$all} {
        set passing 0
    }
    if {$passing} {
        set fmax $f
    } elseif {!$within} {
        break
    }
}
if {$fmax == [lindex $frequencies end]} {
    puts "* every clock in the sweep divided correctly, fmax_ghz is the top of the sweep"
}

foreach {ratio code} $ratios {
    puts "ratio${ratio}_ok = [dict get $ok $ratio]"
}
puts "reset_ok = $reset_ok"
puts "fmax_ghz = $fmax"
puts "fmax_required_ghz = $required"
puts "fmax_ok = [expr {$fmax >= $required - 1e-9}]"
if {$power ne {}} {
    puts [format "power_uw = %.2f" $power]
}
if {[llength $edges] == 2} {
    puts [format "div_rise_ps = %.1f" [lindex $edges 0]]
    puts [format "div_fall_ps = %.1f" [lindex $edges 1]]
}
cpu_report $dir
