* typical corner without the kit
.option seed=1 reltol=1e-4
.temp 27
