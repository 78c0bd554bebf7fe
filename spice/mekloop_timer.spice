* mekloop_timer: placeholder until its owner writes it
.subckt mekloop_timer
.ends
