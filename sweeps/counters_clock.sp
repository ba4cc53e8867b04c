* counters against an ideal clock: cycle counts, mc width, div width and power
.include header.spice
.include cells.spice
.option num_threads=1

.param fck=710e6
.param ratio32=0

vsup vdd 0 {vdd}
vcount vdd_count 0 {vdd}

* clock behind a kit inverter
vclk ckraw 0 pulse({vdd} 0 {0.25/fck} 60p 60p {0.5/fck-60p} {1/fck})
xckinv ckraw 0 0 vdd vdd ck sky130_fd_sc_hd__inv_2

* p and s of channel 2440, or ratio 32
* s0 toggles on each falling edge of div, about 6 ns ahead of the next div edge.
vmode mode 0 {ratio32*vdd}
xmodebuf mode 0 0 vdd vdd mode_b sky130_fd_sc_hd__buf_2
xmodeinv mode_b 0 0 vdd vdd mode_n sky130_fd_sc_hd__inv_2
xdivinv div 0 0 vdd vdd div_n sky130_fd_sc_hd__inv_2
xtoggle div_n toggle_n 0 0 vdd vdd toggle toggle_n sky130_fd_sc_hd__dfxbp_1
xs0gate toggle mode_n 0 0 vdd vdd s0_next sky130_fd_sc_hd__and2_1
xbp0 mode_n 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbp1 mode_n 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbp2 mode_n 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbp3 mode_b 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xbs0 s0_next 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2
xbs1 mode_n 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2

xdut vdd_count 0 ck p0 p1 p2 p3 s0 s1 mc div counters

* next stages: prescaler mc gates, DTC input
xmcload mc 0 0 vdd vdd mc_load sky130_fd_sc_hd__inv_2
xdivload div 0 0 vdd vdd div_load sky130_fd_sc_hd__inv_2
cwire_div div 0 5f $ estimated wire load to the DTC

.options method=trap
.control
set num_threads=1
option noinit

let freqs = vector(4)
let freqs[0] = 610e6
let freqs[1] = 710e6
let freqs[2] = 1100e6
let freqs[3] = 1300e6

let f = 0
while f < 4
  let fck = freqs[f]
  alterparam fck = $&fck
  let setting = 0
  while setting < 2
    alterparam ratio32 = $&setting
    reset
    let period = 1 / fck
    let tstop = 110 * period
    let tmax = period / 40
    tran $&tmax $&tstop 0 $&tmax
    meas tran vsup avg v(vdd) from=0 to=$&tstop > /dev/null
    let half = vsup / 2

    * p from div period, s from mc width, both in clock cycles
    let errors = 0
    let edges = 0
    let k = 3
    while k < 12
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(div)=$&half rise=$&k > /dev/null
      let knext = k + 1
      meas tran t2 when v(div)=$&half rise=$&knext > /dev/null
      if t2 < 0
        let errors = errors + 100
        let k = 12
      else
        meas tran s0_at find v(s0) at=$&t1 > /dev/null
        let s_want = 2 + (s0_at gt half)
        let p_want = 7
        if setting = 1
          let s_want = 0
          let p_want = 8
        end
        let p_got = (t2 - t1) / period
        let s_got = 0
        * Start the search before the div edge, because mc rises only about 40 ps after div
        * at ff and a search from t1 itself can step over that crossing.
        let mc_up = -1
        let t_from = t1 - 150e-12
        meas tran mc_up when v(mc)=$&half rise=1 td=$&t_from > /dev/null
        if mc_up > 0
          if mc_up < t2
            let mc_down = -1
            meas tran mc_down when v(mc)=$&half fall=1 td=$&mc_up > /dev/null
            let s_got = (mc_down - mc_up) / period
          end
        end
        if abs(p_got - p_want) > 0.2
          let errors = errors + 1
        end
        if abs(s_got - s_want) > 0.2
          let errors = errors + 1
        end
        let edges = edges + 1
        let k = k + 1
      end
    end

    * div width, clock to div and clock to mc at the last edge
    let td = -1
    let tdn = -1
    meas tran td when v(div)=$&half rise=10 > /dev/null
    meas tran tdn when v(div)=$&half fall=1 td=$&td > /dev/null
    let div_high_ns = (tdn - td) * 1e9
    let tck = -1
    let tsearch = td - 0.6 * period
    meas tran tck when v(ck)=$&half rise=1 td=$&tsearch > /dev/null
    let ck_to_div_ps = (td - tck) * 1e12
    let tm = -1
    meas tran tm when v(mc)=$&half rise=1 td=$&tck > /dev/null
    let ck_to_mc_ps = (tm - tck) * 1e12
    if tm < 0
      let ck_to_mc_ps = -1
    end
    if tck < 0
      let ck_to_div_ps = -1
      let ck_to_mc_ps = -1
    end
    let tsettle = 20 * period
    meas tran icount avg i(vcount) from=$&tsettle to=$&tstop > /dev/null
    let power_mw = -1000 * icount * vsup
    let fck_mhz = fck / 1e6
    echo "fck_mhz = $&fck_mhz ratio32 = $&setting edges = $&edges errors = $&errors div_high_ns = $&div_high_ns ck_to_div_ps = $&ck_to_div_ps ck_to_mc_ps = $&ck_to_mc_ps power_mw = $&power_mw"
    let setting = setting + 1
  end
  let f = f + 1
end
.endc
.end
