* wrdata sample: complex and real vectors from an AC run
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.15494n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 2 10 10k
let vout = v(out)
let vdb = db(v(out))
wrdata rc_ac.txt vout vdb
.endc
.end
