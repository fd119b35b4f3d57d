# Chosen paths of one design, both launching edges

@setup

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
