v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=x}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=start}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=stop}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=tin}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
T {Control inputs} -40 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -230 0 0 {name=MPSTART
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="takes START at the logic supply"}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l1 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 20 -260 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l4 sig_type=std_logic lab=start}
T {MPSTART 0.5u/0.13u: takes START at the logic supply} 200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNSTART
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="takes START at the logic supply"}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l5 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 sig_type=std_logic lab=start}
T {MNSTART 0.5u/0.13u: takes START at the logic supply} 200 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPSTARTH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="START at the local supply"}
C {devices/lab_pin.sym} 20 140 2 0 {name=l9 sig_type=std_logic lab=start_h}
C {devices/lab_pin.sym} 20 80 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 110 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 110 0 0 {name=l12 sig_type=std_logic lab=start_b}
T {MPSTARTH 1u/0.13u: START at the local supply} 200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNSTARTH
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="START at the local supply"}
C {devices/lab_pin.sym} 20 250 2 0 {name=l13 sig_type=std_logic lab=start_h}
C {devices/lab_pin.sym} 20 310 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 280 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 280 0 0 {name=l16 sig_type=std_logic lab=start_b}
T {MNSTARTH 0.5u/0.13u: START at the local supply} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPSTOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="takes STOP at the logic supply"}
C {devices/lab_pin.sym} 20 480 2 0 {name=l17 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 20 420 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l20 sig_type=std_logic lab=stop}
T {MPSTOP 0.5u/0.13u: takes STOP at the logic supply} 200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MNSTOP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="takes STOP at the logic supply"}
C {devices/lab_pin.sym} 20 590 2 0 {name=l21 sig_type=std_logic lab=stop_b}
C {devices/lab_pin.sym} 20 650 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 620 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 620 0 0 {name=l24 sig_type=std_logic lab=stop}
T {MNSTOP 0.5u/0.13u: takes STOP at the logic supply} 200 610 0 0 0.2 0.2 {}
T {Set pulse} 920 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -230 0 0 {name=MPDLY1
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="long channel sets the pulse width"}
C {devices/lab_pin.sym} 980 -200 2 0 {name=l25 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 980 -260 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -230 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l28 sig_type=std_logic lab=start_h}
T {MPDLY1 0.6u/0.5u: long channel sets the pulse width} 1160 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -60 0 0 {name=MNDLY1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="long channel sets the pulse width"}
C {devices/lab_pin.sym} 980 -90 2 0 {name=l29 sig_type=std_logic lab=delay1}
C {devices/lab_pin.sym} 980 -30 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -60 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l32 sig_type=std_logic lab=start_h}
T {MNDLY1 0.3u/0.5u: long channel sets the pulse width} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 110 0 0 {name=MPDLY2
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="long channel sets the pulse width"}
C {devices/lab_pin.sym} 980 140 2 0 {name=l33 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 980 80 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 110 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 110 0 0 {name=l36 sig_type=std_logic lab=delay1}
T {MPDLY2 0.6u/0.5u: long channel sets the pulse width} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=MNDLY2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="long channel sets the pulse width"}
C {devices/lab_pin.sym} 980 250 2 0 {name=l37 sig_type=std_logic lab=delay2}
C {devices/lab_pin.sym} 980 310 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 280 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 280 0 0 {name=l40 sig_type=std_logic lab=delay1}
T {MNDLY2 0.3u/0.5u: long channel sets the pulse width} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 450 0 0 {name=MPDLY3
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="long channel sets the pulse width"}
C {devices/lab_pin.sym} 980 480 2 0 {name=l41 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 980 420 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 450 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 450 0 0 {name=l44 sig_type=std_logic lab=delay2}
T {MPDLY3 0.6u/0.5u: long channel sets the pulse width} 1160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=MNDLY3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="long channel sets the pulse width"}
C {devices/lab_pin.sym} 980 590 2 0 {name=l45 sig_type=std_logic lab=delay3}
C {devices/lab_pin.sym} 980 650 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 620 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 620 0 0 {name=l48 sig_type=std_logic lab=delay2}
T {MNDLY3 0.3u/0.5u: long channel sets the pulse width} 1160 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 790 0 0 {name=MPSET0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="low for about 0.4 ns after START rises"}
C {devices/lab_pin.sym} 980 820 2 0 {name=l49 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 980 760 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 790 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 790 0 0 {name=l52 sig_type=std_logic lab=start_h}
T {MPSET0 0.5u/0.13u: low for about 0.4 ns after START rises} 1160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPSET1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="low for about 0.4 ns after START rises"}
C {devices/lab_pin.sym} 980 990 2 0 {name=l53 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 980 930 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 960 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 960 0 0 {name=l56 sig_type=std_logic lab=delay3}
T {MPSET1 0.5u/0.13u: low for about 0.4 ns after START rises} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1130 0 0 {name=MNSET0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="low for about 0.4 ns after START rises"}
C {devices/lab_pin.sym} 980 1100 2 0 {name=l57 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 980 1160 2 0 {name=l58 sig_type=std_logic lab=set_s0}
C {devices/lab_pin.sym} 980 1130 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1130 0 0 {name=l60 sig_type=std_logic lab=start_h}
T {MNSET0 0.5u/0.13u: low for about 0.4 ns after START rises} 1160 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MNSET1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="low for about 0.4 ns after START rises"}
C {devices/lab_pin.sym} 980 1270 2 0 {name=l61 sig_type=std_logic lab=set_s0}
C {devices/lab_pin.sym} 980 1330 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1300 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l64 sig_type=std_logic lab=delay3}
T {MNSET1 0.5u/0.13u: low for about 0.4 ns after START rises} 1160 1290 0 0 0.2 0.2 {}
T {Trip inverter} 1880 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -230 0 0 {name=MPTRIP
l=0.3u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p
ad=0.51p
ps=7.36u
pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="weak pull-up, a pfet at the nfet width"}
C {devices/lab_pin.sym} 1940 -200 2 0 {name=l65 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1940 -260 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -230 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l68 sig_type=std_logic lab=x}
T {MPTRIP 3u/0.3u: weak pull-up, a pfet at the nfet width} 2120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -60 0 0 {name=MNTRIP
l=0.3u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02p
ad=0.51p
ps=7.36u
pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="strong pull-down puts the trip near 0.47 to 0.52 V, two fingers halve the drain"}
C {devices/lab_pin.sym} 1940 -90 2 0 {name=l69 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 1940 -30 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -60 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l72 sig_type=std_logic lab=x}
T {MNTRIP 3u/0.3u: strong pull-down puts the trip near 0.47 to 0.52 V, two fingers halve the drain} 2120 -70 0 0 0.2 0.2 {}
T {Second stage} 2840 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -230 0 0 {name=MPTRIPB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.136p
ad=0.136p
ps=1.48u
pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="small load on the trip node"}
C {devices/lab_pin.sym} 2900 -200 2 0 {name=l73 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 2900 -260 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2900 -230 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 -230 0 0 {name=l76 sig_type=std_logic lab=trip}
T {MPTRIPB 0.4u/0.13u: small load on the trip node} 3080 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -60 0 0 {name=MNTRIPB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.272p
ad=0.272p
ps=2.28u
pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="low threshold shortens the trip delay"}
C {devices/lab_pin.sym} 2900 -90 2 0 {name=l77 sig_type=std_logic lab=trip_b}
C {devices/lab_pin.sym} 2900 -30 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2900 -60 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 -60 0 0 {name=l80 sig_type=std_logic lab=trip}
T {MNTRIPB 0.8u/0.13u: low threshold shortens the trip delay} 3080 -70 0 0 0.2 0.2 {}
T {Latch} 3800 -330 0 0 0.4 0.4 {}
T {START low holds the latch reset, so it has a defined state at power-up and between windows. It sets only on the START pulse, so a trip that releases cannot set it again while START is high.} 3800 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -150 0 0 {name=MPCLR0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, wide on trip_b for a fast reset"}
C {devices/lab_pin.sym} 3860 -120 2 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 -180 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 -150 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -150 0 0 {name=l84 sig_type=std_logic lab=q}
T {MPCLR0 0.5u/0.13u: reset side, wide on trip_b for a fast reset} 4040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 20 0 0 {name=MPCLR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, wide on trip_b for a fast reset"}
C {devices/lab_pin.sym} 3860 50 2 0 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 -10 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 20 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 20 0 0 {name=l88 sig_type=std_logic lab=start_h}
T {MPCLR1 0.5u/0.13u: reset side, wide on trip_b for a fast reset} 4040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 190 0 0 {name=MPCLR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, wide on trip_b for a fast reset"}
C {devices/lab_pin.sym} 3860 220 2 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 160 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 190 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 190 0 0 {name=l92 sig_type=std_logic lab=stop_b}
T {MPCLR2 0.5u/0.13u: reset side, wide on trip_b for a fast reset} 4040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 360 0 0 {name=MPCLR3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="wide, pulls qb up as soon as the trip lands"}
C {devices/lab_pin.sym} 3860 390 2 0 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 330 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 360 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 360 0 0 {name=l96 sig_type=std_logic lab=trip_b}
T {MPCLR3 2u/0.13u: wide, pulls qb up as soon as the trip lands} 4040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 530 0 0 {name=MNCLR0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, the trip, STOP or START low wins"}
C {devices/lab_pin.sym} 3860 500 2 0 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3860 560 2 0 {name=l98 sig_type=std_logic lab=clr_s0}
C {devices/lab_pin.sym} 3860 530 2 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 530 0 0 {name=l100 sig_type=std_logic lab=q}
T {MNCLR0 0.6u/0.13u: reset side, the trip, STOP or START low wins} 4040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 700 0 0 {name=MNCLR1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, the trip, STOP or START low wins"}
C {devices/lab_pin.sym} 3860 670 2 0 {name=l101 sig_type=std_logic lab=clr_s0}
C {devices/lab_pin.sym} 3860 730 2 0 {name=l102 sig_type=std_logic lab=clr_s1}
C {devices/lab_pin.sym} 3860 700 2 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 700 0 0 {name=l104 sig_type=std_logic lab=start_h}
T {MNCLR1 0.6u/0.13u: reset side, the trip, STOP or START low wins} 4040 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 870 0 0 {name=MNCLR2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, the trip, STOP or START low wins"}
C {devices/lab_pin.sym} 3860 840 2 0 {name=l105 sig_type=std_logic lab=clr_s1}
C {devices/lab_pin.sym} 3860 900 2 0 {name=l106 sig_type=std_logic lab=clr_s2}
C {devices/lab_pin.sym} 3860 870 2 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 870 0 0 {name=l108 sig_type=std_logic lab=stop_b}
T {MNCLR2 0.6u/0.13u: reset side, the trip, STOP or START low wins} 4040 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1040 0 0 {name=MNCLR3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.204p
ad=0.204p
ps=1.88u
pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="reset side, the trip, STOP or START low wins"}
C {devices/lab_pin.sym} 3860 1010 2 0 {name=l109 sig_type=std_logic lab=clr_s2}
C {devices/lab_pin.sym} 3860 1070 2 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 1040 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 1040 0 0 {name=l112 sig_type=std_logic lab=trip_b}
T {MNCLR3 0.6u/0.13u: reset side, the trip, STOP or START low wins} 4040 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 1210 0 0 {name=MPSETQ0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="set side"}
C {devices/lab_pin.sym} 3860 1240 2 0 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3860 1180 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 1210 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 1210 0 0 {name=l116 sig_type=std_logic lab=qb}
T {MPSETQ0 0.5u/0.13u: set side} 4040 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 1380 0 0 {name=MPSETQ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="set side"}
C {devices/lab_pin.sym} 3860 1410 2 0 {name=l117 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3860 1350 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 1380 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 1380 0 0 {name=l120 sig_type=std_logic lab=set_b}
T {MPSETQ1 0.5u/0.13u: set side} 4040 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1550 0 0 {name=MNSETQ0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="set side"}
C {devices/lab_pin.sym} 3860 1520 2 0 {name=l121 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3860 1580 2 0 {name=l122 sig_type=std_logic lab=setq_s0}
C {devices/lab_pin.sym} 3860 1550 2 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 1550 0 0 {name=l124 sig_type=std_logic lab=qb}
T {MNSETQ0 0.5u/0.13u: set side} 4040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1720 0 0 {name=MNSETQ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="set side"}
C {devices/lab_pin.sym} 3860 1690 2 0 {name=l125 sig_type=std_logic lab=setq_s0}
C {devices/lab_pin.sym} 3860 1750 2 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 1720 2 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 1720 0 0 {name=l128 sig_type=std_logic lab=set_b}
T {MNSETQ1 0.5u/0.13u: set side} 4040 1710 0 0 0.2 0.2 {}
T {Output driver} 4760 -330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -230 0 0 {name=MPTIN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="drives the ring enable and the control input"}
C {devices/lab_pin.sym} 4820 -200 2 0 {name=l129 sig_type=std_logic lab=tin}
C {devices/lab_pin.sym} 4820 -260 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 -230 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 -230 0 0 {name=l132 sig_type=std_logic lab=qb}
T {MPTIN 3u/0.13u: drives the ring enable and the control input} 5000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -60 0 0 {name=MNTIN
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.85p
ad=0.85p
ps=5.68u
pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
comment="wide, TIN falls fast after the trip"}
C {devices/lab_pin.sym} 4820 -90 2 0 {name=l133 sig_type=std_logic lab=tin}
C {devices/lab_pin.sym} 4820 -30 2 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 -60 2 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 -60 0 0 {name=l136 sig_type=std_logic lab=qb}
T {MNTIN 2.5u/0.13u: wide, TIN falls fast after the trip} 5000 -70 0 0 0.2 0.2 {}
