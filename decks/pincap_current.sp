brwire input capacitance by constant current
* {{label}}
.include header.spice
.include cell.spice
.temp {{temp}}
.option {{options}}

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
iin {{from}} {{to}} pwl(0 0 {{start}} 0 {{on}} {{current}})
rhold {{pin}} {{rail}} 1e12
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
tran {{step}} {{stop}}
meas tran swing_time trig at={{start}} targ v({{pin}}) val={{target}} {{edge}}=1
.endc
.end
