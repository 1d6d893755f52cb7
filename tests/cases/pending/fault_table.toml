[fault]
name = "glitch_range"

[[bench]]
name = "glitch"
