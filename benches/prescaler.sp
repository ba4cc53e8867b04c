* lo_buffer and prescaler: LO duty, swing, power, division and fmax
.include header.spice
.include cells.spice

.param fin=2.44e9
.param mode=0

* supplies, split to read each block's power
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd}
vps vdd_ps 0 {vdd}

* oscillator stand-in behind 50 ohm
* 0.3 V peak a side, under the tank's least swing (0.33 V a side at ss, -40 C and 1.71 V).
vsp sp 0 sin(0.6 0.3 {fin} 0 0 0)
vsn sn 0 sin(0.6 0.3 {fin} 0 0 180)
rsp sp inp 50
rsn sn inn 50

xlo vdd_lo 0 inp inn lop lon ck lo_buffer
xps vdd_ps 0 ck mc out prescaler

* LO loads, 150 fF each
xclp lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcln lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* mc flop clocked by out, as in the counters
* mode 0 holds mc low, mode 1 holds it high, mode 2 toggles it every out cycle (4, 5, 4, 5).
vlevel level_src 0 {min(mode, 1) * vdd}
vselect select_src 0 {max(mode - 1, 0) * vdd}
xlevel level_src 0 0 vdd vdd level sky130_fd_sc_hd__buf_2
xselect select_src 0 0 vdd vdd select sky130_fd_sc_hd__buf_2
xmux level mc_bar select 0 0 vdd vdd mc_next sky130_fd_sc_hd__mux2_1
xmc out mc_next 0 0 vdd vdd mc mc_bar sky130_fd_sc_hd__dfxbp_1
cwire out 0 7f $ estimated wire load, with the flop clock pin about 10 fF on out

.options method=trap
.control
set num_threads=1
option noinit

* coarse fmax steps, ascending
let search = vector(8)
let search[0] = 2.84e9
let search[1] = 3.2e9
let search[2] = 3.6e9
let search[3] = 4.0e9
let search[4] = 4.4e9
let search[5] = 4.8e9
let search[6] = 5.2e9
let search[7] = 5.6e9

* phase 0 reports at fin, phase 1 steps up, phase 2 bisects, phase 3 ends
let phase = 0
let index = 0
let halvings = 0
let low = 0
let high = 0
let ok = vector(3)

while phase < 3
  if phase = 0
    let freq = 2.44e9
  end
  if phase = 1
    let freq = search[index]
  end
  if phase = 2
    let freq = (low + high) / 2
  end
  alterparam fin = $&freq

  let run = 0
  while run < 3
    alterparam mode = $&run
    reset
    let period = 1 / freq
    let tstop = 170 * period
    let tmax = period / 60
    tran $&tmax $&tstop 0 $&tmax

    meas tran vsup avg v(vdd) from=0 to=$&tstop > /dev/null
    let vhalf = vsup / 2

    * out periods over 20 cycles after settling
    * The buffer's coupled stages and the flops' power-up state take the first few out edges,
    * so the count starts at the eighth.
    let errors = 0
    let k = 8
    let tprev = -1
    let last = -1
    let limit = 0.25 * period
    while k <= 28
      let tk = -1
      meas tran tk when v(out)=$&vhalf rise=$&k > /dev/null
      if tk < 0
        let errors = errors + 100
        let k = 29
      else
        if tprev > 0
          let count = (tk - tprev) / period
          if run < 2
            if abs(count - 4 - run) > 0.25
              let errors = errors + 1
            end
          else
            if abs(count - 4.5) > 0.75
              let errors = errors + 1
            end
            if last > 0
              if abs(count + last - 9) > 0.25
                let errors = errors + 1
              end
            end
            let last = count
          end
        end
        let tprev = tk
        let k = k + 1
      end
    end
    if errors = 0
      let ok[run] = 1
    else
      let ok[run] = 0
    end

    * LO figures at fin, mc low
    if phase = 0
      if run = 0
        let tstart = 50 * period
        let high_time = 0
        let cycles = 0
        let n = 60
        while n < 80
          let tr = -1
          let tf = -1
          meas tran tr when v(lop)=$&vhalf rise=$&n > /dev/null
          if tr > 0
            meas tran tf when v(lop)=$&vhalf fall=1 td=$&tr > /dev/null
          end
          if tf > tr
            let high_time = high_time + tf - tr
            let cycles = cycles + 1
          end
          let n = n + 1
        end
        let duty_pct = -1
        if cycles = 20
          let duty_pct = 100 * high_time / (cycles * period)
        end
        meas tran lo_max max v(lop) from=$&tstart to=$&tstop > /dev/null
        meas tran lo_min min v(lop) from=$&tstart to=$&tstop > /dev/null
        let lo_swing = lo_max - lo_min
        meas tran ilo avg i(vlo) from=$&tstart to=$&tstop > /dev/null
        meas tran ips avg i(vps) from=$&tstart to=$&tstop > /dev/null
        let lo_buffer_mw = -1000 * ilo * vsup
        let prescaler_mw = -1000 * ips * vsup
        print duty_pct lo_swing lo_buffer_mw prescaler_mw
      end
    end
    let run = run + 1
  end

  let pass = ok[0] * ok[1] * ok[2]
  if phase = 0
    let div4_ok = ok[0]
    let div5_ok = ok[1]
    let toggle_ok = ok[2]
    print div4_ok div5_ok toggle_ok
    let phase = 1
  else
    if phase = 1
      if pass > 0
        let low = freq
        let index = index + 1
        if index = 8
          let phase = 3
        end
      else
        let high = freq
        let phase = 2
        if low = 0
          let phase = 3
        end
      end
    else
      if pass > 0
        let low = freq
      else
        let high = freq
      end
      let halvings = halvings + 1
      if halvings = 2
        let phase = 3
      end
    end
  end
end

let fmax_mhz = low / 1e6
print fmax_mhz
.endc
.end
