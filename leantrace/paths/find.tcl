# Worst paths of one design

@setup

# worst path to each output and from each input to the outputs (not to an open cell output), for
# both launching edges
foreach edge {rise fall} {
    foreach port {@outputs} {
        puts "lean-trace: to $port $edge"
        report_checks -unconstrained -${edge}_from [all_inputs] -to [get_ports $port] \
            -fields {capacitance slew input_pin} -format full -digits 6
    }
    foreach port {@inputs} {
        puts "lean-trace: from $port $edge"
        report_checks -unconstrained -${edge}_from [get_ports $port] -to [all_outputs] \
            -fields {capacitance slew input_pin} -format full -digits 6
    }
}
puts "lean-trace: end"
