* merge test block with a garbled width, written by hand for tests/test_merge.tcl
.subckt merge_units a b g vdd vss
Cw0 a vss 1.5e-15
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=4p pd=10u as=3p ps=8u w=2x l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.5u pre_layout=0
X4 a g b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 a vdd cap_cmim l=12.9u w=12.9u
X6 a vdd cap_cmim l=12.9u w=12.9u
.ends merge_units
