# Reset test saw every output unknown

## What failed

The first reset testbench declared rst_n with an initial value of 0 and counted the sequencer's outputs 1 ns later. All 14 output bits were unknown before the first clock edge, so logic.reset_unknowns read 14.

## Cause

A variable initialised in its declaration takes its value before simulation starts and produces no event. The sequencer's registers are written in `always_ff @(posedge clk or negedge rst_n)`, and an RTL process with an asynchronous reset acts on the falling edge of rst_n, not on its level. With no edge the registers kept their unknown start value until the first clock edge, when the reset branch ran. A gate-level flop with an asynchronous reset is level-sensitive and clears at once, so the sequencer itself was not at fault.

## Fix

Both testbenches now declare rst_n without a value and drive it low at time 0, so it falls from unknown to 0 as a power-on reset does. The reset test then counts no unknown bit before the first clock edge, over four clock edges in reset and in idle after release. tests/test_logic_bench.py keeps a copy of the sequencer with the reset of code removed, which the test must count as 12 unknown bits (four bits at each of three samples).
