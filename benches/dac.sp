mekloop DAC switch resistance and unit currents

* supplies and references
vdd vdd 0 {vdd}
vrefp refp 0 1.2
rrefp refp vrefp 50
vrefn refn 0 0.6
rrefn refn vrefn 50

* code through the kit buffer that drives it in the loop
vcode code 0 dc 0
rcode code codeb 100
xbuf codeb 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
cd1 d1 0 1f
cd2 d2 0 1f
vd1 d1 0 0
vd2 d2 0 0

* virtual grounds held at VCM
xdac d0 d1 d2 vrefp vrefn sump sumn vdd 0 mekloop_dac
vsp sump 0 0.9
vsn sumn 0 0.9

.control
* one thread a run, because threads cost a loop run 50% more CPU for 20% less time
set num_threads=1
op
alter vcode dc = 1.8
op

* switch resistance from the drop across each closed switch
let iunit = abs(op1.i(vsp) - op2.i(vsp)) / 2
let ron_p = abs(op1.v(vrefp) - op1.v(xdac.xs0.xp)) / iunit
let ron_n = abs(op2.v(xdac.xs0.xp) - op2.v(vrefn)) / iunit
let unit_ua = iunit * 1e6
echo "ron_vrefp_ohm = $&ron_p"
echo "ron_vrefn_ohm = $&ron_n"
echo "unit_current_ua = $&unit_ua"
.endc
.end
