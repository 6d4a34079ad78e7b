[library]
cells = ["over"]
