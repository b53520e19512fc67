* two bars, each with a floating body node, one in an n-well on vdd and one on the substrate
.subckt pair vdd vss a b c
X1 a b vdd rhigh l=10u w=0.7u
X2 b c vss rhigh l=10u w=0.7u
C1 body_up vdd 8e-15
C2 body_up vss 1e-16
C3 body_down vss 7e-15
C4 body_down vdd 2e-16
C5 body_up body_down 4e-16
C6 body_up a 3e-17
C7 a c 5e-16
Rfloat0 body_up 0 1e15
Rfloat1 body_down 0 1e15
.ends
