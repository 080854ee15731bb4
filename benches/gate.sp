* gigrail gate current: the operating point at the bench's load, for the current that the start clamp and slew assist put into the pass gate
.include cells/gigrail.spice
.include benches/harness.spice
.include benches/supply.spice

* tools/gate_current.py, the post, runs this deck's operating point again and prints the current
* of each pull-up between vdd and the gate other than the mirror's M4
.control
op
let vout = v(out)
let gate_headroom = (v(vdd) - v(xdut.gate)) * 1e3
print vout
print gate_headroom
.endc
.end
