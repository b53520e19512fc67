* a capacitor without a value
.subckt pair vdd vss a b
X1 a b vdd rhigh l=10u w=0.7u
C1 a vss
.ends
