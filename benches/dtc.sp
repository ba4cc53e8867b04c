* dtc testbench: delay versus code, bow, repeatability and power
.include header.spice
.include cells.spice

* supplies
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* divider output stand-in, 80 MHz, high for 2 ns (the shortest the counters give)
vdiv div_src 0 pulse(0 {vdd} 2n 50p 50p 2n 12.5n)
xdrv1 div_src 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_2
xdrv2 div_b 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

* code sequence
* One code per divider edge, changing 6 ns before the edge: a code-0 warm-up edge, the
* 33-code grid, the ten single bits, then 0, 1023, 0, 1023 again.
vc0 code0 0 pwl(
+ 0 0 221n 0 221.1n {vdd} 433.5n {vdd} 433.6n 0 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0
+ 583.5n 0 583.6n {vdd})
vc1 code1 0 pwl(
+ 0 0 221n 0 221.1n {vdd} 421n {vdd} 421.1n 0 433.5n 0 433.6n {vdd} 446n {vdd} 446.1n 0
+ 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0 583.6n {vdd})
vc2 code2 0 pwl(
+ 0 0 221n 0 221.1n {vdd} 421n {vdd} 421.1n 0 446n 0 446.1n {vdd} 458.5n {vdd} 458.6n 0
+ 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0 583.6n {vdd})
vc3 code3 0 pwl(
+ 0 0 221n 0 221.1n {vdd} 421n {vdd} 421.1n 0 458.5n 0 458.6n {vdd} 471n {vdd} 471.1n 0
+ 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0 583.6n {vdd})
vc4 code4 0 pwl(
+ 0 0 221n 0 221.1n {vdd} 421n {vdd} 421.1n 0 471n 0 471.1n {vdd} 483.5n {vdd} 483.6n 0
+ 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0 583.6n {vdd})
vc5 code5 0 pwl(
+ 0 0 21n 0 21.1n {vdd} 33.5n {vdd} 33.6n 0 46n 0 46.1n {vdd} 58.5n {vdd} 58.6n 0 71n 0
+ 71.1n {vdd} 83.5n {vdd} 83.6n 0 96n 0 96.1n {vdd} 108.5n {vdd} 108.6n 0 121n 0
+ 121.1n {vdd} 133.5n {vdd} 133.6n 0 146n 0 146.1n {vdd} 158.5n {vdd} 158.6n 0 171n 0
+ 171.1n {vdd} 183.5n {vdd} 183.6n 0 196n 0 196.1n {vdd} 208.5n {vdd} 208.6n 0 233.5n 0
+ 233.6n {vdd} 246n {vdd} 246.1n 0 258.5n 0 258.6n {vdd} 271n {vdd} 271.1n 0 283.5n 0
+ 283.6n {vdd} 296n {vdd} 296.1n 0 308.5n 0 308.6n {vdd} 321n {vdd} 321.1n 0 333.5n 0
+ 333.6n {vdd} 346n {vdd} 346.1n 0 358.5n 0 358.6n {vdd} 371n {vdd} 371.1n 0 383.5n 0
+ 383.6n {vdd} 396n {vdd} 396.1n 0 408.5n 0 408.6n {vdd} 421n {vdd} 421.1n 0 483.5n 0
+ 483.6n {vdd} 496n {vdd} 496.1n 0 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0
+ 583.6n {vdd})
vc6 code6 0 pwl(
+ 0 0 33.5n 0 33.6n {vdd} 58.5n {vdd} 58.6n 0 83.5n 0 83.6n {vdd} 108.5n {vdd} 108.6n 0
+ 133.5n 0 133.6n {vdd} 158.5n {vdd} 158.6n 0 183.5n 0 183.6n {vdd} 208.5n {vdd} 208.6n 0
+ 246n 0 246.1n {vdd} 271n {vdd} 271.1n 0 296n 0 296.1n {vdd} 321n {vdd} 321.1n 0 346n 0
+ 346.1n {vdd} 371n {vdd} 371.1n 0 396n 0 396.1n {vdd} 421n {vdd} 421.1n 0 496n 0
+ 496.1n {vdd} 508.5n {vdd} 508.6n 0 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0
+ 583.6n {vdd})
vc7 code7 0 pwl(
+ 0 0 58.5n 0 58.6n {vdd} 108.5n {vdd} 108.6n 0 158.5n 0 158.6n {vdd} 208.5n {vdd} 208.6n 0
+ 271n 0 271.1n {vdd} 321n {vdd} 321.1n 0 371n 0 371.1n {vdd} 421n {vdd} 421.1n 0 508.5n 0
+ 508.6n {vdd} 521n {vdd} 521.1n 0 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0
+ 583.6n {vdd})
vc8 code8 0 pwl(
+ 0 0 108.5n 0 108.6n {vdd} 208.5n {vdd} 208.6n 0 321n 0 321.1n {vdd} 421n {vdd} 421.1n 0
+ 521n 0 521.1n {vdd} 533.5n {vdd} 533.6n 0 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0
+ 583.5n 0 583.6n {vdd})
vc9 code9 0 pwl(
+ 0 0 208.5n 0 208.6n {vdd} 421n {vdd} 421.1n 0 533.5n 0 533.6n {vdd} 546n {vdd} 546.1n 0
+ 558.5n 0 558.6n {vdd} 571n {vdd} 571.1n 0 583.5n 0 583.6n {vdd})

xbuf0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf6 code6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xbuf7 code7 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xbuf8 code8 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2
xbuf9 code9 0 0 vdd vdd c9 sky130_fd_sc_hd__buf_2

* bias stand-in
* The bias block sinks vbg / R with R of res_high_po. We copy that current with an ideal
* mirror so iref follows the resistor corner. At l = 29.2 it gives 20 uA at tt.
vbgref vbg 0 {vbg}
eforce rtop 0 vbg 0 1
xrbias rtop rbot 0 sky130_fd_pr__res_high_po_0p35 l=29.2
vsense rbot 0 0
fbias iref 0 vsense 1

xdtc vdd_dtc 0 div c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iref out dtc

* PFD div input load
xload out vdd vdd 0 0 vdd vdd loadq sky130_fd_sc_hd__dfrtp_1
cwire out 0 5f $ estimated wire load

.options method=trap
.control
set num_threads=1
tran 10p 602n

let half = v(vdd)[0] / 2
let edges = 48
let codes = vector(edges)
let codes[0] = 0
let codes[1] = 0
let codes[2] = 32
let codes[3] = 64
let codes[4] = 96
let codes[5] = 128
let codes[6] = 160
let codes[7] = 192
let codes[8] = 224
let codes[9] = 256
let codes[10] = 288
let codes[11] = 320
let codes[12] = 352
let codes[13] = 384
let codes[14] = 416
let codes[15] = 448
let codes[16] = 480
let codes[17] = 512
let codes[18] = 543
let codes[19] = 575
let codes[20] = 607
let codes[21] = 639
let codes[22] = 671
let codes[23] = 703
let codes[24] = 735
let codes[25] = 767
let codes[26] = 799
let codes[27] = 831
let codes[28] = 863
let codes[29] = 895
let codes[30] = 927
let codes[31] = 959
let codes[32] = 991
let codes[33] = 1023
let codes[34] = 1
let codes[35] = 2
let codes[36] = 4
let codes[37] = 8
let codes[38] = 16
let codes[39] = 32
let codes[40] = 64
let codes[41] = 128
let codes[42] = 256
let codes[43] = 512
let codes[44] = 0
let codes[45] = 1023
let codes[46] = 0
let codes[47] = 1023

* delay of every edge, from div at half supply to out at half supply
let delay = vector(edges)
let failed = 0
let k = 1
while k <= edges
  let dk = -1
  meas tran dk trig v(div) val=$&half rise=$&k targ v(out) val=$&half rise=$&k
  if dk < 0
    let failed = failed + 1
  end
  if dk > 5e-9
    let failed = failed + 1
  end
  let delay[k-1] = dk * 1e12
  let k = k + 1
end

* least-squares line over the grid
let grid = 33
let gx = vector(grid)
let gy = vector(grid)
let k = 0
while k < grid
  let gx[k] = codes[k+1]
  let gy[k] = delay[k+1]
  let k = k + 1
end
let mx = mean(gx)
let my = mean(gy)
let lsb_ps = mean((gx - mx) * (gy - my)) / mean((gx - mx) * (gx - mx))
let bow_ps = vecmax(abs(gy - my - lsb_ps * (gx - mx)))
let d0_ps = delay[1]
let range_ps = delay[33] - delay[1]

echo "range_ps = $&range_ps"
echo "lsb_ps = $&lsb_ps"
echo "d0_ps = $&d0_ps"
echo "bow_ps = $&bow_ps"

* repeatability
let x = delay[44]
echo "delay_code0_repeat1_ps = $&x"
let x = delay[46]
echo "delay_code0_repeat2_ps = $&x"
let x = delay[33]
echo "delay_code1023_ps = $&x"
let x = delay[45]
echo "delay_code1023_repeat1_ps = $&x"
let x = delay[47]
echo "delay_code1023_repeat2_ps = $&x"

* single bits, as increments over code 0
let k = 0
while k < 10
  let x = delay[34+k] - delay[1]
  echo "bit_ps_$&k = $&x"
  let k = k + 1
end

* delay table for the model
let k = 0
while k < grid
  let c = gx[k]
  let x = gy[k]
  echo "delay_ps_at_code_$&c = $&x"
  let k = k + 1
end

* power over 27 whole periods
let pdtc = -i(vdtc) * v(vdd_dtc)
meas tran power_avg avg pdtc from=102n to=439.5n
let power_uw = power_avg * 1e6
echo "power_uw = $&power_uw"
echo "failed_meas = $&failed"
.endc
.end
