* wrdata sample: real vectors from a transient run
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5u 5u
let vout = v(out)
let vin = v(in)
wrdata rc_tran.txt vout vin
.endc
.end
