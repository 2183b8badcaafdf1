* resistor noise into a capacitor, 1 kohm and 1 pF at 27 C
VIN in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.temp 27
.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 1k 10G
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
