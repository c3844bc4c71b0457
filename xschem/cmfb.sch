v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100k sense, light load beside R2} -100 72 0 0 0.25 0.25 {}
T {0.94 pF bypass, keeps the sense
flat past the cm crossover} -100 372 0 0 0.25 0.25 {}
T {50 uA tail on the sink line, so the
common-mode share follows the sinks} 260 1272 0 0 0.25 0.25 {}
T {nmos input, 0.6 V leaves no room
for a pmos pair; wide for gm, so the
common mode stays within 20 mV} 260 972 0 0 0.25 0.25 {}
T {diode loads keep the error
amplifier wideband; short and wide,
so their low source-gate drop leaves
the pair 0.18 V of drain room at fs,
1.08 V, 105 C} 260 672 0 0 0.25 0.25 {}
T {times three into the cmc diode,
raises the cmc pole} 980 672 0 0 0.25 0.25 {}
T {cmc diode, 1:2.1 to the common-mode
sinks} 980 972 0 0 0.25 0.25 {}
N 0 -30 0 -50 {lab=outp}
N 0 30 0 50 {lab=vs}
N 1080 -30 1080 -50 {lab=outn}
N 1080 30 1080 50 {lab=vs}
N 0 270 0 250 {lab=outp}
N 0 330 0 350 {lab=vs}
N 1080 270 1080 250 {lab=outn}
N 1080 330 1080 350 {lab=vs}
N 340 1200 300 1200 {lab=vbn}
N 380 1170 380 1150 {lab=t}
N 380 1230 380 1250 {lab=vss}
N 380 1200 380 1230 {lab=vss}
N 340 900 300 900 {lab=vs}
N 380 870 380 850 {lab=da}
N 380 930 380 950 {lab=t}
N 380 900 460 900 {lab=vss}
N 740 900 780 900 {lab=vcm}
N 700 870 700 850 {lab=db}
N 700 930 700 950 {lab=t}
N 700 900 620 900 {lab=vss}
N 340 600 300 600 {lab=da}
N 380 630 380 650 {lab=da}
N 380 570 380 550 {lab=vdd}
N 380 600 380 570 {lab=vdd}
N 740 600 780 600 {lab=db}
N 700 630 700 650 {lab=db}
N 700 570 700 550 {lab=vdd}
N 700 600 700 570 {lab=vdd}
N 1060 600 1020 600 {lab=db}
N 1100 630 1100 650 {lab=cmc}
N 1100 570 1100 550 {lab=vdd}
N 1100 600 1100 570 {lab=vdd}
N 1060 900 1020 900 {lab=cmc}
N 1100 870 1100 850 {lab=cmc}
N 1100 930 1100 950 {lab=vss}
N 1100 900 1100 930 {lab=vss}
C {devices/ipin.sym} -340 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -340 40 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -340 80 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -340 120 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} -340 160 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -340 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -340 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rsp
w=0.5e-6
l=192e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=vs}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=rsn
w=0.5e-6
l=192e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l4 sig_type=std_logic lab=vs}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=csp
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 250 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 350 0 0 {name=l6 sig_type=std_logic lab=vs}
C {sg13g2_pr/cap_cmim.sym} 1080 300 0 0 {name=csn
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l8 sig_type=std_logic lab=vs}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1200 0 0 {name=tail
l=3.4u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=12.9p ad=11.4p ps=75.16u pd=64.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 1150 2 0 {name=l10 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 380 1250 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=ma
l=1u
w=40u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=13.6p ad=7.6p ps=81.36u pd=40.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 900 0 0 {name=l12 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 380 850 2 0 {name=l13 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 380 950 2 0 {name=l14 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 460 900 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 1 {name=mb
l=1u
w=40u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=13.6p ad=7.6p ps=81.36u pd=40.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 900 2 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 850 0 0 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 700 950 0 0 {name=l18 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 620 900 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=pa
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 600 0 0 {name=l20 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 380 650 2 0 {name=l21 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 380 550 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 1 {name=pb
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 600 2 0 {name=l23 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 700 650 0 0 {name=l24 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 700 550 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 600 0 0 {name=pc
l=0.5u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l26 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1100 650 2 0 {name=l27 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1100 550 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=nd
l=2.1u
w=40u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.6p ad=7.6p ps=56.21u pd=42.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l29 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1100 850 2 0 {name=l30 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1100 950 2 0 {name=l31 sig_type=std_logic lab=vss}
