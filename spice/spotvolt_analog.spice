* spotvolt analog top

.subckt spotvolt_analog vin iref pch_b sin sgnd dcg start stop ring_rst bias_en bias_mode
+ tin p0 p1 p2 p3 p4 r0 r3 vdd vss

* Sampling and charge sharing
xswitch vin c2b sin sgnd vdd vss input_switch
xcore x c2b pch_b dcg tin isink vdd vss vtc_core
* The isolated p-well of MDCG and MDUM sits on ISINK and forms a junction with its
* n-well ring and buried layer on VDD, 34 to 44 fF for the drawn well (the kit's
* isolbox model, 1.0 to 0.1 V reverse bias, tt). The kit's Magic extraction rules
* hold no such device, so neither the extraction nor LVS can carry it, and it
* stands here at its largest.
cisolbox isink vdd 44f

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
