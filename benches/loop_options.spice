* simulator options of the loop benches and the quantizer stress deck
* KLU, device bypass and no step limit, because the loop runs are the
* project's longest. Bypass alone took a 19-clock run from 57 s to 44 s.
* Gear integration at trtol 1, because with the trapezoidal rule the kit's
* flip-flop could flip inside one long step unseen by the truncation check.
* ngspice holds trtol at 1 while XSPICE devices are present; the stress deck
* has none, so it sets trtol itself.
* chgtol is 50 times the default, so the truncation check stops holding the
* comparators' and flip-flops' femtocoulomb charges to an absolute 10 aC and
* the step grows through a slow decision. The stress deck counts no upset at
* this value and finds its trip point within 0.3 mV of the default's; at
* 1e-12 a flip-flop's slave flipped and the trip point moved by 2 mV.
.options klu bypass=1 method=gear trtol=1 chgtol=5e-13
