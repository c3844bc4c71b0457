* bench fixture: the beamformer between its bench sources and the adc load

.param fast=1 sper=200n
.param amp0=0 amp1=0 amp2=0 amp3=0 amp4=0 amp5=0 amp6=0 amp7=0
.param ph0=0 ph1=0 ph2=0 ph3=0 ph4=0 ph5=0 ph6=0 ph7=0
.param sd0=0 sd1=0 sd2=0 sd3=0 sd4=0 sd5=0 sd6=0 sd7=0
.param fin=5.5meg slo=0 shi=1 acin=0 rise=0
.param drive0=1 drive1=1 drive2=1 drive3=1 drive4=1 drive5=1 drive6=1 drive7=1

* rise = 1 ramps the supply and the bias reference from zero in 1 us
vdd vdd 0 pwl(0 {vdd*(1-rise)} 1u {vdd})
vmode modesrc 0 {fast*vdd}
rmode modesrc mode 50
iref vdd ibias pwl(0 {20u*(1-rise)} 1u 20u)
rref vdd ibias 1meg
vref vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* one echo and its sequence a channel: vga through 500 ohm, sequence through 50 ohm with 100 ps edges
.subckt channel p n s amp=0 ph=0 sd=0 drive=1
vp psrc 0 dc 0.3 ac {drive*acin/2} sin(0.3 {amp} {fin} 0 0 {ph})
vn nsrc 0 dc 0.3 ac {-drive*acin/2} sin(0.3 {-amp} {fin} 0 0 {ph})
rp psrc p 500
rn nsrc n 500
vs ssrc 0 pulse({slo*vdd} {shi*vdd} {sd} 100p 100p {sper/2-100p} {sper})
rs ssrc s 50
.ends channel

xin0 inp0 inn0 seq0 channel amp={amp0} ph={ph0} sd={sd0} drive={drive0}
xin1 inp1 inn1 seq1 channel amp={amp1} ph={ph1} sd={sd1} drive={drive1}
xin2 inp2 inn2 seq2 channel amp={amp2} ph={ph2} sd={sd2} drive={drive2}
xin3 inp3 inn3 seq3 channel amp={amp3} ph={ph3} sd={sd3} drive={drive3}
xin4 inp4 inn4 seq4 channel amp={amp4} ph={ph4} sd={sd4} drive={drive4}
xin5 inp5 inn5 seq5 channel amp={amp5} ph={ph5} sd={sd5} drive={drive5}
xin6 inp6 inn6 seq6 channel amp={amp6} ph={ph6} sd={sd6} drive={drive6}
xin7 inp7 inn7 seq7 channel amp={amp7} ph={ph7} sd={sd7} drive={drive7}

cadcp outp 0 2p
cadcn outn 0 2p
