$alter
reset
tran $step $stop 0 $max_step
meas tran charge integ i(v$pin) from=$start to=$end
meas tran supply integ i(vdd) from=$start to=$end
meas tran vstart find v($output) at=$start
meas tran vend find v($output) at=$end
