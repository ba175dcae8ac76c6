* stand-in preamplifier: 50 fF to ground on its input
.subckt preamp inp inn
cinput inp 0 50f
.ends
