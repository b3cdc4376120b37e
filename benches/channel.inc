* arcrx netlists and the parts that every bench shares

.include ../build/netlist/buffer.spice
.include ../build/netlist/dcloop.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/core.spice
.include ../build/netlist/arcrx.spice

.include parts.inc
