* irlpi aggressor step: $cell driving one $cell input at $corner
.include "$models"
.include "$netlist"
.temp $temperature
.option noinit klu $options
.param $parameters
vdd vdd 0 $vdd
vss vss 0 0
$source
xdriver $driver_connections $cell
xload $load_connections $cell
* both outputs are hinted from the input level: with the input high, klu put the pair's
* operating point at 1e15 V without a warning and the transient stopped on a timestep too small
.nodeset v($output)='$vdd*(1-from_$input)' v($load_output)='$vdd*from_$input'
