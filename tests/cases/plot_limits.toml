# rows in the layout of the specification's limits file
kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 66.5
max = 69.5            # both bounds

[[spec]]
name = "overshoot"
figure = "step.overshoot_pct"
# max = 9
max = 5

[[spec]]
name = "function_typical"
figure = "channel.pulse_dbohm"
corners = ["tt"]
