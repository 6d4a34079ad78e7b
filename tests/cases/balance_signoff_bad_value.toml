[library]
cells = ["bad_value"]
