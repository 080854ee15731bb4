* a bench with its own load and no macro
R1 out 0 1k
I1 0 out 1m
.control
op
.endc
.end
