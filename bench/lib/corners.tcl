# options that move a check bench off its corner
set crossing_options {temp vdd rscale cscale}

# crossings the divider bench takes by name
set named_crossings {
    sscold {ss {temp -40}}
    ffhot {ff {temp 125 vdd 0.665}}
}

# [[corner]] tables of the sign-off limits, one line each
set corner_reader {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    limits = tomllib.load(handle)
for corner in limits["corner"]:
    params = corner["params"]
    print(corner["name"], corner["process"], corner["vdd"], corner["temp"], params["rscale"], params["cscale"])
}

# sign-off corners by name. vdd keeps three decimals where they are exact, as the check
# decks have always written it
proc signoff_corners {} {
    set path [file join $::root signoff ilcm.limits.toml]
    if {![file readable $path]} { fail "cannot read $path" }
    if {[catch {exec python3 -c $::corner_reader $path 2>@1} output]} {
        fail "cannot read the corners of $path: $output"
    }
    set corners {}
    foreach line [split [string trim $output] \n] {
        if {[llength $line] != 6} { fail "unread corner line from $path: $line" }
        lassign $line name process vdd temp rscale cscale
        if {![regexp {^[a-z]+$} $name] || $process ni {tt ss ff}} { fail "unread corner line from $path: $line" }
        foreach value [list $vdd $temp $rscale $cscale] {
            if {![string is double -strict $value]} { fail "unread corner line from $path: $line" }
        }
        if {[dict exists $corners $name]} { fail "corner $name twice in $path" }
        if {[format %.3f $vdd] == $vdd} { set vdd [format %.3f $vdd] }
        dict set corners $name [dict create process $process card [string toupper $process] \
            vdd $vdd temp $temp rscale $rscale cscale $cscale]
    }
    if {![llength $corners]} { fail "no corners in $path" }
    return $corners
}

# sign-off corners and the named crossings in names
proc check_corners {{names {}}} {
    set corners [signoff_corners]
    foreach name $names {
        if {![dict exists $::named_crossings $name]} { fail "no named crossing $name" }
        lassign [dict get $::named_crossings $name] corner overrides
        if {![dict exists $corners $corner]} { fail "crossing $name names no sign-off corner $corner" }
        dict set corners $name [dict merge [dict get $corners $corner] $overrides]
    }
    return $corners
}
