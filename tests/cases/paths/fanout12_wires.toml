# Written for the fanout12 design, not drawn: 1 um of met1 to each pin, so that the twelve inv_1
# inputs are most of the load of net y, and 10 um on the nets of the outputs z.
design = "fanout12"
low_um = 1
high_um = 10

[[net]]
name = "a"
driver = "a"
trunk_um = 1
branches = [{sink = "u_in/A", um = 1}]

[[net]]
name = "n"
driver = "u_in/Y"
trunk_um = 1
branches = [{sink = "u_gate/A1", um = 1}]

[[net]]
name = "m[0]"
driver = "u_load0/Y"
trunk_um = 1
branches = [{sink = "u_next0/A", um = 1}]

[[net]]
name = "m[1]"
driver = "u_load1/Y"
trunk_um = 1
branches = [{sink = "u_next1/A", um = 1}]

[[net]]
name = "m[2]"
driver = "u_load2/Y"
trunk_um = 1
branches = [{sink = "u_next2/A", um = 1}]

[[net]]
name = "m[3]"
driver = "u_load3/Y"
trunk_um = 1
branches = [{sink = "u_next3/A", um = 1}]

[[net]]
name = "m[4]"
driver = "u_load4/Y"
trunk_um = 1
branches = [{sink = "u_next4/A", um = 1}]

[[net]]
name = "m[5]"
driver = "u_load5/Y"
trunk_um = 1
branches = [{sink = "u_next5/A", um = 1}]

[[net]]
name = "m[6]"
driver = "u_load6/Y"
trunk_um = 1
branches = [{sink = "u_next6/A", um = 1}]

[[net]]
name = "m[7]"
driver = "u_load7/Y"
trunk_um = 1
branches = [{sink = "u_next7/A", um = 1}]

[[net]]
name = "m[8]"
driver = "u_load8/Y"
trunk_um = 1
branches = [{sink = "u_next8/A", um = 1}]

[[net]]
name = "m[9]"
driver = "u_load9/Y"
trunk_um = 1
branches = [{sink = "u_next9/A", um = 1}]

[[net]]
name = "m[10]"
driver = "u_load10/Y"
trunk_um = 1
branches = [{sink = "u_next10/A", um = 1}]

[[net]]
name = "m[11]"
driver = "u_load11/Y"
trunk_um = 1
branches = [{sink = "u_next11/A", um = 1}]

[[net]]
name = "y"
driver = "u_gate/Y"
trunk_um = 1
branches = [{sink = "u_load0/A", um = 1}, {sink = "u_load1/A", um = 1}, {sink = "u_load2/A", um = 1}, {sink = "u_load3/A", um = 1}, {sink = "u_load4/A", um = 1}, {sink = "u_load5/A", um = 1}, {sink = "u_load6/A", um = 1}, {sink = "u_load7/A", um = 1}, {sink = "u_load8/A", um = 1}, {sink = "u_load9/A", um = 1}, {sink = "u_load10/A", um = 1}, {sink = "u_load11/A", um = 1}, {sink = "y", um = 1}]

[[net]]
name = "z[0]"
driver = "u_next0/Y"
trunk_um = 5
branches = [{sink = "z[0]", um = 5}]

[[net]]
name = "z[1]"
driver = "u_next1/Y"
trunk_um = 5
branches = [{sink = "z[1]", um = 5}]

[[net]]
name = "z[2]"
driver = "u_next2/Y"
trunk_um = 5
branches = [{sink = "z[2]", um = 5}]

[[net]]
name = "z[3]"
driver = "u_next3/Y"
trunk_um = 5
branches = [{sink = "z[3]", um = 5}]

[[net]]
name = "z[4]"
driver = "u_next4/Y"
trunk_um = 5
branches = [{sink = "z[4]", um = 5}]

[[net]]
name = "z[5]"
driver = "u_next5/Y"
trunk_um = 5
branches = [{sink = "z[5]", um = 5}]

[[net]]
name = "z[6]"
driver = "u_next6/Y"
trunk_um = 5
branches = [{sink = "z[6]", um = 5}]

[[net]]
name = "z[7]"
driver = "u_next7/Y"
trunk_um = 5
branches = [{sink = "z[7]", um = 5}]

[[net]]
name = "z[8]"
driver = "u_next8/Y"
trunk_um = 5
branches = [{sink = "z[8]", um = 5}]

[[net]]
name = "z[9]"
driver = "u_next9/Y"
trunk_um = 5
branches = [{sink = "z[9]", um = 5}]

[[net]]
name = "z[10]"
driver = "u_next10/Y"
trunk_um = 5
branches = [{sink = "z[10]", um = 5}]

[[net]]
name = "z[11]"
driver = "u_next11/Y"
trunk_um = 5
branches = [{sink = "z[11]", um = 5}]
