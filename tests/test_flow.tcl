# Flow bench reader tests

source [file join [file dirname [info script]] .. benches flow.tcl]
source [file join [file dirname [info script]] checks.tcl]

set cases [file normalize [file join [file dirname [info script]] cases]]
set scratch [file join $flow::root build test_flow]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc session {name} {
    return [flow::session_figures [flow::read_text [case $name]]]
}

# Check a value within a millionth of a known answer
proc close_to {name value expected} {
    near $name $value $expected [expr {1e-6 * abs($expected) + 1e-12}]
}

puts "flow: route report and log"
set clean [flow::route_violations [case flow_route_clean.rpt] [case flow_route_clean.log]]
check "clean routing has no DRC violation" [expr {[dict get $clean drc] == 0}]
check "clean routing has no antenna violation" [expr {[dict get $clean antenna] == 0}]
set three [flow::route_violations [case flow_route_three.rpt] [case flow_route_three.log]]
check "three DRC violations" [expr {[dict get $three drc] == 3}] "got [dict get $three drc]"
check "the last antenna count, two" [expr {[dict get $three antenna] == 2}] "got [dict get $three antenna]"
fails "a report that disagrees with its log" {
    flow::route_violations [case flow_route_three.rpt] [case flow_route_clean.log]
}
fails "a garbled report" {flow::route_violations [case flow_route_garbled.rpt] [case flow_route_three.log]}
fails "a violation without its box" {flow::route_violations [case flow_route_cut.rpt] [case flow_route_three.log]}
fails "a log without a violation count" {
    flow::route_violations [case flow_route_clean.rpt] [case flow_route_uncounted.log]
}
fails "a missing report" {flow::route_violations [case flow_route_none.rpt] [case flow_route_clean.log]}
fails "a missing log" {flow::route_violations [case flow_route_clean.rpt] [case flow_route_none.log]}

puts "flow: timing session at one corner"
set slow [session flow_timing_slow.log]
close_to "setup slack" [dict get $slow setup] 0.0144
close_to "hold slack" [dict get $slow hold] 0.2635
close_to "worst of the two is setup" [flow::worst $slow] 0.0144
close_to "core area from its box" [dict get $slow core] [expr {140.64 * 139.86}]
close_to "cell area" [dict get $slow cell_area] 8311.77
check "cell count" [expr {[dict get $slow cell_count] == 597}]
check "no unclocked register" [expr {[dict get $slow unclocked] == 0}]
close_to "CLK period" [dict get $slow period clk] 6.25
close_to "R0 period" [dict get $slow period r0] 1.0105
close_to "period of the last R3 stage" [dict get $slow period r3_div256] 258.6778
set negative [session flow_timing_negative.log]
close_to "negative setup slack keeps its sign" [dict get $negative setup] -0.1234
close_to "worst is the negative one" [flow::worst $negative] -0.1234
set first [session flow_timing_hold_low.log]
set second [session flow_timing_setup_low.log]
close_to "worst of setup 0.3 and hold 0.1" [flow::worst $first] 0.1
close_to "worst of setup 0.1 and hold 0.3, hold printed first" [flow::worst $second] 0.1
check "unclocked registers are counted" [expr {[dict get $second unclocked] == 2}]
fails "a garbled slack" {session flow_timing_garbled.log}
fails "an infinite slack" {session flow_timing_infinite.log}
fails "a slack printed twice" {session flow_timing_twice.log}
fails "a session without its hold slack" {session flow_timing_no_hold.log}
fails "a garbled core box" {session flow_timing_box.log}
fails "a warning of the timer" {session flow_timing_warning.log}
fails "a missing session log" {session flow_timing_none.log}

puts "flow: bench without a routed design"
set saved $flow::run
set env(SIGNOFF_DIR) $scratch
set flow::run build/no_such_flow
fails "a missing routed design" {flow::main}
set flow::run $saved

puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
