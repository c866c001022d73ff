brwire pi review stage
* {{label}}
.include header.spice
.include cells.spice
.temp {{temp}}
.option {{options}}

vvgnd vgnd 0 0
vvpwr vpwr 0 {{vdd}}
vin a 0 pwl(0 0 1 0)
xdrv a vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__buf_8
{{load}}

.control
{{ramp}}
tran {{step}} {{stop}} 0 {{max_step}}
{{delay}}
{{slew}}
.endc
.end
