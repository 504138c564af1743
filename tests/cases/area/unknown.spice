.subckt odd a b
XQ1 a b 0 npn13G2 Nx=1
.ends odd
