[library]
cells = ["short_line"]
