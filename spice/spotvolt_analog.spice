* spotvolt analog top

.subckt spotvolt_analog vin iref pch_b sin sgnd dcg start stop ring_rst bias_en bias_mode
+ tin p0 p1 p2 p3 p4 r0 r3 vdd vss

* Sampling and charge sharing
xswitch vin c2b sin sgnd vdd vss input_switch
xcore x c2b pch_b dcg tin isink vdd vss vtc_core

* Ramp current
xbias iref isink bias_mode bias_en vdd vss bias

* Trip and time interval
xdetector x start stop tin vdd vss detector

* Time to phase
* The TIN wire from the detector to the ring is not drawn yet, so it is an
* estimated load here
cwire_tin tin vss 15f
xring tin ring_rst p0 p1 p2 p3 p4 r0 r3 vdd vss tdc_ring

.ends spotvolt_analog
