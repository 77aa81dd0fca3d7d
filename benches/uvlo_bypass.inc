* the supply threshold taken out, so the fixed-supply runs find where the loops themselves
* oscillate; a diagnosis only, never part of the filter
.subckt uvlo vdd vss en enb
ren vdd en 1
renb enb vss 1
.ends uvlo
