* gigrail loop gain: Middlebrook double injection at the sense line
.include cells/gigrail.spice
.include benches/harness.spice
.param iload=0

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Vdemand demand 0 {iload}

* loop cut: x on the out side, y on the sense side
Vx out x 0
Vinj x y dc 0 ac 1
Iinj 0 y dc 0 ac 0
Vy y sense 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* voltage injection
ac dec 40 10 1g
let vx = v(x)
let vy = v(y)
wrdata loop_v.txt vx vy

* current injection into y
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 10 1g
let ix = -i(vx)
let iy = i(vy)
wrdata loop_i.txt ix iy
.endc
.end
