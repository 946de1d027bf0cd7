include = "tests/cases/datasheet/railfda.limits.toml"

[[spec]]
name = "ratio"
figure = "function.ratio"
min = 1.999
max = 2.001
about = "output over source voltage"
at = {mode = 1}
