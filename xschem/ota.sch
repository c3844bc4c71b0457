v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode inverter, static} -100 72 0 0 0.25 0.25 {}
T {0.32 mA split tail (0.1 mA slow),
low overdrive for 0.2 V headroom,
large area for 1/f} 260 72 0 0 0.25 0.25 {}
T {weak inversion for gm 4 mS, bulk
at source, area for 1/f noise} 260 372 0 0 0.25 0.25 {}
T {1.4k slow-mode degeneration, Gm a
quarter of the fast mode at the
slow mode's third of the tail current} 980 972 0 0 0.25 0.25 {}
T {shorts the degeneration in the
fast mode, about 50 ohm} 980 72 0 0 0.25 0.25 {}
T {0.25 mA sink, 950 um2, wide for a
low saturation voltage under the
cascode at ff, 1.08 V and 105 C} 260 972 0 0 0.25 0.25 {}
T {common-mode 40 % of the sink,
short for room and a fast cmfb pole} 260 672 0 0 0.25 0.25 {}
T {nmos cascode, 80 uA, wide so it
stays saturated on the low oa of ff, 105 C} 1340 672 0 0 0.25 0.25 {}
T {80 uA source, 0.3 V overdrive, 720
um2, no cascode for room at 1.08 V} 1340 72 0 0 0.25 0.25 {}
T {class-A stage, 32 um at 0.2 mA keeps
oa above sink and cascode at ff, 105 C} 2420 972 0 0 0.25 0.25 {}
T {0.2 mA load, wide for 0.8 V out at
1.08 V, 4 um long for a flat, linear
current; same length as its bias diode.
The current sets THD at the band edge
and in the slow mode} 2420 72 0 0 0.25 0.25 {}
T {900 ohm nulling resistor, zero on
the output pole} 2060 372 0 0 0.25 0.25 {}
T {43.6 pF miller, sets the loop
crossover with the input stage gm} 2060 672 0 0 0.25 0.25 {}
N -20 0 -60 0 {lab=mode}
N 20 30 20 50 {lab=modeb}
N 20 -30 20 -50 {lab=vdd}
N 20 0 20 -30 {lab=vdd}
N -20 300 -60 300 {lab=mode}
N 20 270 20 250 {lab=modeb}
N 20 330 20 350 {lab=vss}
N 20 300 20 330 {lab=vss}
N 340 0 300 0 {lab=vbpt}
N 380 30 380 50 {lab=sa}
N 380 -30 380 -50 {lab=vdd}
N 380 0 380 -30 {lab=vdd}
N 740 0 780 0 {lab=vbpt}
N 700 30 700 50 {lab=sb}
N 700 -30 700 -50 {lab=vdd}
N 700 0 700 -30 {lab=vdd}
N 340 300 300 300 {lab=sump}
N 380 330 380 350 {lab=fa}
N 380 270 380 250 {lab=sa}
N 380 300 380 270 {lab=sa}
N 740 300 780 300 {lab=sumn}
N 700 330 700 350 {lab=fb}
N 700 270 700 250 {lab=sb}
N 700 300 700 270 {lab=sb}
N 1080 870 1080 850 {lab=sa}
N 1080 930 1080 950 {lab=sb}
N 1060 0 1020 0 {lab=modeb}
N 1100 30 1100 50 {lab=sa}
N 1100 -30 1100 -50 {lab=sb}
N 1100 0 1180 0 {lab=vdd}
N 340 900 300 900 {lab=vbn}
N 380 870 380 850 {lab=fa}
N 380 930 380 950 {lab=vss}
N 380 900 380 930 {lab=vss}
N 740 900 780 900 {lab=vbn}
N 700 870 700 850 {lab=fb}
N 700 930 700 950 {lab=vss}
N 700 900 700 930 {lab=vss}
N 340 600 300 600 {lab=cmc}
N 380 570 380 550 {lab=fa}
N 380 630 380 650 {lab=vss}
N 380 600 380 630 {lab=vss}
N 740 600 780 600 {lab=cmc}
N 700 570 700 550 {lab=fb}
N 700 630 700 650 {lab=vss}
N 700 600 700 630 {lab=vss}
N 1420 600 1380 600 {lab=vbnc}
N 1460 570 1460 550 {lab=oa}
N 1460 630 1460 650 {lab=fa}
N 1460 600 1540 600 {lab=vss}
N 1820 600 1860 600 {lab=vbnc}
N 1780 570 1780 550 {lab=ob}
N 1780 630 1780 650 {lab=fb}
N 1780 600 1700 600 {lab=vss}
N 1420 0 1380 0 {lab=vbps}
N 1460 30 1460 50 {lab=oa}
N 1460 -30 1460 -50 {lab=vdd}
N 1460 0 1460 -30 {lab=vdd}
N 1820 0 1860 0 {lab=vbps}
N 1780 30 1780 50 {lab=ob}
N 1780 -30 1780 -50 {lab=vdd}
N 1780 0 1780 -30 {lab=vdd}
N 2500 900 2460 900 {lab=oa}
N 2540 870 2540 850 {lab=outp}
N 2540 930 2540 950 {lab=vss}
N 2540 900 2540 930 {lab=vss}
N 2900 900 2940 900 {lab=ob}
N 2860 870 2860 850 {lab=outn}
N 2860 930 2860 950 {lab=vss}
N 2860 900 2860 930 {lab=vss}
N 2500 0 2460 0 {lab=vbpo}
N 2540 30 2540 50 {lab=outp}
N 2540 -30 2540 -50 {lab=vdd}
N 2540 0 2540 -30 {lab=vdd}
N 2900 0 2940 0 {lab=vbpo}
N 2860 30 2860 50 {lab=outn}
N 2860 -30 2860 -50 {lab=vdd}
N 2860 0 2860 -30 {lab=vdd}
N 2160 270 2160 250 {lab=oa}
N 2160 330 2160 350 {lab=za}
N 3240 270 3240 250 {lab=ob}
N 3240 330 3240 350 {lab=zb}
N 2160 570 2160 550 {lab=za}
N 2160 630 2160 650 {lab=outp}
N 3240 570 3240 550 {lab=zb}
N 3240 630 3240 650 {lab=outn}
C {devices/ipin.sym} -340 0 0 0 {name=p1 lab=sump}
C {devices/ipin.sym} -340 40 0 0 {name=p2 lab=sumn}
C {devices/opin.sym} -340 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -340 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -340 160 0 0 {name=p5 lab=cmc}
C {devices/ipin.sym} -340 200 0 0 {name=p6 lab=vbpt}
C {devices/ipin.sym} -340 240 0 0 {name=p7 lab=vbps}
C {devices/ipin.sym} -340 280 0 0 {name=p8 lab=vbpo}
C {devices/ipin.sym} -340 320 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -340 360 0 0 {name=p10 lab=vbnc}
C {devices/ipin.sym} -340 400 0 0 {name=p11 lab=mode}
C {devices/iopin.sym} -340 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -340 480 0 0 {name=p13 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=ta
l=4u
w=512u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
as=99.68p ad=97.28p ps=552.9u pd=536.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 380 50 2 0 {name=l8 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 380 -50 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 1 {name=tb
l=4u
w=512u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
as=99.68p ad=97.28p ps=552.9u pd=536.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 0 2 0 {name=l10 sig_type=std_logic lab=vbpt}
C {devices/lab_pin.sym} 700 50 0 0 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=ina
l=2u
w=800u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
as=155p ad=152p ps=851u pd=830.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 300 0 0 {name=l13 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 380 350 2 0 {name=l14 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 380 250 2 0 {name=l15 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 1 {name=inb
l=2u
w=800u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
as=155p ad=152p ps=851u pd=830.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 300 2 0 {name=l16 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 700 350 0 0 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 700 250 0 0 {name=l18 sig_type=std_logic lab=sb}
C {sg13g2_pr/rsil.sym} 1080 900 0 0 {name=rs
w=1e-6
l=200e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l19 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l20 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=sw
l=0.13u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 1100 50 2 0 {name=l22 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1100 -50 2 0 {name=l23 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 900 0 0 {name=ska
l=3.4u
w=280u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
as=54.7p ad=53.2p ps=311.9u pd=301.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 900 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 850 2 0 {name=l26 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 380 950 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 1 {name=skb
l=3.4u
w=280u
ng=56
m=1
model=sg13_lv_nmos
spiceprefix=X
as=54.7p ad=53.2p ps=311.9u pd=301.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 900 2 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 700 850 0 0 {name=l29 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 700 950 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=cma
l=2.1u
w=84u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=18.06p ad=15.96p ps=103.2u pd=88.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 300 600 0 0 {name=l31 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 380 550 2 0 {name=l32 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 380 650 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 1 {name=cmb
l=2.1u
w=84u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=18.06p ad=15.96p ps=103.2u pd=88.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 600 2 0 {name=l34 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 700 550 0 0 {name=l35 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 700 650 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=nca
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l37 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1460 550 2 0 {name=l38 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1460 650 2 0 {name=l39 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1540 600 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 1 {name=ncb
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1860 600 2 0 {name=l41 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l42 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l43 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=psa
l=6u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l45 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 1460 50 2 0 {name=l46 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1460 -50 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 1 {name=psb
l=6u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
as=25.8p ad=22.8p ps=145.2u pd=124.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l48 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l49 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 900 0 0 {name=n2a
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2460 900 0 0 {name=l59 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2540 850 2 0 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2540 950 2 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 900 0 1 {name=n2b
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=8.48p ad=6.08p ps=50.12u pd=33.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2940 900 2 0 {name=l62 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2860 850 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2860 950 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=p2a
l=4u
w=1440u
ng=180
m=1
model=sg13_lv_pmos
spiceprefix=X
as=276p ad=273.6p ps=1525u pd=1508u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l65 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} 2540 50 2 0 {name=l66 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2540 -50 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 1 {name=p2b
l=4u
w=1440u
ng=180
m=1
model=sg13_lv_pmos
spiceprefix=X
as=276p ad=273.6p ps=1525u pd=1508u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2940 0 2 0 {name=l68 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} 2860 50 0 0 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2860 -50 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rsil.sym} 2160 300 0 0 {name=rza
w=1e-6
l=128.6e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2160 250 0 0 {name=l71 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2160 350 0 0 {name=l72 sig_type=std_logic lab=za}
C {sg13g2_pr/rsil.sym} 3240 300 0 0 {name=rzb
w=1e-6
l=128.6e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3240 250 0 0 {name=l73 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 3240 350 0 0 {name=l74 sig_type=std_logic lab=zb}
C {sg13g2_pr/cap_cmim.sym} 2160 600 0 0 {name=cca
model=cap_cmim
w=50e-6
l=41.5e-6
m=14
spiceprefix=X}
C {devices/lab_pin.sym} 2160 550 0 0 {name=l75 sig_type=std_logic lab=za}
C {devices/lab_pin.sym} 2160 650 0 0 {name=l76 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 3240 600 0 0 {name=ccb
model=cap_cmim
w=50e-6
l=41.5e-6
m=14
spiceprefix=X}
C {devices/lab_pin.sym} 3240 550 0 0 {name=l77 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 3240 650 0 0 {name=l78 sig_type=std_logic lab=outn}
