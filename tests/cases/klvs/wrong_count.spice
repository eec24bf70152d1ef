* An npn13G2 card with three nets.
.subckt pair C B E
XQ1 C B E npn13G2 Nx=1
.ends pair
