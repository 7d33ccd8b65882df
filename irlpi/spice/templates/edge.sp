$alter
reset
tran $step $stop 0 $max_step
meas tran tin when v($related)=$input_level $input_edge=1
meas tran tout when v($pin)=$output_level $output_edge=1
meas tran tlower when v($pin)=$lower_level $output_edge=1
meas tran tupper when v($pin)=$upper_level $output_edge=1
meas tran vstart find v($pin) at=$start
meas tran vend find v($pin) at=$end
meas tran supply integ i(vdd) from=$start to=$end
meas tran loaded integ i(vload) from=$start to=$end
$samples
