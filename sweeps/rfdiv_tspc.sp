* TSPC flop delay against evaluate-stack width, ss, 85 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 85
.option num_threads=1
.param supply=1.71
.param we=2
.param wq=1
.param period=350p

vdd vdd 0 {supply}

* clock and data through kit inverters
vclk clk_src 0 pulse(0 {supply} 0 30p 30p {period/2-30p} {period})
vdat dat_src 0 pulse(0 {supply} {period/8} 30p 30p {2*period-30p} {4*period})
xclk clk_src 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4
xdat dat_src 0 0 vdd vdd d sky130_fd_sc_hd__inv_2

* flop under test
xp1a p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1b a ck p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1a a d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2a b a n2 0 sky130_fd_pr__nfet_01v8 w={we} l=0.15 ad={we*0.29} as={we*0.29} pd={2*(we+0.29)} ps={2*(we+0.29)}
xn2b n2 ck 0 0 sky130_fd_pr__nfet_01v8 w={we} l=0.15 ad={we*0.29} as={we*0.29} pd={2*(we+0.29)} ps={2*(we+0.29)}
xp3 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3a q b n3 0 sky130_fd_pr__nfet_01v8 w={wq} l=0.15 ad={wq*0.29} as={wq*0.29} pd={2*(wq+0.29)} ps={2*(wq+0.29)}
xn3b n3 ck 0 0 sky130_fd_pr__nfet_01v8 w={wq} l=0.15 ad={wq*0.29} as={wq*0.29} pd={2*(wq+0.29)} ps={2*(wq+0.29)}

* load of one stage-1 input and one inverter
xlp1 lp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln1 lp1 q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 lp2 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 lp2 q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
let half = 1.71 / 2
echo "we wq rise_ps fall_ps glitch_v" > build/tables/rfdiv_tspc.txt
foreach evaluate 1 2 3 4
  foreach output 0.5 1 2
    alterparam we = $evaluate
    alterparam wq = $output
    reset
    tran 1p 2.8n
    * q goes high, stays high, falls, stays low, so the hold edge shows the glitch
    meas tran rise_s trig v(ck) val=$&half rise=5 targ v(q) val=$&half rise=1 td=1.4n > /dev/null
    meas tran fall_s trig v(ck) val=$&half rise=7 targ v(q) val=$&half fall=1 td=2.2n > /dev/null
    meas tran qlow min v(q) from=1.9n to=2.15n > /dev/null
    let rise_ps = rise_s * 1e12
    let fall_ps = fall_s * 1e12
    let glitch_v = 1.71 - qlow
    echo "$evaluate $output $&rise_ps $&fall_ps $&glitch_v" >> build/tables/rfdiv_tspc.txt
  end
end
.endc
.end
