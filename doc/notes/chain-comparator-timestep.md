# Chain bench stopped in the comparator

## What failed

The first complete chain run at tt stopped at 1.91 µs, during the self-test, with `Timestep too small` on the body node of one comparator input device. It used a 10 ps step limit and the comparator as it stood before its offset resizing (input pair of about 10 µm², short tail).

## Cause

Not isolated. The comparator was resized for its offset budget while this run was going on, with a longer tail and wider latch devices, and the bench's step limit was raised to 20 ps for CPU time. The next run with both changes completed.

## Fix

The chain bench runs at a 20 ps step limit with the resized comparator. At tt it finishes the data and the self-test with no error (code 7, pass). The other corners are covered by the function row in CI.
