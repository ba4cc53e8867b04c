* Kit cell delays for the counters
.include header.spice
.include cells.spice
.option num_threads=1

vsup vdd 0 {vdd}
.param tedge=40p

* 500 MHz clock behind a kit inverter
vclk clkraw 0 pulse({vdd} 0 1n {tedge} {tedge} 0.96n 2n)
xclkinv clkraw 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* clock to Q, fanout of two inverters, toggling
xff1 clk d1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xfb1 q1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xld1 q1 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_1

xff2 clk q2n 0 0 vdd vdd q2 q2n sky130_fd_sc_hd__dfxbp_1
xld2a q2 0 0 vdd vdd nc2a sky130_fd_sc_hd__inv_1
xld2b q2 0 0 vdd vdd nc2b sky130_fd_sc_hd__inv_1

xff3 clk q3n 0 0 0 0 vdd vdd q3 q3n sky130_fd_sc_hd__sdfxbp_1
xld3a q3 0 0 vdd vdd nc3a sky130_fd_sc_hd__inv_1
xld3b q3 0 0 vdd vdd nc3b sky130_fd_sc_hd__inv_1

* clock to Q into eight scan-enable pins
xff4 clk d4 0 0 vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xfb4 q4 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
xld4 clk 0 0 q4 0 0 vdd vdd l4q1 l4qn1 sky130_fd_sc_hd__sdfxbp_1 m=8

xff5 clk d5 0 0 vdd vdd q5 sky130_fd_sc_hd__dfxtp_2
xfb5 q5 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
xld5 clk 0 0 q5 0 0 vdd vdd l5q1 l5qn1 sky130_fd_sc_hd__sdfxbp_1 m=8

xff6 clk d6 0 0 vdd vdd q6 sky130_fd_sc_hd__dfxtp_4
xfb6 q6 0 0 vdd vdd d6 sky130_fd_sc_hd__inv_1
xld6 clk 0 0 q6 0 0 vdd vdd l6q1 l6qn1 sky130_fd_sc_hd__sdfxbp_1 m=8

* gates driven by a toggling flop, fanout of two inverters
xgnor3 q1 0 0 0 0 vdd vdd gnor3 sky130_fd_sc_hd__nor3_1
xgxor q1 vdd 0 0 vdd vdd gxor sky130_fd_sc_hd__xor2_1
xgnor4b q1 0 0 vdd 0 0 vdd vdd gnor4b sky130_fd_sc_hd__nor4b_1
xgand q1 vdd 0 0 vdd vdd gand sky130_fd_sc_hd__and2_1
xgmux 0 vdd q1 0 0 vdd vdd gmux sky130_fd_sc_hd__mux2_1
xlg1 gnor3 0 0 vdd vdd ng1 sky130_fd_sc_hd__inv_1 m=2
xlg2 gxor 0 0 vdd vdd ng2 sky130_fd_sc_hd__inv_1 m=2
xlg3 gnor4b 0 0 vdd vdd ng3 sky130_fd_sc_hd__inv_1 m=2
xlg4 gand 0 0 vdd vdd ng4 sky130_fd_sc_hd__inv_1 m=2
xlg5 gmux 0 0 vdd vdd ng5 sky130_fd_sc_hd__inv_1 m=2

* clock buffers into twelve flop clock pins
xcb2 clk 0 0 vdd vdd cb2 sky130_fd_sc_hd__clkbuf_2
xcl2 cb2 0 0 0 0 0 vdd vdd c2q c2qn sky130_fd_sc_hd__sdfxbp_1 m=12
xcb4 clk 0 0 vdd vdd cb4 sky130_fd_sc_hd__clkbuf_4
xcl4 cb4 0 0 0 0 0 vdd vdd c4q c4qn sky130_fd_sc_hd__sdfxbp_1 m=12

* setup of the scan flop, D rising and SCE rising
.param tcap=5n
.param tdly=60p
vsd1 sd1 0 pulse(0 {vdd} {tcap-tdly+150p} {tedge} {tedge} 1.2n 4n)
vsd2 sd2 0 pulse(0 {vdd} {tcap-tdly+100p} {tedge} {tedge} 1.2n 4n)
vsd3 sd3 0 pulse(0 {vdd} {tcap-tdly+75p} {tedge} {tedge} 1.2n 4n)
vsd4 sd4 0 pulse(0 {vdd} {tcap-tdly+50p} {tedge} {tedge} 1.2n 4n)
vsd5 sd5 0 pulse(0 {vdd} {tcap-tdly+25p} {tedge} {tedge} 1.2n 4n)
vsd6 sd6 0 pulse(0 {vdd} {tcap-tdly+0p} {tedge} {tedge} 1.2n 4n)
vsd7 sd7 0 pulse(0 {vdd} {tcap-tdly+-50p} {tedge} {tedge} 1.2n 4n)
vsd8 sd8 0 pulse(0 {vdd} {tcap-tdly+-100p} {tedge} {tedge} 1.2n 4n)
xbd1 sd1 0 0 vdd vdd bd1 sky130_fd_sc_hd__buf_1
xbd2 sd2 0 0 vdd vdd bd2 sky130_fd_sc_hd__buf_1
xbd3 sd3 0 0 vdd vdd bd3 sky130_fd_sc_hd__buf_1
xbd4 sd4 0 0 vdd vdd bd4 sky130_fd_sc_hd__buf_1
xbd5 sd5 0 0 vdd vdd bd5 sky130_fd_sc_hd__buf_1
xbd6 sd6 0 0 vdd vdd bd6 sky130_fd_sc_hd__buf_1
xbd7 sd7 0 0 vdd vdd bd7 sky130_fd_sc_hd__buf_1
xbd8 sd8 0 0 vdd vdd bd8 sky130_fd_sc_hd__buf_1
xsd1 clk bd1 0 0 0 0 vdd vdd sq1 sqn1 sky130_fd_sc_hd__sdfxbp_1
xsd2 clk bd2 0 0 0 0 vdd vdd sq2 sqn2 sky130_fd_sc_hd__sdfxbp_1
xsd3 clk bd3 0 0 0 0 vdd vdd sq3 sqn3 sky130_fd_sc_hd__sdfxbp_1
xsd4 clk bd4 0 0 0 0 vdd vdd sq4 sqn4 sky130_fd_sc_hd__sdfxbp_1
xsd5 clk bd5 0 0 0 0 vdd vdd sq5 sqn5 sky130_fd_sc_hd__sdfxbp_1
xsd6 clk bd6 0 0 0 0 vdd vdd sq6 sqn6 sky130_fd_sc_hd__sdfxbp_1
xsd7 clk bd7 0 0 0 0 vdd vdd sq7 sqn7 sky130_fd_sc_hd__sdfxbp_1
xsd8 clk bd8 0 0 0 0 vdd vdd sq8 sqn8 sky130_fd_sc_hd__sdfxbp_1
xse1 clk 0 vdd bd1 0 0 vdd vdd eq1 eqn1 sky130_fd_sc_hd__sdfxbp_1
xse2 clk 0 vdd bd2 0 0 vdd vdd eq2 eqn2 sky130_fd_sc_hd__sdfxbp_1
xse3 clk 0 vdd bd3 0 0 vdd vdd eq3 eqn3 sky130_fd_sc_hd__sdfxbp_1
xse4 clk 0 vdd bd4 0 0 vdd vdd eq4 eqn4 sky130_fd_sc_hd__sdfxbp_1
xse5 clk 0 vdd bd5 0 0 vdd vdd eq5 eqn5 sky130_fd_sc_hd__sdfxbp_1
xse6 clk 0 vdd bd6 0 0 vdd vdd eq6 eqn6 sky130_fd_sc_hd__sdfxbp_1
xse7 clk 0 vdd bd7 0 0 vdd vdd eq7 eqn7 sky130_fd_sc_hd__sdfxbp_1
xse8 clk 0 vdd bd8 0 0 vdd vdd eq8 eqn8 sky130_fd_sc_hd__sdfxbp_1

.control
set num_threads=1
tran 1p 11n
let half = vdd/2

* clock to Q, rise and fall (ps)
foreach q q1 q2 q3 q4 q5 q6
  meas tran tr when v($q)=half rise=2
  meas tran tf when v($q)=half fall=2
  let tq = tr
  meas tran cr when v(clk)=half rise=1 td=tq-1.8n
  let dr = (tr - cr)*1e12
  let tq = tf
  meas tran cf when v(clk)=half rise=1 td=tq-1.8n
  let df = (tf - cf)*1e12
  echo "clk_to_$q = $&dr $&df"
end

* clock buffers, rise and fall (ps)
meas tran cr when v(clk)=half rise=2
meas tran cf when v(clk)=half fall=2
foreach b cb2 cb4
  meas tran br when v($b)=half rise=1 td=cr
  meas tran bf when v($b)=half fall=1 td=cf
  let dr = (br - cr)*1e12
  let df = (bf - cf)*1e12
  echo "delay_$b = $&dr $&df"
end

* gate delays from q1 (ps)
meas tran sr when v(q1)=half rise=2
meas tran sf when v(q1)=half fall=2
foreach g gnor3 gxor gnor4b gand gmux
  meas tran gr when v($g)=half cross=1 td=sr
  meas tran gf when v($g)=half cross=1 td=sf
  let dg = (gr - sr)*1e12
  let dh = (gf - sf)*1e12
  echo "delay_$g = $&dg $&dh"
end

* capture at 5 ns, setup margin of D and SCE (ps, q high = captured)
meas tran tc5 when v(clk)=half rise=3
foreach k 1 2 3 4 5 6 7 8
  meas tran ta when v(bd$k)=half rise=1
  let su = (tc5 - ta)*1e12
  meas tran vq find v(sq$k) at=6.3n
  meas tran ve find v(eq$k) at=6.3n
  echo "setup_$k = $&su d_q=$&vq sce_q=$&ve"
end
.endc
.end
