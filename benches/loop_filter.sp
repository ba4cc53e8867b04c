* loop filter: C1, R2, C2 and R3 of the loop_filter cell at the corner, read from its ports
.include header.spice
.include cells.spice

* preset off, cp or vtune driven, the other held
vsupply vdd 0 {vdd}
vpre pre 0 0
vcp cp 0 dc 0.9 ac 0
vtune vtune 0 dc 0.9 ac 1
xfilter cp vtune 0 vdd pre loop_filter

.control
set num_threads=1

* R3 from vtune into a held cp, at 1 kHz
ac lin 1 1k 1k
let r3 = real(-1 / i(vtune)) * 1e-3
set r3 = "$&r3"

* with vtune held, cp sees R3, C1 and the R2 C2 branch: R2 and C1 at 100 MHz, C2 at 10 kHz
alter vtune ac = 0
alter vcp ac = 1
ac lin 1 100meg 100meg
let branch = -i(vcp) - 1 / ($r3 * 1e3)
let r2 = 1e-3 / real(branch)
let c1 = imag(branch) / (2 * pi * 1e8) * 1e12
set r2 = "$&r2"
set c1 = "$&c1"
ac lin 1 10k 10k
let low = -i(vcp) - 1 / ($r3 * 1e3)
let c2 = imag(low) / (2 * pi * 1e4) * 1e12 - $c1
echo "filter_r3_kohm = $r3"
echo "filter_r2_kohm = $r2"
echo "filter_c1_pf = $c1"
echo "filter_c2_pf = $&c2"
.endc
.end
