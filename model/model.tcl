namespace eval ronquad_model {
    variable here [file dirname [file normalize [info script]]]
    variable reals {a1 a3 f_pole t_wake idd_on idd_pd amp f_lo f_if f_space lo_v t_settle step}
    variable integers {tones pd_high}
}

# a plain decimal number, neither NaN nor infinite
proc ronquad_model::finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    expr {![catch {expr {$value - $value}} difference] && $difference == 0.0}
}

# compiles and runs the tone bench; returns its figures as a dict
proc ronquad_model::run {folder parameters} {
    variable here
    variable reals
    variable integers

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set sources [list [file join $here ronquad.sv] [file join $here tone_bench.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }

    # iverilog reports a garbled -P value but still exits with status 0, so
    # every value is checked here and written out afresh
    set options {}
    dict for {name value} $parameters {
        if {$name in $integers} {
            if {![string is integer -strict $value]} {
                error "parameter $name is not an integer: $value"
            }
            lappend options -P tone_bench.$name=[format %d $value]
        } elseif {$name in $reals} {
            if {![finite $value]} {
                error "parameter $name is not a finite number: $value"
            }
            lappend options -P tone_bench.$name=[format %.17g $value]
        } else {
            error "tone_bench has no parameter $name"
        }
    }

    file mkdir $folder
    set binary [file join $folder tone_bench.vvp]
    set log [file join $folder tone_bench.log]
    file delete $binary $log

    if {[catch {exec iverilog -g2012 -o $binary {*}$options {*}$sources 2>@1} output]
            || [regexp -nocase {error} $output] || ![file exists $binary]} {
        error "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $binary < /dev/null > $log 2>@1}]} {
        set tail [lrange [split [read_file $log] \n] end-5 end]
        error "vvp failed, see $log:\n[join $tail \n]"
    }

    set text [read_file $log]
    if {[regexp -line {^(FATAL|ERROR)\M.*$} $text line]} {
        error "vvp reported, see $log: $line"
    }
    set figures [figures $text]
    if {[dict size $figures] == 0} {
        error "no figure in $log"
    }
    return $figures
}

proc ronquad_model::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# every line of the form "name = value" is a figure and must be a finite number
proc ronquad_model::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![finite $value]} {
            error "garbled figure line: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ronquad_model::positive {name value} {
    if {![finite $value] || $value <= 0.0} {
        error "$name must be a positive number, not $value"
    }
}

# input-referred IIP3 in dBm into 100 ohm differential, from the tone
# amplitude (V peak per tone) and the fundamental and IM3 IF amplitudes
proc ronquad_model::iip3_dbm {amp fund im3} {
    positive amp $amp
    positive fund $fund
    positive im3 $im3
    if {$im3 >= $fund} {
        error "IM3 ($im3) is not below the fundamental ($fund)"
    }
    set amplitude [expr {$amp * sqrt(double($fund) / $im3)}]
    set power [expr {$amplitude * $amplitude / (2.0 * 100.0)}]
    return [expr {10.0 * log10($power / 1e-3)}]
}

# the larger IM3 product, which gives the lower IIP3
proc ronquad_model::worst_im3 {low high} {
    positive low $low
    positive high $high
    expr {$low >= $high ? $low : $high}
}
