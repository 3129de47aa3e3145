transient that stops on timestep too small
* bx has no solution once v(a) passes 0.5 V, so the run aborts near 1.7 ns of 3 ns
v1 in 0 pulse(0 1 1n 10p 10p 1n 2n)
r1 in a 1k
c1 a 0 1p
bx x 0 v = v(a) > 0.5 ? (v(x) > 0.5 ? 0 : 1) : 0
r2 x 0 1k

.control
set num_threads=1
tran 1p 3n
write abort.raw v(a) v(x)
.endc
.end
