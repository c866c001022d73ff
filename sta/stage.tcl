foreach name {STAGE_LIBERTY STAGE_VERILOG STAGE_TOP STAGE_SDC STAGE_SPEF STAGE_DRIVER_INPUT STAGE_DRIVER_OUTPUT} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}

read_liberty $env(STAGE_LIBERTY)
read_verilog $env(STAGE_VERILOG)
link_design $env(STAGE_TOP)
read_sdc $env(STAGE_SDC)

set from u_drv/$env(STAGE_DRIVER_INPUT)
set to u_drv/$env(STAGE_DRIVER_OUTPUT)

puts "== units"
report_units

# until the spef is read the driver sees the receiver pin alone
puts "== lumped"
report_dcalc -from $from -to $to -digits 8

read_spef $env(STAGE_SPEF)

puts "== annotation"
report_parasitic_annotation -report_unannotated

puts "== net"
report_net -digits 8 line

puts "== driver"
report_dcalc -from $from -to $to -digits 8

# the wire is not an arc report_dcalc reports, so its delay and far-end slew come from the paths
puts "== receiver"
report_checks -rise_through u_rcv/A -fields {input_pin slew} -digits 8
report_checks -fall_through u_rcv/A -fields {input_pin slew} -digits 8
