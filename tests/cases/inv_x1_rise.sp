* INV_X1 output rise at 0.0966 ns input slew and 23.4 fF, written apart from ombra char
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"
xdut a y vdd 0 vdd 0 INV_X1
vdd vdd 0 1.2
* 20 to 80 percent in 0.0966 ns is a full swing in 0.161 ns
va a 0 pulse(1.2 0 0.5n 0.161n 0.161n 5n 12n)
cl y 0 23.4f
.tran 0.5p 3n
.meas tran tin when v(a)=0.6 fall=1
.meas tran tout when v(y)=0.6 rise=1
.meas tran delay param='tout-tin'
.end
