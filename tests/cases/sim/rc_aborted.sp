rc step response whose second analysis is refused
.include {{source}}
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n
meas tran p0_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
alter c1 = 2p
tran 0 10n
meas tran p1_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
