[library]
cells = ["under", "plain"]
