order 2 ladder behind a driver resistance, driven by a saturated ramp
vin in 0 pwl(0 0 {{ramp}}p 1)
rd in n1 {{rd}}k
c1 n1 0 {{c1}}f
r1 n1 n2 {{r1}}k
c2 n2 0 {{c2}}f
r2 n2 n3 {{r2}}k
c3 n3 0 {{c3}}f
.control
tran {{step}}p {{stop}}p 0 {{step}}p
meas tran dp_delay trig v(in) val=0.5 rise=1 targ v(n1) val=0.5 rise=1
meas tran dp_transition trig v(n1) val=0.2 rise=1 targ v(n1) val=0.8 rise=1
.endc
.end
