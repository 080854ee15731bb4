* double injection on a behavioural three-pole loop
.subckt driver y x
eamp n1 0 y 0 -1000
r1 n1 n2 1k
c1 n2 0 159.15494n
e2 n4 0 n2 0 1
r2 n4 n5 1k
c2 n5 0 53.051648p
ebuf n3 0 n5 0 1
rs n3 x 200
cl x 0 79.577472p
.ends
.subckt sense y
rin y 0 1k
cin y 0 159.15494p
.ends

* The cut is at the amplifier input: x is the driven side, y feeds the amplifier.

* voltage injection
xdv yv xv driver
xsv yv sense
vinj yv xv dc 0 ac 1

* current injection
xdi yi xi driver
xsi yi sense
* i(vmx) and i(vmy) flow from the cut into x and into y
vmx c xi 0
vmy c yi 0
iinj 0 c dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 1 100meg
let vx = v(xv)
let vy = v(yv)
let ix = i(vmx)
let iy = i(vmy)
wrdata loop_v.txt vx vy
wrdata loop_i.txt ix iy
.endc
.end
