# mpclk logic: the reference clock's period as the constraints set it

read_db $::env(FLOW_RESULTS)/1_synth.odb
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(MPCLK_ROOT)/flow/constraint.sdc
puts "clk_ref_period_ps = [get_property [get_clocks clk_ref] period]"
