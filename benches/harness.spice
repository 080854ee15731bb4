* gigrail testbench harness: reference, trim pins and the 100 pF load; each bench ties sense to out
.param code=16
.param vref=0.6

* reference through its 20 kOhm source
Vref refsrc 0 {vref}
Rref refsrc ref 20k

* trim pins at the digital level through 1 kOhm
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vt4 t4d 0 {vdig*bit4}
Vt3 t3d 0 {vdig*bit3}
Vt2 t2d 0 {vdig*bit2}
Vt1 t1d 0 {vdig*bit1}
Vt0 t0d 0 {vdig*bit0}
Rt4 t4d t4 1k
Rt3 t3d t3 1k
Rt2 t2d t2 1k
Rt1 t1d t1 1k
Rt0 t0d t0 1k

* power-down pin like the trim pins, low unless a bench sets pd; pd_edge starts a 10 ns change to
* the other level, which lasts pd_width
.param pd=0
.param pd_edge=1
.param pd_width=1
Vpd pdd 0 pulse({vdig*pd} {vdig*(1-pd)} {pd_edge} 10n 10n {pd_width} {pd_width+1})
Rpd pdd pd 1k

* The vdd and out paths from the macro's pins to the pass device's sources and drains, as the macro's
* layout script measures them on the drawing: the extraction holds no resistance, so the drop that
* costs dropout is put in series with the pins.
.include build/gds/gigrail.paths.spice
Rvdd_path vdd vdd_pin {r_vdd_path}
Rout_path out_pin out {r_out_path}
xdut ref sense out_pin ib pd t4 t3 t2 t1 t0 vdd_pin 0 gigrail
Cload out 0 100p

* load: demand from v(demand) at 1 V per A; it fades out below about 50 mV so out is never pulled negative
* (tanh is bounded, so the operating point search can't run away through the fade)
Bload out 0 I=v(demand)*0.5*(1+tanh((v(out)-0.05)/0.01))

* The operating point search starts from the working point. With an ideal 10 uA into ib it once
* settled with ib at -4.4 V and the output at 11 mV (a trim read, ff_hot), and once met a nearly
* singular matrix (fs_hot, code 10000). A nodeset only seeds the search, so the point found is
* still a solution of the circuit. A transient with initial conditions (uic) would start from the
* nodeset instead of from rest, so no bench uses them. The seed on the start clamp's hold node
* keeps the search off the held clamp, where Newton starts it: one trim read of a tt sample at
* 5 mA failed every stepping method without it, and ngspice's transient fallback stopped with the
* clamp still holding. hold is xbias.hold in the schematic and xbias_hold in the core's
* extraction, and ngspice ignores, with a warning, the name that the netlist lacks.
.nodeset v(ib)=0.3 v(out)=0.6 v(xdut.xcore.xbias.hold)=1.2 v(xdut.xcore.xbias_hold)=1.2
