v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=x}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=c2b}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=pch_b}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=dcg}
C {ipin.sym} -700 -260 0 0 {name=p8 lab=tin}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=isink}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
T {VTC core} -700 -600 0 0 0.5 0.5 {}
T {Local buffers from VDD} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=l2 sig_type=std_logic lab=pch_b}
C {lab_pin.sym} -380 -370 0 1 {name=l3 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} -380 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {PCH inverter} -290 -410 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -330 0 1 {name=l5 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} -420 -300 0 0 {name=l6 sig_type=std_logic lab=pch_b}
C {lab_pin.sym} -380 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {PCH inverter} -290 -310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=MP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -190 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -160 0 0 {name=l10 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} -380 -130 0 1 {name=l11 sig_type=std_logic lab=pch_g}
C {lab_pin.sym} -380 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PCH gate reaches VDD, so PCH is off at any logic level} -290 -170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -60 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -90 0 1 {name=l13 sig_type=std_logic lab=pch_g}
C {lab_pin.sym} -420 -60 0 0 {name=l14 sig_type=std_logic lab=pch_n}
C {lab_pin.sym} -380 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {PCH gate reaches VDD, so PCH is off at any logic level} -290 -70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 80 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 80 0 0 {name=l18 sig_type=std_logic lab=dcg}
C {lab_pin.sym} -380 110 0 1 {name=l19 sig_type=std_logic lab=dcg_n}
C {lab_pin.sym} -380 80 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {DCG inverter} -290 70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 180 0 0 {name=MN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 150 0 1 {name=l21 sig_type=std_logic lab=dcg_n}
C {lab_pin.sym} -420 180 0 0 {name=l22 sig_type=std_logic lab=dcg}
C {lab_pin.sym} -380 210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {DCG inverter} -290 170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 320 0 0 {name=MP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 320 0 0 {name=l26 sig_type=std_logic lab=dcg_on}
C {lab_pin.sym} -380 350 0 1 {name=l27 sig_type=std_logic lab=dcg_b}
C {lab_pin.sym} -380 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives MDCGP and MDUM} -290 310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 420 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 390 0 1 {name=l29 sig_type=std_logic lab=dcg_b}
C {lab_pin.sym} -420 420 0 0 {name=l30 sig_type=std_logic lab=dcg_on}
C {lab_pin.sym} -380 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives MDCGP and MDUM} -290 410 0 0 0.22 0.22 {}
T {Precharge} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPCH w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=pch_g}
C {lab_pin.sym} 220 -370 0 1 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {X from 0 V to within 0.1 mV of VDD in 4 ns at ss, while C2B tracks} 310 -410 0 0 0.22 0.22 {}
T {Discharge switch and dummy} 200 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MDCG w=12u l=0.3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=2.88p ad=2.28p ps=18.88u pd=14.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -190 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 -160 0 0 {name=l38 sig_type=std_logic lab=dcg_on}
C {lab_pin.sym} 220 -130 0 1 {name=l39 sig_type=std_logic lab=isink}
C {lab_pin.sym} 220 -160 0 1 {name=l40 sig_type=std_logic lab=isink}
T {DCG nfet, carries the bottom of the ramp, p-well on ISINK} 310 -170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MDCGP w=20u l=0.3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l41 sig_type=std_logic lab=isink}
C {lab_pin.sym} 180 0 0 0 {name=l42 sig_type=std_logic lab=dcg_b}
C {lab_pin.sym} 220 30 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 0 0 1 {name=l44 sig_type=std_logic lab=x}
T {DCG pfet, carries the top of the ramp, n-well on X} 310 -10 0 0 0.22 0.22 {}
T {An nfet alone only follows X near the top at 1.08 V and starves the sink,} 200 60 0 0 0.22 0.22 {}
T {so DCG is a transmission gate with tied wells (drop under 50 mV at 80 uA, ss).} 200 85 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MDUM w=4u l=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l46 sig_type=std_logic lab=dcg_b}
C {lab_pin.sym} 220 230 0 1 {name=l47 sig_type=std_logic lab=isink}
C {lab_pin.sym} 220 200 0 1 {name=l48 sig_type=std_logic lab=isink}
T {dummy, keeps the sink at full current between ramps} 310 190 0 0 0.22 0.22 {}
T {C1, X to VDD} 1100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C1A model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1100 -370 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1270 -400 0 0 {name=C1B model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 1270 -370 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1440 -400 0 0 {name=C1C model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -430 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1440 -370 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1610 -400 0 0 {name=C1D model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1610 -430 0 1 {name=l55 sig_type=std_logic lab=x}
C {lab_pin.sym} 1610 -370 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {250 fF units, X on the top plate} 1100 -330 0 0 0.22 0.22 {}
T {C2, X to C2B} 1100 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -130 0 0 {name=C2A model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -160 0 1 {name=l57 sig_type=std_logic lab=x}
C {lab_pin.sym} 1100 -100 0 1 {name=l58 sig_type=std_logic lab=c2b}
C {sg13g2_pr/cap_cmim.sym} 1270 -130 0 0 {name=C2B model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1270 -160 0 1 {name=l59 sig_type=std_logic lab=x}
C {lab_pin.sym} 1270 -100 0 1 {name=l60 sig_type=std_logic lab=c2b}
C {sg13g2_pr/cap_cmim.sym} 1440 -130 0 0 {name=C2C model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -160 0 1 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 1440 -100 0 1 {name=l62 sig_type=std_logic lab=c2b}
C {sg13g2_pr/cap_cmim.sym} 1610 -130 0 0 {name=C2D model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1610 -160 0 1 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 1610 -100 0 1 {name=l64 sig_type=std_logic lab=c2b}
T {250 fF units, X on the top plate} 1100 -60 0 0 0.22 0.22 {}
T {Sink returns to the dummy at the trip} -400 500 0 0 0.3 0.3 {}
T {DCG closes only while DCG and TIN are both high, so the sink leaves X when the detector trips} -400 530 0 0 0.22 0.22 {}
T {and runs on through MDUM, saturated, until the next ramp. No clamp takes current before the trip.} -400 555 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 640 0 0 {name=MP5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 610 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 640 0 0 {name=l72 sig_type=std_logic lab=tin}
C {lab_pin.sym} -380 670 0 1 {name=l73 sig_type=std_logic lab=tin_n}
C {lab_pin.sym} -380 640 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {TIN inverter, light load on TIN} -290 630 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 740 0 0 {name=MN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 710 0 1 {name=l75 sig_type=std_logic lab=tin_n}
C {lab_pin.sym} -420 740 0 0 {name=l76 sig_type=std_logic lab=tin}
C {lab_pin.sym} -380 770 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 740 0 1 {name=l78 sig_type=std_logic lab=vss}
T {TIN inverter} -290 730 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 880 0 0 {name=MP6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 850 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 880 0 0 {name=l80 sig_type=std_logic lab=dcg_n}
C {lab_pin.sym} -380 910 0 1 {name=l81 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -380 880 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {NOR, series pfets twice the inverter width} -290 870 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 980 0 0 {name=MP7 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 950 0 1 {name=l83 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -420 980 0 0 {name=l84 sig_type=std_logic lab=tin_n}
C {lab_pin.sym} -380 1010 0 1 {name=l85 sig_type=std_logic lab=dcg_on}
C {lab_pin.sym} -380 980 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {NOR, drives MDCG (12u) and MP4} -290 970 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1100 0 0 {name=MN6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 1070 0 1 {name=l87 sig_type=std_logic lab=dcg_on}
C {lab_pin.sym} -420 1100 0 0 {name=l88 sig_type=std_logic lab=dcg_n}
C {lab_pin.sym} -380 1130 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1100 0 1 {name=l90 sig_type=std_logic lab=vss}
T {NOR} -290 1090 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1200 0 0 {name=MN7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 1170 0 1 {name=l91 sig_type=std_logic lab=dcg_on}
C {lab_pin.sym} -420 1200 0 0 {name=l92 sig_type=std_logic lab=tin_n}
C {lab_pin.sym} -380 1230 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1200 0 1 {name=l94 sig_type=std_logic lab=vss}
T {NOR, opens DCG about 0.1 ns after TIN falls} -290 1190 0 0 0.22 0.22 {}
