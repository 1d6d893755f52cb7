[[fault]]
patch = "tests/faults/filter_cut.patch"
fails = "lvs"

[[fault]]
name = "glitch_range"
command = "make glitch-test"
says = "range"

[[bench]]
name = "glitch"
command = "make glitch"
