reset
tran $step $stop 0 $max_step
meas tran tdelay when v($node)=$delay_level $crossing=1
meas tran tfirst when v($node)=$first_level $crossing=1
meas tran tsecond when v($node)=$second_level $crossing=1
