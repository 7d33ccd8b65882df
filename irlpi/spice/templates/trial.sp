$alter
reset
tran $step $stop 0 $max_step
meas tran tref when v($reference)=$reference_level $reference_edge=1 td=$start
meas tran tlast when v($pin)=$output_level cross=last td=$start
meas tran tfirst when v($pin)=$output_level rise=1 td=$start
meas tran vstart find v($pin) at=$start
meas tran vend find v($pin) at=$end
meas tran vmax max v($pin) from=$start to=$end
meas tran vmin min v($pin) from=$start to=$end
