* mekloop_quantizer: three StrongARM comparators, retiming, one-hot decoder, reference matrix and ladder

* Two-pair StrongARM comparator with sampled gates and NAND SR latch
* q is high when (inp - inn) > (refp - refn). The gates track their sources
* while clk is low and are held on their own capacitors while the comparator
* evaluates, so the kickback lands on four floating nodes of equal
* capacitance. Near a threshold both gates of a pair get the same charge and
* the kick cancels within the pair. clkn and clkp open the switches two gate
* delays before clk rises at the comparator, and every internal node is
* precharged to vdd while clk is low, when the SR latch holds the decision.
.subckt mekloop_quantizer_comparator inp inn refp refn clk clkn clkp q vdd vss

* sampling switches
* LVT transmission gates, because the middle taps sit near mid-rail where
* standard devices at ss_cold are both nearly off. With W = 1 um standard
* gates the held references at ss_cold were still 2.4 mV from their taps at
* the end of the track phase. All four gates are alike, so the held nodes
* keep equal capacitance for the kickback to cancel.
xsinp gip clkn inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsipp gip clkp inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinn gin clkn inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsipn gin clkp inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp grp clkn refp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpp grp clkp refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnn grn clkn refn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpn grn clkp refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors
* 50 fF tracks through the switch in a few ns. The common-mode kick on a held
* gate reaches about 0.2 V, which only moves the pair's operating point.
xcip gip vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin gin vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrp grp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn grn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tails
* Each pair has its own tail, so neither pair can steal the other's current
* when its common mode sits at the far end of the ladder. A long device held on
* limits the tail to a few microamps and keeps the clock switch's edge off the
* pair's source.
xla sa vdd ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb sb vdd tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta ta clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb tb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pairs
* LVT NMOS, because at a threshold each pair balances anywhere from 0.55 to
* 1.25 V. An NMOS pair keeps about 0.5 V of gate drive at 0.55 V, while a PMOS
* pair at 1.25 V would have only 0.46 V below a 1.71 V supply, with a PMOS tail
* still to fit. 8 um2 per device, drawn as two 2 um fingers, gives a
* threshold offset sigma of 4.2 to 4.9 mV over 30 samples on the extracted
* layout. The 2.4 um2 minimum gave about 8.7 mV, because each threshold sees
* both pairs and the latch.
x1a pa gip sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
x1b pb grp sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2a pa grn sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2b pb gin sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative latch
* Sized from tools/tables/delay_tau.csv. W = 2 um at L = 0.5 um cuts the
* latch's own offset, and its decision 1 uV from the trip point at ss_cold
* (34 ns on the extracted layout, 14 ns on the schematic) stays inside the
* 78 ns half period.
x3a xa xb pa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
x3b xb xa pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
x4a xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
x4b xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
x5a xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x5b xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x6a pa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
x6b pb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch
* xa falls for a positive decision and sets q. Two inverters on each side
* keep the latch nodes' load independent of the stored state, which would
* otherwise show up as a history-dependent offset.
xbxa1 xa vss vss vdd vdd xab sky130_fd_sc_hd__inv_1
xbxb1 xb vss vss vdd vdd xbb sky130_fd_sc_hd__inv_1
xbxa2 xab vss vss vdd vdd sn sky130_fd_sc_hd__inv_1
xbxb2 xbb vss vss vdd vdd rn sky130_fd_sc_hd__inv_1
xsq sn qn vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xsqn rn q vss vss vdd vdd qn sky130_fd_sc_hd__nand2_1

.ends mekloop_quantizer_comparator


* Retiming flip-flop, on the rising edge of clk
* A static master-slave flip-flop: transmission gates, with a plain inverter
* and a transmission gate closing each latch, so every node is driven at all
* times. The kit's dfxtp_1 held its slave through a clocked-inverter stack
* whose middle node floated, and ngspice let that latch flip inside one long
* time step. The latches' own devices are of minimum size.
.subckt mekloop_quantizer_retime d clk q vdd vss

* local clock phases
* Own inverters, so each flip-flop adds one gate to clkn and none to clkp,
* whose edges time the comparators' sampling switches. They are sized as the
* output stage, because each phase runs through the channel to six gates
* (about 20 fF on the drawn core).
xcbn cb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xcbp cb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn c cb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xcp c cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master, transparent while clk is low
xmin d cb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip d c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfn mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfp mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkn mf c m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkp mf cb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, transparent while clk is high
* The slave's input gate is wider than the rest, because it sets the clock to
* output delay.
xsin mb c s vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xsip mb cb s vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xsfn sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfp sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xskn sf cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xskp sf c s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output
* The drive of dfxtp_1's output stage, for the DAC switch drivers, the
* decoder and about 40 fF of wiring.
xqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mekloop_quantizer_retime


.subckt mekloop_quantizer vinp vinn clk d0 d1 d2 vqp vqn vdd vss

* clock buffers
* The flip-flops take clkn, so they sample on the falling edge of clk. The
* sampling switches open on clkn and clkp, two inverters before clkc starts
* the comparators.
xck1 clk vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_1
xck2 clkn vss vss vdd vdd clkp sky130_fd_sc_hd__clkinv_1
xck3 clkp vss vss vdd vdd clkd sky130_fd_sc_hd__clkinv_1
xck4 clkd vss vss vdd vdd clkc sky130_fd_sc_hd__clkinv_2

* ladder
* Seven res_high_po units of 25 kohm between VQN and VQP draw 4 uA. Each
* unit is two 0.69 um segments in series, folded in the layout so that every
* tap sits on one side of the ladder. The taps carry no decoupling, because
* any capacitance on a tap, to ground or across a unit, lengthens the
* ladder's slowest mode, and a reference must settle within half a clock of
* a code change. The drawn references carry 50 to 90 fF of wiring each, and
* with 50 kohm units the held references at ss_cold were still 2.7 mV from
* their taps at the end of the track phase.
xr1a vqn r1 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr1b r1 t1 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr2a t1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr2b r2 t2 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr3a t2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr3b r3 t3 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr4a t3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr4b r4 t4 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr5a t4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr5b r5 t5 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr6a t5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr6b r6 t6 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr7a t6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=25.48
xr7b r7 vqp vss sky130_fd_pr__res_high_po w=0.69 l=25.48

* comparators
xcl vinp vinn rpl rnl clkc clkn clkp ql vdd vss mekloop_quantizer_comparator
xcm vinp vinn rpm rnm clkc clkn clkp qm vdd vss mekloop_quantizer_comparator
xch vinp vinn rph rnh clkc clkn clkp qh vdd vss mekloop_quantizer_comparator

* retiming flip-flops
xf0 ql clkn d0 vdd vss mekloop_quantizer_retime
xf1 qm clkn d1 vdd vss mekloop_quantizer_retime
xf2 qh clkn d2 vdd vss mekloop_quantizer_retime

* one-hot decoder
* The highest set bit wins, so the four non-thermometer states still give
* exactly one hot line.
xo0 d0 d1 d2 vss vss vdd vdd o0 sky130_fd_sc_hd__nor3_1
xo0n o0 vss vss vdd vdd o0n sky130_fd_sc_hd__inv_1
xn12 d1 d2 vss vss vdd vdd n12 sky130_fd_sc_hd__nor2_1
xo1n d0 n12 vss vss vdd vdd o1n sky130_fd_sc_hd__nand2_1
xo1 o1n vss vss vdd vdd o1 sky130_fd_sc_hd__inv_1
xo2n d2 d1 vss vss vdd vdd o2n sky130_fd_sc_hd__nand2b_1
xo2 o2n vss vss vdd vdd o2 sky130_fd_sc_hd__inv_1
xo3n d2 vss vss vdd vdd o3n sky130_fd_sc_hd__inv_1
xo3 o3n vss vss vdd vdd o3 sky130_fd_sc_hd__inv_1

* switching matrix
* Code k connects the lower comparator to taps k and 7 - k, the middle one to
* k + 2 and 5 - k, and the upper one to k + 4 and 3 - k. LVT devices, because
* at ss_cold both halves of a standard gate are nearly off at the middle taps
* and a 0.6 V step then missed the half-clock settling by about 15 mV.
xmnpl0 rpl o0 vqn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppl0 rpl o0n vqn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnl0 rnl o0 vqp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnl0 rnl o0n vqp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpm0 rpm o0 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppm0 rpm o0n t2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnm0 rnm o0 t5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnm0 rnm o0n t5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph0 rph o0 t4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpph0 rph o0n t4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnh0 rnh o0 t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnh0 rnh o0n t3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmnpl1 rpl o1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppl1 rpl o1n t1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnl1 rnl o1 t6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnl1 rnl o1n t6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpm1 rpm o1 t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppm1 rpm o1n t3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnm1 rnm o1 t4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnm1 rnm o1n t4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph1 rph o1 t5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpph1 rph o1n t5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnh1 rnh o1 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnh1 rnh o1n t2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmnpl2 rpl o2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppl2 rpl o2n t2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnl2 rnl o2 t5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnl2 rnl o2n t5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpm2 rpm o2 t4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppm2 rpm o2n t4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnm2 rnm o2 t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnm2 rnm o2n t3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph2 rph o2 t6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpph2 rph o2n t6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnh2 rnh o2 t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnh2 rnh o2n t1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xmnpl3 rpl o3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppl3 rpl o3n t3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnl3 rnl o3 t4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnl3 rnl o3n t4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpm3 rpm o3 t5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmppm3 rpm o3n t5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnm3 rnm o3 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnm3 rnm o3n t2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnph3 rph o3 vqp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpph3 rph o3n vqp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnnh3 rnh o3 vqn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpnh3 rnh o3n vqn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mekloop_quantizer
