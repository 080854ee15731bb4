include = "tests/cases/crossings/limits.toml"

[[bench]]
name = "dropout"
deck = "benches/dropout.sp"
post = "python3 tools/measure.py dropout"

[[spec]]
name = "phase_margin_light"
figure = "loop.phase_margin"
min = 55
unit = "deg"
at = { iload = 0 }
