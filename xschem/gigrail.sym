v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 120 0 140 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ref dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=sense dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ib dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pd dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=t4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=t3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=t2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=t1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=t0 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {ref} -115 -86 0 0 0.2 0.2 {}
T {sense} -115 -66 0 0 0.2 0.2 {}
T {ib} -115 -46 0 0 0.2 0.2 {}
T {pd} -115 -26 0 0 0.2 0.2 {}
T {t4} -115 -6 0 0 0.2 0.2 {}
T {t3} -115 14 0 0 0.2 0.2 {}
T {t2} -115 34 0 0 0.2 0.2 {}
T {t1} -115 54 0 0 0.2 0.2 {}
T {t0} -115 74 0 0 0.2 0.2 {}
T {out} 115 -6 0 1 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 10 -150 0 0 0.25 0.25 {}
