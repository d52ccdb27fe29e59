rc step for a wrdata sample
v1 in 0 pulse(0 1.8 0.1n 50p 50p 0.4n 1n)
r1 in out 1k
c1 out 0 100f
.control
set wr_singlescale
set wr_vecnames
option numdgt=6
tran 50p 1n
wrdata wrdata_rc.txt v(in) v(out) i(v1)
quit
.endc
.end
