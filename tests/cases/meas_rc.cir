* rc lowpass for the wrdata reader tests
V1 in 0 dc 0 ac 1 pulse(0 1 2n 10p 10p 1u 2u)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 20 1meg 10g
wrdata meas_rc_ac.txt v(out) vdb(out) vp(out)

tran 20p 15n 0 20p
wrdata meas_rc_tran.txt v(out) v(in)

noise v(out) V1 dec 20 1meg 10g
setplot noise1
wrdata meas_rc_noise.txt onoise_spectrum
.endc
.end
