[[spec]]
name = "and4a_delay"
figure = "and4a.tpd_ns"
unit = "ns"
