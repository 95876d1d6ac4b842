set usage "usage: tclsh bench/divider_check.tcl tt|ss|ff|sscold|ffhot ?-temp C? ?-vdd V? ?-rscale R? ?-cscale C? ?wire=N?"

# model, vdd, temperature, rscale, cscale, required clock in GHz
array set corners {
    tt     {TT 0.700 25  1.0 1.0 6.6}
    ss     {SS 0.665 125 1.1 1.1 5.5}
    ff     {FF 0.735 -40 0.9 0.9 7.6}
    sscold {SS 0.665 -40 1.1 1.1 5.5}
    ffhot  {FF 0.665 125 0.9 0.9 7.6}
}
set frequencies {3.0 4.0 5.5 6.6 7.6 11.0 15.0}
# ratio and its code r1 r0
set ratios {14 {0 0} 16 {0 1} 18 {1 0}}
set periods 2

# arguments, the required clock stays the process corner's
set corner [lindex $argv 0]
if {![info exists corners($corner)]} {
    puts stderr $usage
    exit 2
}
lassign $corners($corner) model vdd temp rscale cscale required
set run $corner
set wire 1
set arguments [lrange $argv 1 end]
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {[regexp {^wire=([0-9.]+)$} $option -> wire]} { continue }
    set arguments [lassign $arguments value]
    set key [string range $option 1 end]
    if {[string index $option 0] ne "-" || $key ni {temp vdd rscale cscale} || ![string is double -strict $value]} {
        puts stderr $usage
        exit 2
    }
    set $key $value
    append run _$key$value
}
if {$wire != 1} {
    append run _wire[string map {. g} $wire]
}

set root [pwd]
set cell [file join $root cells divider.sp]
set kit /opt/pdk/asap7
set work [file join $root build divider_check $run]
file mkdir $work
puts "corner = $run"
foreach key {vdd temp rscale cscale wire} {
    puts "$key = [set $key]"
}

set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
puts $init "osdi $kit/models/osdi/bsimcmg.osdi"
close $init

proc tag {f} { return [string map {. g} $f] }
proc ps {t} { return [format %.2fp [expr {$t * 1e12}]] }

proc deck {f} {
    global run model vdd temp rscale cscale cell kit ratios periods wire
    set period [expr {1e-9 / $f}]
    set start 0.1e-9
    # flush five half-rate cycles before release, with margin
    set release [expr {$start + 14 * $period}]
    set settled [expr {$start + 11 * $period}]
    set stop [expr {$release + (12 + ($periods + 1) * 18) * $period}]
    set step [expr {min(1e-12, $period / 100)}]
    set mid [expr {$vdd / 2}]

    set d {}
    lappend d "divider check, corner $run, wire $wire, clock $f GHz"
    lappend d ".include $kit/models/ngspice/7nm_$model.pm"
    lappend d ".include $cell"
    lappend d ".param vdd=$vdd rscale=$rscale cscale=$cscale wire=$wire"
    lappend d ".temp $temp"
    lappend d ".options method=trap"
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
    return [join $d \n]
}

proc simulate {f} {
    global work
    set name [file join $work divider_[tag $f].sp]
    set out [open $name w]
    puts $out [deck $f]
    close $out
    if {[catch {exec env SPICE_USERINIT_DIR=$work ngspice -b $name 2>@1} log]} {
        puts stderr "ngspice failed at $f GHz, see [file rootname $name].log"
        set fh [open [file rootname $name].log w]; puts $fh $log; close $fh
        exit 1
    }
    set fh [open [file rootname $name].log w]; puts $fh $log; close $fh
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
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
        puts stderr "transient stopped early at $f GHz"
        exit 1
    }
    set all 1
    set line {}
    foreach {ratio code} $ratios {
        foreach key [list held$ratio current$ratio] {
            if {![dict exists $m $key]} {
                puts stderr "measure $key missing at $f GHz"
                exit 1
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
                    puts stderr "measure $key missing at $f GHz"
                    exit 1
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
    puts "* $run, clock $f GHz, clock cycles per div period [join $line {; }]"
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
