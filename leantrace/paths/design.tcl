# Design, parasitics and ports of a path run

# read the design and its parasitics
read_liberty {@liberty}
read_verilog {@netlist}
link_design @design
read_spef {@spef}
puts "lean-trace: design @design"
puts "lean-trace: units"
report_units

# launch every input at 0 with the stated transition and load every output
set_input_delay 0 [all_inputs]
set_input_transition @slew [all_inputs]
set_load @load [all_outputs]

# every net must carry its parasitics
puts "lean-trace: annotation"
report_parasitic_annotation -report_unannotated
