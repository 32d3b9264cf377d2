[[spec]]
name = "delay"
figure = "access.tacc_ns"
max = 15
unit = "ns"
about = "read access"

[[spec]]
name = "margin"
figure = "wm.wm_mv"
min = 100
unit = "mV"
about = "write margin"
