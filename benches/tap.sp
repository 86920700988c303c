* BIASTAP: charge drawn through VPW and VNW as each steps 0.3 V further into reverse bias
xtap vdd vss vnw vpw BIASTAP
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 pwl(0 0 1n 0 1.1n -0.3)
vvnw vnw 0 pwl(0 {vdd} 3n {vdd} 3.1n {vdd + 0.3})
.control
set num_threads=1
tran 1p 5n
meas tran qpw integ i(vvpw) from=0.5n to=2.5n
meas tran qnw integ i(vvnw) from=2.5n to=4.5n
let vpw_fc = abs(qpw) * 1e15
let vnw_fc = abs(qnw) * 1e15
echo "vpw_charge_fc = $&vpw_fc"
echo "vnw_charge_fc = $&vnw_fc"
.endc
.end
