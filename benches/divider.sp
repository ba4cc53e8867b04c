* divider: lo_buffer, prescaler and counters from a sine at the oscillator frequency
.include header.spice
.include cells.spice

.param fin=2.44e9
.param sequence=0

* supplies, split to read each block's power
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd}
vps vdd_ps 0 {vdd}
vcount vdd_count 0 {vdd}

* oscillator stand-in behind 50 ohm
* 0.3 V peak a side, under the tank's least swing (0.33 V a side at ss, -40 C and 1.71 V).
vsp sp 0 sin(0.6 0.3 {fin} 0 0 0)
vsn sn 0 sin(0.6 0.3 {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

* divider chain
xlo vdd_lo 0 inp inn lop lon lo_ck lo_buffer
xps vdd_ps 0 lo_ck mc pout prescaler
xcount vdd_count 0 pout p0 p1 p2 p3 s0 s1 mc div counters

* loads: LO outputs, DTC input
xclp lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcln lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xdtcin div 0 0 vdd vdd dtc_in sky130_fd_sc_hd__inv_2
cwire_div div 0 5f $ estimated wire load to the DTC

* p and s sequence, stepped on the falling edge of div
* sequence 0 is channel 2440 (30, 31, 30, ...), sequence 1 runs 30, 31, 32 in turn.
* The flops change p and s about 4 ns after div rises, 8 ns ahead of the next div edge.
vsequence sequence_src 0 {sequence*vdd}
xseqbuf sequence_src 0 0 vdd vdd sequence_on sky130_fd_sc_hd__buf_2
xdivinv div 0 0 vdd vdd div_n sky130_fd_sc_hd__inv_2
xstep_a div_n next_a 0 0 vdd vdd step_a step_a_n sky130_fd_sc_hd__dfxbp_1
xstep_b div_n next_b 0 0 vdd vdd step_b step_b_n sky130_fd_sc_hd__dfxbp_1
xnext_a sequence_on step_b 0 0 vdd vdd next_a sky130_fd_sc_hd__and2_1
xnext_b step_a step_b 0 0 vdd vdd next_b sky130_fd_sc_hd__nor2_1

* logic output buffers
xbp0 step_a_n 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbp1 step_a_n 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp2 step_a_n 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp3 step_a 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbs0 step_b 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 step_a_n 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

.options method=trap
.control
set num_threads=1
option noinit

* fmax steps, ascending
let search = vector(2)
let search[0] = 2.84e9
let search[1] = 3.5e9

* phase 0 reports at 2440 MHz, phase 1 steps up, phase 2 bisects once
let phase = 0
let index = 0
let halvings = 0
let low = 0
let high = 0
let best = 0

while phase < 3
  if phase = 0
    let freq = 2.44e9
    let pattern = 0
    let last_edge = 5
    let resolution = 80
  else
    let pattern = 1
    let last_edge = 5
    let resolution = 25
    if phase = 1
      let freq = search[index]
    else
      let freq = (low + high) / 2
    end
  end
  alterparam fin = $&freq
  alterparam sequence = $&pattern
  reset
  * The counters start from their power-up state, so their first edge can come up to 2.5
  * ratios after ck starts; the run leaves three for it.
  let period = 1 / freq
  let tstop = (last_edge + 3) * 32 * period
  let tmax = period / resolution
  tran $&tmax $&tstop 0 $&tmax

  meas tran vsup avg v(vdd) from=0 to=$&tstop > /dev/null
  let half = vsup / 2

  * cycle by cycle: input periods between div edges against 4p + s
  let errors = 0
  let intervals = 0
  let seen_30 = 0
  let seen_31 = 0
  let seen_32 = 0
  let sum_30 = 0
  let sum_31 = 0
  let count_30 = 0
  let count_31 = 0
  let lat_min = 1
  let lat_max = 0
  let high_min = 1
  let high_max = 0
  let t_prev = -1
  let want = 0
  let k = 2
  while k <= last_edge
    let t_edge = -1
    meas tran t_edge when v(div)=$&half rise=$&k > /dev/null
    if t_edge < 0
      let errors = errors + 100
      let k = last_edge + 1
    else
      if t_prev > 0
        let count = (t_edge - t_prev) * freq
        let intervals = intervals + 1
        if abs(count - want) > 0.25
          let errors = errors + 1
        end
        if want = 30
          let seen_30 = 1
        end
        if want = 31
          let seen_31 = 1
        end
        if want = 32
          let seen_32 = 1
        end

        * latency from the oscillator edge that ends this cycle
        * Walk back from div to the prescaler output, to the LO clock, to the last rising
        * zero crossing of the source, which crosses at whole periods.
        if phase = 0
          let t_pout = -1
          let t_lock = -1
          let t_from = t_edge - 1.2e-9
          meas tran t_pout when v(pout)=$&half rise=1 td=$&t_from > /dev/null
          let t_from = t_pout - period
          meas tran t_lock when v(lo_ck)=$&half rise=1 td=$&t_from > /dev/null
          let t_osc = floor(t_lock * freq) * period
          let latency = t_edge - t_osc
          if t_pout < 0
            let latency = -1
          end
          if t_lock < 0
            let latency = -1
          end
          if latency > 0
            if want = 30
              let sum_30 = sum_30 + latency
              let count_30 = count_30 + 1
            end
            if want = 31
              let sum_31 = sum_31 + latency
              let count_31 = count_31 + 1
            end
            if latency < lat_min
              let lat_min = latency
            end
            if latency > lat_max
              let lat_max = latency
            end
          end
        end
      end

      * ratio in force for the cycle this edge opens
      let word = 0
      let weight = 1
      foreach bit p0 p1 p2 p3
        meas tran level find v($bit) at=$&t_edge > /dev/null
        let word = word + weight * (level gt half)
        let weight = 2 * weight
      end
      meas tran level find v(s0) at=$&t_edge > /dev/null
      let want = 4 * word + (level gt half)
      meas tran level find v(s1) at=$&t_edge > /dev/null
      let want = want + 2 * (level gt half)

      let t_fall = -1
      if k < last_edge
        meas tran t_fall when v(div)=$&half fall=1 td=$&t_edge > /dev/null
      end
      let high_time = t_fall - t_edge
      if high_time > 0
        if high_time < high_min
          let high_min = high_time
        end
        if high_time > high_max
          let high_max = high_time
        end
      end
      let t_prev = t_edge
      let k = k + 1
    end
  end

  if phase = 0
    let ratio_errors = errors
    let div_latency_ps_30 = -1
    let div_latency_ps_31 = -1
    let div_latency_skew_ps = -1
    let div_latency_spread_ps = -1
    if count_30 > 0
      let div_latency_ps_30 = 1e12 * sum_30 / count_30
    end
    if count_31 > 0
      let div_latency_ps_31 = 1e12 * sum_31 / count_31
    end
    if count_30 * count_31 > 0
      let div_latency_skew_ps = div_latency_ps_31 - div_latency_ps_30
      let div_latency_spread_ps = 1e12 * (lat_max - lat_min)
    end
    let div_high_ns = 1e9 * high_min
    let div_high_max_ns = 1e9 * high_max
    let t_window = 2 * 32 * period
    meas tran icount avg i(vcount) from=$&t_window to=$&tstop > /dev/null
    meas tran ilo avg i(vlo) from=$&t_window to=$&tstop > /dev/null
    meas tran ips avg i(vps) from=$&t_window to=$&tstop > /dev/null
    let power_mw = -1000 * icount * vsup
    let chain_power_mw = -1000 * (icount + ilo + ips) * vsup
    print ratio_errors div_latency_ps_30 div_latency_ps_31 div_latency_skew_ps div_latency_spread_ps
    print div_high_ns div_high_max_ns power_mw chain_power_mw
    let phase = 1
  else
    let pass = 0
    if errors = 0
      if intervals >= 3
        let pass = seen_30 * seen_31 * seen_32
      end
    end
    let freq_mhz = freq / 1e6
    echo "trial $&freq_mhz MHz errors $&errors intervals $&intervals pass $&pass"
    if pass > 0
      let best = freq
    end
    if phase = 1
      if pass > 0
        let low = freq
        let index = index + 1
        if index = 2
          let phase = 3
        end
      else
        let high = freq
        let phase = 2
        if low = 0
          let low = 2.0e9
        end
      end
    else
      if pass > 0
        let low = freq
      else
        let high = freq
      end
      let halvings = halvings + 1
      if halvings = 1
        let phase = 3
      end
    end
  end
end

let fmax_mhz = best / 1e6
print fmax_mhz
.endc
.end
