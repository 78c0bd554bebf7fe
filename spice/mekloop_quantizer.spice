* mekloop_quantizer: placeholder until its owner writes it
.subckt mekloop_quantizer
.ends
