$alter
reset
tran $step $stop 0 $max_step
meas tran vstart find v($pin) at=$start
meas tran vend find v($pin) at=$stop
