* a netlist that names the core but defines another cell
.subckt gigrail_other a b
R1 a b 1k
.ends gigrail_other
