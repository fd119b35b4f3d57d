# SPEF read check of one net

# read the design
read_liberty {@liberty}
read_verilog {@netlist}
link_design top
read_spef {@spef}

# list the drivers whose nets hold no parasitics, or only some
puts "lean-trace: annotation"
report_parasitic_annotation -report_unannotated
puts "lean-trace: end"
