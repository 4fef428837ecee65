* port order of tiny before place and route
.subckt tiny VDD VSS CLK RST_N D1 D0 Q OUT1 OUT0
.ends tiny
