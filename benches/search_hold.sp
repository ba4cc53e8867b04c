lune-synth pfd held during band search: vtune on the preset with the divider off frequency
.include header.spice
.include cells.spice
.option num_threads=1
.option method=trap
.option klu

* supply and bandgap pin
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.2
vbandgap vbg_src 0 {vbg}
rbandgap vbg_src vbg 1k

* reference, 80 MHz through the top level's inverter pair
* The sources' 500 ps edges are squared by the kit inverters before the pfd. At
* ff they took a third fewer Newton iterations than 200 ps edges.
vref ref_src 0 pulse(0 {vdd} 2.875n 500p 500p 5.75n 12.5n)
rref ref_src refin 50
xrefa refin 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
xrefb refb 0 0 vdd vdd refclk sky130_fd_sc_hd__inv_4

* divider of a 2445 MHz oscillator at N = 30.5, 5 MHz above the 2440 MHz channel
* Its first rising edge (9.625 ns) trails the first reference edge by 6.5 ns, so
* without the hold the pfd sends up pulses of about half a period, 25 ps shorter
* each cycle as the divider gains on the reference.
vdiv div_src 0 pulse(0 {vdd} 9.375n 500p 500p 2.75n 12.474438n)
rdiv div_src rawdiv 50
xdiva rawdiv 0 0 vdd vdd divb sky130_fd_sc_hd__inv_2
xdivb divb 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

* logic levels: enable, trim 4, bleed 16, and pre until 0.7 ns after the falling
* reference edge that follows 1 us, as the logic's clock tree and flop place it
ven l_en_src 0 {vdd}
ren l_en_src l_en 100
vt0 l_t0 0 0
vt1 l_t1 0 0
vt2 l_t2 0 {vdd}
vo0 l_o0 0 0
vo1 l_o1 0 0
vo2 l_o2 0 0
vo3 l_o3 0 0
vo4 l_o4 0 {vdd}
vpre l_pre_src 0 pwl(0 {vdd} 1010.075n {vdd} 1010.125n 0)
rpre l_pre_src l_pre 100

* logic outputs through kit buffers, as in synth_core
xbuf_en l_en 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_pre l_pre 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xbuf_t0 l_t0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbuf_t1 l_t1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbuf_t2 l_t2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbuf_o0 l_o0 0 0 vdd vdd o0 sky130_fd_sc_hd__buf_2
xbuf_o1 l_o1 0 0 vdd vdd o1 sky130_fd_sc_hd__buf_2
xbuf_o2 l_o2 0 0 vdd vdd o2 sky130_fd_sc_hd__buf_2
xbuf_o3 l_o3 0 0 vdd vdd o3 sky130_fd_sc_hd__buf_2
xbuf_o4 l_o4 0 0 vdd vdd o4 sky130_fd_sc_hd__buf_2

* bias, pfd, pump, filter and window as synth_core wires them
xbias vdd 0 en vbg ibn ibp icp idtc bias
xpfd vdd 0 refclk div pre up upb dn dnb sign pfd
xpump vdd 0 up upb dn dnb icp t0 t1 t2 o0 o1 o2 o3 o4 cp pump
xfilter cp vtune 0 vdd pre loop_filter
xwindow vdd 0 en vtune low high vtune_window
xbuf_low low 0 0 vdd vdd l_low sky130_fd_sc_hd__buf_2
xbuf_high high 0 0 vdd vdd l_high sky130_fd_sc_hd__buf_2

* loads of the blocks left out: LDO on ibn, DTC on idtc, logic flop on sign
xibn ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xibp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xidtc idtc idtc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsignload sign 0 0 vdd vdd signload sky130_fd_sc_hd__inv_1

* oscillator's varactors on vtune, the smallest of the lock band
xvaractors vtune 0 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* Every slow node (filter, pump bias and dump, bias block) starts from the operating
* point with pre high. The pfd's reset is set there too, so a copy without the hold
* starts from reset and not from whichever state the operating point finds.
.ic v(xpfd.resetb)=0

.control
set num_threads=1
tran 5p 1025n 0 500p

let vddnow = v(vdd)[0]
let half = vddnow / 2
set halfval = $&half

* vtune against the preset over the search window
let vtunestart = 1e99
let vtunehigh = 1e99
let vtunelow = 1e99
meas tran vtunestart find v(vtune) at=0
meas tran vtunehigh max v(vtune) from=0 to=1u
meas tran vtunelow min v(vtune) from=0 to=1u
if vtunestart gt 10 or vtunehigh gt 10 or vtunelow gt 10
  echo "search window: measure failed"
  quit 1
end
let rise = vtunehigh - vtunestart
let fall = vtunestart - vtunelow
let vtune_move_mv = rise * 1e3
if fall gt rise
  let vtune_move_mv = fall * 1e3
end
let vtune_preset_v = vtunestart
print vtune_preset_v vtune_move_mv

* release: both flops are clear when pre falls, and each one is first set by its own
* input edge after it. A flop left set would be high at the release, and one set by
* the release itself would lead its edge by nanoseconds. At the 500 ps step these
* delays are good to about 100 ps, which is enough to tell the two apart.
let released = 1e99
meas tran released when v(pre)=$halfval fall=1
if released gt 1
  echo "release: measure failed"
  quit 1
end
set releaseval = $&released
let upheld = 1e99
let dnheld = 1e99
meas tran upheld find v(xpfd.upstate) at=$releaseval
meas tran dnheld find v(xpfd.dnstate) at=$releaseval
if upheld gt 10 or dnheld gt 10
  echo "release: measure failed"
  quit 1
end
let release_state_v = upheld
if dnheld gt upheld
  let release_state_v = dnheld
end
print release_state_v
let refedge = 1e99
let divedge = 1e99
let upedge = 1e99
let dnedge = 1e99
meas tran refedge when v(refclk)=$halfval rise=1 td=$releaseval
meas tran divedge when v(div)=$halfval rise=1 td=$releaseval
meas tran upedge when v(xpfd.upstate)=$halfval rise=1 td=$releaseval
meas tran dnedge when v(xpfd.dnstate)=$halfval rise=1 td=$releaseval
if refedge gt 1 or divedge gt 1 or upedge gt 1 or dnedge gt 1
  echo "release: measure failed"
  quit 1
end
let release_up_delay_ps = (upedge - refedge) * 1e12
let release_dn_delay_ps = (dnedge - divedge) * 1e12
print release_up_delay_ps release_dn_delay_ps
quit 0
.endc
.end
