[[fault]
patch = 1
