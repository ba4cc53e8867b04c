* counters: program and swallow counters of the pulse-swallow divider, with the div retiming flop

.subckt counters vdd vss ck p0 p1 p2 p3 s0 s1 mc div

* clock split
* The div flop gets a buffer of its own so that the data-dependent clock pin load of the
* counter flops cannot move the div edge.
xckdiv ck vss vss vdd vdd ck_div sky130_fd_sc_hd__clkbuf_1 $ one clock pin, smallest input on the prescaler output
xckcount ck vss vss vdd vdd ck_count sky130_fd_sc_hd__clkbuf_2 $ 160 ps at ss into twelve clock pins, nine here
cwire_ck_count ck_count vss 4f $ estimated wire load, nine flops

* program counter, counts p down to 1
xbit0 ck_count q0_n p0 load vss vss vdd vdd q0 q0_n sky130_fd_sc_hd__sdfxbp_1 $ scan input loads p, 375 ps clock to Q at ss
xbit1 ck_count d1 p1 load vss vss vdd vdd q1 q1_n sky130_fd_sc_hd__sdfxbp_1 $ as xbit0
xbit2 ck_count d2 p2 load vss vss vdd vdd q2 q2_n sky130_fd_sc_hd__sdfxbp_1 $ as xbit0
xbit3 ck_count d3 p3 load vss vss vdd vdd q3 q3_n sky130_fd_sc_hd__sdfxbp_1 $ as xbit0

* decrement
xnext1 q1 q0 vss vss vdd vdd d1 sky130_fd_sc_hd__xnor2_1 $ q1 toggles when q0 is low
xborrow2 q0 q1 vss vss vdd vdd borrow2 sky130_fd_sc_hd__nor2_1 $ minimum size, fanout 1
xnext2 q2 borrow2 vss vss vdd vdd d2 sky130_fd_sc_hd__xor2_1 $ minimum size, fanout 1
xborrow3 q0 q1 q2 vss vss vdd vdd borrow3 sky130_fd_sc_hd__nor3_1 $ longest path with xnext3, 820 ps of 1410 at ss
xnext3 q3 borrow3 vss vss vdd vdd d3 sky130_fd_sc_hd__xor2_1 $ minimum size, fanout 1

* terminal count, decoded one state early and registered
xterm q0 q2 q3 q1 vss vss vdd vdd term sky130_fd_sc_hd__nor4b_1 $ state 2, 270 ps at ss
xload ck_count term vss vss vdd vdd load sky130_fd_sc_hd__dfxtp_1 $ drives seven scan enables, _2 is no faster there
cwire_load load vss 3f $ estimated wire load, seven flops

* swallow counter, counts s down to 0 and stops
xswallow0 ck_count sd0 s0 load vss vss vdd vdd sq0 sq0_n sky130_fd_sc_hd__sdfxbp_1 $ as xbit0
xswallow1 ck_count sd1 s1 load vss vss vdd vdd sq1 sq1_n sky130_fd_sc_hd__sdfxbp_1 $ as xbit0
xsnext0 sq1_n sq0 vss vss vdd vdd sd0 sky130_fd_sc_hd__nor2_1 $ minimum size, low bit set only on 2 to 1
xsnext1 sq1_n sq0_n vss vss vdd vdd sd1 sky130_fd_sc_hd__nor2_1 $ minimum size, high bit kept only on 3 to 2

* modulus control
* mc is registered straight from the swallow state so that it settles one clock to Q after ck.
* The prescaler samples it three input periods later.
xany s0 s1 vss vss vdd vdd s_any sky130_fd_sc_hd__or2_1 $ static between loads
xmc ck_count sq1 s_any load vss vss vdd vdd mc sky130_fd_sc_hd__sdfxtp_2 $ drives the prescaler gate pair and its wire

* div retiming, high for the first two prescaler cycles
* first only holds div up, it never raises it, so a stray first at power-up cannot
* give a div edge without a load.
xfirst ck_count load vss vss vdd vdd first sky130_fd_sc_hd__dfxtp_1 $ fanout 1
xdivnext first div load vss vss vdd vdd div_next sky130_fd_sc_hd__a21o_1 $ fanout 1, off the div edge path
xdiv ck_div div_next vss vss vdd vdd div sky130_fd_sc_hd__dfxtp_2 $ sharp edge into the DTC input and its wire

.ends counters
