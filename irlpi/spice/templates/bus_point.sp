$alter
reset
tran $step $stop 0 $max_step
* the last threshold crossing is the delay; the slew spans the thresholds around it
let tnear = $start_seconds
let tfar = $start_seconds
meas tran tclock when v($clock)=$clock_level $clock_edge=1
meas tran tnear when v(n$victim)=$half cross=last
meas tran tnearfirst when v(n$victim)=$first cross=last to=$$&tnear
meas tran tnearsecond when v(n$victim)=$second cross=1 td=$$&tnear
meas tran tfar when v(f$victim)=$half cross=last
meas tran tfarfirst when v(f$victim)=$first cross=last to=$$&tfar
meas tran tfarsecond when v(f$victim)=$second cross=1 td=$$&tfar
meas tran treceiver when v(r$victim)=$receiver_half cross=last
meas tran vnear find v(n$victim) at=$start
meas tran vfar find v(f$victim) at=$start
meas tran vnearclock find v(n$victim) at=$clock_start
meas tran vfarclock find v(f$victim) at=$clock_start
meas tran vfarend find v(f$victim) at=$end
meas tran vend find v(r$victim) at=$end
* the first crossing is read below even in a run that never crossed; such a run fails later
let crossing1 = $start_seconds
$crossings
meas tran extreme $extreme v(r$victim) from=$$&crossing1 to=$end
