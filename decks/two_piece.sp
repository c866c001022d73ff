brwire two-piece receiver at the end of an RC chain, driven by a saturated ramp behind a resistance
.option {{options}}

vin in 0 pwl(0 {{v_start}} {{t0}}p {{v_start}} {{t1}}p {{v_end}})
rd in n1 {{rd}}k
{{chain}}

* the receiver: c1 throughout, and c2 - c1 more once the far end is past the threshold
crx1 {{far}} 0 {{c1}}f
crx2 {{far}} hold {{extra}}f
bhold hold 0 v={{limit}}(v({{far}}), {{threshold}})

.control
tran {{step}}p {{stop}}p 0 {{step}}p
meas tran near_delay trig v(in) val={{delay_level}} {{sense}}=1 targ v(n1) val={{delay_level}} {{sense}}=1
meas tran near_transition trig v(n1) val={{first_level}} {{sense}}=1 targ v(n1) val={{last_level}} {{sense}}=1
meas tran far_delay trig v(in) val={{delay_level}} {{sense}}=1 targ v({{far}}) val={{delay_level}} {{sense}}=1
meas tran far_transition trig v({{far}}) val={{first_level}} {{sense}}=1 targ v({{far}}) val={{last_level}} {{sense}}=1
.endc
.end
