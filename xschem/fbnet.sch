v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R2 = 12k, resistor noise 68 uV in
band} 260 72 0 0 0.25 0.25 {}
T {C1 base, two plates reversed for
symmetry, the ota input adds the
rest; C1 and the bank share one
40 x 50 um unit, so the drawn array
is one common-centroid grid} 980 72 0 0 0.25 0.25 {}
T {bank switch, about 33 ohm on at
0.32 V; with the 180 pF bank its
zero sits near 13 MHz} 260 672 0 0 0.25 0.25 {}
T {slow-mode bank, moves p by four} 980 372 0 0 0.25 0.25 {}
T {parks the idle bank at vss in the
fast mode, so no plate floats} 980 672 0 0 0.25 0.25 {}
N -20 0 -60 0 {lab=mode}
N 20 30 20 50 {lab=modeb}
N 20 -30 20 -50 {lab=vdd}
N 20 0 20 -30 {lab=vdd}
N -20 300 -60 300 {lab=mode}
N 20 270 20 250 {lab=modeb}
N 20 330 20 350 {lab=vss}
N 20 300 20 330 {lab=vss}
N 360 -30 360 -50 {lab=outp}
N 360 30 360 50 {lab=sumn}
N 360 270 360 250 {lab=outn}
N 360 330 360 350 {lab=sump}
N 1080 -30 1080 -50 {lab=sump}
N 1080 30 1080 50 {lab=sumn}
N 1440 -30 1440 -50 {lab=sumn}
N 1440 30 1440 50 {lab=sump}
N 340 600 300 600 {lab=modeb}
N 380 570 380 550 {lab=sump}
N 380 630 380 650 {lab=bp}
N 380 600 460 600 {lab=vss}
N 740 600 780 600 {lab=modeb}
N 700 570 700 550 {lab=sumn}
N 700 630 700 650 {lab=bn}
N 700 600 620 600 {lab=vss}
N 1080 270 1080 250 {lab=bp}
N 1080 330 1080 350 {lab=bn}
N 1440 270 1440 250 {lab=bn}
N 1440 330 1440 350 {lab=bp}
C {devices/iopin.sym} -340 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -340 40 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -340 80 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} -340 120 0 0 {name=p4 lab=sumn}
C {devices/ipin.sym} -340 160 0 0 {name=p5 lab=mode}
C {devices/iopin.sym} -340 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -340 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mip
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 20 50 2 0 {name=l2 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=min
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -60 300 0 0 {name=l4 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 20 250 2 0 {name=l5 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 20 350 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 360 0 0 0 {name=r2p
w=1e-6
l=1747e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 360 50 0 0 {name=l8 sig_type=std_logic lab=sumn}
C {sg13g2_pr/rsil.sym} 360 300 0 0 {name=r2n
w=1e-6
l=1747e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 360 250 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 350 0 0 {name=l10 sig_type=std_logic lab=sump}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=c1a
model=cap_cmim
w=40e-6
l=50e-6
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l11 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l12 sig_type=std_logic lab=sumn}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=c1b
model=cap_cmim
w=40e-6
l=50e-6
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 -50 0 0 {name=l13 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1440 50 0 0 {name=l14 sig_type=std_logic lab=sump}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=swp
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 600 0 0 {name=l15 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 380 550 2 0 {name=l16 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 380 650 2 0 {name=l17 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 460 600 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 1 {name=swn
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 600 2 0 {name=l19 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 700 550 0 0 {name=l20 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 700 650 0 0 {name=l21 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 620 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1080 300 0 0 {name=c2a
model=cap_cmim
w=40e-6
l=50e-6
m=30
spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l23 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l24 sig_type=std_logic lab=bn}
C {sg13g2_pr/cap_cmim.sym} 1440 300 0 0 {name=c2b
model=cap_cmim
w=40e-6
l=50e-6
m=30
spiceprefix=X}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l25 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1440 350 0 0 {name=l26 sig_type=std_logic lab=bp}
N 1060 600 1020 600 {lab=mode}
N 1100 570 1100 550 {lab=bp}
N 1100 630 1100 650 {lab=vss}
N 1100 600 1180 600 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=pkp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l33 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 1100 550 2 0 {name=l34 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1100 650 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l36 sig_type=std_logic lab=vss}
N 1460 600 1500 600 {lab=mode}
N 1420 570 1420 550 {lab=bn}
N 1420 630 1420 650 {lab=vss}
N 1420 600 1340 600 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 1 {name=pkn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1500 600 2 0 {name=l37 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l38 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1420 650 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l40 sig_type=std_logic lab=vss}
