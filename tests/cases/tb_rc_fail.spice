* a deck that cannot run: unknown subcircuit
* figures: t50
X1 a b nosuchcell
.control
tran 1p 1n
echo "t50 - 1" >> @OUT@
.endc
.end
