[library]
cells = ["no_net"]
