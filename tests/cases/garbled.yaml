cell: small
kit: ihp-sg13g2
bias: {vdd_v: 3.3
targets: {}
