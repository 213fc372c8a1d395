cross-coupled latch, dc operating point
vcc vcc 0 1.2
q1 a b 0 npn_ideal
q2 b a 0 npn_ideal
r1 vcc a 1k
r2 vcc b 1k
.model npn_ideal npn bf=1000 is=1e-15
* no Newton retry, no gmin or source steps, so only the transient op is left
.option noopiter itl1=3 gminsteps=0 srcsteps=0
.control
set num_threads=1
op
print v(a) v(b)
.endc
.end
