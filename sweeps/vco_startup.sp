* vco start-up margin at ss, 85 C: core conductance against coil loss at resonance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
* The ss section keeps nominal MIM and resistor values, which move the frequency but hardly the margin.
.param vdd=1.71
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/lo_buffer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1

vldo vreg 0 1.176
vvdd vdd 0 {vdd}
vtune vtune 0 0.9
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0

xvco vdd vreg 0 vtune b0 b1 b2 b3 outp outn vco
xlo vdd 0 outp outn lop lon ck lo_buffer
xload_p lop 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xload_n lon 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* The coil sits on its own nodes so the core and the coil can be read apart. A 1 H
* choke keeps outp and outn at one DC level, as the coil does, so the operating point
* is the balanced one and not a latched pair.
lchoke outp outn 1
xcoil coil_a coil_b coil
rcoil_dc coil_a 0 1e9
iprobe outp outn ac 1
iprobe_coil coil_a coil_b ac 1

.control
set num_threads=1
echo "band fres_mhz g_core_ms g_coil_ms margin" > build/tables/vco_startup_ss.txt
foreach band 0 7 15
  let code = $band
  let bit0 = 1.71*(code - 2*floor(code/2))
  let bit1 = 1.71*(floor(code/2) - 2*floor(code/4))
  let bit2 = 1.71*(floor(code/4) - 2*floor(code/8))
  let bit3 = 1.71*floor(code/8)
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  ac lin 161 1.9g 2.9g
  let y_core = 1/v(outn,outp)
  let y_coil = 1/v(coil_b,coil_a)
  let c_total = -imag(y_core + y_coil)/(2*pi*frequency)
  let g_core = real(y_core)
  let g_coil = real(y_coil)
  meas ac fres when c_total=0
  meas ac gc find g_core at=$&fres
  meas ac gl find g_coil at=$&fres
  let margin = -gc/gl
  let fres_mhz = fres/1e6
  echo "fres_b{$band}_mhz = $&fres_mhz"
  echo "margin_b{$band} = $&margin"
  let gc_ms = gc*1e3
  let gl_ms = gl*1e3
  echo "$band $&fres_mhz $&gc_ms $&gl_ms $&margin" >> build/tables/vco_startup_ss.txt
end
.endc
.end
