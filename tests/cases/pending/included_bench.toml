[[bench]]
name = "glitch"
command = "make glitch"
