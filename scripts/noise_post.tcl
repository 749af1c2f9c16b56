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
    foreach name {supply_v ctot_f cunit_f trip_v gain current_fast current_precise} {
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

    # Sink charge over the mid-scale ramp of each mode
    set swing [expr {$supply_v - 0.5 * $c2 / $ctot_f - $trip_v}]
    foreach mode {fast precise} {
        set current [set current_$mode]
        set window [expr {$swing * $ctot_f / $current}]
        set rows [lmap row [spectrum [file join $folder noise_sink_$mode.txt]] {
            expr {[lindex $row 0] >= $fmin ? $row : [continue]}
        }]
        set sink_$mode [expr {[measure::integrated_charge $rows $window] / $c2}]
        set total_$mode [expr {sqrt($ktc ** 2 + $detector ** 2 + [set sink_$mode] ** 2)}]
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

# The detector and the sampling do not depend on the mode
puts [format "fast_detector_mv = %.4f" [expr {1e3 * $detector}]]
puts [format "fast_ktc_mv = %.4f" [expr {1e3 * $ktc}]]
