v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -900 -360 0 0 {name=p2 lab=isink}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=mode}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=en}
C {iopin.sym} -900 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -200 0 0 {name=p6 lab=vss}
T {Sink bias} -900 -600 0 0 0.5 0.5 {}
T {Local buffers from VDD} -600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -400 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 -370 0 1 {name=l3 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -580 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {EN inverter} -490 -410 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=MN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -330 0 1 {name=l5 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -620 -300 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {EN inverter} -490 -310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -160 0 0 {name=MP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -190 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -160 0 0 {name=l10 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -580 -130 0 1 {name=l11 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} -580 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {EN buffer} -490 -170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -60 0 0 {name=MN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -90 0 1 {name=l13 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} -620 -60 0 0 {name=l14 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -580 -30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {EN buffer} -490 -70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 80 0 0 {name=MP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 50 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 80 0 0 {name=l18 sig_type=std_logic lab=mode}
C {lab_pin.sym} -580 110 0 1 {name=l19 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} -580 80 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MODE inverter, high in fast mode} -490 70 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 180 0 0 {name=MN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 150 0 1 {name=l21 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} -620 180 0 0 {name=l22 sig_type=std_logic lab=mode}
C {lab_pin.sym} -580 210 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MODE inverter, high in fast mode} -490 170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 320 0 0 {name=MP4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 320 0 0 {name=l26 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} -580 350 0 1 {name=l27 sig_type=std_logic lab=mode_on}
C {lab_pin.sym} -580 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MODE buffer, high in precise mode} -490 310 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=MN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 390 0 1 {name=l29 sig_type=std_logic lab=mode_on}
C {lab_pin.sym} -620 420 0 0 {name=l30 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} -580 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MODE buffer, high in precise mode} -490 410 0 0 0.22 0.22 {}
T {Reference} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RC w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -370 0 1 {name=l34 sig_type=std_logic lab=gate_ref}
T {about 21 kOhm, sets the mirror drains about 30 mV above their saturation voltage at ff and 105 C} 110 -410 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MRC w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -290 0 1 {name=l35 sig_type=std_logic lab=gate_ref}
C {lab_pin.sym} -20 -260 0 0 {name=l36 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 -230 0 1 {name=l37 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 20 -260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {reference cascode, as MC1, wide and short so it needs little drain voltage at the trip} 110 -270 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MRB w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -150 0 1 {name=l39 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} -20 -120 0 0 {name=l40 sig_type=std_logic lab=gate_ref}
C {lab_pin.sym} 20 -90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l42 sig_type=std_logic lab=vss}
T {reference unit, as MB1} 110 -130 0 0 0.22 0.22 {}
T {Power-down} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MPDI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 90 0 1 {name=l43 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 120 0 0 {name=l44 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 20 150 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l46 sig_type=std_logic lab=vss}
T {diverts IREF and grounds the cascode gate line} 110 110 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MPDG w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l47 sig_type=std_logic lab=gate_ref}
C {lab_pin.sym} -20 260 0 0 {name=l48 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 20 290 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l50 sig_type=std_logic lab=vss}
T {grounds the mirror gate line through RF} 110 250 0 0 0.22 0.22 {}
T {MPDG sits on the reference side, so its leakage at ff and 105 C} 0 330 0 0 0.22 0.22 {}
T {drops nothing across RF.} 0 355 0 0 0.22 0.22 {}
T {Gate filter} 700 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=RF w=0.5u l=12u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 700 -430 0 1 {name=l51 sig_type=std_logic lab=gate_ref}
C {lab_pin.sym} 700 -370 0 1 {name=l52 sig_type=std_logic lab=gate}
T {about 35 kOhm in two legs, rppd for its small temperature coefficient} 810 -410 0 0 0.22 0.22 {}
T {Start-up bypass of RF} 700 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -20 0 0 {name=MTP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -50 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -20 0 0 {name=l56 sig_type=std_logic lab=enable_on}
C {lab_pin.sym} 720 10 0 1 {name=l57 sig_type=std_logic lab=timer}
C {lab_pin.sym} 720 -20 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {charges the timer while EN is low} 810 -30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MTN w=0.6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 90 0 1 {name=l59 sig_type=std_logic lab=timer}
C {lab_pin.sym} 680 120 0 0 {name=l60 sig_type=std_logic lab=gate_ref}
C {lab_pin.sym} 720 150 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l62 sig_type=std_logic lab=vss}
T {discharges the timer, a small copy of MRB, so the bypass ends 0.6 to 0.9 us after EN at every corner} 810 110 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MTC w=8.5u l=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.89p ad=2.89p ps=17.68u pd=17.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 260 0 0 {name=l64 sig_type=std_logic lab=timer}
C {lab_pin.sym} 720 290 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 260 0 1 {name=l66 sig_type=std_logic lab=vss}
T {timer capacitor} 810 250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MP5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l68 sig_type=std_logic lab=timer}
C {lab_pin.sym} 720 430 0 1 {name=l69 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 720 400 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {timer inverter} 810 390 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MN5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 470 0 1 {name=l71 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 680 500 0 0 {name=l72 sig_type=std_logic lab=timer}
C {lab_pin.sym} 720 530 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l74 sig_type=std_logic lab=vss}
T {timer inverter} 810 490 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -20 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -50 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -20 0 0 {name=l76 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1420 10 0 1 {name=l77 sig_type=std_logic lab=bypass_mid}
C {lab_pin.sym} 1420 -20 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {bypass = EN and timer not run out} 1510 -30 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 90 0 1 {name=l79 sig_type=std_logic lab=bypass_mid}
C {lab_pin.sym} 1380 120 0 0 {name=l80 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1420 150 0 1 {name=l81 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1420 120 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {series pull-up of the NOR} 1510 110 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 230 0 1 {name=l83 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1380 260 0 0 {name=l84 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 1420 290 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 260 0 1 {name=l86 sig_type=std_logic lab=vss}
T {NOR pull-down, EN low} 1510 250 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 1 {name=l87 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1380 400 0 0 {name=l88 sig_type=std_logic lab=timer_b}
C {lab_pin.sym} 1420 430 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l90 sig_type=std_logic lab=vss}
T {NOR pull-down, timer run out} 1510 390 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=MP6 w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 510 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 540 0 0 {name=l92 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1420 570 0 1 {name=l93 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1420 540 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {weak pull-up, so MSWP opens slowly and injects little} 1510 530 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MN6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 610 0 1 {name=l95 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1380 640 0 0 {name=l96 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1420 670 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l98 sig_type=std_logic lab=vss}
T {turns the bypass on} 1510 630 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MSWP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 750 0 1 {name=l99 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 780 0 0 {name=l100 sig_type=std_logic lab=bypass_b}
C {lab_pin.sym} 1420 810 0 1 {name=l101 sig_type=std_logic lab=gate_ref}
C {lab_pin.sym} 1420 780 0 1 {name=l102 sig_type=std_logic lab=gate_ref}
T {shorts RF after EN rises, n-well on GATE_REF} 1510 770 0 0 0.22 0.22 {}
T {While the bypass is on, the reference charges CF directly, so RF and CF only have to} 1400 850 0 0 0.22 0.22 {}
T {settle the release step. A lone pfet with a slow edge injects less than a full gate.} 1400 875 0 0 0.22 0.22 {}
T {Output units, 10 uA a finger} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=MC1 w=16u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1210 0 1 {name=l103 sig_type=std_logic lab=isink}
C {lab_pin.sym} -20 1240 0 0 {name=l104 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1270 0 1 {name=l105 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 1240 0 1 {name=l106 sig_type=std_logic lab=vss}
T {cascodes of units 1 and 2, two fingers, wide for a low saturation voltage} 110 1230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MB1 w=16u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1350 0 1 {name=l107 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 1380 0 0 {name=l108 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1410 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1380 0 1 {name=l110 sig_type=std_logic lab=vss}
T {units 1 and 2, two fingers, long for low flicker noise and W/L 2 for a low saturation voltage} 110 1370 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=MS3 w=6u l=0.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1070 0 1 {name=l119 sig_type=std_logic lab=isink}
C {lab_pin.sym} 540 1100 0 0 {name=l120 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 580 1130 0 1 {name=l121 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 580 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
T {to ISINK, fast} 670 1090 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MD3 w=6u l=0.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 970 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1000 0 0 {name=l124 sig_type=std_logic lab=mode_on}
C {lab_pin.sym} 720 1030 0 1 {name=l125 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 720 1000 0 1 {name=l126 sig_type=std_logic lab=vss}
T {to VDD, precise} 810 990 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1240 0 0 {name=MC3 w=48u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1210 0 1 {name=l127 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 540 1240 0 0 {name=l128 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 1270 0 1 {name=l129 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 580 1240 0 1 {name=l130 sig_type=std_logic lab=vss}
T {cascodes of units 3 to 8, six fingers, sized as MC1} 670 1230 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1380 0 0 {name=MB3 w=48u l=4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1350 0 1 {name=l131 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 540 1380 0 0 {name=l132 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 1410 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1380 0 1 {name=l134 sig_type=std_logic lab=vss}
T {units 3 to 8, six fingers, sized as MB1} 670 1370 0 0 0.22 0.22 {}
T {Units 1 and 2 always feed ISINK. Units 3 to 8 always run and are switched together above} 0 1460 0 0 0.22 0.22 {}
T {their cascodes, to VDD in precise mode, so a MODE change leaves both gate lines alone.} 0 1485 0 0 0.22 0.22 {}
T {The cascodes stay 0.5 um long, because longer ones couple more of the ramp into the cascode line and the tails than their gain returns.} 0 1510 0 0 0.22 0.22 {}
T {Gate and cascode line capacitors} 2700 -520 0 0 0.3 0.3 {}
T {The filter capacitor sets the kT/C noise of the mirror gate, which every unit passes at its gm/I, so it is four MOS gates of about 1 pF.} 2700 -480 0 0 0.22 0.22 {}
T {The cascode line carries two more. Without them the falling ISINK pulls the line down through the cascode overlaps during every ramp. More would slow the start after EN, since IREF alone charges the line.} 2700 -455 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -350 0 0 {name=MCF1 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -380 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -350 0 0 {name=l216 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 -320 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -350 0 1 {name=l218 sig_type=std_logic lab=vss}
T {gate filter capacitor, about 1 pF, sits under the MIM array} 2810 -360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -230 0 0 {name=MCF2 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -260 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -230 0 0 {name=l220 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 -200 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -230 0 1 {name=l222 sig_type=std_logic lab=vss}
T {gate filter capacitor, about 1 pF, sits under the MIM array} 2810 -240 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -110 0 0 {name=MCF3 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -140 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -110 0 0 {name=l224 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 -80 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -110 0 1 {name=l226 sig_type=std_logic lab=vss}
T {gate filter capacitor, about 1 pF, sits under the MIM array} 2810 -120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 10 0 0 {name=MCF4 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -20 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 10 0 0 {name=l228 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 40 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 10 0 1 {name=l230 sig_type=std_logic lab=vss}
T {gate filter capacitor, about 1 pF, sits under the MIM array} 2810 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 130 0 0 {name=MCC1 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 100 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 130 0 0 {name=l232 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2720 160 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 130 0 1 {name=l234 sig_type=std_logic lab=vss}
T {cascode line capacitor, about 1 pF} 2810 120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MCC2 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 220 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 250 0 0 {name=l236 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2720 280 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 250 0 1 {name=l238 sig_type=std_logic lab=vss}
T {cascode line capacitor, about 1 pF} 2810 240 0 0 0.22 0.22 {}
T {Steering switches, pfet halves} 2000 -520 0 0 0.3 0.3 {}
T {With an nfet alone a steered drain stops following ISINK near VDD less a threshold and then discharges into ISINK late in the ramp.} 2000 -480 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=MSP3 w=6u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -380 0 1 {name=l255 sig_type=std_logic lab=isink}
C {lab_pin.sym} 1980 -350 0 0 {name=l256 sig_type=std_logic lab=mode_on}
C {lab_pin.sym} 2020 -320 0 1 {name=l257 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 2020 -350 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {pfet half of the ISINK switch of units 3 to 8} 2110 -360 0 0 0.22 0.22 {}
