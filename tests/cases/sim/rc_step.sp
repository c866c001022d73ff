rc step response over three load capacitors
.include {{source}}
r1 in out {{resistance}}
c1 out 0 {{load0}}
.control
tran 1p 10n
meas tran p0_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
alter c1 = {{load1}}
tran 1p 10n
meas tran p1_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
alter c1 = {{load2}}
tran 1p 10n
meas tran p2_t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
