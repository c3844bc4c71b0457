v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6.9k, with 500 ohm source and
switch gives R1 = R2/(pi/2)} -100 72 0 0 0.25 0.25 {}
T {matched to r1p, 1 um wide for
matching} 980 72 0 0 0.25 0.25 {}
T {first driver stage, small load on
the 50 ohm source} 260 372 0 0 0.25 0.25 {}
T {drives four switch gates} 620 372 0 0 0.25 0.25 {}
T {160 ohm on at the 0.32 V summing
node} 980 672 0 0 0.25 0.25 {}
T {pmos half of the gate, minimum
size since it is off near 0.32 V} 980 372 0 0 0.25 0.25 {}
T {cross-over pair, same as the
straight pair} 1700 672 0 0 0.25 0.25 {}
T {wire estimate} -340 840 0 0 0.4 0.4 {}
N 0 -30 0 -50 {lab=inp}
N 0 30 0 50 {lab=xp}
N 1080 -30 1080 -50 {lab=inn}
N 1080 30 1080 50 {lab=xn}
N 340 300 300 300 {lab=seq}
N 380 330 380 350 {lab=seqb}
N 380 270 380 250 {lab=vdd}
N 380 300 380 270 {lab=vdd}
N 340 600 300 600 {lab=seq}
N 380 570 380 550 {lab=seqb}
N 380 630 380 650 {lab=vss}
N 380 600 380 630 {lab=vss}
N 700 300 660 300 {lab=seqb}
N 740 330 740 350 {lab=seqd}
N 740 270 740 250 {lab=vdd}
N 740 300 740 270 {lab=vdd}
N 700 600 660 600 {lab=seqb}
N 740 570 740 550 {lab=seqd}
N 740 630 740 650 {lab=vss}
N 740 600 740 630 {lab=vss}
N 1060 600 1020 600 {lab=seqd}
N 1100 570 1100 550 {lab=xp}
N 1100 630 1100 650 {lab=sump}
N 1100 600 1180 600 {lab=vss}
N 1060 300 1020 300 {lab=seqb}
N 1100 330 1100 350 {lab=xp}
N 1100 270 1100 250 {lab=sump}
N 1100 300 1180 300 {lab=vdd}
N 1460 600 1500 600 {lab=seqd}
N 1420 570 1420 550 {lab=xn}
N 1420 630 1420 650 {lab=sumn}
N 1420 600 1340 600 {lab=vss}
N 1460 300 1500 300 {lab=seqb}
N 1420 330 1420 350 {lab=xn}
N 1420 270 1420 250 {lab=sumn}
N 1420 300 1340 300 {lab=vdd}
N 1780 600 1740 600 {lab=seqb}
N 1820 570 1820 550 {lab=xp}
N 1820 630 1820 650 {lab=sumn}
N 1820 600 1900 600 {lab=vss}
N 1780 300 1740 300 {lab=seqd}
N 1820 330 1820 350 {lab=xp}
N 1820 270 1820 250 {lab=sumn}
N 1820 300 1900 300 {lab=vdd}
N 2180 600 2220 600 {lab=seqb}
N 2140 570 2140 550 {lab=xn}
N 2140 630 2140 650 {lab=sump}
N 2140 600 2060 600 {lab=vss}
N 2180 300 2220 300 {lab=seqd}
N 2140 330 2140 350 {lab=xn}
N 2140 270 2140 250 {lab=sump}
N 2140 300 2060 300 {lab=vdd}
N 0 890 0 870 {lab=xp}
N 0 950 0 970 {lab=vss}
N 120 890 120 870 {lab=xn}
N 120 950 120 970 {lab=vss}
N 240 890 240 870 {lab=seq}
N 240 950 240 970 {lab=vss}
N 360 890 360 870 {lab=seqb}
N 360 950 360 970 {lab=vss}
N 480 890 480 870 {lab=seqd}
N 480 950 480 970 {lab=vss}
C {devices/ipin.sym} -340 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -340 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -340 80 0 0 {name=p3 lab=seq}
C {devices/iopin.sym} -340 120 0 0 {name=p4 lab=sump}
C {devices/iopin.sym} -340 160 0 0 {name=p5 lab=sumn}
C {devices/iopin.sym} -340 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -340 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=r1p
w=1e-6
l=1004e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=xp}
C {sg13g2_pr/rsil.sym} 1080 0 0 0 {name=r1n
w=1e-6
l=1004e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l4 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=i1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 300 0 0 {name=l5 sig_type=std_logic lab=seq}
C {devices/lab_pin.sym} 380 350 2 0 {name=l6 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 380 250 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=i1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 600 0 0 {name=l8 sig_type=std_logic lab=seq}
C {devices/lab_pin.sym} 380 550 2 0 {name=l9 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 380 650 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=i2p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 300 0 0 {name=l11 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 740 350 2 0 {name=l12 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 740 250 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=i2n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 600 0 0 {name=l14 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 740 550 2 0 {name=l15 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 740 650 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=san
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l17 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 1100 550 2 0 {name=l18 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1100 650 2 0 {name=l19 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 0 {name=sap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l21 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 1100 350 2 0 {name=l22 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1100 250 2 0 {name=l23 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1180 300 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 1 {name=sbn
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 600 2 0 {name=l25 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l26 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l27 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 1 {name=sbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 300 2 0 {name=l29 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l30 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l31 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=xan
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l33 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 1820 550 2 0 {name=l34 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1820 650 2 0 {name=l35 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1900 600 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=xap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l37 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 1820 350 2 0 {name=l38 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1820 250 2 0 {name=l39 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1900 300 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 600 0 1 {name=xbn
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 600 2 0 {name=l41 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 2140 550 0 0 {name=l42 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2140 650 0 0 {name=l43 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 300 0 1 {name=xbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 300 2 0 {name=l45 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l46 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2140 250 0 0 {name=l47 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 920 0 0 {name=CW1
m=1
value=10f}
C {devices/lab_pin.sym} 0 870 0 0 {name=l49 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 0 970 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 920 0 0 {name=CW2
m=1
value=10f}
C {devices/lab_pin.sym} 120 870 0 0 {name=l51 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 120 970 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 920 0 0 {name=CW3
m=1
value=5f}
C {devices/lab_pin.sym} 240 870 0 0 {name=l53 sig_type=std_logic lab=seq}
C {devices/lab_pin.sym} 240 970 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 920 0 0 {name=CW4
m=1
value=5f}
C {devices/lab_pin.sym} 360 870 0 0 {name=l55 sig_type=std_logic lab=seqb}
C {devices/lab_pin.sym} 360 970 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 920 0 0 {name=CW5
m=1
value=5f}
C {devices/lab_pin.sym} 480 870 0 0 {name=l57 sig_type=std_logic lab=seqd}
C {devices/lab_pin.sym} 480 970 0 0 {name=l58 sig_type=std_logic lab=vss}
