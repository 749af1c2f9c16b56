# Input-referred noise from the noise bench

source [file join [file dirname [info script]] measure.tcl]

set boltzmann 1.380649e-23
set fmin 1e3

# Read a spectrum file of frequency and density
proc spectrum {path} {
    set lines [split [string trim [measure::slurp $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency onoise_spectrum}} {
        error "$path does not start with the columns frequency and onoise_spectrum"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2} {
            error "$path has a row '$line'"
        }
        lappend rows $values
    }
    return $rows
}

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set temperature [expr {[llength $argv] > 1 ? [lindex $argv 1] : $env(SIGNOFF_TEMP)}]
if {[catch {
    # Operating figures that the deck printed
    set parameters {}
    foreach line [split [measure::slurp [file join $folder run.log]] \n] {
        if {[regexp {^noise_param (\w+) (\S+)$} $line -> name value]} {
            dict set parameters $name [measure::number $value $name]
        }
    }
    set names {supply_v ctot_f cunit_f trip_v gain}
    foreach side {low high} {
        lappend names input_$side current_fast_$side current_precise_$side
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "the noise bench printed no $name"
        }
    }
    dict with parameters {}
    set c2 [expr {4 * $cunit_f}]
    set kelvin [expr {[measure::number $temperature "the temperature"] + 273.15}]

    # Sampled kT/C on X, referred to the input through C2
    set ktc [expr {sqrt($boltzmann * $kelvin * $ctot_f) / $c2}]

    # Detector output noise over its own band, back through its gain
    set detector [expr {sqrt([measure::integrate_density [spectrum [file join $folder noise_detector.txt]] $fmin 1e12]) \
        / abs($gain) * $ctot_f / $c2}]

    # Sink charge over the ramp of the lowest and the highest input, in each mode
    foreach mode {fast precise} {
        set worst {}
        foreach side {low high} {
            set input [set input_$side]
            set current [set current_${mode}_$side]
            set swing [expr {$supply_v - $input * $c2 / $ctot_f - $trip_v}]
            set window [expr {$swing * $ctot_f / $current}]
            set rows [lmap row [spectrum [file join $folder noise_sink_${mode}_$side.txt]] {
                expr {[lindex $row 0] >= $fmin ? $row : [continue]}
            }]
            set sink [expr {[measure::integrated_charge $rows $window] / $c2}]
            set total [expr {sqrt($ktc ** 2 + $detector ** 2 + $sink ** 2)}]
            if {$worst eq "" || $total > [lindex $worst 0]} {
                set worst [list $total $sink $input]
            }
        }
        lassign $worst total_$mode sink_$mode worst_$mode
    }
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}

# Print the estimate in mV rms
puts [format "input_mv = %.4f" [expr {1e3 * $total_precise}]]
puts [format "fast_input_mv = %.4f" [expr {1e3 * $total_fast}]]
puts [format "sink_mv = %.4f" [expr {1e3 * $sink_precise}]]
puts [format "fast_sink_mv = %.4f" [expr {1e3 * $sink_fast}]]
puts [format "detector_mv = %.4f" [expr {1e3 * $detector}]]
puts [format "ktc_mv = %.4f" [expr {1e3 * $ktc}]]
puts [format "worst_input_v = %.3f" $worst_precise]
puts [format "fast_worst_input_v = %.3f" $worst_fast]

# The detector and the sampling do not depend on the mode
puts [format "fast_detector_mv = %.4f" [expr {1e3 * $detector}]]
puts [format "fast_ktc_mv = %.4f" [expr {1e3 * $ktc}]]
