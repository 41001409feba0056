* schematic port order for the merged netlist test
.subckt fanmash_vco IN OUT VDDA VSS
.ends
