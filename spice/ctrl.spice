.subckt ctrl VDD VSS
.ends ctrl
