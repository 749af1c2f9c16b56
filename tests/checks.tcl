# Checks shared by the tests

set passed 0
set failed 0

# Record one check
proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

# Check a value against a known answer
proc near {name value expected tolerance} {
    check $name [expr {abs($value - $expected) <= $tolerance}] "got $value, expected $expected"
}

# Check that a call fails
proc fails {name script} {
    check $name [catch {uplevel 1 $script}] "did not fail"
}
