* mekloop_bias: placeholder until its owner writes it
.subckt mekloop_bias
.ends
