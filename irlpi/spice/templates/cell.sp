* irlpi $purpose of $cell at $corner
.include "$models"
.include "$netlist"
.temp $temperature
* sparse 1.3 loses the operating point of these cells under an .ic (nan node
* voltages) where klu solves it
.option noinit $solver $options
.param load=1f storage=0 $parameters
vdd vdd 0 $vdd
vss vss 0 0
$sources
xdut $connections $cell
vload $output load 0
cload load 0 'load'
$initial
