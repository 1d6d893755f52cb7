[[fault]]
name = "glitch_range"

[[bench]]
command = "make glitch"
