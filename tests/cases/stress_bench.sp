bench of the stress tests
VDD vdd 0 1.5
VA a 0 0
xdut a y vdd 0 cell
.end
