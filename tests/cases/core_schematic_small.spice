* schematic header of the small case, ports in the order the macro uses
.subckt core_small vdd vss in
+ out
.ends core_small
