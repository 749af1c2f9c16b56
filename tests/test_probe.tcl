# Tests of the sink path probe

source [file join [file dirname [info script]] .. scripts sink_probe.tcl]
source [file join [file dirname [info script]] checks.tcl]

set cases [file join [file dirname [info script]] cases]
set text [measure::slurp [file join $cases probe_bias.spice]]

puts "probe: devices by their nets"
lassign [probe::transistors $text bias] ports found
check "the ports of the subcircuit" [expr {$ports eq {iref isink mode en vdd vss}}] "got $ports"
check "the resistor is no transistor" [expr {[dict size $found] == 6}] "got [dict size $found]"
check "a cascode drawn the other way round" [expr {[probe::find $found n iref {drain3 tail3}] eq "x0"}]
check "the channel nets in either order" [expr {[probe::find $found n iref {tail3 drain3}] eq "x0"}]
check "a pfet apart from an nfet on the same nets" [expr {[probe::find $found p mode_on {isink drain3}] eq "x2"}]
fails "no device on those nets" {probe::find $found n gate {tail1 vss}}
fails "two devices on the same nets" {probe::find $found n twin {tail1 vss}}
fails "a cell that is not in the netlist" {probe::transistors $text vtc_core}

puts "probe: regions"
check "saturated above its saturation voltage" [expr {[probe::region 0.30 0.23 60e-6 0.31 0.10] eq "sat"}]
check "triode below it" [expr {[probe::region 0.12 0.16 60e-6 0.23 0.19] eq "triode"}]
check "weak inversion below the threshold" [expr {[probe::region 0.40 0.15 60e-6 0.15 0.16] eq "sat weak"}]
check "off without current" [expr {[probe::region 0.70 0.14 1e-12 -0.4 0.3] eq "off"}]
check "a negative current counts by its size" [expr {[probe::region 0.30 0.23 -60e-6 0.31 0.10] eq "sat"}]
fails "a garbled saturation voltage" {probe::region 0.30 abc 60e-6 0.31 0.10}

puts "probe: rows from terminal voltages"
set forward [probe::row MC3 n {0.373 0.489 0.255} 59.6e-6 0.188 0.157]
set backward [probe::row MC3 n {0.255 0.489 0.373} 59.6e-6 0.188 0.157]
check "an nfet reads the same with drain and source swapped" [expr {$forward eq $backward}] "$forward | $backward"
check "Vds, Vdsat and Vgs of an nfet" [regexp {^MC3\s+triode\s+0\.118\s+0\.157\s+0\.234\s+0\.188\s+59\.600$} $forward] $forward
set pfet [probe::row MSP3 p {0.877 0.0 0.902} -57.0e-6 -0.348 -0.474]
check "Vgs of a pfet from its higher terminal" [regexp {^MSP3\s+triode\s+0\.025\s+0\.474\s+0\.902\s+0\.348\s+57\.000$} $pfet] $pfet

puts "probe: run logs"
set values [probe::values [measure::slurp [file join $cases probe_run.log]]]
near "sink current early" [dict get $values early i(vsink)] 7.5e-5 1e-12
near "sink current at the trip" [dict get $values trip i(vsink)] 7.4e-5 1e-12
near "ISINK at the trip" [dict get $values trip v(isink)] 0.396 1e-9
fails "a garbled value" {probe::values [measure::slurp [file join $cases probe_run_garbled.log]]}
fails "a run without a trip" {probe::values [measure::slurp [file join $cases probe_run_no_trip.log]]}
fails "an empty log" {probe::values ""}

puts "probe: $passed passed, $failed failed"
exit [expr {$failed > 0}]
