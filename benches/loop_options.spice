* simulator options of the loop benches and the quantizer stress deck
* KLU, device bypass and no step limit, because the loop runs are the
* project's longest. Bypass alone took a 19-clock run from 57 s to 44 s.
* Gear integration at trtol 1, because with the trapezoidal rule a kit
* flip-flop's latch could flip inside one long step unseen by the truncation
* check. ngspice holds trtol at 1 while XSPICE devices are present; the
* stress deck has none, so it sets trtol itself.
.options klu bypass=1 method=gear trtol=1
