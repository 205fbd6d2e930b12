* A plain deck on the bridge: the sign-off would load the kit's models first.
xdut vdd vss sump sumn bridge
vsup vdd 0 {vdd}
.control
op
print i(vsup)
.endc
.end
