* gigrail_comp alone: Miller capacitance Cc from gate to out at 100 kHz
* Rz*Cc puts its zero near 3.5 MHz, so at 100 kHz Rz moves the reading by less than 0.1 %.
xcomp gate out 0 gigrail_comp

* gate and out at their levels in regulation, out at AC ground
Vgate gate 0 dc 0.9 ac 1
Vout out 0 dc 0.6 ac 0

.control
ac lin 1 100k 100k
let cc = imag(-i(vgate)) / (2 * pi * 100e3) * 1e12
print cc
.endc
.end
