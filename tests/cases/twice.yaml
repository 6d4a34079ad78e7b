cell: small
kit: ihp-sg13g2
bias: {}
targets: {}
bias: {}
devices: {}
