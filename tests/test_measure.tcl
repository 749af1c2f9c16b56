# Measurement tests

source [file join [file dirname [info script]] .. scripts measure.tcl]

source [file join [file dirname [info script]] checks.tcl]

puts "measure: words and levels"
near "word of 1 0 1 1" [measure::word {1 0 1 1}] 13 0
near "word of 0 0 0 0 0 0 0 0 0 0 0 1" [measure::word {0 0 0 0 0 0 0 0 0 0 0 1}] 2048 0
fails "word with an unknown bit" {measure::word {1 x 0}}
near "level high" [measure::level 1.19 1.2] 1 0
near "level low" [measure::level 0.01 1.2] 0 0
fails "level between the rails" {measure::level 0.6 1.2}
fails "level not a number" {measure::level nan? 1.2}

puts "measure: least step"
set inputs {0.0 0.1 0.2 0.3 1.2}
near "least step rising" [measure::least_step $inputs {10 20 35 37 50} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9] 2 0
near "least step, smaller step first" [measure::least_step $inputs {10 12 35 50 60} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9] 2 0
near "least step, smaller step last" [measure::least_step $inputs {10 30 45 50 52} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9] 2 0
near "least step falling code" [measure::least_step $inputs {10 20 15 37 50} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9] -5 0
near "least step in any input order" [measure::least_step {0.2 0.0 1.2 0.1 0.3} {35 10 50 20 37} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9] 2 0
near "least step, over range in range" [measure::least_step $inputs {10 20 35 37 50} {1 1 0 1 1} {0 0 0 0 0} 0.1 0.9] 0 0
near "least step, overflow in range" [measure::least_step $inputs {10 20 35 37 50} {1 1 1 1 1} {0 0 1 0 0} 0.1 0.9] 0 0
near "least step, overflow out of range" [measure::least_step $inputs {10 20 35 37 50} {1 1 1 1 1} {1 0 0 0 1} 0.1 0.9] 2 0
fails "least step, missing code" {measure::least_step $inputs {10 20 35 37} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9}
fails "least step, garbled code" {measure::least_step $inputs {10 20 3x5 37 50} {1 1 1 1 1} {0 0 0 0 0} 0.1 0.9}

puts "measure: span"
near "span" [measure::span {0.1 0.5 0.9} {100 250 400} 0.1 0.9] 300 0
near "span falling" [measure::span {0.1 0.5 0.9} {400 250 100} 0.1 0.9] -300 0
fails "span without the top input" {measure::span {0.1 0.5} {100 250} 0.1 0.9}

puts "measure: model error"
set inputs {0.0 0.1 0.5 0.9 1.2}
lassign [measure::model_error_pct $inputs {4095 1000 1200 1400 0} {0 1003 1199 1400 4095} 0.1 0.9] pct where
near "model error, worst low" $pct 0.75 1e-9
near "model error, worst low, where" $where 0.1 1e-9
lassign [measure::model_error_pct $inputs {4095 1000 1200 1400 0} {0 1001 1199 1396 4095} 0.1 0.9] pct where
near "model error, worst high" $pct 1.0 1e-9
near "model error, worst high, where" $where 0.9 1e-9
lassign [measure::model_error_pct $inputs {0 1400 1200 1000 4095} {0 1400 1206 1000 0} 0.1 0.9] pct where
near "model error on a falling transfer" $pct 1.5 1e-9
fails "model error, flat transfer" {measure::model_error_pct {0.1 0.9} {5 5} {5 6} 0.1 0.9}
fails "model error, missing model code" {measure::model_error_pct $inputs {4095 1000 1200 1400 0} {0 1003 1199 1400} 0.1 0.9}
fails "model error, garbled model code" {measure::model_error_pct $inputs {4095 1000 1200 1400 0} {0 1003 1l99 1400 4095} 0.1 0.9}

puts "measure: linearity"
set xs {}
set line {}
set bowed {}
for {set i 0} {$i <= 32} {incr i} {
    set x [expr {0.1 + 0.025 * $i}]
    lappend xs $x
    lappend line [expr {20.0 - 12.5 * $x}]
    lappend bowed [expr {20.0 - 12.5 * $x + 0.1 * ($i == 16)}]
}
near "linearity of a line" [measure::linearity_pct $xs $line] 0 1e-9
# One point 0.1 ns off a 10 ns span moves the fit by 0.1/33 at that point
near "linearity of one bowed point" [measure::linearity_pct $xs $bowed] [expr {100.0 * 0.1 * 32 / 33 / 10.0}] 0.002
set rising {}
foreach y $bowed {
    lappend rising [expr {40.0 - $y}]
}
near "linearity of a rising bowed line" [measure::linearity_pct $xs $rising] [expr {100.0 * 0.1 * 32 / 33 / 10.0}] 0.002
lassign [measure::fit_line {0 1 2} {1 3 5}] slope intercept
near "fit slope" $slope 2 1e-12
near "fit intercept" $intercept 1 1e-12
fails "linearity of a flat line" {measure::linearity_pct {0.1 0.2 0.3} {5 5 5}}
fails "linearity with a missing value" {measure::linearity_pct {0.1 0.2 0.3} {5 4}}
fails "linearity with a garbled value" {measure::linearity_pct {0.1 0.2 0.3} {5 4 abc}}

puts "measure: noise integration"
# White 1 nV/rtHz from 0 to 1 MHz integrates to 1e-12 V^2
near "white density" [measure::integrate_density {{0 1e-9} {1e6 1e-9}} 0 1e6] 1e-12 1e-18
near "white density, half band" [measure::integrate_density {{0 1e-9} {1e6 1e-9}} 0 5e5] 5e-13 1e-18
near "rising density" [measure::integrate_density {{0 0} {1 1}} 0 1] 0.5 1e-12
fails "density with falling frequency" {measure::integrate_density {{10 1} {5 1}} 0 10}
fails "density with a garbled row" {measure::integrate_density {{10 1} {20}} 0 20}
fails "density with one row" {measure::integrate_density {{10 1}} 0 20}
# White current noise over a window T gives a charge variance S T / 2 for a one-sided density S
set rows {}
for {set i 0} {$i <= 20000} {incr i} {
    lappend rows [list [expr {$i * 1e6}] 1e-12]
}
near "charge of white current over 100 ns" [measure::integrated_charge $rows 100e-9] [expr {sqrt(1e-24 * 100e-9 / 2)}] 1e-19
near "charge of white current over 50 ns" [measure::integrated_charge $rows 50e-9] [expr {sqrt(1e-24 * 50e-9 / 2)}] 1e-19
fails "charge over no window" {measure::integrated_charge $rows 0}

puts "measure: ring decode"
set square {}
for {set i 0} {$i <= 100} {incr i} {
    lappend square [list [expr {$i * 1e-10}] [expr {($i / 5) % 2 ? 1.2 : 0.0}]]
}
# A square wave of 1 ns period that starts low rises at 0.5, 1.5, ... 9.5 ns
near "rises over the whole wave" [measure::rises $square 0.6 0 1e-8] 10 0
near "rises inside a window" [measure::rises $square 0.6 2e-9 5e-9] 3 0
near "no fall counted as a rise" [measure::rises [lmap row $square {list [lindex $row 0] [expr {1.2 - [lindex $row 1]}]}] 0.6 0 0.4e-9] 0 0
fails "rises with a garbled sample" {measure::rises {{0 0} {1e-9 x}} 0.6 0 1}
fails "rises with falling times" {measure::rises {{1e-9 0} {0 1.2}} 0.6 0 1}
set states {{0 1 0 1 0} {1 1 0 1 0} {1 0 0 1 0} {1 0 1 1 0} {1 0 1 0 0} {1 0 1 0 1} {0 0 1 0 1} {0 1 1 0 1} {0 1 0 0 1} {0 1 0 1 1}}
set good 1
foreach state $states phase {0 1 2 3 4 5 6 7 8 9} {
    if {[measure::ring_phase $state] != $phase} {
        set good 0
    }
}
check "phase of every ring state" $good
fails "phase of a bubble" {measure::ring_phase {1 0 1 1 1}}
fails "phase of four levels" {measure::ring_phase {1 0 1 1}}
fails "phase of an unknown level" {measure::ring_phase {1 0 x 1 0}}
near "steps in phase 0" [measure::ring_steps 15 0] 150 0
near "steps just after a P0 rise" [measure::ring_steps 16 1] 151 0
near "steps in phase 9" [measure::ring_steps 16 9] 159 0
fails "steps with no rise before phase 3" {measure::ring_steps 0 3}
fails "steps with a garbled count" {measure::ring_steps 1x 3}

puts "measure: change"
near "change of a falling current" [measure::change_pct 80e-6 79.6e-6] 0.5 1e-9
near "change of a rising current" [measure::change_pct 20e-6 20.1e-6] 0.5 1e-9
near "change taken against the first value" [measure::change_pct 19 20] [expr {100.0 / 19}] 1e-9
near "change of negative currents" [measure::change_pct -80e-6 -79.6e-6] 0.5 1e-9
fails "change from zero" {measure::change_pct 0 1e-6}
fails "change across a sign" {measure::change_pct 1e-6 -1e-6}
fails "change with a garbled value" {measure::change_pct 1e-6 1e-6x}

puts "measure: first valid code"
set words {}
for {set n 0} {$n < 40} {incr n} {
    set time [expr {1e-6 + $n * 50e-9}]
    lappend words [list $time [expr {$n < 20 ? 0 : 1000 + ($n < 25 ? 5 : 0)}] [expr {$n >= 20}]]
}
near "first valid after a settling code" [measure::first_valid $words 1e-6 2 100e-9] [expr {25 * 50e-9}] 1e-12
near "first valid with a wide tolerance" [measure::first_valid $words 1e-6 5 100e-9] [expr {20 * 50e-9}] 1e-12
set low {}
foreach word $words {
    lassign $word time code valid
    lappend low [list $time [expr {$code == 1005 ? 995 : $code}] $valid]
}
near "first valid, settling from below" [measure::first_valid $low 1e-6 2 100e-9] [expr {25 * 50e-9}] 1e-12
near "first valid from a later event" [measure::first_valid $words 2e-6 2 100e-9] [expr {1e-6 + 25 * 50e-9 - 2e-6}] 1e-12
fails "first valid, never valid" {measure::first_valid [lrange $words 0 19] 1e-6 2 100e-9}
fails "first valid, settled only at the end" {measure::first_valid [lrange $words 0 26] 1e-6 2 100e-9}
fails "first valid, garbled word" {measure::first_valid {{1e-6 5 1} {2e-6 x 1} {3e-6 5 1}} 0 2 0}

puts "measure: vtc post script"
set here [file dirname [info script]]
set script [file join $here .. scripts vtc_post.tcl]
# One ramp 0.05 ns high at 0.3 V, 2 V from the middle of a 10 ns span
set leverage [expr {1.0 / 33 + 0.04 / (0.000625 * 2992)}]
set expected [expr {100.0 * 0.05 * (1 - $leverage) / 10.0}]
set printed [exec tclsh $script [file join $here cases vtc_run.log]]
check "vtc post prints inl_pct" [regexp -line {^inl_pct = (\S+)$} $printed -> inl] "printed '$printed'"
near "vtc post inl_pct" $inl $expected 0.001
check "vtc post prints memory_pct" [regexp {memory_pct = (\S+)} $printed -> memory] "printed '$printed'"
# 0.03 ns on a 10 ns span from 0.1 to 0.9 V
near "vtc post memory_pct" $memory 0.3 0.001
check "vtc post prints the sink changes" [regexp -line {^sink_change_pct = (\S+)$} $printed -> fast_change] "printed '$printed'"
near "vtc post fast sink change" $fast_change 0.5 1e-4
regexp -line {^precise_sink_change_pct = (\S+)$} $printed -> precise_change
near "vtc post precise sink change" $precise_change 0.5 1e-4
regexp -line {^detector_input_ua = (\S+)$} $printed -> detector_fast
near "vtc post fast detector current" $detector_fast 0.15 1e-4
regexp -line {^precise_detector_input_ua = (\S+)$} $printed -> detector_precise
near "vtc post precise detector current" $detector_precise -0.03 1e-4
# TIN high time 0.02 ns longer at the low logic supply (0.2 %FS), DCG-timed ramp 0.01 ns (0.1 %FS)
regexp -line {^logic_shift_pct = (\S+)$} $printed -> shift
near "vtc post logic shift on TIN, longer" $shift 0.2 5e-4
regexp -line {^logic_shift_dcg_pct = (\S+)$} $printed -> shift
near "vtc post logic shift on DCG, longer ramp" $shift 0.1 1e-4
set below [exec tclsh $script [file join $here cases vtc_run_low_logic_below.log]]
regexp -line {^logic_shift_pct = (\S+)$} $below -> shift
near "vtc post logic shift on TIN, shorter" $shift 0.2 5e-4
regexp -line {^logic_shift_dcg_pct = (\S+)$} $below -> shift
near "vtc post logic shift on DCG, shorter ramp" $shift 0.1 1e-4
fails "vtc post without the low logic TIN line" {exec tclsh $script [file join $here cases vtc_run_no_low_logic_tin.log]}
fails "vtc post without the low logic line" {exec tclsh $script [file join $here cases vtc_run_no_low_logic.log]}
fails "vtc post without the precise sink line" {exec tclsh $script [file join $here cases vtc_run_no_precise_sink.log]}
fails "vtc post with a garbled sink line" {exec tclsh $script [file join $here cases vtc_run_garbled_sink.log]}
fails "vtc post without the memory line" {exec tclsh $script [file join $here cases vtc_run_no_memory.log]}
fails "vtc post with a point missing" {exec tclsh $script [file join $here cases vtc_run_short.log]}
fails "vtc post with a garbled ramp" {exec tclsh $script [file join $here cases vtc_run_garbled.log]}
fails "vtc post with no log" {exec tclsh $script [file join $here cases no_such.log]}

puts "measure: noise post script"
set script [file join $here .. scripts noise_post.tcl]
set printed [exec tclsh $script [file join $here cases noise] 27]
foreach line [split $printed \n] {
    regexp {^(\w+) = (\S+)$} $line -> name value
    set noise($name) $value
}
set kt [expr {1.380649e-23 * 300.15}]
# C2 1 pF, Ctot 2 pF, trip 0.5 V: swings of 0.65 V at 0.1 V and 0.25 V at 0.9 V.
# The fast spectra are equal, so the longer 0.1 V ramp is the worse one. The precise
# spectrum at 0.9 V is twice as dense, which makes 0.9 V the worse one there.
near "noise post kT/C" $noise(ktc_mv) [expr {1e3 * sqrt($kt * 2e-12) / 1e-12}] 0.001
near "noise post detector" $noise(detector_mv) [expr {1e3 * sqrt(1e-12 * (1e9 - 1e3)) / 20 * 2}] 0.03
near "noise post fast sink at 0.1 V" $noise(fast_sink_mv) [expr {1e3 * sqrt(1e-24 * 0.65 * 2e-12 / 80e-6 / 2) / 1e-12}] 0.003
near "noise post fast worst input" $noise(fast_worst_input_v) 0.1 1e-9
near "noise post precise sink at 0.9 V" $noise(sink_mv) [expr {1e3 * sqrt(16e-24 * 0.25 * 2e-12 / 20e-6 / 2) / 1e-12}] 0.01
near "noise post precise worst input" $noise(worst_input_v) 0.9 1e-9
near "noise post precise total" $noise(input_mv) [expr {sqrt($noise(ktc_mv) ** 2 + $noise(detector_mv) ** 2 + $noise(sink_mv) ** 2)}] 1e-3
near "noise post fast total" $noise(fast_input_mv) [expr {sqrt($noise(ktc_mv) ** 2 + $noise(detector_mv) ** 2 + $noise(fast_sink_mv) ** 2)}] 1e-3
fails "noise post with a garbled gain" {exec tclsh $script [file join $here cases noise_garbled] 27}
fails "noise post without the precise spectrum" {exec tclsh $script [file join $here cases noise_missing] 27}
fails "noise post with no folder" {exec tclsh $script [file join $here cases no_such] 27}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
