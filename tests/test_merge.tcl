# Tests of the merge of parallel units in an extracted block

source [file join [file dirname [info script]] .. scripts merge_parallel.tcl]
source [file join [file dirname [info script]] checks.tcl]

set cases [file join [file dirname [info script]] cases]
set folder [file join [file dirname [info script]] .. build tests]
file mkdir $folder

# MOSFET lines of a written netlist, by name
proc devices {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^sg13_lv_(nmos|pmos)$} [lindex $words 5]]} {
            continue
        }
        set params {}
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set params $key $value
        }
        dict set found [lindex $words 0] [dict create d [lindex $words 1] g [lindex $words 2] \
            s [lindex $words 3] b [lindex $words 4] model [lindex $words 5] params $params]
    }
    return [list $found $lines]
}

# Check a value within a millionth of a known answer
proc close_to {name value expected} {
    near $name $value $expected [expr {1e-6 * abs($expected)}]
}

puts "merge: two units of one device, one of them drawn the other way round"
set out [file join $folder merge_units.spice]
merge_parallel::merge [file join $cases merge_units.spice] $out
lassign [devices $out] found lines
check "three devices are left" [expr {[dict size $found] == 3}] "found [dict keys $found]"
check "the shorted dummy is dropped" [expr {![dict exists $found X3]}]
check "the second unit is merged into the first" [expr {![dict exists $found X1]}]
set merged [dict get $found X0]
check "the merged device has m=2" [expr {[dict get $merged params m] == 2}]
check "the merged device keeps its drain and source" [expr {[dict get $merged d] eq "a" && [dict get $merged s] eq "b"}]
# X1 has its source on a: its as (3p) and ps (8u) add to the drain of X0
close_to "drain area is the mean on the drain's net" [merge_parallel::value [dict get $merged params ad]] 2e-12
close_to "source area is the mean on the source's net" [merge_parallel::value [dict get $merged params as]] 3e-12
close_to "drain perimeter is the mean on the drain's net" [merge_parallel::value [dict get $merged params pd]] 6e-6
close_to "source perimeter is the mean on the source's net" [merge_parallel::value [dict get $merged params ps]] 8e-6
check "a unit of another width stays apart" [expr {[dict exists $found X2] && ![dict exists $found X2 params m]}]
check "a pmos on the same nets stays apart" [expr {[dict exists $found X4] && [dict get $found X4 model] eq "sg13_lv_pmos"}]
check "MIM units are kept as they are" [expr {[llength [lsearch -all -regexp $lines {^X[56] a vdd cap_cmim }]] == 2}]
check "wiring capacitors are kept" [expr {[lsearch -regexp $lines {^Cw0 a vss 1.5e-15$}] >= 0}]
check "the subcircuit is closed" [expr {[lsearch -regexp $lines {^\.ends merge_units}] >= 0}]

puts "merge: numbers"
close_to "scale m is milli" [merge_parallel::value 0.88576m] 0.88576e-3
close_to "scale meg" [merge_parallel::value 2meg] 2e6
close_to "plain exponent" [merge_parallel::value 2.068e-05] 2.068e-5
fails "a number with an unknown scale" {merge_parallel::value 2x}

puts "merge: inputs it must refuse"
fails "a garbled width" {merge_parallel::merge [file join $cases merge_units_garbled.spice] [file join $folder garbled.spice]}
fails "a continuation line" {merge_parallel::merge [file join $cases merge_units_continued.spice] [file join $folder continued.spice]}
fails "a missing netlist" {merge_parallel::merge [file join $cases no_such_block.spice] [file join $folder missing.spice]}
fails "a file with no subcircuit" {merge_parallel::merge [file join $cases vtc_run.log] [file join $folder no_subckt.spice]}

puts "merge: $passed passed, $failed failed"
exit [expr {$failed > 0}]
