include = "tests/cases/pending/included_bench.toml"

[[fault]]
patch = "tests/faults/filter_cut.patch"
fails = "lvs"
