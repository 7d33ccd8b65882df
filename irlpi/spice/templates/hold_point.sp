$alter
reset
dc vheld $rail $pulled $offset
* i(vheld) flows from out through the source, so a pull off the rail gives a current of the opposite sign
let resistance = -($pulled - $rail)/(i(vheld)[1] - i(vheld)[0])
let railcurrent = i(vheld)[0]
print resistance
print railcurrent
