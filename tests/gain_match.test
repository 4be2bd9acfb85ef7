source [file join [file dirname [info script]] common.tcl]

proc match {schematic extracted} {
    global cases
    measure gain_match.tcl 0.3 [file join $cases $schematic] [file join $cases $extracted]
}

test match-1 {the support blocks as schematics against every block extracted} -body {
    lassign [match gain_support.txt gain_extracted.txt] code figures
    list $code [dict get $figures schematic_db] [dict get $figures extracted_db] [dict get $figures difference_db]
} -result {0 12.238 12.209 0.029}

test match-2 {every block as a schematic is 0.611 dB off and fails} -body {
    lassign [match gain_schematic.txt gain_extracted.txt] code figures
    list $code [dict get $figures difference_db]
} -result {1 0.611}

test match-3 {a run with no gain fails} -body {
    lassign [match gain_support.txt gain_missing.txt] code figures
    list $code [dict exists $figures difference_db]
} -result {1 0}

test match-4 {a missing log fails} -body {
    lindex [match gain_support.txt absent.txt] 0
} -result 1

cleanupTests
