# Small configuration for the datasheet tests: limits part
kind = "models"
kit = "sky130"

[[spec]]
name = "access_time"
figure = "read_access.t_access_ns"
max = 3.5
unit = "ns"
at = {temp = [-40, 125]}

[[spec]]
name = "leakage"
figure = "leakage.i_leak_ua"
max = 20
unit = "uA"
corners = ["ff_hot"]
reason = "test"

[[spec]]
name = "leakage_stretch"
figure = "leakage.i_leak_ua"
max = 5
unit = "uA"
stretch = true
corners = ["ff_hot"]
reason = "test"

[[spec]]
name = "model_agreement"
figure = "model.access_error_pct"
max = 15
unit = "%"
corners = ["tt"]
reason = "test"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
