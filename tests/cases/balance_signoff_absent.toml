[library]
cells = ["absent"]
