# Conversion control constraints

current_design spotvolt_ctrl

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# Conversion clock, 160 MHz
set clk_period 6.25
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set_input_delay 0 -clock clk [get_ports {rst_n en mode tin p0 p1 p2 p3 p4}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs into their synchronisers
# EN, MODE and TIN each enter a two-stage synchroniser and RST_N the reset
# synchroniser, so each keeps a bound of one cycle and has no hold check.
set async_inputs [get_ports {rst_n en mode tin}]
set_max_delay $clk_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Ring phases into the word logic
# P0 to P4 stop when the ring freezes, at the latest at the window end, and the
# capture registers them two CLK cycles later. They are bounded by those two
# cycles, and stay still until the ring reset half a cycle after the capture,
# so they need no hold check.
set_max_delay [expr {2 * $clk_period}] -from [get_ports {p0 p1 p2 p3 p4}] -to [get_clocks clk]
set_false_path -hold -from [get_ports {p0 p1 p2 p3 p4}] -to [get_clocks clk]

# The ring clocks are created only once the clock tree is built. R0, R3 and
# every counter stage's clock net also feed the word logic, which would
# otherwise be taken for clock tree and buffered with clock rules.
if {$tree_built} {

    # Ring-rate clocks from the dividers R0 and R3
    # Each divider toggles once for every ring period, so its own period is
    # twice the ring period. The ring bench gave the shortest ring period of
    # each process corner at VDD = 1.32 V and -20 C: step_ps = 50.523 at ss
    # (505.23 ps) and 36.349 at ff (363.49 ps), from 'signoff sim
    # signoff/spotvolt.toml ring --corner ss --at vdd=1.32 --samples 0 -j 1'
    # and the same with --corner ff, run on 2026-12-23 at 15:13 UTC on commit
    # 08f515e. The slow library is timed with the ss period and the fast
    # library with the ff period, whatever supply the library was
    # characterised at. With both libraries loaded in one session, as in the
    # flow's repair, the ss period stands for both, because the first counter
    # stage cannot meet the ff period at the slow library, and the fast library
    # meets it with room to spare.
    set ring_period_slow [expr {2 * 0.50523}]
    set ring_period_fast [expr {2 * 0.36349}]
    if {[llength [get_libs -quiet *stdcell_fast*]] && ![llength [get_libs -quiet *stdcell_slow*]]} {
        set ring_period $ring_period_fast
    } else {
        set ring_period $ring_period_slow
    }
    create_clock -name r0 -period $ring_period [get_ports r0]
    create_clock -name r3 -period $ring_period [get_ports r3]

    # Divided clocks of the ripple counters
    # Each stage toggles on the fall of the one below, through an inverter that
    # also feeds its own D, so each divided clock is put on the gate that drives
    # the next stage's clock rather than on the register, where it stops the
    # tree builder. The first stage is clocked through an inverter on R0, so
    # its divided clock takes the falling edges of R0.
    foreach counter {p0_counter p3_counter} ring {r0 r3} {
        set master $ring
        set edges {-edges {2 4 6}}
        for {set stage 1} {$stage <= 8} {incr stage} {
            set register "$counter.count\[$stage\]\$_DFF_NP0_"
            if {$stage < 8} {
                set next "$counter.count\[[expr {$stage + 1}]\]\$_DFF_NP0_"
            } else {
                set next "$counter.overflow\$_DFF_NP0_"
            }
            set net [get_nets -of_objects [get_pins $next/CLK]]
            set driver [get_pins -of_objects $net -filter "direction == output"]
            set divided ${ring}_div[expr {1 << $stage}]
            create_generated_clock -name $divided -source [get_pins $register/CLK] \
                -master_clock $master {*}$edges $driver
            set master $divided
            set edges {-divide_by 2}
        }
    }
    set ring_clocks [get_clocks {r0* r3*}]

    # Counts into the word logic
    # The counts stop when the ring freezes, at the latest at the window end,
    # and the capture registers them two CLK cycles later. The paths from the
    # ring clocks, which carry the ripple through every stage as clock latency,
    # are bounded by those two cycles instead of being cut, so that a ripple
    # slower than the capture shows. The counts stay still until the ring reset
    # half a cycle after the capture, so they need no hold check.
    set_max_delay [expr {2 * $clk_period}] -from $ring_clocks -to [get_clocks clk]
    set_false_path -hold -from $ring_clocks -to [get_clocks clk]

    # Ring reset into the counters
    # RING_RST moves only while the ring is held or frozen, so no counter clock
    # edge comes near its recovery or removal window.
    set_false_path -from [get_clocks clk] -to $ring_clocks

    set_propagated_clock [all_clocks]
}
