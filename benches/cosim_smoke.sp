* cosim_smoke: logic wrapper in d_cosim at channel 2440, 40 reference cycles

* 80 MHz reference rising at 0, reset released at 30 ns
vref ref 0 pulse(0 1.8 0 50p 50p 6.2n 12.5n)
vrst rstn 0 pwl(0 0 30n 0 30.05n 1.8)
vsign sign 0 0
vhi hi 0 1.8

* input vector: clock rst_n sign div low high band[3:0] gain[13:0] bleed[4:0] ctrl[7:0]
aref [ref rstn sign 0 0 0
+ 0 hi 0 hi
+ 0 0 hi 0 hi 0 0 0 0 hi 0 0 0 hi
+ hi 0 0 0 0
+ 0 0 0 0 0 hi 0 hi]
+ [d_ref d_rstn d_sign d_div d_low d_high
+ d_bi3 d_bi2 d_bi1 d_bi0
+ d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_l4 d_l3 d_l2 d_l1 d_l0 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] tobit
.model tobit adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* The library path is relative to the run folder build/work/rtl.
acore [d_ref d_rstn d_sign d_div d_low d_high
+ d_bi3 d_bi2 d_bi1 d_bi0
+ d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_l4 d_l3 d_l2 d_l1 d_l0 d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [d_en d_pre d_b3 d_b2 d_b1 d_b0 d_p3 d_p2 d_p1 d_p0 d_s1 d_s0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t2 d_t1 d_t0 d_o4 d_o3 d_o2 d_o1 d_o0
+ d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_lock] logic
.model logic d_cosim simulation="../../cosim/synth_cosim.so" delay=300p

* output vector: en pre band[3:0] p[3:0] s[1:0] code[9:0] trim[2:0] bleed[4:0] r[6:0]
aout [d_en d_pre d_b3 d_b2 d_b1 d_b0 d_p3 d_p2 d_p1 d_p0 d_s1 d_s0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t2 d_t1 d_t0 d_o4 d_o3 d_o2 d_o1 d_o0
+ d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+ [en pre b3 b2 b1 b0 p3 p2 p1 p0 s1 s0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ t2 t1 t0 o4 o3 o2 o1 o0
+ r6 r5 r4 r3 r2 r1 r0] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 0.25n 500n
linearize

* decode at 12.25 ns + n * 12.5 ns, just before each rising edge
let ratio = floor((32*v(p3) + 16*v(p2) + 8*v(p1) + 4*v(p0) + 2*v(s1) + v(s0)) / 1.8 + 0.5)
let pcount = floor((8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)) / 1.8 + 0.5)
let scount = floor((2*v(s1) + v(s0)) / 1.8 + 0.5)
let code = floor((512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 1.8 + 0.5)
let residue = floor((64*v(r6) + 32*v(r5) + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)) / 1.8 + 0.5)
let band = floor((8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / 1.8 + 0.5)
let trim = floor((4*v(t2) + 2*v(t1) + v(t0)) / 1.8 + 0.5)
let bleed = floor((16*v(o4) + 8*v(o3) + 4*v(o2) + 2*v(o1) + v(o0)) / 1.8 + 0.5)
let enable = floor(v(en) / 1.8 + 0.5)
let preset = floor(v(pre) / 1.8 + 0.5)

* reference accumulator: k = 40, first step on the falling edge after reset
let previous = 0
let accumulator = 0
let mismatches = 0
let cycle = 0
while cycle < 40
  let index = 49 + 50 * cycle
  let expect_ratio = 30
  let expect_code = 0
  let expect_residue = 0
  if cycle >= 2
    let expect_code = floor(2577 * previous / 256 + 0.5)
    let expect_residue = previous
    let accumulator = accumulator + 40
    let expect_ratio = 30
    if accumulator >= 80
      let accumulator = accumulator - 80
      let expect_ratio = 31
    end
    let previous = accumulator
  end
  let got_ratio = ratio[index]
  let got_p = pcount[index]
  let got_s = scount[index]
  let got_code = code[index]
  let got_residue = residue[index]
  let sample_time = 12.25 + 12.5 * cycle
  echo "cycle $&cycle t_ns $&sample_time p $&got_p s $&got_s ratio $&got_ratio code $&got_code residue $&got_residue"
  if got_ratio <> expect_ratio | got_code <> expect_code | got_residue <> expect_residue
    let mismatches = mismatches + 1
  end
  let cycle = cycle + 1
end

let last = 49 + 50 * 39
let code_at_40 = code[49 + 50 * 3]
let residue_at_40 = residue[49 + 50 * 3]
let final_band = band[last]
let final_trim = trim[last]
let final_bleed = bleed[last]
let final_en = enable[last]
let final_pre = preset[last]
* outputs are valid from the first input event plus the cosim delay
let start_band = band[4]
let start_en = enable[4]
let start_pre = preset[4]
echo "code_at_40 = $&code_at_40"
echo "residue_at_40 = $&residue_at_40"
echo "start_en = $&start_en"
echo "start_pre = $&start_pre"
echo "start_band = $&start_band"
echo "band = $&final_band"
echo "en = $&final_en"
echo "pre = $&final_pre"
echo "trim = $&final_trim"
echo "bleed = $&final_bleed"
echo "cycles = $&cycle"
echo "mismatches = $&mismatches"
.endc

.end
