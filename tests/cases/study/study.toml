# One resistor on ihp-sg13g2 at tt, whose model load takes under a second, and a deck that
# ngspice rejects.

corners = ["tt"]

[[kit]]
name = "ihp-sg13g2"
limits = "signoff/flash5_sg13g2.limits.toml"
configuration = "signoff/flash5_sg13g2.toml"

[[candidate]]
name = "load"
kit = "ihp-sg13g2"
netlists = ["tests/cases/study/load.spice"]

[[candidate]]
name = "absent"
kit = "ihp-sg13g2"
netlists = ["tests/cases/study/absent.spice"]

[[bench]]
name = "current"
deck = { ihp-sg13g2 = "tests/cases/study/current.sp" }
corners = ["tt"]
samples = 0
candidates = ["load", "absent"]

[[bench]]
name = "broken"
deck = { ihp-sg13g2 = "tests/cases/study/syntax_error.sp" }
corners = ["tt"]
samples = 0
candidates = ["load"]

[[bench]]
name = "rooted"
deck = { ihp-sg13g2 = "tests/cases/study/rooted.sp" }
corners = ["tt"]
samples = 0
candidates = ["load"]
