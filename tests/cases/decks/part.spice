* the included part
V1 a 0 1
R1 a b 1k
