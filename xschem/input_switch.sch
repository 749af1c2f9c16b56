v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=c2b}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=sin}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=sgnd}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vss}
T {Input switch} -700 -600 0 0 0.5 0.5 {}
T {Local buffers from VDD} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MP1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -400 0 0 {name=l2 sig_type=std_logic lab=sin}
C {lab_pin.sym} -380 -370 0 1 {name=l3 sig_type=std_logic lab=sin_b}
C {lab_pin.sym} -380 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {SIN inverter, drives MSP} -290 -410 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -330 0 1 {name=l5 sig_type=std_logic lab=sin_b}
C {lab_pin.sym} -420 -300 0 0 {name=l6 sig_type=std_logic lab=sin}
C {lab_pin.sym} -380 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {SIN inverter, drives MSP} -290 -310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=MP2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -190 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -160 0 0 {name=l10 sig_type=std_logic lab=sin_b}
C {lab_pin.sym} -380 -130 0 1 {name=l11 sig_type=std_logic lab=sin_on}
C {lab_pin.sym} -380 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {SIN buffer, drives MSN} -290 -170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -60 0 0 {name=MN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -90 0 1 {name=l13 sig_type=std_logic lab=sin_on}
C {lab_pin.sym} -420 -60 0 0 {name=l14 sig_type=std_logic lab=sin_b}
C {lab_pin.sym} -380 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {SIN buffer, drives MSN} -290 -70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 80 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 80 0 0 {name=l18 sig_type=std_logic lab=sgnd}
C {lab_pin.sym} -380 110 0 1 {name=l19 sig_type=std_logic lab=sgnd_b}
C {lab_pin.sym} -380 80 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {SGND inverter} -290 70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 180 0 0 {name=MN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 150 0 1 {name=l21 sig_type=std_logic lab=sgnd_b}
C {lab_pin.sym} -420 180 0 0 {name=l22 sig_type=std_logic lab=sgnd}
C {lab_pin.sym} -380 210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {SGND inverter} -290 170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 320 0 0 {name=MP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 320 0 0 {name=l26 sig_type=std_logic lab=sgnd_b}
C {lab_pin.sym} -380 350 0 1 {name=l27 sig_type=std_logic lab=sgnd_on}
C {lab_pin.sym} -380 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {SGND buffer} -290 310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 420 0 0 {name=MN4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 390 0 1 {name=l29 sig_type=std_logic lab=sgnd_on}
C {lab_pin.sym} -420 420 0 0 {name=l30 sig_type=std_logic lab=sgnd_b}
C {lab_pin.sym} -380 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {SGND buffer} -290 410 0 0 0.22 0.22 {}
T {SIN, VIN to C2B} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MSN w=24u l=0.3u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X as=5.16p ad=4.56p ps=33.16u pd=28.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=sin_on}
C {lab_pin.sym} 220 -370 0 1 {name=l35 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 220 -400 0 1 {name=l36 sig_type=std_logic lab=c2b}
T {p-well on C2B, L = 0.3 um for a lower threshold than minimum length} 310 -410 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=MSP w=40u l=0.3u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X as=8.2p ad=7.6p ps=52.2u pd=47.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -250 0 1 {name=l37 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 180 -220 0 0 {name=l38 sig_type=std_logic lab=sin_b}
C {lab_pin.sym} 220 -190 0 1 {name=l39 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 -220 0 1 {name=l40 sig_type=std_logic lab=vin}
T {n-well on VIN, with MSN under 300 Ohm from 0.1 to 0.9 V at ss and 1.08 V} 310 -230 0 0 0.22 0.22 {}
T {Both wells follow the signal, which removes the body effect that otherwise} 200 -120 0 0 0.22 0.22 {}
T {leaves a dead band of several kOhm near mid-supply at 1.08 V.} 200 -95 0 0 0.22 0.22 {}
T {SGND, C2B to VSS} 200 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MGN w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 110 0 1 {name=l41 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 180 140 0 0 {name=l42 sig_type=std_logic lab=sgnd_on}
C {lab_pin.sym} 220 170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {grounds C2B well within a cycle} 310 130 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MGP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 290 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 320 0 0 {name=l46 sig_type=std_logic lab=sgnd_b}
C {lab_pin.sym} 220 350 0 1 {name=l47 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 220 320 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {pfet half, offsets part of the MGN gate charge} 310 310 0 0 0.22 0.22 {}
