v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 uA reference diode} -100 672 0 0 0.25 0.25 {}
T {nref, the mode legs, no, nx and nx2
in two fingers each, mirrored about
the axis of the layout} -100 712 0 0 0.25 0.25 {}
T {13 uA always} 260 672 0 0 0.25 0.25 {}
T {27 uA more in the fast mode} 620 672 0 0 0.25 0.25 {}
T {mode switch, cuts the input stage
and cmfb currents to a third when low;
the slow mode's power goes to the
class-A stage} 620 372 0 0 0.25 0.25 {}
T {tail line diode, 1:8 to the tails} 260 72 0 0 0.25 0.25 {}
T {source line diode, 1:2 to the
folded-cascode sources} 1340 72 0 0 0.25 0.25 {}
T {sink line copies the tail current
plus the source current, so the
sinks track both} 1700 72 0 0 0.25 0.25 {}
T {sink line diode for the fixed share
(about 60 percent) of the sinks; 32.4 um
centres the output common mode on vcm} 1700 672 0 0 0.25 0.25 {}
T {cascode over the sink diode, current
density of the OTA cascodes, so the diode
sees the sinks' drain voltage and the
sink current tracks temperature} 1700 472 0 0 0.25 0.25 {}
T {short diode tracks the cascode,
vbnc near 0.55 V, fa sits about
0.2 V above vss} 2420 672 0 0 0.25 0.25 {}
T {output load line, 4 um like the
loads, 1:10, fixed in both modes} 2780 72 0 0 0.25 0.25 {}
T {20 uA in both modes} 2780 672 0 0 0.25 0.25 {}
N -20 600 -60 600 {lab=ibias}
N 20 570 20 550 {lab=ibias}
N 20 630 20 650 {lab=vss}
N 20 600 20 630 {lab=vss}
N 340 600 300 600 {lab=ibias}
N 380 570 380 550 {lab=vbpt}
N 380 630 380 650 {lab=vss}
N 380 600 380 630 {lab=vss}
N 700 600 660 600 {lab=ibias}
N 740 570 740 550 {lab=pb}
N 740 630 740 650 {lab=vss}
N 740 600 740 630 {lab=vss}
N 700 300 660 300 {lab=mode}
N 740 270 740 250 {lab=vbpt}
N 740 330 740 350 {lab=pb}
N 740 300 820 300 {lab=vss}
N 340 0 300 0 {lab=vbpt}
N 380 30 380 50 {lab=vbpt}
N 380 -30 380 -50 {lab=vdd}
N 380 0 380 -30 {lab=vdd}
N 1060 0 1020 0 {lab=vbpt}
N 1100 30 1100 50 {lab=nx}
N 1100 -30 1100 -50 {lab=vdd}
N 1100 0 1100 -30 {lab=vdd}
N 1060 600 1020 600 {lab=nx}
N 1100 570 1100 550 {lab=nx}
N 1100 630 1100 650 {lab=vss}
N 1100 600 1100 630 {lab=vss}
N 1420 600 1380 600 {lab=nx}
N 1460 570 1460 550 {lab=vbps}
N 1460 630 1460 650 {lab=vss}
N 1460 600 1460 630 {lab=vss}
N 1420 0 1380 0 {lab=vbps}
N 1460 30 1460 50 {lab=vbps}
N 1460 -30 1460 -50 {lab=vdd}
N 1460 0 1460 -30 {lab=vdd}
N 1780 0 1740 0 {lab=vbpt}
N 1820 30 1820 50 {lab=vbn}
N 1820 -30 1820 -50 {lab=vdd}
N 1820 0 1820 -30 {lab=vdd}
N 2140 0 2100 0 {lab=vbps}
N 2180 30 2180 50 {lab=vbn}
N 2180 -30 2180 -50 {lab=vdd}
N 2180 0 2180 -30 {lab=vdd}
N 1780 600 1740 600 {lab=vbn}
N 1820 570 1820 550 {lab=nskd}
N 1820 630 1820 650 {lab=vss}
N 1820 600 1820 630 {lab=vss}
N 2500 0 2460 0 {lab=vbpt}
N 2540 30 2540 50 {lab=vbnc}
N 2540 -30 2540 -50 {lab=vdd}
N 2540 0 2540 -30 {lab=vdd}
N 2500 600 2460 600 {lab=vbnc}
N 2540 570 2540 550 {lab=vbnc}
N 2540 630 2540 650 {lab=vss}
N 2540 600 2540 630 {lab=vss}
N 2860 600 2820 600 {lab=nx}
N 2900 570 2900 550 {lab=vbpo}
N 2900 630 2900 650 {lab=vss}
N 2900 600 2900 630 {lab=vss}
N 2860 0 2820 0 {lab=vbpo}
N 2900 30 2900 50 {lab=vbpo}
N 2900 -30 2900 -50 {lab=vdd}
N 2900 0 2900 -30 {lab=vdd}
N 1780 400 1740 400 {lab=vbnc}
N 1820 370 1820 350 {lab=vbn}
N 1820 430 1820 450 {lab=nskd}
N 1820 400 1860 400 {lab=vss}
C {devices/ipin.sym} -340 0 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -340 40 0 0 {name=p2 lab=mode}
C {devices/opin.sym} -340 80 0 0 {name=p3 lab=vbpt}
C {devices/opin.sym} -340 120 0 0 {name=p4 lab=vbps}
C {devices/opin.sym} -340 160 0 0 {name=p5 lab=vbpo}
C {devices/opin.sym} -340 200 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -340 240 0 0 {name=p7 lab=vbnc}
C {devices/iopin.sym} -340 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -340 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=nref
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=9.36u pd=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -60 600 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 550 2 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 650 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=nma
l=2u
w=2.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.884p ad=0.884p ps=6.56u pd=6.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 600 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 550 2 0 {name=l5 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 380 650 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=nmb
l=2u
w=5.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.836p ad=1.836p ps=12.16u pd=12.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 600 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 550 2 0 {name=l8 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 740 650 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=nsw
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 660 300 0 0 {name=l10 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 740 250 2 0 {name=l11 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 740 350 2 0 {name=l12 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 300 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=pt
l=4u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 0 0 0 {name=l14 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 380 50 2 0 {name=l15 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 380 -50 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=px
l=4u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=14.56p ad=12.16p ps=83.64u pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 1100 50 2 0 {name=l18 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1100 -50 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=nx
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=9.36u pd=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l20 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1100 550 2 0 {name=l21 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1100 650 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=nx2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=9.36u pd=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l23 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1460 550 2 0 {name=l24 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 1460 650 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=ps
l=6u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 1460 50 2 0 {name=l27 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 1460 -50 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=pnt
l=4u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l29 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 1820 50 2 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 -50 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=pns
l=6u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l32 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 2180 50 2 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 -50 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=nsk
l=3.4u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.776p ad=6.156p ps=46.08u pd=34.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 550 2 0 {name=l36 sig_type=std_logic lab=nskd}
C {devices/lab_pin.sym} 1820 650 2 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=pnc
l=4u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l38 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} 2540 50 2 0 {name=l39 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2540 -50 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 600 0 0 {name=ncb
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l41 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2540 550 2 0 {name=l42 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 2540 650 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 600 0 0 {name=no
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=1.36p ps=9.36u pd=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2900 550 2 0 {name=l45 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} 2900 650 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=po
l=4u
w=144u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
as=29.76p ad=27.36p ps=167.44u pd=150.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l47 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} 2900 50 2 0 {name=l48 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} 2900 -50 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=nskc
l=0.5u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l80 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1820 350 2 0 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 450 2 0 {name=l82 sig_type=std_logic lab=nskd}
C {devices/lab_pin.sym} 1860 400 2 0 {name=l83 sig_type=std_logic lab=vss}
