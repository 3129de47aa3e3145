five 50 ohm ports on known loads
* each probe source carries the current into its port
vs1 s1 0 dc 0 ac 2
rs1 s1 a1 50
vp1 a1 p1 0
rl1 p1 0 50

vs2 s2 0 dc 0 ac 2
rs2 s2 a2 50
vp2 a2 p2 0
rl2 p2 0 25

vs3 s3 0 dc 0 ac 2
rs3 s3 a3 50
vp3 a3 p3 0
rl3 p3 0 50
cl3 p3 0 40f

* a series resonance at 77 ghz shunts 50 ohm, so the worst point lies inside the band
vs5 s5 0 dc 0 ac 2
rs5 s5 a5 50
vp5 a5 p5 0
rl5 p5 0 50
rr5 p5 r5 50
lr5 r5 c5 2n
cr5 c5 0 2.136f

* a series capacitor mismatches most at the lowest frequency
vs6 s6 0 dc 0 ac 2
rs6 s6 a6 50
vp6 a6 p6 0
cl6 p6 b6 40f
rl6 b6 0 50

.control
set num_threads=1
ac lin 21 67e9 87e9
write s11_loads.raw v(p1) i(vp1) v(p2) i(vp2) v(p3) i(vp3) v(p5) i(vp5) v(p6) i(vp6)
.endc
.end
