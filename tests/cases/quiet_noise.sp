stand-in for the noise deck: a top-plate copy with its sensor and preamplifier

.param cs=1193f

.subckt plate_load top vdd
rtop top 0 1t
rhold hold 0 1t
chold hold 0 500f
csensor top 0 {cs}
xpreamp top hold preamp
.ends
xload load_top vdd plate_load
iload 0 load_top dc 0 ac 1u

.control
ac lin 1 1meg 1meg
.endc
.end
