# Worst paths of one design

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

# worst path to each output and from each input, for both launching edges
foreach edge {rise fall} {
    foreach port {@outputs} {
        puts "lean-trace: to $port $edge"
        report_checks -unconstrained -${edge}_from [all_inputs] -to [get_ports $port] \
            -fields {capacitance slew input_pin} -format full -digits 6
    }
    foreach port {@inputs} {
        puts "lean-trace: from $port $edge"
        report_checks -unconstrained -${edge}_from [get_ports $port] \
            -fields {capacitance slew input_pin} -format full -digits 6
    }
}
puts "lean-trace: end"
