rc step and ac response of 1 kohm and 1 pF
v1 in 0 pwl(0 0 1f 1) ac 1
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 1p 3n 0 2p
ac dec 10 1e7 1e10
write rc_binary.raw tran1.all ac1.all
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all
.endc
.end
