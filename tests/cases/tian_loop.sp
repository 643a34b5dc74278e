* tian_loop.sp   known two-pole loop for the phase-margin measure
* Forward gain 1000 with poles at 1 kHz and 1 MHz from node y to the
* output, unity feedback back to x. The probe is Tian's pair.
.param sw=0
vi x y dc 0 ac {1-sw}
ii 0 x dc 0 ac {sw}
e1 p1 0 0 y 1000
r1 p1 p2 1k
c1 p2 0 {1/(2*3.14159265358979*1e3*1e3)}
e2 p3 0 p2 0 1
r2 p3 out 1k
c2 out 0 {1/(2*3.14159265358979*1e6*1e3)}
rload out x 1m
.control

set wr_vecnames=false
ac dec 50 10 100meg
let v1 = v(x)
let i1 = i(vi)
alterparam sw=1
reset
ac dec 50 10 100meg
let v2 = v(x)
let i2 = i(vi)
let v1 = ac1.v1
let i1 = ac1.i1
wrdata tian_loop.dat re(v1) im(v1) re(i1) im(i1) re(v2) im(v2) re(i2) im(i2)
.endc
.end
