* Known two-pole loop for the Tian post-processor's tests (own case, ideal elements)
* T(s) = g1*Z1 * g2*(Z2 || RL): g1 = g2 = 1 mS, Z1 = 100k || 1.59155n (1 kHz),
* Z2 = 1k || C2 with C2 a parameter, RL = 1 Meg on the load side y.
.param c2=159.155p
G1 0 n1 y 0 1m
R1 n1 0 100k
C1 n1 0 1.59155n
G2 x 0 n1 0 1m
R2 x 0 1k
C2 x 0 {c2}
RL y 0 1meg
Vprb y x dc 0 ac 1
Iprb 0 x dc 0 ac 0
.control
ac dec 40 10 1g
alter Vprb acmag=0
alter Iprb acmag=1
ac dec 40 10 1g
let vx = ac1.v(x)
let vy = ac1.v(y)
let ip = ac2.i(vprb)
wrdata $outfile vx vy ip
.endc
.end
