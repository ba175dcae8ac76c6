stand-in for the weights deck: top, hold and plates as plain capacitors

vsupply vdd 0 1.8
vtop top 0 dc 1 ac 1
vhold hold 0 dc 1
vplate0 plate0 0 0
vplate1 plate1 0 0
vplate2 plate2 0 0
vplate3 plate3 0 0
vplate4 plate4 0 0
vplate5 plate5 0 0
vplate6 plate6 0 0
vplate7 plate7 0 0
vplate8 plate8 0 0
vplate9 plate9 0 0
vplate_ref plate_ref 0 0
vplate_test plate_test 0 0
vsense sense 0 0
ctop top plate9 512f
chold hold 0 500f
cbit0 plate0 hold 1a
cbit3 plate3 hold 10a
cknown known top 10f
vknown known 0 0

.control
let omega = 2 * pi * 1meg
ac lin 1 1meg 1meg
let top_ff = -imag(i(vtop)) / omega * 1e15
echo "top_ff = $&top_ff"
.endc
.end
