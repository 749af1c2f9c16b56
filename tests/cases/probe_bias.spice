* probe test block: a cascode unit drawn with drain and source swapped, and two gate twins
.subckt bias iref isink mode en vdd vss
X0 tail3 iref drain3 vss sg13_lv_nmos w=8u l=0.5u m=6
X1 vss gate tail3 vss sg13_lv_nmos w=8u l=4u m=6
X2 drain3 mode_on isink vdd sg13_lv_pmos w=1u l=0.13u m=6
X3 isink mode_b drain3 vss sg13_lv_nmos w=1u l=0.2u m=6
X4 vss twin tail1 vss sg13_lv_nmos w=8u l=4u
X5 tail1 twin vss vss sg13_lv_nmos w=8u l=4u
X6 gate_ref iref vss rppd w=0.5u l=40u
.ends bias
