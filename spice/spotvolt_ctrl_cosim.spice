* spotvolt conversion control in d_cosim

.subckt spotvolt_ctrl clk rst_n en mode tin p0 p1 p2 p3 p4 r0 r3 pch_b sin sgnd dcg start stop ring_rst
+ bias_en bias_mode valid ovr data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10
+ data11 vddd vssd

* Slice the inputs at half the logic supply
ain [clk rst_n en mode tin p0 p1 p2 p3 p4 r0 r3]
+ [dclk drst_n den dmode dtin dp0 dp1 dp2 dp3 dp4 dr0 dr3] slicer
.model slicer adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p

* Run the control in Icarus
* The shim fills a vector from its top bit, so the first node of a list is
* its highest bit: clk is inputs[11] and r3 is inputs[0], pch_b is outputs[22],
* ovr is outputs[12], and data0 to data11 are outputs[11] down to outputs[0].
* Sign-off replaces $ROOT by the project root.
actrl [dclk drst_n den dmode dtin dp0 dp1 dp2 dp3 dp4 dr0 dr3]
+ [dpch_b dsin dsgnd ddcg dstart dstop dring_rst dbias_en dbias_mode dvalid dovr
+ ddata0 ddata1 ddata2 ddata3 ddata4 ddata5 ddata6 ddata7 ddata8 ddata9 ddata10 ddata11] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/spotvolt_cosim.vvp"] delay=1p

* Drive the outputs at the logic supply with gate-like edges
adrv [dpch_b dsin dsgnd ddcg dstart dstop dring_rst dbias_en dbias_mode dvalid dovr
+ ddata0 ddata1 ddata2 ddata3 ddata4 ddata5 ddata6 ddata7 ddata8 ddata9 ddata10 ddata11]
+ [pch_b sin sgnd dcg start stop ring_rst bias_en bias_mode valid ovr
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11] driver
.model driver dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

.ends spotvolt_ctrl
