rc step response at one load corner
.include {{source}}
.lib {{library}} {{corner}}
r1 in out 1k
c1 out 0 {load}
.control
tran 1p 10n
meas tran p0_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
