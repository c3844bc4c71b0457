* skamix_meas test input: run in tests/cases as `ngspice -b meas_rc.sp`; writes meas_rc_ac.dat, meas_rc_tran.dat, meas_rc_noise.dat
* RC low pass R = 1k, C = 100n (corner 1591.55 Hz); sine branch for tone, step branch for settling
V1 in 0 dc 0 ac 1 sin(0 1 1k)
R1 in out 1k
C1 out 0 100n
V2 step 0 pwl(0 0 1n 1)
R2 step stepout 1k
C2 stepout 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 5 10 1meg
wrdata meas_rc_ac.dat v(out) mag(v(out)) v(in)
tran 5u 4m 0 5u
wrdata meas_rc_tran.dat v(out) v(in) v(stepout)
noise v(out) V1 dec 20 1 1g
setplot noise1
wrdata meas_rc_noise.dat onoise_spectrum
.endc
.end
