# Test record for tests/test_sizing.py and tests/test_xschem.py; schematic: small.sch.
cell: small
kit: ihp-sg13g2
bias:
  vdd_v: 3.3
  i_tail_ma: 2
targets:
  rl_ohm: 900
  c_pf: 1.0
devices:
  q:
    model: npn13G2
    Nx: 2
    instances: [Q1, Q2]
  rl:
    model: rppd
    w_um: 2.0
    l_um: 6.675
    b: 0
    target: rl_ohm
    instances: [R1]
  rd:
    model: rppd
    w_um: 4.0
    l_um: 2.935
    b: 0
    instances: [R2]
  c:
    model: cap_cmim
    w_um: 25.77
    l_um: 25.77
    target: c_pf
    instances: [C1]
  cd:
    model: cap_cmim
    w_um: 10.0
    l_um: 20.0
    instances: [C2]
