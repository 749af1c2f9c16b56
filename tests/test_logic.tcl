# Logic bench tests

source [file join [file dirname [info script]] .. benches logic.tcl]

source [file join [file dirname [info script]] checks.tcl]

set cases [file normalize [file join [file dirname [info script]] cases]]
set scratch [file join $logic::root build test_logic]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [logic::read_log [file join $cases $name]]
}

puts "logic: testbench summary"
set pass [case logic_rtl_pass.log]
set three [case logic_rtl_three.log]
set two [case logic_netlist_two.log]
check "a clean run" [expr {[dict get [logic::summary $pass] failures] == 0}]
check "checks of a clean run" [expr {[dict get [logic::summary $pass] checks] == 935}]
check "three failures" [expr {[dict get [logic::summary $three] failures] == 3}]
check "three failed lines kept" [expr {[llength [dict get [logic::summary $three] failed]] == 3}]
check "clock to START of a netlist run" [expr {[dict get [logic::summary $two] delay] == 320}]
fails "a run without its summary" {logic::summary [case logic_no_summary.log]}
fails "a garbled count" {logic::summary [case logic_garbled.log]}
fails "a negative count" {logic::summary [case logic_negative.log]}
fails "a summary printed twice" {logic::summary [case logic_twice.log]}
fails "a count that disagrees with the FAIL lines" {logic::summary [case logic_uncounted.log]}
fails "a missing log" {logic::read_log [file join $cases logic_no_such_run.log]}

puts "logic: reset test"
check "no unknown output" [expr {[logic::unknowns [case logic_reset_clean.log]] == 0}]
check "two unknown outputs" [expr {[logic::unknowns [case logic_reset_two.log]] == 2}]
fails "a garbled unknown count" {logic::unknowns [case logic_reset_garbled.log]}
fails "a reset test without its count" {logic::unknowns $pass}

puts "logic: totals"
set clean [case logic_reset_clean.log]
set unknown [case logic_reset_two.log]
set totals [logic::tally [list [list rtl $three $clean] [list netlist_slow $two $unknown]] {}]
check "RTL and netlist failures added" [expr {[dict get $totals failures] == 5}] "got [dict get $totals failures]"
check "RTL failures apart" [expr {[dict get $totals rtl] == 3 && [dict get $totals netlist] == 2}]
check "unknown outputs added" [expr {[dict get $totals unknown] == 2}]
check "checks added" [expr {[dict get $totals checks] == 1870}]
set totals [logic::tally [list [list netlist_slow $two $unknown] [list rtl $three $unknown]] {}]
check "failures added, netlist first" [expr {[dict get $totals failures] == 5}] "got [dict get $totals failures]"
check "unknown outputs added, netlist first" [expr {[dict get $totals unknown] == 4}]
fails "a netlist run with no delay" {logic::tally [list [list netlist_fast [case logic_netlist_no_delay.log] $clean]] {}}
fails "an RTL run with a delay" {logic::tally [list [list rtl $two $clean]] {}}
fails "a run whose summary is missing" {logic::tally [list [list rtl [case logic_no_summary.log] $clean]] {}}

puts "logic: listed misses"
set misses {{netlist_slow {*FAIL precise, 0 V, ring x0.4 (*): DATA *}}}
set miss [case logic_netlist_miss.log]
set totals [logic::tally [list [list netlist_slow $miss $clean]] $misses]
check "a listed miss is not counted" [expr {[dict get $totals failures] == 1 && [dict get $totals listed] == 1}]
set totals [logic::tally [list [list netlist_fast $miss $clean]] $misses]
check "the same failure in another run is counted" [expr {[dict get $totals failures] == 2 && [dict get $totals listed] == 0}]
lassign [logic::sort_misses netlist_slow [dict get [logic::summary $miss] failed] $logic::misses] counted listed
check "the bench lists the slow netlist's clamp past 511 periods, and no word at the ring's own step" \
    [expr {[llength $listed] == 1 && [llength $counted] == 1}]

puts "logic: SDF annotation"
set path /work/main/build/flow/spotvolt_ctrl_slow.sdf
check "an unplaced INTERCONNECT is noted by its line" [expr {[logic::annotation $two $path] eq "781"}]
check "a clean annotation" [expr {[logic::annotation [case logic_reset_two.log] $path] eq ""}]
fails "any other SDF error" {logic::annotation [case logic_sdf_broken.log] $path}
fails "a run that did not annotate" {logic::annotation $three $path}
fails "a run that annotated another file" {logic::annotation $two /work/main/build/flow/spotvolt_ctrl_fast.sdf}

puts "logic: dotted names"
lassign [logic::plain_netlist [case logic_dotted.v]] text renamed
check "three dotted names renamed" [expr {$renamed == 3}] "got $renamed"
check "a dotted instance renamed" [expr {[string first "\\stage_first\$_BUF_  (" $text] >= 0}]
check "no dotted name left" [expr {![regexp {\\[^\s]*\.} $text]}]
check "a name without a dot kept" [expr {[string first "\\plain\[0\]\$_BUF_  (" $text] >= 0}]
fails "a renamed name that is already taken" {logic::plain_netlist [case logic_dotted_taken.v]}
set sdf_text [logic::plain_sdf [case logic_dotted.sdf]]
check "dots of SDF names replaced" [expr {[string first {(INSTANCE stage_second\$_BUF_)} $sdf_text] >= 0
                                         && [string first "\\." $sdf_text] < 0}]
check "SDF escapes without a dot kept" [expr {[string first {(INSTANCE plain\[0\]\$_BUF_)} $sdf_text] >= 0}]

# Annotate the renamed netlist: 100 and 200 ps in series, 400 ps alone
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
logic::write_file [file join $scratch dotted.v] $text
logic::write_file [file join $scratch dotted.sdf] $sdf_text
set program [file join $scratch dotted.vvp]
exec iverilog -g2012 -gspecify -ginterconnect -Tmax -s dotted_tb -o $program [file join $cases logic_dotted_tb.v] \
    [file join $scratch dotted.v] [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v] 2>@1
set output [exec vvp -n $program +sdf=[file join $scratch dotted.sdf] 2>@1]
check "renamed netlist annotates cleanly" [expr {[logic::annotation $output [file join $scratch dotted.sdf]] eq ""}]
check "delays of the renamed cells in series" [expr {[logic::figure $output y_ps] == 300}] $output
check "delay of the cell without a dot" [expr {[logic::figure $output z_ps] == 400}]

# Remove the reset of DATA in a copy and count its bits in the reset test
puts "logic: reset test on a control without a DATA reset"
file mkdir [file join $scratch rtl]
foreach source $logic::rtl {
    file copy [file join $logic::root $source] [file join $scratch rtl]
}
exec patch -s -d $scratch -p1 -i [file join $cases logic_data_unreset.patch]
set program [file join $scratch reset.vvp]
exec iverilog -g2012 -s spotvolt_reset_tb -o $program [file join $logic::root $logic::reset_test] \
    {*}[lmap source $logic::rtl {file join $scratch $source}] 2>@1
check "DATA without reset gives twelve unknown bits" \
    [expr {[logic::unknowns [exec vvp -n $program]] == 12}]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
