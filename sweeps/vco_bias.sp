* vco operating point at rest: reference, tail, tank and pair bias, band 8 at vtune 0.9 V
.include header.spice
.include cells.spice
.option num_threads=1

vvreg vreg 0 {2*vbg}
vvdd vdd 0 {vdd}
vtune vtune 0 0.9
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 {vdd}
xvco vreg 0 vtune b0 b1 b2 b3 outp outn vco
xcoil outp outn coil

.control
set num_threads=1
op
let reference_ua = @m.xvco.xref_unit.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let replica_ua = @m.xvco.xreplica_sink.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let tail_ma = @m.xvco.xtail.msky130_fd_pr__pfet_01v8_lvt[id]*1e3
let ivreg_rest_ma = -i(vvreg)*1e3
let tank_v = v(outp)
let ptail_v = v(xvco.ptail)
let tail_vds_v = v(vreg) - v(xvco.ptail)
let tail_vdsat_v = @m.xvco.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pgate_bias_v = v(xvco.pgate_bias)
let gm_id_n = @m.xvco.xcore_np.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xvco.xcore_np.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_id_p = @m.xvco.xcore_pp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xvco.xcore_pp.msky130_fd_pr__pfet_01v8_lvt[id])
let bias_a_v = v(xvco.bias_a)
echo "reference_ua = $&reference_ua"
echo "replica_ua = $&replica_ua"
echo "tail_ma = $&tail_ma"
echo "ivreg_rest_ma = $&ivreg_rest_ma"
echo "tank_v = $&tank_v"
echo "ptail_v = $&ptail_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_vdsat_v = $&tail_vdsat_v"
echo "pgate_bias_v = $&pgate_bias_v"
echo "gm_id_n = $&gm_id_n"
echo "gm_id_p = $&gm_id_p"
echo "bias_a_v = $&bias_a_v"
.endc
.end
