# two corners in the layout of the specification's limits file
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vcm = 0.6}

[[corner]]
name = "ss_hot"            # slow
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vcm = 0.54}

[[spec]]
name = "row"
