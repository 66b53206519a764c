include = "signoff/choxstack_3v3.limits.toml"

[spice]
reltol = "1e-4"
