# Configuration for the datasheet table tests
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 2.0
unit = "us"
stretch = true

[[spec]]
name = "powerdown"
figure = "powerdown.powerdown_ua"
max = 1
unit = "uA"
