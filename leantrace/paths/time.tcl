# Chosen paths of one design, both launching edges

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

# Pin each path down with -through at every cell pin on it, so both edges time the same cells.
foreach {name start pins end} {@paths} {
    set through {}
    foreach pin $pins {
        lappend through -through [get_pins $pin]
    }
    foreach edge {rise fall} {
        puts "lean-trace: path $name $edge"
        report_checks -unconstrained -${edge}_from [get_ports $start] {*}$through -to [get_ports $end] \
            -fields {capacitance slew input_pin} -format full -digits 6
    }
}
puts "lean-trace: end"
