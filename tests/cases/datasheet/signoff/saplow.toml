include = "signoff/saplow.limits.toml"

[[spec]]
name = "clk_ph1r"
figure = "clkgen.t_ph1r_ns"
min = 2.5
max = 4
unit = "ns"
about = "ph1r width"
