* gigrail_core alone: supply current with Ib, the pass device as its load and the loop closed at DC
.include cells/gigrail_pass.spice

.include benches/supply.spice
Vcore vdd vcore 0

* reference through its 20 kOhm source
Vref refsrc 0 0.6
Rref refsrc ref 20k

* trim pins at mid-scale through 1 kOhm
Vhigh high 0 {vdig}
Rt4 high t4 1k
Rt3 0 t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0 1k

* powered up
Rpd 0 pd 1k

xcore ref sense gate ib pd t4 t3 t2 t1 t0 vcore 0 gigrail_core
xpass gate out vdd gigrail_pass
Rbleed out 0 12k
Cout out 0 150p

.control
op
let vout = v(out)
let core_current = (i(vcore) + @iib[dc]) * 1e6
let gate_below_vdd = (v(vdd) - v(gate)) * 1e3
print vout
print core_current
print gate_below_vdd
.endc
.end
