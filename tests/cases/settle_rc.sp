* differential RC step, 2 kohm and 1 pF a side, falling by 1 V
VP inp 0 pulse(0.25 -0.25 0 1p 1p 1 2)
VM inm 0 pulse(-0.25 0.25 0 1p 1p 1 2)
RP inp outp 2k
RM inm outn 2k
CP outp 0 1p
CM outn 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 20p 40n 0 20p
let vout = v(outp) - v(outn)
wrdata step.txt vout
.endc
.end
