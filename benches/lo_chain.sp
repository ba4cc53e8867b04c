* lo chain: oscillator tank into the LO buffer, prescaler and counters as synth_top wires them
.include header.spice
.include cells.spice

.option num_threads=1 method=trap

.param band=8 vtune_lock=0.71 vpin={2*vbg} tstop=150n steps=50
.csparam stop_time={tstop}
.csparam steps_per_cycle={steps}

* supply, bandgap behind 1 k and enable
vsup vdd 0 {vdd}
vbgs bg_src 0 dc {vbg}
rbg bg_src vbg 1k
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* bias block, its other outputs held in diodes as their consumers would
xbias vdd 0 en vbg ibn ibp icp idtc bias
xload_ibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_icp icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_idtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LDO
xldo vdd 0 vbg ibn en vreg ldo

* vreg hold
* The LDO follows the running oscillator's current over microseconds, so vreg is held at the
* LDO's operating point through 10 mohm for the transient, as in the start bench.
vpin pin 0 dc {vpin}
spin vreg pin pin_control 0 pin_switch
vpin_control pin_control 0 pwl(0 0 10p 1)
.model pin_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e13

* tuning voltage through the filter's R3
vtune_src filter_out 0 {vtune_lock}
xr3 filter_out vtune 0 sky130_fd_pr__res_high_po w=1.41 l=3.1

* band and ratio controls through kit buffers
* Ratio 30 is p 7 and s 2.
vbit0 logic_b0 0 {vdd*(band - 2*floor(band/2))}
vbit1 logic_b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vbit2 logic_b2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vbit3 logic_b3 0 {vdd*floor(band/8)}
xbuf_b0 logic_b0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 logic_b1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 logic_b2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 logic_b3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vhigh logic_high 0 {vdd}
xbuf_p0 logic_high 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_p1 logic_high 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_p2 logic_high 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_p3 0 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbuf_s0 0 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbuf_s1 logic_high 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

* oscillator and coil
xvco vdd vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil

* buffer, prescaler and counters
xlo vdd 0 outp outn lop lon ck lo_buffer
xpre vdd 0 ck mc pout prescaler
xcount vdd 0 pout p0 p1 p2 p3 s0 s1 mc div counters

* loads: the LO's 150 fF a side, the DTC input on div
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xdtc_in div 0 0 vdd vdd dtc_in sky130_fd_sc_hd__inv_2
cwire_div div 0 5f

* start-up kick, about 40 mV across the tank
ikick outp outn pulse(0 1m 0.1n 20p 20p 100p 1)

.control
set num_threads=1
op
let vreg_op = v(vreg)
set vreg_op = "$&vreg_op"
echo "vreg_v = $&vreg_op"
alterparam vpin = $vreg_op
reset

* steps a cycle at the top of the channels
let step = 1 / (2.4835e9 * steps_per_cycle)
let stop = stop_time
save outp outn ck lop lon pout div vreg
tran $&step $&stop 0 $&step
let tank = v(outp) - v(outn)
wrdata lo_chain.txt tank v(ck) v(lop) v(lon) v(pout) v(div)
let supply = @vsup[dc]
echo "supply_v = $&supply"
.endc

.end
