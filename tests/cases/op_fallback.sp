latch whose operating point falls back to a transient op
* the cross-coupled sources leave newton, gmin and source stepping without a solution
b1 x 0 i = -0.5*(1 - tanh(1e3*(v(y) - 0.5)))
b2 y 0 i = -0.5*(1 - tanh(1e3*(v(x) - 0.5)))
r1 x 0 1
r2 y 0 1
c1 x 0 1p
c2 y 0 1p

.control
set num_threads=1
op
print v(x) v(y)
.endc
.end
