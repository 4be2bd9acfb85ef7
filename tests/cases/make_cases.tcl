#!/usr/bin/env tclsh
# writes the synthetic waveforms in this folder; run from anywhere:
#   tclsh tests/cases/make_cases.tcl
# every file here but this one is its output

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]
set seed 12345

# fixed linear congruential sequence, so the files never change
proc uniform {} {
    global seed
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    return [expr {$seed / 2147483648.0}]
}

# uneven steps like a simulator's, mean step given
proc time_axis {stop mean_step} {
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $mean_step * (0.5 + [uniform]))}]
        lappend times $time
    }
    return $times
}

proc write_case {name times rf_script if_script} {
    global here pi
    set channel [open [file join $here $name] w]
    foreach t $times {
        set rf [expr $rf_script]
        set if_value [expr $if_script]
        puts $channel [format " %.9e %.7e %.9e %.7e" $t $rf $t $if_value]
    }
    close $channel
}

set rf {0.010 * sin(2 * $pi * 20e6 * $t + 0.3)}

# gain: 10 dB, doubled, and swapped sign
set times [time_axis 520e-9 0.25e-9]
write_case tone.txt $times $rf {0.031623 * cos(2 * $pi * 10e6 * $t + $pi / 6) + 0.2 * sin(2 * $pi * 200e6 * $t) + 0.9}
write_case tone_double.txt $times $rf {0.063246 * cos(2 * $pi * 10e6 * $t + $pi / 6) + 0.9}
write_case tone_swapped.txt $times $rf {-0.031623 * cos(2 * $pi * 10e6 * $t + $pi / 6) + 0.9}

# one garbled line in the middle of a good file
set channel [open [file join $here tone.txt] r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set channel [open [file join $here garbled.txt] w]
foreach line $lines index [lsort -integer [lrange [list 0 {*}[lsearch -all $lines *]] 1 end]] {
    if {$index == 1000} {
        puts $channel "[lindex $line 0] 1.0e-03 [lindex $line 0] -"
    } else {
        puts $channel $line
    }
}
close $channel

# settled references: a live one at 10 dB and a dead one at 0 dB
set times [time_axis 150e-9 0.25e-9]
write_case settled.txt $times $rf {0.031623 * sin(2 * $pi * 10e6 * $t)}
write_case settled_dead.txt $times $rf {0.010 * sin(2 * $pi * 10e6 * $t)}

# wake-up runs, released at 100 ns, 1.1 us long; rf is not read here
set times [time_axis 1100e-9 1e-9]
set envelope {($t < 100e-9 ? 0.0 : 1.0 - 0.9 * exp(-($t - 100e-9) / 100e-9))}
write_case wake_envelope.txt $times 0 "0.031623 * $envelope * sin(2 * \$pi * 10e6 * \$t)"
write_case wake_small.txt $times 0 {0.003 * sin(2 * $pi * 10e6 * $t)}
write_case wake_settled.txt $times 0 {0.031623 * sin(2 * $pi * 10e6 * $t)}
write_case wake_slow.txt $times 0 {0.031623 * ($t < 100e-9 ? 0.0 : 1.0 - 0.3 * exp(-($t - 100e-9) / 2e-6)) * sin(2 * $pi * 10e6 * $t)}
write_case wake_dip.txt $times 0 "0.031623 * $envelope * (\$t > 500e-9 && \$t < 600e-9 ? 0.7 : 1.0) * sin(2 * \$pi * 10e6 * \$t)"
write_case wake_bump.txt $times 0 "0.031623 * $envelope * (\$t > 500e-9 && \$t < 600e-9 ? 1.4 : 1.0) * sin(2 * \$pi * 10e6 * \$t)"

# extracted netlists for net_caps.tcl: fold_p carries 4 fF, 2 fF of it to vss,
# and fold_n 5.5 fF; the second file has a capacitor with no value
proc write_text {name text} {
    global here
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}
write_text extracted.spice {* extracted capacitors in three units
.subckt sample vdd vss fold_p fold_n
X0 fold_p vsink sink_p vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.3
C0 fold_p vss 2.0f
C1 fold_n fold_p 1.5e-15
C2 vdd fold_p 0.0005p
C3 fold_n vss 4.0f
.ends
}
write_text extracted_garbled.spice {* a capacitor with no value
.subckt sample vss fold_p
C0 fold_p vss
.ends
}

# signoff sim logs of the conv_gain bench for gain_match.tcl: the support blocks as
# schematics, every block extracted, every block as a schematic, and a run with no gain
write_text gain_support.txt {conv_gain tt flo=2400000000.0: idd=-0.0028402, power_mw=5.1124, if_cm_v=1.1064, gain_db=12.238
row conv_gain_typ, met on the schematic: 12.2376 dB (at least 11) at tt flo=2400000000.0
}
write_text gain_extracted.txt {conv_gain tt flo=2400000000.0: idd=-0.0028399, power_mw=5.1118, if_cm_v=1.1063, gain_db=12.209
row conv_gain_typ, met: 12.2088 dB (at least 11) at tt flo=2400000000.0
}
write_text gain_schematic.txt {conv_gain tt flo=2400000000.0: idd=-0.0028421, power_mw=5.1160, if_cm_v=1.1066, gain_db=12.82
row conv_gain_typ, met on the schematic: 12.82 dB (at least 11) at tt flo=2400000000.0
}
write_text gain_missing.txt {conv_gain tt flo=2400000000.0: idd=-0.0028399, power_mw=5.1118, if_cm_v=1.1063
row conv_gain_typ, failed: no figure at tt flo=2400000000.0
}

# signoff sim output for records/printed.tcl: a sweep of two corners with
# one failed run, the same with a garbled figure, one cut short, and a
# mismatch run on schematics
write_text signoff_sweep.txt {signoff sim -j 3 records/macro.toml conv_gain --corner tt,ss_cold --at flo=2.3e9,2.4e9,2.5e9
conv_gain tt flo=2300000000.0: idd=-0.0028402, power_mw=5.1124, if_cm_v=1.1064, gain_db=12.27
conv_gain tt flo=2400000000.0: idd=-0.0028399, power_mw=5.1118, if_cm_v=1.1063, gain_db=12.203
conv_gain tt flo=2500000000.0: ngspice: Error: timestep too small; see build/records/gain_frequency/spec/conv_gain/tt_flo_2500000000.0/run.log
conv_gain ss_cold flo=2400000000.0: idd=-0.0024032, power_mw=3.8932, if_cm_v=0.99802, gain_db=12.228
row macro_conv_gain, not measured: 1 of 4 runs gave no value: at tt flo=2500000000.0, ngspice: Error: timestep too small
row macro_conv_gain_typ, met: 12.203 dB (at least 11) at tt flo=2400000000.0; 3 values from 12.203 to 12.27
Not a sign-off. Extracted netlists; runs in build/records/gain_frequency/spec
}
write_text signoff_garbled.txt {conv_gain tt flo=2300000000.0: idd=-0.0028402, power_mw=5.1124, if_cm_v=1.1064, gain_db=12.2x7
row macro_conv_gain, met: 12.27 dB (at least 8) at tt flo=2300000000.0; 1 values from 12.27 to 12.27
Not a sign-off. Configured netlists; runs in build/records/gain_frequency/spec
}
write_text signoff_cut.txt {conv_gain tt flo=2300000000.0: idd=-0.0028402, power_mw=5.1124, if_cm_v=1.1064, gain_db=12.27
conv_gain tt flo=2400000000.0: idd=-0.0028399, power_mw=5.1118,
}
write_text signoff_offset.txt {offset ss_hot_low: offset_p_mv=0.52, offset_n_mv=0.31, offset_mv=0.415
offset ss_hot_low mismatch: offset_mv=-5.0916..4.8702(sigma 2.915)
row offset, met: 2.915 mV (at most 10) at ss_hot_low, sigma of 30 samples; 1 values from 2.915 to 2.915
Not a sign-off. Schematic of ronquad_core, ronquad_ref; runs in build/crossings/offset/spec
}

# the macro's two_tone bench and the model bench at three corners; the model
# bench fails at ff_hot
write_text two_tone_macro.txt {two_tone tt: tone_dbm=-25, fund_dbm=-12.8, im3_low_dbm=-73.9, im3_high_dbm=-74.1, im3_dbm=-73.9, iip3_dbm=5.55
two_tone ss_cold: tone_dbm=-25, fund_dbm=-12.76, im3_low_dbm=-71.2, im3_high_dbm=-71.5, im3_dbm=-71.2, iip3_dbm=4.22
two_tone ff_hot: tone_dbm=-25, fund_dbm=-14.2, im3_low_dbm=-69.3, im3_high_dbm=-69, im3_dbm=-69, iip3_dbm=2.4
Not a sign-off. Configured netlists; runs in build/records/two_tone_transistors/spec
}
write_text two_tone_model.txt {model tt: a1=6.412, a3=-16.19, f_pole_mhz=283.8, t_wake_ns=101.7, idd_on_ma=2.84, idd_pd_ua=0.00086, iip3_dbm=4.21, gain_model_db=12.205, gain_transistor_db=12.216, gain_error_db=0.011
model ss_cold: a1=6.443, a3=-21.08, f_pole_mhz=223.7, t_wake_ns=211, idd_on_ma=2.21, idd_pd_ua=0.00002, iip3_dbm=3.08, gain_model_db=12.243, gain_transistor_db=12.238, gain_error_db=0.005
model ff_hot: command exit 1: the sweep's slope and the AC gain differ by 1.3 dB
row iip3, not measured: 1 of 3 runs gave no value: at ff_hot, command exit 1
row model_gain, not measured: 1 of 3 runs gave no value: at ff_hot, command exit 1
Not a sign-off. Configured netlists; runs in build/records/two_tone_model/spec
}

# if_p and if_n coupled by 0.75 fF and 250 aF written in either node order;
# rf_p has no capacitor to either
write_text coupled.spice {* coupling between two nets
.subckt sample vss if_p if_n rf_p
C0 if_p if_n 0.75f
C1 if_n if_p 250a
C2 if_p vss 3.0f
C3 rf_p vss 1.0f
.ends
}

# two-column tables (x, y) for polyfit.tcl and settle.tcl
proc write_pairs {name variable values script} {
    global here pi
    set channel [open [file join $here $name] w]
    foreach $variable $values {
        puts $channel [format " %.9e %.9e" [set $variable] [expr $script]]
    }
    close $channel
}

# cubics with 1e-6 of deterministic noise on an uneven, unsorted grid:
# c1 = -7.75, c3 = 20.6 as the transconductor gives, then c3 doubled and swapped
set xs {}
for {set k 0} {$k < 121} {incr k} {
    lappend xs [expr {-0.06 + 0.001 * $k + 0.0004 * ([uniform] - 0.5)}]
}
set xs [lreverse $xs]
set noise {1e-6 * ([uniform] - 0.5)}
write_pairs cubic.txt x $xs "0.002 + 0.05 * pow(\$x, 2) - 7.75 * \$x + 20.6 * pow(\$x, 3) - 900 * pow(\$x, 5) + $noise"
write_pairs cubic_double.txt x $xs "0.002 + 0.05 * pow(\$x, 2) - 7.75 * \$x + 41.2 * pow(\$x, 3) - 900 * pow(\$x, 5) + $noise"
write_pairs cubic_swapped.txt x $xs "0.002 + 0.05 * pow(\$x, 2) - 7.75 * \$x - 20.6 * pow(\$x, 3) - 900 * pow(\$x, 5) + $noise"
write_pairs cubic_short.txt x [lmap k {0 30 60 90 120} {lindex $xs $k}] {-7.75 * $x + 20.6 * pow($x, 3)}
write_pairs cubic_flat.txt x [lrepeat 20 0.01] {-7.75 * $x}
# a copy of source with line index replaced by what script makes of it
proc garble {source target index script} {
    global here
    set channel [open [file join $here $source] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set line [lindex $lines $index]
    lset lines $index [eval $script]
    set channel [open [file join $here $target] w]
    puts $channel [join $lines \n]
    close $channel
}
garble cubic.txt cubic_garbled.txt 60 {string cat [lindex $line 0] " 1.2.3"}

# steps released at 100 ns, 1.6 us long: 1 - 0.9 exp(-t/100 ns) enters the
# 1 dB band 211.34 ns after release, 1 + 0.5 exp(-t/100 ns) 141.05 ns after
set times [time_axis 1600e-9 1e-9]
set rise {($t < 100e-9 ? 0.0 : 1.0 - 0.9 * exp(-($t - 100e-9) / 100e-9))}
write_pairs step_rise.txt t $times "-0.155 * $rise"
write_pairs step_swapped.txt t $times "0.155 * $rise"
write_pairs step_over.txt t $times {-0.155 * ($t < 100e-9 ? 0.0 : 1.0 + 0.5 * exp(-($t - 100e-9) / 100e-9))}
write_pairs step_dip.txt t $times "-0.155 * $rise * (\$t > 500e-9 && \$t < 520e-9 ? 0.8 : 1.0)"
write_pairs step_slow.txt t $times {-0.155 * ($t < 100e-9 ? 0.0 : 1.0 - 0.9 * exp(-($t - 100e-9) / 1e-6))}
write_pairs step_early.txt t $times {-0.155 * ($t < 100e-9 ? 0.95 : 1.0)}

# noise blocks for noise_split.tcl, both states alike: at 2.41, 7.21 and
# 12.01 GHz the source gives 1, the pair 2 and the load 1 (V2/Hz at the if, gain 1,
# if impedance 1 ohm); at 10 MHz the source 1, the pair 2 (half of it 1/f) and
# the load 8, with 2 ohm of if impedance
proc split_block {state frequency impedance groups} {
    set total 0.0
    foreach {name power} $groups {
        if {![regexp {_thermal$|\.id$|\.1overf$} $name]} {
            set total [expr {$total + $power}]
        }
    }
    set text "@@ noise $state $frequency\n"
    append text [format "frequency = %.10e\n" $frequency]
    append text [format "inoise_spectrum = %.10e\n" [expr {sqrt($total)}]]
    foreach {name power} $groups {
        append text [format "%s = %.10e\n" $name [expr {sqrt($power)}]]
    }
    append text [format "onoise_spectrum = %.10e\n" [expr {sqrt($total)}]]
    append text "@@ impedance $state $frequency\n"
    append text [format "z_if = %.10e\n" $impedance]
    return $text
}
set pair onoise.m.xcore.xgm.xpair_p.msky130_fd_pr__pfet_01v8
set load onoise_r.xcore.xload.xrl_p1.x0.rbody
set rf_groups [list onoise_rgp 0.5 onoise_rgp_thermal 0.5 onoise_rgn 0.5 $pair 2.0 $pair.id 2.0 $load 1.0 ${load}_thermal 1.0]
proc if_groups {load_power} {
    global pair load
    list onoise_rgp 0.5 onoise_rgn 0.5 $pair 2.0 $pair.1overf 1.0 $load $load_power
}
# components repeat their device's total and must not add to it
proc split_case {name load_power {edit {}}} {
    global rf_groups
    set text ""
    foreach state {1 2} {
        append text [split_block $state 1e7 2.0 [if_groups $load_power]]
        foreach frequency {2.41e9 7.21e9 12.01e9} {
            append text [split_block $state $frequency 1.0 $rf_groups]
        }
    }
    if {$edit ne ""} {
        set text [apply [list text $edit] $text]
    }
    write_text $name $text
}
split_case split.txt 8.0
split_case split_double.txt 16.0
split_case split_missing.txt 8.0 {regsub {@@ noise 2 7.21e9\n(.*?)(@@ impedance 2 7.21e9)} $text {\2}}
split_case split_garbled.txt 8.0 {regsub {(@@ noise 1 2.41e9\n[^\n]*\n)} $text "\\1inoise_spectrum 2.0\n"}
split_case split_negative.txt 8.0 {regsub {onoise_rgn = 7} $text {onoise_rgn = -7}}
split_case split_unknown.txt 8.0 {regsub {(@@ noise 1 1e7\n)} $text "\\1onoise_q1 = 1.0e-09\n"}
split_case split_short.txt 8.0 {regsub {(@@ noise 1 1e7\n(?:[^@][^\n]*\n)*?)onoise_rgn[^\n]*\n} $text {\1}}

# two-tone records for two_tone.tcl, scaled down to an LO of 20 MHz and tones
# of 30 and 31 MHz: 40 mV a tone at the pins from 50 mV of emf, IF
# fundamentals of 160 and 140 mV, IM3 of 1.0 mV at 9 MHz and 0.4 mV at 12 MHz,
# then the two products traded
proc write_triple {name times source_script rf_script if_script} {
    global here pi
    set channel [open [file join $here $name] w]
    foreach t $times {
        puts $channel [format " %.9e %.9e %.9e %.9e %.9e %.9e" $t [expr $source_script] $t [expr $rf_script] $t [expr $if_script]]
    }
    close $channel
}
set times [time_axis 1200e-9 0.5e-9]
set source {0.05 * (sin(2 * $pi * 30e6 * $t) + sin(2 * $pi * 31e6 * $t))}
set rf {0.04 * sin(2 * $pi * 30e6 * $t + 0.2) + 0.04 * sin(2 * $pi * 31e6 * $t + 0.5) + 0.01 * sin(2 * $pi * 20e6 * $t)}
set if_common {1.1 + 0.16 * cos(2 * $pi * 10e6 * $t + 0.3) + 0.14 * sin(2 * $pi * 11e6 * $t) + 0.002 * sin(2 * $pi * 1e6 * $t) + 0.05 * sin(2 * $pi * 20e6 * $t) + 1e-4 * sin(2 * $pi * 13e6 * $t)}
write_triple two_tone.txt $times $source $rf "$if_common + 1.0e-3 * sin(2 * \$pi * 9e6 * \$t + 1.0) + 0.4e-3 * sin(2 * \$pi * 12e6 * \$t - 0.7)"
write_triple two_tone_swapped.txt $times $source $rf "$if_common + 0.4e-3 * sin(2 * \$pi * 9e6 * \$t + 1.0) + 1.0e-3 * sin(2 * \$pi * 12e6 * \$t - 0.7)"
garble two_tone.txt two_tone_garbled.txt 1200 {lreplace $line 3 3 0.04x}

# an rf tone with about ten uneven points a period, as a 2.41 GHz tone gets
# from steps of up to 40 ps, scaled down to 240 MHz; gain 10 dB
set times [time_axis 520e-9 0.4e-9]
write_case coarse.txt $times {0.010 * sin(2 * $pi * 240e6 * $t + 0.3)} {0.031623 * cos(2 * $pi * 10e6 * $t + $pi / 6) + 0.9}

# a two-tone record of a dead mixer: the pin tones arrive, the IF holds only
# a residue of equal size at the fundamentals and the products
set times [time_axis 1200e-9 0.5e-9]
write_triple two_tone_dead.txt $times $source $rf "1.1 + 1e-6 * (sin(2 * \$pi * 10e6 * \$t) + sin(2 * \$pi * 11e6 * \$t) + sin(2 * \$pi * 9e6 * \$t) + sin(2 * \$pi * 12e6 * \$t))"

# i/q records for irr.tcl, scaled down to an LO of 90 MHz, RF at 100 MHz and
# an IF of 10 MHz: 10 mV at the pins, IF paths of 10 dB and 11 dB with Q 5
# degrees either side of its 90 degree lag, a settling tail in the first
# 100 ns, and LO and sum-frequency residue in both paths
proc iq_path {amplitude degrees lo_phase} {
    string cat "$amplitude * cos(2 * \$pi * 10e6 * \$t + 0.4 + $degrees * \$pi / 180)" \
        " + 0.02 * sin(2 * \$pi * 90e6 * \$t + $lo_phase) + 0.004 * cos(2 * \$pi * 190e6 * \$t - $lo_phase)" \
        " + 0.002 + 0.05 * exp(-\$t / 15e-9)"
}
set times [time_axis 400e-9 0.4e-9]
set rf {0.010 * sin(2 * $pi * 100e6 * $t + 0.3) + 0.002 * sin(2 * $pi * 90e6 * $t)}
set low 0.031623
set high [expr {0.031623 * pow(10.0, 0.05)}]
write_triple iq_q_high_lead.txt $times $rf [iq_path $low 0 0] [iq_path $high -85 {$pi / 2}]
write_triple iq_q_high_lag.txt $times $rf [iq_path $low 0 0] [iq_path $high -95 {$pi / 2}]
write_triple iq_i_high_lead.txt $times $rf [iq_path $high 0 0] [iq_path $low -85 {$pi / 2}]
write_triple iq_i_high_lag.txt $times $rf [iq_path $high 0 0] [iq_path $low -95 {$pi / 2}]
write_triple iq_ideal.txt $times $rf [iq_path $low 0 0] [iq_path $low -90 {$pi / 2}]
write_triple iq_double.txt $times $rf [iq_path $low 0 0] [iq_path [expr {2.0 * $low}] -90 {$pi / 2}]
write_triple iq_swapped.txt $times $rf [iq_path $high -85 {$pi / 2}] [iq_path $low 0 0]
write_triple iq_inverted.txt $times $rf [iq_path $low 0 0] [iq_path $high 95 {$pi / 2}]
garble iq_q_high_lead.txt iq_garbled.txt 500 {lreplace $line 5 5 0.0x3}

# a Q path that does not convert: 30 dB under the RF tone, in its residue
write_triple iq_dead.txt $times $rf [iq_path $low 0 0] [iq_path 0.0003 -90 {$pi / 2}]

# half an IF cycle after the settling tail
set short [lmap t $times {if {$t > 150e-9} break; set t}]
write_triple iq_short.txt $short $rf [iq_path $low 0 0] [iq_path $high -85 {$pi / 2}]

# quad gate records for lo_quad.tcl, scaled down to an LO of 100 MHz over ten
# cycles: limited sines of 1.2 V peak-to-peak with Q leading I by 90 degrees
# plus the phase error, and the duty-cycle error as an offset before limiting
proc write_pair_columns {name times i_script q_script} {
    global here pi
    set channel [open [file join $here $name] w]
    foreach t $times {
        puts $channel [format " %.9e %.9e %.9e %.9e" $t [expr $i_script] $t [expr $q_script]]
    }
    close $channel
}
proc gate {amplitude degrees {offset 0.0}} {
    string cat "$amplitude * tanh(2.0 * (sin(2 * \$pi * 100e6 * \$t + 0.7 + $degrees * \$pi / 180) + $offset)) / tanh(2.0)"
}
set times [time_axis 100e-9 0.25e-9]
set loud [expr {0.6 * pow(10.0, 0.05)}]
write_pair_columns lo_ideal.txt $times [gate 0.6 0] [gate 0.6 90]
write_pair_columns lo_lead.txt $times [gate 0.6 0] [gate 0.6 94]
write_pair_columns lo_lag.txt $times [gate 0.6 0] [gate 0.6 86]
write_pair_columns lo_duty.txt $times [gate 0.6 0 0.2] [gate 0.6 90 0.2]
write_pair_columns lo_duty_i.txt $times [gate 0.6 0 0.2] [gate 0.6 90]
write_pair_columns lo_q_high.txt $times [gate 0.6 0] [gate $loud 90]
write_pair_columns lo_i_high.txt $times [gate $loud 0] [gate 0.6 90]
write_pair_columns lo_double.txt $times [gate 0.6 0] [gate 1.2 90]
write_pair_columns lo_swapped.txt $times [gate 0.6 90] [gate 0.6 0]
garble lo_ideal.txt lo_garbled.txt 200 {lreplace $line 3 3 0.6.1}

# a Q gate stuck high, a Q gate with a glitch through zero in its sixth
# cycle, a record of one and a half cycles, and a dead Q buffer that leaves
# a small residue above zero
write_pair_columns lo_stuck.txt $times [gate 0.6 0] 0.59
write_pair_columns lo_glitch.txt $times [gate 0.6 0] \
    "[gate 0.6 90] - (\$t > 58.5e-9 && \$t < 59.3e-9 ? 1.5 : 0.0)"
set short [lmap t $times {if {$t > 15e-9} break; set t}]
write_pair_columns lo_short.txt $short [gate 0.6 0] [gate 0.6 90]
write_pair_columns lo_dead.txt $times [gate 0.6 0] {0.004 + 0.003 * sin(2 * $pi * 100e6 * $t)}
# both buffers dead, the gates carrying 20 mV p-p of feedthrough in quadrature
write_pair_columns lo_quiet.txt $times [gate 0.01 0] [gate 0.01 90]
