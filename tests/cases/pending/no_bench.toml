[[fault]]
name = "glitch_range"
command = "make glitch-test"
says = "range"
