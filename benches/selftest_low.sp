self-test and forced staircase with a chain offset of -5.5 uA
.param imbalance=-5.5u
.include selftest.inc
.end
