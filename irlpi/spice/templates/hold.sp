* irlpi holding resistance of $cell at $corner
.include "$models"
.include "$netlist"
.temp $temperature
.option noinit klu $options
.param level=1
vdd vdd 0 $vdd
vss vss 0 0
vin in 0 'level*$vdd'
xdut $connections $cell
vheld out 0 0
