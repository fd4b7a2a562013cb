# a kit that no model rule knows

corners = ["tt"]

[[kit]]
name = "nokit"
limits = "signoff/flash5_sg13g2.limits.toml"
configuration = "signoff/flash5_sg13g2.toml"

[[candidate]]
name = "load"
kit = "nokit"
netlists = ["tests/cases/study/load.spice"]

[[bench]]
name = "current"
deck = { nokit = "tests/cases/study/current.sp" }
corners = ["tt"]
samples = 0
candidates = ["load"]
