[library]
cells = ["stray"]
