# Model tests

source [file join [file dirname [info script]] .. scripts model.tcl]

source [file join [file dirname [info script]] checks.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [file join $model::root build test_model]
file delete -force $scratch
file mkdir $scratch

# Write one value a line
proc write_values {path values} {
    set handle [open $path w]
    puts $handle [join $values \n]
    close $handle
}

# SNDR that the spectrum script prints for a list of samples
proc spectrum {name values cycles} {
    global scratch
    set path [file join $scratch $name.txt]
    write_values $path $values
    exec python3 [file join $model::root scripts spectrum.py] $path $cycles 2>@1
}

proc sndr {name values cycles} {
    if {![regexp -line {^sndr_db = (\S+)$} [spectrum $name $values $cycles] -> value]} {
        error "no SNDR printed for $name"
    }
    return $value
}

puts "model: spectrum"
set count 8192
set tone {}
set doubled {}
set noisy {}
set seed 12345
for {set i 0} {$i < $count} {incr i} {
    set phase [expr {2 * acos(-1) * 127 * $i / $count}]
    set harmonic [expr {0.004 * sin(3 * $phase + 0.3)}]
    lappend tone [expr {0.5 + 0.4 * sin($phase) + $harmonic}]
    lappend doubled [expr {0.5 + 0.4 * sin($phase) + 2 * $harmonic}]

    # Uniform noise of +-1 mV from a fixed linear congruential sequence
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    lappend noisy [expr {0.5 + 0.4 * sin($phase) + 0.002 * ($seed / 2147483648.0 - 0.5)}]
}
near "tone with a third harmonic at -40 dBc" [sndr harmonic $tone 127] 40.0 0.01
near "tone with the harmonic doubled" [sndr doubled $doubled 127] [expr {40.0 - 20 * log10(2)}] 0.01
# The noise is 1 mV / sqrt(3) rms against a 0.4 V tone
near "tone with uniform noise" [sndr noise $noisy 127] [expr {10 * log10(0.08 / (1e-6 / 3))}] 0.2
near "tone read as codes of the other sign" [sndr negative [lmap value $tone {expr {4095 - 1000 * $value}}] 127] 40.0 0.01
fails "spectrum of a garbled file" {exec python3 [file join $model::root scripts spectrum.py] [file join $cases model_spectrum_garbled.txt] 127}
fails "spectrum of a missing file" {exec python3 [file join $model::root scripts spectrum.py] [file join $cases model_no_such_file.txt] 127}
fails "spectrum with the tone above Nyquist" {spectrum above $tone 5000}
fails "spectrum with no cycle count" {exec python3 [file join $model::root scripts spectrum.py] [file join $scratch harmonic.txt]}

puts "model: polynomial fit"
set xs {}
set ys {}
foreach x {-1.0 -0.7 -0.4 -0.1 0.2 0.5 0.8 1.0} {
    lappend xs $x
    lappend ys [expr {1.0 - 2.0 * $x + 0.5 * $x ** 2 + 0.25 * $x ** 3}]
}
set fitted [model::fit_polynomial $xs $ys 3]
foreach coefficient $fitted expected {1.0 -2.0 0.5 0.25} index {0 1 2 3} {
    near "cubic coefficient $index" $coefficient $expected 1e-9
}
near "polynomial value" [model::polynomial {1.0 -2.0 0.5 0.25} 2.0] [expr {1.0 - 4.0 + 2.0 + 2.0}] 1e-12
fails "fit with too few points" {model::fit_polynomial {0 1 2} {1 2 3} 3}
fails "fit of points at one abscissa" {model::fit_polynomial {1 1 1 1 1} {1 2 3 4 5} 2}
fails "fit with a garbled point" {model::fit_polynomial {0 1 2 3 4} {1 2 x 4 5} 2}

# Correction on codes that a known cubic maps to the input
set inputs {}
set words {}
for {set code 2000} {$code <= 2800} {incr code 10} {
    set z [expr {($code - 2400) / 400.0}]
    lappend inputs [expr {0.5 + 0.4 * $z - 0.01 * $z ** 2 + 0.004 * $z ** 3}]
    lappend words [list $code 1 0]
}
lappend inputs 0.95
lappend words {0 1 1}
set correction [model::fit_correction $inputs $words 3]
near "correction centre" [lindex $correction 0] 2400 1e-9
near "correction at code 2600" [model::correct $correction 2600] [expr {0.5 + 0.2 - 0.0025 + 0.0005}] 1e-9
fails "correction of words all over range" {model::fit_correction {0.1 0.2 0.3 0.4 0.5} {{0 1 1} {0 1 1} {0 1 1} {0 1 1} {0 1 1}} 3}

puts "model: offset and gain"
set inputs {}
set estimates {}
foreach input {0.1 0.3 0.5 0.7 0.9} {
    lappend inputs $input
    lappend estimates [expr {1.02 * $input + 0.003}]
}
lassign [model::offset_gain $inputs $estimates] offset gain
near "offset at 0.1 V" $offset 0.005 1e-12
near "gain error" $gain 0.02 1e-12
lassign [model::offset_gain $inputs [lmap value $estimates {expr {0.2 - $value}}]] offset gain
near "offset of an inverted line" $offset [expr {0.2 - 0.105 - 0.1}] 1e-12
near "gain error of an inverted line" $gain -2.02 1e-12
fails "offset with a missing estimate" {model::offset_gain {0.1 0.5 0.9} {0.1 0.5}}

# Ideal line: at code 4095 - t the input is 2 (VDD - trip - t step slope)
set known [dict create supply 1.2 trip 0.5 precise_slope 50e6]
for {set i 0} {$i < 10} {incr i} {
    dict set known precise_ring_step$i 50e-12
}
near "ideal input of code 3895" [model::ideal $known 1 3895] [expr {2 * (0.7 - 200 * 50e-12 / 20e-9)}] 1e-12

puts "model: ring"
set times {}
set edges {}
set time 0.0
set pattern {40e-12 60e-12 40e-12 60e-12 40e-12 60e-12 40e-12 60e-12 40e-12 60e-12}
for {set k 0} {$k < 40} {incr k} {
    if {$k == 0} {
        set time 30e-12
    } else {
        set time [expr {$time + [lindex $pattern [expr {$k % 10}]]}]
    }
    lappend edges $time
}
lassign [model::ring_fit [list $edges [lrange $edges 0 25]]] first steps error
near "ring first edge" $first 30e-12 1e-16
near "ring step 1" [lindex $steps 1] 60e-12 1e-16
near "ring step 2" [lindex $steps 2] 40e-12 1e-16
near "ring fit error" $error 0 1e-16
near "placed edge 3" [model::placed $first $steps 3] [expr {30e-12 + 60e-12 + 40e-12 + 60e-12}] 1e-16
fails "ring that runs one cycle" {model::ring_fit [list [lrange $edges 0 9]]}

# Freeze, with edges at 30 ps + 50 ps k, even edges rising: 10 edges in
# 0.51 ns bound the rising edges' delay above -80 ps and below +20 ps and the
# falling edges' above -30 ps, 11 edges in 0.53 ns the rising edges' above 0
# and the falling edges' below +50 ps, 12 edges in 0.59 ns the falling
# edges' above -10 ps
set uniform [lrepeat 10 50e-12]
set first_bound [list 0.51e-9 10]
set second_bound [list 0.53e-9 11]
set third_bound [list 0.59e-9 12]
lassign [model::ring_stop [list $first_bound $second_bound $third_bound] 30e-12 $uniform] rise fall conflict
near "ring stop of rising edges" $rise 10e-12 1e-16
near "ring stop of falling edges" $fall 20e-12 1e-16
near "ring stop without conflict" $conflict 0.0 1e-16
lassign [model::ring_stop [list $third_bound $second_bound $first_bound] 30e-12 $uniform] rise fall conflict
near "ring stop of rising edges, bounds in reverse" $rise 10e-12 1e-16
near "ring stop of falling edges, bounds in reverse" $fall 20e-12 1e-16

# 10 edges in 0.40 ns put the rising edges' delay above +30 ps, against the
# +20 ps above, and leave the falling edges bounded from below only, at +80 ps
lassign [model::ring_stop [list $first_bound [list 0.40e-9 10]] 30e-12 $uniform] rise fall conflict
near "ring stop conflict" $conflict 10e-12 1e-16
near "ring stop of crossing bounds" $rise 25e-12 1e-16
near "ring stop of a kind bounded from below only" $fall 130e-12 1e-16
fails "ring stop with no conversion" {model::ring_stop {} 30e-12 $uniform}

# Edges of a small waveform with one stage turning back
set columns [model::waves [file join $cases model_waves_ring.txt]]
set found [model::ring_edges $columns 0.6 0.1e-9 9.9e-9]
near "ring edges counted" [llength $found] 7 0
near "ring edge after the turn back" [lindex $found end] 8.5e-9 1e-15
fails "ring stage out of turn" {model::ring_edges [model::waves [file join $cases model_waves_out_of_turn.txt]] 0.6 0.1e-9 2.9e-9}
fails "garbled waveform" {model::waves [file join $cases model_waves_garbled.txt]}
fails "missing waveform" {model::waves [file join $cases model_no_such_file.txt]}
fails "front end without its conversions" {model::front garbled [measure::slurp [file join $cases model_front_garbled.log]]}
fails "noise log without its folder" {model::noise "input_mv = 0.5"}
fails "parameters without the noise run" {model::parameters {model_fast {} model_precise {}}}

puts "model: conversions on known parameters"
set known [dict create supply 1.2 trip 0.5]
foreach prefix {fast precise} {
    foreach {name value} {gain 0.5 share 0.0 lag 0.0 linear 20e-9 square 0.0 detector 1e-9 rise 0.5e-9
            noise 0.0 ring_first 30e-12 ring_stop_rise 40e-12 ring_stop_fall 40e-12} {
        dict set known ${prefix}_$name $value
    }
    for {set i 0} {$i < 10} {incr i} {
        dict set known ${prefix}_ring_step$i 50e-12
    }
}
# At 0.4 V x starts at 1.0 V, ramps 0.5 V in 10 ns, TIN is high 10.5 ns and
# the ring freezes 40 ps later, after edges at 30 ps + 50 ps (k - 1) up to k = 211
set words [model::codes $scratch $known 0 {0.4 0.1 1.1 1.5}]
near "fast code at 0.4 V" [lindex $words 0 0] [expr {4095 - 211}] 0
near "fast code at 0.1 V, 13.5 ns high" [lindex $words 1 0] [expr {4095 - 271}] 0
near "fast code at 1.1 V, 3.5 ns high" [lindex $words 2 0] [expr {4095 - 71}] 0
check "fast word at 1.5 V: TIN never rises" [expr {[lindex $words 3] eq {4095 1 1}}] "got [lindex $words 3]"
check "fast word at 0.4 V valid, in range" [expr {[lrange [lindex $words 0] 1 2] eq {1 0}}]
set words [model::codes $scratch $known 1 {0.4}]
near "precise code at 0.4 V" [lindex $words 0 0] [expr {4095 - 211}] 0

# Each kind of edge freezes after its own delay: at 10.5 ns high, edge 210
# (rising, 10.53 ns) counts only with a rising delay above 30 ps
dict set known fast_ring_stop_rise 0.0
dict set known fast_ring_stop_fall 45e-12
near "count with the falling edges' delay longer" [lindex [model::codes $scratch $known 0 {0.4}] 0 0] [expr {4095 - 210}] 0
dict set known fast_ring_stop_rise 45e-12
dict set known fast_ring_stop_fall 0.0
near "count with the rising edges' delay longer" [lindex [model::codes $scratch $known 0 {0.4}] 0 0] [expr {4095 - 211}] 0

# A ramp of 26 ns leaves the fast window of 25 ns, and fits the precise one
dict set known fast_linear 40e-9
dict set known precise_linear 40e-9
check "fast word beyond the window" [expr {[lindex [model::codes $scratch $known 0 {0.1}] 0] eq {0 1 1}}]
near "precise code of a 26 ns ramp" [lindex [model::codes $scratch $known 1 {0.1}] 0 0] [expr {4095 - 531}] 0

# Unequal steps: 20 and 80 ps from the first edge at 30 ps, so that a step
# taken from the wrong place moves the count
dict set known precise_linear 20e-9
for {set i 0} {$i < 10} {incr i} {
    dict set known precise_ring_step$i [expr {$i % 2 ? 80e-12 : 20e-12}]
}
dict set known precise_ring_stop_rise 0.0
dict set known precise_ring_stop_fall 0.0
set steps [lmap i {0 1 2 3 4 5 6 7 8 9} {dict get $known precise_ring_step$i}]
set expected 0
while {[model::placed 30e-12 $steps $expected] <= 10.5e-9} {
    incr expected
}
near "count from unequal steps, by hand" $expected 209 0
near "precise code from unequal steps" [lindex [model::codes $scratch $known 1 {0.4}] 0 0] [expr {4095 - 209}] 0

# Noise: a seeded run repeats, and its spread matches the noise given
dict set known precise_noise 50e-3
set many [lrepeat 400 0.4]
set first_run [model::run $scratch $known 1 $many 1 5]
set second_run [model::run $scratch $known 1 $many 1 5]
check "noise repeats with its seed" [expr {$first_run eq $second_run}]
set codes [lmap word $first_run {lindex $word 0}]
set mean [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
set spread [expr {sqrt([tcl::mathop::+ {*}[lmap code $codes {expr {($code - $mean) ** 2}}]] / [llength $codes])}]
# 50 mV rms on the input moves x by 25 mV, which is 500 ps of ramp or 10 steps
near "noise spread in codes" $spread 10.0 1.0
check "quiet run holds one code" [expr {[llength [lsort -unique [lmap word [model::codes $scratch $known 1 $many] {lindex $word 0}]]] == 1}]

# Missing and garbled parameters
dict unset known precise_gain
fails "model without a parameter" {model::codes $scratch $known 1 {0.4}}
dict set known precise_gain abc
fails "model with a garbled parameter" {model::codes $scratch $known 1 {0.4}}
dict set known precise_gain 0.5
fails "model with a garbled input" {model::codes $scratch $known 1 {0.4 x}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
