brwire receiver capacitance by charge in the windows of each input edge
* {{label}}
.include header.spice
.include cell.spice
.temp {{temp}}
.option {{options}}

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{vdd}}
vvpwr vpwr 0 {{vdd}}
vin {{input}} 0 pwl(0 0 1 0)
xdut {{connections}} {{cell}}
cload {{output}} 0 {{load}}

.control
{{steps}}
.endc
.end
