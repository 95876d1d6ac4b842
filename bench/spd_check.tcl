source [file join [file dirname [info script]] lib check.tcl]

set usage "usage: tclsh bench/spd_check.tcl tt|ss|ff ?-temp C? ?-vdd V? ?-rscale R? ?-cscale C? ?-jobs N?"
set settings [check_settings $usage $argv -options {jobs {2 {^[1-9][0-9]*$} 0}}]
set settings [check_folder spd_check $settings]
dict with settings {}
print_settings $settings

# sweep and timing, in ps
set sweep_from -30
set sweep_to 55
set sweep_step 1
set clock_source 700
set clock_gap 25
set clock_high 100
set clock_long 150
set ring_period 250
set short_after 400
set hold_for 4000

proc header {} {
    return "[check_header $::settings "spd_check $::label" {outbuf refbuf spd}]Vdd vdd 0 {vdd}\n"
}

proc write_deck {name text} {
    write_text [file join $::dir $name.sp] "$text\n.end\n"
}

# decks up to jobs at a time, each deck's measures kept by its name
proc run_decks {names} {
    set logs [run_checks $::dir [lmap name $names {string cat $name .sp}] 1 $::jobs]
    foreach name $names log $logs {
        set ::result($name) [log_measures $log]
    }
}

# a measure, in the deck's units, or exit
proc measure {name key} {
    if {![dict exists $::result($name) $key]} {
        fail "measure $key missing in $name, see [file join $::dir $name.log]"
    }
    return [dict get $::result($name) $key]
}

proc ps {name key} { return [expr {1e12 * [measure $name $key]}] }

proc figure {key value} { puts [format "%s = %.2f" $key $value] }

# output buffer on a ring-like 4 GHz node, 8 fF load
write_deck outbuf "[header]
* ring node, 30 ps 10-90 edges
Vring ring 0 pulse(0 {vdd} 100p 37.5p 37.5p 87.5p 250p)
Rring ring in 1k
Cwin in 0 {1f*wire}
* tap buffer into the samplers and route
Xtap vdd 0 in tap outbuf
Ctap tap 0 2f
* buffer under test on its own supply
Vbuf vbuf 0 {vdd}
Xbuf vbuf 0 in out outbuf
Cload out 0 8f
.ic v(in)=0 v(out)=0 v(tap)=0 v(xbuf.mid)={vdd} v(xtap.mid)={vdd}
.tran 1p 1.2n
.meas tran in_rise trig v(in) val={0.1*vdd} rise=3 targ v(in) val={0.9*vdd} rise=3
.meas tran out_rise trig v(out) val={0.1*vdd} rise=3 targ v(out) val={0.9*vdd} rise=3
.meas tran out_fall trig v(out) val={0.9*vdd} fall=3 targ v(out) val={0.1*vdd} fall=3
.meas tran delay_rise trig v(in) val={0.5*vdd} rise=3 targ v(out) val={0.5*vdd} rise=3
.meas tran delay_fall trig v(in) val={0.5*vdd} fall=3 targ v(out) val={0.5*vdd} fall=3
.meas tran supply avg i(Vbuf) from=0.6n to=1.1n
.meas tran end_reached find v(out) at=1.199n"

# reference receiver behind 100 ohm and 10 fF of route, 3 fF load
write_deck refbuf "[header]
* 250 MHz reference, 40 ps 10-90 edges
Vref source 0 pulse(0 {vdd} 500p 50p 50p 1950p 4n)
Rsource source ref_pad 100
Cwpad ref_pad 0 {10f*wire}
Xref vdd 0 ref_pad ref refbuf
Cload ref 0 3f
.ic v(ref_pad)=0 v(ref)=0 v(xref.mid)={vdd}
.tran 1p 4.7n
.meas tran pad_rise trig v(ref_pad) val={0.1*vdd} rise=1 targ v(ref_pad) val={0.9*vdd} rise=1
.meas tran ref_rise trig v(ref) val={0.1*vdd} rise=2 targ v(ref) val={0.9*vdd} rise=2
.meas tran ref_fall trig v(ref) val={0.9*vdd} fall=1 targ v(ref) val={0.1*vdd} fall=1
.meas tran delay_rise trig v(ref_pad) val={0.5*vdd} rise=2 targ v(ref) val={0.5*vdd} rise=2
.meas tran delay_fall trig v(ref_pad) val={0.5*vdd} fall=1 targ v(ref) val={0.5*vdd} fall=1
.meas tran end_reached find v(ref) at=4.699n"

# samplers: d from a tap buffer on a ring-like node, clocks from pulse
# generator-like inverters, outputs into a logic input and 1 fF of route
proc spd_deck {name offset preset_early preset_late length high} {
    global vdd clock_source clock_gap ring_period shift
    # third rising edge of the ring wave lands offset ps after sclk_e
    set ring_delay [expr {$clock_source + $offset - $shift - 2 * $ring_period}]
    set tend [expr {$clock_source + $length}]
    set pe [expr {$preset_early ? $vdd : 0}]
    set pl [expr {$preset_late ? $vdd : 0}]
    set ne [expr {$vdd - $pe}]
    set nl [expr {$vdd - $pl}]
    set c0 [expr {$clock_source - 100}]
    set c1 [expr {$clock_source + 150}]
    set c2 [expr {$clock_source + $clock_gap + 150}]
    # a step short of the end, which rounding may miss
    set c3 [expr {$tend - 1}]
    set text "[header]
.subckt driver vdd vss a y
* pulse generator output stage or logic input
Npa y a vdd vdd pmos_lvt l=21n nfin=4
Nna y a vss vss nmos_lvt l=21n nfin=3
.ends
* ring node n4 and its tap buffer
Vring ring 0 pulse(0 {vdd} ${ring_delay}p 37.5p 37.5p 87.5p ${ring_period}p)
Rring ring n4 1k
Cwn4 n4 0 {1f*wire}
Xtap vdd 0 n4 d outbuf
Cwd d 0 {1f*wire}
* clocks, high for ${high} ps
Vse se 0 pulse({vdd} 0 ${clock_source}p 20p 20p ${high}p 8n)
Vsl sl 0 pulse({vdd} 0 [expr {$clock_source + $clock_gap}]p 20p 20p ${high}p 8n)
Xse vdd 0 se sclk_e driver
Xsl vdd 0 sl sclk_l driver
Cwse sclk_e 0 {1f*wire}
Cwsl sclk_l 0 {1f*wire}
Xspd vdd 0 d sclk_e sclk_l early late spd
* logic inputs and route
Xle vdd 0 early early_in driver
Xll vdd 0 late late_in driver
Cwe early 0 {1f*wire}
Cwl late 0 {1f*wire}
.ic v(n4)=0 v(d)=0 v(xtap.mid)={vdd} v(sclk_e)=0 v(sclk_l)=0
+ v(xspd.pe)={vdd} v(xspd.xe)={vdd} v(xspd.ye)={vdd} v(xspd.qe)=$ne v(early)=$pe
+ v(xspd.pl)={vdd} v(xspd.xl)={vdd} v(xspd.yl)={vdd} v(xspd.ql)=$pl v(xspd.rl)=$nl v(late)=$pl
.tran 1p ${tend}p
.meas tran clock_e when v(sclk_e)={0.5*vdd} rise=1
.meas tran clock_l when v(sclk_l)={0.5*vdd} rise=1
.meas tran clock_rise trig v(sclk_e) val={0.1*vdd} rise=1 targ v(sclk_e) val={0.9*vdd} rise=1
.meas tran d_rise trig v(d) val={0.1*vdd} rise=3 targ v(d) val={0.9*vdd} rise=3
.meas tran edge when v(d)={0.5*vdd} rise=1 td=${c0}p
.meas tran early_settle find v(early) at=${c1}p
.meas tran late_settle find v(late) at=${c2}p
.meas tran early_min min v(early) from=${c0}p to=${tend}p
.meas tran early_max max v(early) from=${c0}p to=${tend}p
.meas tran late_min min v(late) from=${c0}p to=${tend}p
.meas tran late_max max v(late) from=${c0}p to=${tend}p
.meas tran early_end find v(early) at=${c3}p
.meas tran late_end find v(late) at=${c3}p"
    if {$length > 1000} {
        set h0 [expr {$clock_source + 300}]
        append text "
.meas tran early_hold_min min v(early) from=${h0}p to=${tend}p
.meas tran early_hold_max max v(early) from=${h0}p to=${tend}p
.meas tran late_hold_min min v(late) from=${h0}p to=${tend}p
.meas tran late_hold_max max v(late) from=${h0}p to=${tend}p
.meas tran early_delay trig v(sclk_e) val={0.5*vdd} rise=1 targ v(early) val={0.5*vdd} cross=1
.meas tran late_delay trig v(sclk_l) val={0.5*vdd} rise=1 targ v(late) val={0.5*vdd} cross=1"
    }
    write_deck $name $text
}

# place d's edge: a first run at offset zero gives the tap buffer's delay
set shift 0
spd_deck spd_place 0 0 0 $short_after $clock_high
run_decks {outbuf refbuf spd_place}
measure outbuf end_reached
measure refbuf end_reached
set shift [expr {round([ps spd_place edge] - [ps spd_place clock_e])}]

# sweep d's rising edge across both clocks, from each preset state
set names {}
for {set offset $sweep_from} {$offset <= $sweep_to} {incr offset $sweep_step} {
    foreach preset {0 1} {
        set name [format "spd_%s%d_p%d" [expr {$offset < 0 ? "m" : "p"}] [expr {abs($offset)}] $preset]
        spd_deck $name $offset $preset $preset $short_after $clock_high
        lappend names $name
    }
}
# hold: both outputs flip on the longest clock pulse, then d runs on for 4 ns
spd_deck spd_hold_high $sweep_from 0 1 $hold_for $clock_long
spd_deck spd_hold_low $sweep_to 1 0 $hold_for $clock_long
run_decks [concat $names spd_hold_high spd_hold_low]

# a run is clean when its output ends at a rail, is there 150 ps after
# the clock edge and, if it keeps its preset, never strays from it by
# more than a tenth of vdd
proc verdict {name output} {
    global vdd
    set final [measure $name ${output}_end]
    set settle [measure $name ${output}_settle]
    set low [measure $name ${output}_min]
    set high [measure $name ${output}_max]
    set value [expr {$final > $vdd / 2}]
    set rail [expr {$value ? $vdd : 0}]
    set clean [expr {abs($final - $rail) < 0.1 * $vdd && abs($settle - $rail) < 0.1 * $vdd}]
    set preset [string index $name end]
    if {$value == $preset && ($high - $low) > 0.1 * $vdd} { set clean 0 }
    return [list $value $clean]
}

set table [open [file join $dir sweep.txt] w]
puts $table [format "%-16s %9s %9s %6s %6s %6s %6s" run d_e_ps d_l_ps early clean late clean]
set groups {}
for {set offset $sweep_from} {$offset <= $sweep_to} {incr offset $sweep_step} {
    set group {}
    foreach preset {0 1} {
        set name [format "spd_%s%d_p%d" [expr {$offset < 0 ? "m" : "p"}] [expr {abs($offset)}] $preset]
        set to_e [expr {[ps $name edge] - [ps $name clock_e]}]
        set to_l [expr {[ps $name edge] - [ps $name clock_l]}]
        lassign [verdict $name early] early clean_e
        lassign [verdict $name late] late clean_l
        lappend group [list $to_e $to_l $early $clean_e $late $clean_l]
        puts $table [format "%-16s %9.2f %9.2f %6d %6d %6d %6d" $name $to_e $to_l $early $clean_e $late $clean_l]
    }
    lappend groups $group
}
close $table

# zero-offset point and aperture of one sampler, from the offsets where
# both presets agree cleanly: the offset's column, the value's column
# (clean beside it) and the value while d rises before the clock
proc window {groups column value_column before} {
    set last_before ""
    set first_after ""
    foreach group $groups {
        set t 0.0
        set state ""
        foreach run $group {
            set t [expr {$t + [lindex $run $column] / [llength $group]}]
            lassign [lrange $run $value_column [expr {$value_column + 1}]] value clean
            set here [expr {!$clean ? "uncertain" : ($value == $before ? "before" : "after")}]
            if {$state eq ""} { set state $here } elseif {$state ne $here} { set state uncertain }
        }
        lappend states [list $t $state]
    }
    foreach item $states {
        lassign $item t state
        if {$state ne "before"} break
        set last_before $t
    }
    foreach item [lreverse $states] {
        lassign $item t state
        if {$state ne "after"} break
        set first_after $t
    }
    if {$last_before eq "" || $first_after eq ""} {
        fail "the sweep does not reach both sides of the switch point"
    }
    return [list [expr {($last_before + $first_after) / 2}] [expr {$first_after - $last_before}]]
}

lassign [window $groups 0 2 1] early_switch early_aperture
lassign [window $groups 1 4 0] late_switch late_aperture
set gap [expr {[ps spd_place clock_l] - [ps spd_place clock_e]}]

proc hold {name output high} {
    global vdd
    if {$high} {
        return [expr {1e3 * ($vdd - [measure $name ${output}_hold_min])}]
    }
    return [expr {1e3 * [measure $name ${output}_hold_max]}]
}
set early_hold [expr {max([hold spd_hold_high early 1], [hold spd_hold_low early 0])}]
set late_hold [expr {max([hold spd_hold_high late 0], [hold spd_hold_low late 1])}]
foreach name {spd_hold_high spd_hold_low} {
    foreach output {early late} {
        set value [measure $name ${output}_end]
        set want [expr {($name eq "spd_hold_high") == ($output eq "early")}]
        if {($value > $vdd / 2) != $want} {
            fail "$output lost its value in $name"
        }
    }
}

figure in_rise_ps [ps outbuf in_rise]
figure rise_ps [ps outbuf out_rise]
figure fall_ps [ps outbuf out_fall]
figure delay_ps [ps outbuf delay_rise]
figure fall_delay_ps [ps outbuf delay_fall]
figure power_uw [expr {-1e6 * $vdd * [measure outbuf supply]}]
figure pad_rise_ps [ps refbuf pad_rise]
figure ref_rise_ps [ps refbuf ref_rise]
figure ref_fall_ps [ps refbuf ref_fall]
figure ref_delay_ps [ps refbuf delay_rise]
figure ref_fall_delay_ps [ps refbuf delay_fall]
figure sclk_rise_ps [ps spd_place clock_rise]
figure d_rise_ps [ps spd_place d_rise]
figure clock_gap_ps $gap
figure early_switch_ps $early_switch
figure late_switch_ps $late_switch
figure dead_zone_ps [expr {$gap + $late_switch - $early_switch}]
figure early_aperture_ps $early_aperture
figure late_aperture_ps $late_aperture
figure early_delay_ps [expr {max([ps spd_hold_high early_delay], [ps spd_hold_low early_delay])}]
figure late_delay_ps [expr {max([ps spd_hold_high late_delay], [ps spd_hold_low late_delay])}]
figure early_hold_mv $early_hold
figure late_hold_mv $late_hold
cpu_report $dir
