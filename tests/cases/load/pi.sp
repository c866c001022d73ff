hd buf_8 driving a pi, the second simulation of a reduced load
.include header.spice
.include cells.spice
.temp 25
.option {{options}}

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
vin in 0 pwl(0 0 1 0)

xdrv in vgnd vnb vpb vpwr near sky130_fd_sc_hd__buf_8
cnear near 0 {{near}}
rpi near far {{resistance}}
cfar far 0 {{far}}

.control
{{ramp}}
tran {{step}} {{stop}}
{{delay}}
{{transition}}
.endc
.end
