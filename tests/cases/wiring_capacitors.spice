* capacitors for tests/test_wiring.py
.subckt GARBLED_X1 A Y VDD VSS VNW VPW
X0 VSS A Y VPW sg13_lv_nmos w=0.37u l=0.13u
C0 A Y 3.4e-16
C1 Y VSS 0.2x
.ends GARBLED_X1
.subckt BARE_X1 A Y VDD VSS VNW VPW
X0 VSS A Y VPW sg13_lv_nmos w=0.37u l=0.13u
C0 A VSS 3.4e-16
.ends BARE_X1
.subckt SCALED_X1 A Y VDD VSS VNW VPW
C0 A Y 0.25f
C1 Y VSS 1e-15
C2 VDD Y
+ 500a
C3 VSS VDD 7f
.ends SCALED_X1
