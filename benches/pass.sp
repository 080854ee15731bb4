* gigrail_pass alone: drain current in dropout, through the measured vdd path
.include build/gds/gigrail_pass.paths.spice

* 0.3 V across the device at the dropout input, the gate at the error amplifier's floor at the corner (vgate)
Vsource source 0 0.888
Rpath source vdd {r_vdd_path}
Vdrain out 0 0.588
Vgate gate 0 {vgate}

xpass gate out vdd gigrail_pass

.control
op
let pass_current = i(vdrain) * 1e3
print pass_current
.endc
.end
