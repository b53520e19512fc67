* a floating node that reaches no rail
.subckt pair vdd vss a b
X1 a b vdd rhigh l=10u w=0.7u
C1 lost a 1e-16
.ends
