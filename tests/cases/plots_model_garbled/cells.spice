* The cells of bench model
* vtc_core, extracted by the project
* vtc_core
.subckt vtc_core x c2b pch_b dcg tin isink vdd vss
.ends
* tdc_ring
.subckt tdc_ring en rst p0 p1 p2 p3 p4 r0 r3 vdd vss
.ends
