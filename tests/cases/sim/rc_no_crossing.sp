rc step response with an unreachable threshold at the second point
.include {{source}}
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n
meas tran p0_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
alter c1 = 2p
tran 1p 10n
meas tran p1_t50 trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.endc
.end
