* spotvolt channel

.subckt spotvolt vin iref clk rst_n en mode
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 valid ovr
+ vdd vss vddd vssd

xanalog vin iref pch_b sin sgnd dcg start stop ring_rst bias_en bias_mode
+ tin p0 p1 p2 p3 p4 r0 r3 vdd vss spotvolt_analog

* The control is either the d_cosim wrapper or the synthesised netlist,
* whichever file the testbench includes
xcontrol clk rst_n en mode tin p0 p1 p2 p3 p4 r0 r3
+ pch_b sin sgnd dcg start stop ring_rst bias_en bias_mode valid ovr
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11
+ vddd vssd spotvolt_ctrl

.ends spotvolt
