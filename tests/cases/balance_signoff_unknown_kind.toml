[library]
cells = ["unknown_kind"]
