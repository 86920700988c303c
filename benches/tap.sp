* BIASTAP with its wells at reverse bias: no DC path from VNW or VPW to a supply
xtap vdd vss vnw vpw BIASTAP
vvdd vdd 0 {vdd}
vvss vss 0 0
vvnw vnw 0 {vdd + 0.3}
vvpw vpw 0 -0.3
.control
op
let vnw_pa = abs(i(vvnw)) * 1e12
let vpw_pa = abs(i(vvpw)) * 1e12
echo "vnw_current_pa = $&vnw_pa"
echo "vpw_current_pa = $&vpw_pa"
.endc
.end
