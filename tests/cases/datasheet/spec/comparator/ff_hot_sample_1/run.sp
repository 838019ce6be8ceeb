comparator offset search
.include cells.spice
x1 outp outn clk swap test q vdd vss comparator
.end
