# Whole-channel power in fast mode

source [file join [file dirname [info script]] .. scripts channel.tcl]

set corner [channel::corner power]
dict with corner {}
set reference 10e-6

# Average over two conversions at 0.1 V, whose ramps are the longest and keep
# the ring running longest.
# The synthesised control makes every simulated nanosecond cost seconds, so the
# window opens at conversion 9, before the blanking ends. The sink is still
# settling there: the ramps are 21 and 20 ns against 17.8 ns once settled (tt),
# and the analog supply draws about 3% more, so the figure errs high.
set release 20e-9
set period $channel::period
set length [channel::conversion 0]
set start [channel::first_start $release]
set from [expr {$start + 9 * $length}]
set to [expr {$from + 2 * $length}]
set probes [list \
    "meas tran analog_current avg i(vsupply) from=[format %.6g $from] to=[format %.6g $to]" \
    "meas tran logic_current avg i(vlogic) from=[format %.6g $from] to=[format %.6g $to]" \
    "meas tran ramps integ v(xdut.tin) from=[format %.6g $from] to=[format %.6g $to]"]
set options [dict create header $header netlist $netlist control gates \
    stop [expr {$to + 1e-9}] vin {0.1 {}} rst_n [list 0 [list [list $release 1]]] en {1 {}} mode {0 {}} \
    samples {} saves "i(vsupply) i(vlogic) v(xdut.tin)" probes $probes]

if {[catch {
    set text [channel::simulate $folder power [channel::deck "spotvolt power, fast mode" $options]]
    foreach name {analog_current logic_current ramps} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no $name measured"
        }
        set $name $value
    }

    # A ring that never ran would make the power look low
    set duty [expr {$ramps / $supply / ($to - $from)}]
    if {$duty < 0.05} {
        error [format "TIN was high for %.1f%% of the window, so the ring hardly ran" [expr {100 * $duty}]]
    }
} message]} {
    puts stderr "power: $message"
    exit 1
}

# Supply currents flow out of the sources' positive nodes
set analog [expr {-$analog_current * $supply + $reference * $supply}]
set gates [expr {-$logic_current * $logic}]
channel::say [format "TIN high for %.1f%% of the window" [expr {100 * $duty}]]
puts [format "analog_mw = %.4f" [expr {1e3 * $analog}]]
puts [format "logic_mw = %.4f" [expr {1e3 * $gates}]]
puts [format "total_mw = %.4f" [expr {1e3 * ($analog + $gates)}]]
