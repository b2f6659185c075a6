# Divider: no LVT PMOS at minimum length

The prescaler was first drawn with `sky130_fd_pr__pfet_01v8_lvt` pull-ups at l = 0.15, and ngspice stopped with "could not find a valid modelname". The kit bins that device from l = 0.35 only, which would make it slower than the standard PMOS at l = 0.15.

The prescaler and the input clock buffer therefore use `sky130_fd_pr__nfet_01v8_lvt` (w of 0.42 or more) for the pull-downs and the standard `sky130_fd_pr__pfet_01v8` for the pull-ups. If you resize the prescaler, keep the LVT devices on the NMOS side.
