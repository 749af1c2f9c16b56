# Ramp linearity from the vtc bench

source [file join [file dirname [info script]] measure.tcl]

# Read the ramp of every input in range
set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
if {[catch {
    set xs {}
    set ys {}
    foreach row [measure::tagged [measure::slurp $log] vtc_point 2] {
        lassign $row input ramp
        if {$input >= 0.1 - 1e-6 && $input <= 0.9 + 1e-6} {
            lappend xs $input
            lappend ys $ramp
        }
    }
    if {[llength $xs] != 33} {
        error "[llength $xs] ramps in range in $log, not 33"
    }
    set inl [measure::linearity_pct $xs $ys]
} message]} {
    puts stderr "vtc_post: $message"
    exit 1
}
puts [format "inl_pct = %.4f" $inl]
