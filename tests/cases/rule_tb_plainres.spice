* A plain deck on a cell that holds no repaired device.
xdut a b 0 plainres
va a 0 {vdd}
vb b 0 0
.control
op
print i(va)
.endc
.end
