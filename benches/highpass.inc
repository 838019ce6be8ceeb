* the including deck has run loop_gain.inc and reads loop_hp, where the loop leaves the signal 3 dB below its gain
let loop_return = mag(1 + t)
meas ac loop_hp when loop_return=1.41421356 fall=1
