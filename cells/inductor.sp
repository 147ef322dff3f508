* source inductor, lumped (off the drawn core)
.subckt inductor a b lval=0.47n scale=1
* scale carries the crossings' spread of l
* series loss for q = 10 at 2 GHz
.param rloss={2*3.14159265*2e9*lval*scale/10}
l1 a mid {lval*scale}
r1 mid b {rloss}
* winding capacitance, split to both ends
c1 a b 4f
c2 a 0 8f
.ends inductor
