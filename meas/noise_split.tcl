#!/usr/bin/env tclsh
# usage: noise_split.tcl -flo HZ -fif HZ -kelvin K FILE
# FILE holds the noise and if impedance blocks of benches/noise_split.sp

source [file join [file dirname [info script]] dft.tcl]

set pi [expr {acos(-1)}]

# device path to group, first match wins
set group_rules {
    {^rg[pn]$} source
    {^xcore\.xgm\.xpair_} pair
    {^xcore\.xgm\.xtail_} tail
    {^xcore\.xgm\.xdeg_} degeneration
    {^xcore\.xgm\.xsink_} sink
    {^xcore\.xgm\.xsdeg_} sink_degeneration
    {^xcore\.xquad\.} quad
    {^xcore\.xload\.xrl_} load
    {^xcore\.xload\.xrs_} sense
    {^xnext\.} next_stage
    {^xcmfb\.} cmfb
}
set groups {source pair tail degeneration sink sink_degeneration quad load sense next_stage cmfb other}

# these sit at the if and are never commutated
set if_side {load sense next_stage cmfb}

proc group_of {path} {
    foreach {pattern group} $::group_rules {
        if {[regexp $pattern $path]} {
            return $group
        }
    }
    return other
}

# one name = value line of a noise block: returns {kind path} or {} for a
# component that the device's own total already holds
proc classify {name} {
    if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__\w+$} $name -> path]} {
        return [list device $path]
    }
    if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__\w+\.1overf$} $name -> path]} {
        return [list flicker $path]
    }
    if {[regexp {^onoise\.m\..+\.msky130_fd_pr__\w+\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$} $name]} {
        return {}
    }
    if {[regexp {^onoise_r\.(.+?)(\.x0)?\.(rbody|rhead)$} $name -> path]} {
        return [list device $path]
    }
    if {[regexp {^onoise_r\..+\.(rbody|rhead)_(thermal|1overf)$} $name]} {
        return {}
    }
    if {[regexp {^onoise_(r[a-z0-9]+)$} $name -> path]} {
        return [list device $path]
    }
    if {[regexp {^onoise_r[a-z0-9]+_(thermal|1overf)$} $name]} {
        return {}
    }
    if {$name in {frequency inoise_spectrum onoise_spectrum}} {
        return [list total $name]
    }
    dft::fail "unknown noise vector $name"
}

lassign [dft::parse_options $argv {flo "" fif "" kelvin ""}] option_list files
array set option $option_list
if {[llength $files] != 1} {
    dft::fail "usage: noise_split.tcl -flo HZ -fif HZ -kelvin K FILE"
}
foreach name {flo fif kelvin} {
    if {$option($name) eq "" || $option($name) <= 0} {
        dft::fail "-$name must be given and positive"
    }
}
set path [lindex $files 0]
if {![file readable $path]} {
    dft::fail "cannot read $path"
}

# tags of the frequencies that the deck visits
set tags [dict create if $option(fif)]
foreach n {1 3 5} {
    dict set tags h$n [expr {$n * $option(flo) + $option(fif)}]
}
proc tag_of {frequency} {
    dict for {tag value} $::tags {
        if {abs($frequency - $value) <= 1e-4 * $value} {
            return $tag
        }
    }
    dft::fail "no tag for $frequency Hz"
}

# read the blocks
set channel [open $path r]
set line_number 0
set block ""
while {[gets $channel line] >= 0} {
    incr line_number
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {[regexp {^@@ (noise|impedance) ([12]) (\S+)$} $line -> kind state frequency]} {
        if {![string is double -strict $frequency]} {
            dft::fail "$path:$line_number: bad frequency $frequency"
        }
        set block [list $kind $state [tag_of $frequency]]
        if {[info exists seen($block)]} {
            dft::fail "$path:$line_number: a second $kind block for state $state at $frequency Hz"
        }
        set seen($block) 1
        continue
    }
    if {![regexp {^(\S+) = (\S+)$} $line -> name value] || $block eq ""} {
        dft::fail "$path:$line_number: unparsed line"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        dft::fail "$path:$line_number: not a number: $value"
    }
    if {$value < 0} {
        dft::fail "$path:$line_number: negative density for $name"
    }
    lassign $block kind state tag
    if {$kind eq "impedance"} {
        if {$name ne "z_if"} {
            dft::fail "$path:$line_number: unparsed line"
        }
        set impedance($state,$tag) $value
        continue
    }
    set class [classify $name]
    if {$class eq ""} {
        continue
    }
    lassign $class what device
    switch $what {
        total {
            set total($state,$tag,$device) $value
        }
        device {
            set group [group_of $device]
            if {![info exists power($state,$tag,$group)]} {
                set power($state,$tag,$group) 0.0
            }
            set power($state,$tag,$group) [expr {$power($state,$tag,$group) + $value * $value}]
        }
        flicker {
            set group [group_of $device]
            if {![info exists flicker($state,$tag,$group)]} {
                set flicker($state,$tag,$group) 0.0
            }
            set flicker($state,$tag,$group) [expr {$flicker($state,$tag,$group) + $value * $value}]
        }
    }
}
close $channel

# every block must be there, and its devices must add up to its total
foreach state {1 2} {
    dict for {tag frequency} $tags {
        foreach name {inoise_spectrum onoise_spectrum} {
            if {![info exists total($state,$tag,$name)] || !($total($state,$tag,$name) > 0)} {
                dft::fail "state $state at $frequency Hz: no $name"
            }
        }
        if {![info exists impedance($state,$tag)] || !($impedance($state,$tag) > 0)} {
            dft::fail "state $state at $frequency Hz: no if impedance"
        }
        set sum 0.0
        foreach group $groups {
            if {![info exists power($state,$tag,$group)]} {
                set power($state,$tag,$group) 0.0
            }
            if {![info exists flicker($state,$tag,$group)]} {
                set flicker($state,$tag,$group) 0.0
            }
            set sum [expr {$sum + $power($state,$tag,$group)}]
        }
        set output [expr {$total($state,$tag,onoise_spectrum) ** 2}]
        if {abs($sum - $output) > 1e-3 * $output} {
            dft::fail "state $state at $frequency Hz: the devices give [format %.4g $sum] V2/Hz against [format %.4g $output]"
        }
        set gain($state,$tag) [expr {($total($state,$tag,onoise_spectrum) / $total($state,$tag,inoise_spectrum)) ** 2}]
    }
}

# means of the two states: share of the output, noise current into the
# if nodes (norton), and input-referred density
proc mean {script} {
    set sum 0.0
    foreach ::state {1 2} {
        set sum [expr {$sum + [uplevel #0 [list expr $script]]}]
    }
    return [expr {$sum / 2.0}]
}
foreach tag [dict keys $tags] {
    foreach group $groups {
        set share($tag,$group) [mean "\$power(\$state,$tag,$group) / \$total(\$state,$tag,onoise_spectrum) ** 2"]
        set norton($tag,$group) [mean "\$power(\$state,$tag,$group) / \$impedance(\$state,$tag) ** 2"]
        set referred($tag,$group) [mean "\$power(\$state,$tag,$group) / \$gain(\$state,$tag)"]
        set flicker_share($tag,$group) [mean "\$power(\$state,$tag,$group) > 0 ? \$flicker(\$state,$tag,$group) / \$power(\$state,$tag,$group) : 0.0"]
    }
}

# the bench's estimate: all circuit noise referred at f_rf, each sideband's
# signal at (2/pi)^2 of the frozen gain, the source brought to 290 K
set source_scale [expr {290.0 / $option(kelvin)}]
set circuit 0.0
foreach group $groups {
    if {$group ne "source"} {
        set circuit [expr {$circuit + $referred(h1,$group)}]
    }
}
set source $referred(h1,source)
proc decibel_factor {circuit source} {
    expr {10.0 * log10(1.0 + $circuit * $::pi * $::pi / 8.0 / ($source * $::source_scale))}
}
set nf_bench [decibel_factor $circuit $source]

# the if-side sources by their own noise current at the if
set circuit_if_side $circuit
set signal_norton [mean {$gain($state,h1) / $impedance($state,h1) ** 2}]
foreach group $if_side {
    set circuit_if_side [expr {$circuit_if_side - $referred(h1,$group) + $norton(if,$group) / $signal_norton}]
}
set nf_if_side [decibel_factor $circuit_if_side $source]

# the fold side and the source from the upper sidebands of the first, third
# and fifth lo harmonics, each at (2/(n pi))^2 a sideband; the weight of the
# seventh and higher is given to the fifth
set weight(h1) [expr {8.0 / $pi / $pi}]
set weight(h3) [expr {$weight(h1) / 9.0}]
set weight(h5) [expr {1.0 - $weight(h1) - $weight(h3)}]
set noise_current 0.0
foreach group $groups {
    if {$group in $if_side} {
        set noise_current [expr {$noise_current + $norton(if,$group)}]
    } else {
        foreach tag {h1 h3 h5} {
            set noise_current [expr {$noise_current + $weight($tag) * $norton($tag,$group)}]
        }
    }
}
set source_current [expr {$weight(h1) * $norton(h1,source)}]
set nf_harmonics [expr {10.0 * log10(1.0 + ($noise_current - $source_current) / ($source_current * $source_scale))}]

foreach group $groups {
    puts [format "%s_rf_pct = %.2f" $group [expr {100.0 * $share(h1,$group)}]]
    puts [format "%s_if_pct = %.2f" $group [expr {100.0 * $share(if,$group)}]]
}
foreach group {pair sink quad} {
    puts [format "%s_if_flicker_pct = %.1f" $group [expr {100.0 * $flicker_share(if,$group)}]]
    puts [format "%s_rf_flicker_pct = %.1f" $group [expr {100.0 * $flicker_share(h1,$group)}]]
}
foreach group $if_side {
    if {$norton(if,$group) > 0} {
        puts [format "%s_norton_ratio = %.4g" $group [expr {$norton(h1,$group) / $norton(if,$group)}]]
    }
}
puts [format "nf_bench_db = %.3f" $nf_bench]
puts [format "nf_if_side_db = %.3f" $nf_if_side]
puts [format "nf_harmonics_db = %.3f" $nf_harmonics]
