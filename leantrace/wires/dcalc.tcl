# Driver arc and wire delays of one net

# read the design
read_liberty {@liberty}
read_verilog {@netlist}
link_design top
read_spef {@spef}
puts "lean-trace: point @cell @tree @length"
puts "lean-trace: units"
report_units

# Set the input port's arrival to 0 explicitly. OpenSTA 3.1.0 starts an unconstrained input at 0
# anyway, but the sink arrivals must not hang on that default.
set_input_delay 0 [get_ports in]

foreach slew {@slews} {
    set_input_transition $slew [get_ports in]
    puts "lean-trace: slew $slew"

    # report the driver arc, with its pi model and effective capacitance, for both edges
    puts "lean-trace: dcalc"
    report_dcalc -from [get_pins drv/@input] -to [get_pins drv/@output] -digits 6

    # OpenSTA 3.1.0 prints nothing at all for report_dcalc from drv/@output to a sink pin, so the
    # wire delays are read from each sink's path instead. The path must end at the sink's own output
    # port because -to a sink input pin finds no path, and input_pin must be among the fields or
    # the driver and sink input pins are left out of the path.
    foreach {sink port} {@sinks} {
        foreach edge {rise fall} {
            puts "lean-trace: path $edge $sink"
            report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports $port] \
                -fields {capacitance slew input_pin} -format full -digits 6
        }
    }
}
puts "lean-trace: end"
