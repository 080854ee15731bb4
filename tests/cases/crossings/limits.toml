kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "dropout"
figure = "dropout.dropout"
max = 300
unit = "mV"

[[spec]]
name = "iq"
figure = "op.iq"
max = 100
unit = "uA"
corners = ["tt"]
reason = "typical only"
