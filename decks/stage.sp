brwire stage, a cell driving an RC ladder
* {{label}}
.include header.spice
.include cells.spice
.temp {{temp}}
.option {{options}}

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
vin in 0 pwl(0 0 1 0)

{{copies}}

.control
{{steps}}
.endc
.end
