latch whose operating point is rescued by source stepping
* the sources scale with vdd, so source stepping converges after gmin stepping fails
v1 vdd 0 1
b1 x 0 i = -v(vdd)*0.5*(1 - tanh(1e3*(v(y) - 0.5)))
b2 y 0 i = -v(vdd)*0.5*(1 - tanh(1e3*(v(x) - 0.5)))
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
