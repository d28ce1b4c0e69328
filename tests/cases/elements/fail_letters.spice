* refused in either view: every element below is a source, a controlled source, an inductor or
* a device without a kit model (one refusal per element line)
.subckt many a b c vss
E1 a vss b vss 2
F1 a vss V1 1
G1 a vss b vss 1m
H1 a vss V1 1k
I1 a vss 1u
V1 b vss 1.8
L1 a b 1n
K1 L1 L2 0.5
Q1 a b vss npnmod
J1 a b vss jmod
S1 a b c vss swmod
W1 a b V1 cswmod
T1 a vss b vss Z0=50 TD=1n
M1 a b vss vss nmos w=1u l=1u
D1 a vss dmod
A1 a b adcmod
U1 a b vss urcmod
.ends
