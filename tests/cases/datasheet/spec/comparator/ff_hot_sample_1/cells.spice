.subckt comparator inp inn clk swap test q vdd vss
.ends
