[library]
cells = ["under"]
