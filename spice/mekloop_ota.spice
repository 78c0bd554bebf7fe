* mekloop_ota: placeholder until its owner writes it
.subckt mekloop_ota
.ends
