farrail model characterisation, pass device and load capacitance
.include corner.sp
.include levels.sp
.include fixture.sp

* the fixture's decoupling held at the 1 mA output, and its bias pin kept at a finite voltage
VLOAD vout 0 dc {vout2} ac 1
RIB ibias 0 100k

* pass device, drain at the 1 mA output, gate swept
VGP gp 0 0
VDP dp 0 {vout2}
XP vin gp dp 0 farrail_pass

.control
dc VGP 0 2 0.005
let ip = i(VDP)
set wr_singlescale
set wr_vecnames
wrdata pass.dat ip

ac lin 1 1e5 1e5
let cload = imag(-i(VLOAD)) / (2 * pi * 1e5)
set numdgt=10
print cload > load.txt
.endc
.end
