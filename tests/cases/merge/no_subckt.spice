* no subcircuit line
X1 a b vdd rhigh l=10u w=0.7u
C1 a vss 1e-16
