* stand-in for vbe_source: a diode of the kit pnp's saturation current and temperature terms
.subckt vbe_source vbe vss
d1 vbe vss vbe_diode
.model vbe_diode d(is=4.8e-18 n=1 xti=5 eg=1.125)
.ends vbe_source
