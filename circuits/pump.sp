* Current-steering charge pump with a matching loop on the dump node and a bleed DAC

* Rail-to-rail transconductor for the matching loop. Both
* input pairs fold into the same two diode pairs, so the gain holds from 0.4 V
* to vdd - 0.4 V at either input. The PMOS pair sits in its own well, tied to
* its tail, to keep body effect out of the low end.
.subckt pump_ota vdd vss inp inn out pbias nbias drive=1 pairscale=1 mirrorscale=1 mirrorlength=1

* tails, 2 uA each
* 0.4 of a source unit (8/2 at 5 uA)
xtailp ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
* same device as the otabias diode
xtailn ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pairs
* low-Vt 4/1 at 1 uA sits near weak inversion (gm/ID 22 NMOS, 13 PMOS) with
* Vgs near 0.5 V, so the NMOS pair works from 0.6 V up and the PMOS pair up
* to 1.1 V, and both work in the middle
xpairnp sumpa inp ntail vss sky130_fd_pr__nfet_01v8_lvt w={4*pairscale} l={pairscale} ad={4*pairscale*0.29} as={4*pairscale*0.29} pd={2*(4*pairscale+0.29)} ps={2*(4*pairscale+0.29)}
xpairnn sumpb inn ntail vss sky130_fd_pr__nfet_01v8_lvt w={4*pairscale} l={pairscale} ad={4*pairscale*0.29} as={4*pairscale*0.29} pd={2*(4*pairscale+0.29)} ps={2*(4*pairscale+0.29)}
xpairpp sumna inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w={4*pairscale} l={pairscale} ad={4*pairscale*0.29} as={4*pairscale*0.29} pd={2*(4*pairscale+0.29)} ps={2*(4*pairscale+0.29)}
xpairpn sumnb inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w={4*pairscale} l={pairscale} ad={4*pairscale*0.29} as={4*pairscale*0.29} pd={2*(4*pairscale+0.29)} ps={2*(4*pairscale+0.29)}

* diode loads
* low-Vt so the pairs keep 0.2 V of drain headroom at the ends of the range
xloadpa sumpa sumpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*mirrorscale} l={mirrorlength} ad={2*mirrorscale*0.29} as={2*mirrorscale*0.29} pd={2*(2*mirrorscale+0.29)} ps={2*(2*mirrorscale+0.29)}
xloadpb sumpb sumpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*mirrorscale} l={mirrorlength} ad={2*mirrorscale*0.29} as={2*mirrorscale*0.29} pd={2*(2*mirrorscale+0.29)} ps={2*(2*mirrorscale+0.29)}
xloadna sumna sumna vss vss sky130_fd_pr__nfet_01v8_lvt w={mirrorscale} l={mirrorlength} ad={mirrorscale*0.29} as={mirrorscale*0.29} pd={2*(mirrorscale+0.29)} ps={2*(mirrorscale+0.29)}
xloadnb sumnb sumnb vss vss sky130_fd_pr__nfet_01v8_lvt w={mirrorscale} l={mirrorlength} ad={mirrorscale*0.29} as={mirrorscale*0.29} pd={2*(mirrorscale+0.29)} ps={2*(mirrorscale+0.29)}

* cross copies, 1:1 with the loads, so each output diode sums one side of each pair
xcrossp sumna sumpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*mirrorscale} l={mirrorlength} ad={2*mirrorscale*0.29} as={2*mirrorscale*0.29} pd={2*(2*mirrorscale+0.29)} ps={2*(2*mirrorscale+0.29)}
xcrossn sumpa sumnb vss vss sky130_fd_pr__nfet_01v8_lvt w={mirrorscale} l={mirrorlength} ad={mirrorscale*0.29} as={mirrorscale*0.29} pd={2*(mirrorscale+0.29)} ps={2*(mirrorscale+0.29)}

* output mirrors, 1:1 copies of the loads times drive
xoutp out sumpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*mirrorscale} l={mirrorlength} m={drive} mult={drive} ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xoutn out sumna vss vss sky130_fd_pr__nfet_01v8_lvt w={mirrorscale} l={mirrorlength} m={drive} mult={drive} ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
.ends pump_ota


.subckt pump vdd vss up upb dn dnb iref t0 t1 t2 o0 o1 o2 o3 o4 out

* control complements, inv_1 as the controls are static
xinvt0 t0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_1
xinvt1 t1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_1
xinvt2 t2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_1
xinvo0 o0 vss vss vdd vdd o0b sky130_fd_sc_hd__inv_1
xinvo1 o1 vss vss vdd vdd o1b sky130_fd_sc_hd__inv_1
xinvo2 o2 vss vss vdd vdd o2b sky130_fd_sc_hd__inv_1
xinvo3 o3 vss vss vdd vdd o3b sky130_fd_sc_hd__inv_1
xinvo4 o4 vss vss vdd vdd o4b sky130_fd_sc_hd__inv_1

* reference diode, 4 units of 5 uA
* Low-Vt 8/2 units: Vsd(sat) near 0.25 V, so the source holds its current with
* srcdrain at vdd - 0.35 V, and iref sits near 1.1 V, which leaves headroom for
* the bias block's sink.
xrefdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* up source: 40 fixed units plus trim 3/6/12 units (15 uA, 5.8 % a step)
xsrcfixed srcdrain iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrctrim0 srcdrain srcgate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrctrim1 srcdrain srcgate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrctrim2 srcdrain srcgate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* down sink: same split, gates from the matching loop
* 2/1 units at 5 uA: Vds(sat) under 0.2 V, so the sink holds with out at 0.4 V
xsinkfixed sinkdrain nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinktrim0 sinkdrain sinkgate0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinktrim1 sinkdrain sinkgate1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinktrim2 sinkdrain sinkgate2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim gate steering, bias when the bit is set, rail when clear
* minimum devices, they only charge segment gates when the code changes
xpassp0 srcgate0 t0b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassn0 srcgate0 t0 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp0 srcgate0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassp1 srcgate1 t1b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassn1 srcgate1 t1 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp1 srcgate1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassp2 srcgate2 t2b iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassn2 srcgate2 t2 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp2 srcgate2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkpassp0 sinkgate0 t0b nbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkpassn0 sinkgate0 t0 nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkoffn0 sinkgate0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkpassp1 sinkgate1 t1b nbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkpassn1 sinkgate1 t1 nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkoffn1 sinkgate1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkpassp2 sinkgate2 t2b nbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkpassn2 sinkgate2 t2 nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkoffn2 sinkgate2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering switches, 13 units of 20 uA at t = 4
* Core devices at minimum length keep the gate loads near 40 fF (PMOS) and
* 25 fF (NMOS). With out at 0.4 V the PMOS pair works as a cascode and srcdrain
* sits near 1.05 V. With out at vdd - 0.4 V it sits 0.33 V below vdd, inside
* the source's headroom.
xupout out upb srcdrain vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=13 mult=13 ad=0.44 as=0.44 pd=3.58 ps=3.58
xupdump dump up srcdrain vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=13 mult=13 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdnout out dn sinkdrain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdndump dump dnb sinkdrain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matching loop: nbias moves until dump equals out
* Both switches sit on dump for all but a few hundred picoseconds of a cycle,
* so holding dump at out through the sink current makes the sink equal the
* source at the out voltage, with no replica to mismatch and no DC current
* through an amplifier output. The amplifier's own offset is then the only
* step between dump and out, which matters because the source and sink drain
* nodes move by it at every changeover (about 0.45 fC a cycle per mV).
* Pairs at twice the unit's width and length, and mirrors at twice its width
* and four times its length, bring the amplifier's offset within 2.5 mV over
* the corners and mismatch samples. The long mirrors also keep the diodes and
* their copies alike at the different drain voltages, which at a length of
* 2 um left 5 mV of systematic offset with out at 0.4 V (ff).
xmatchamp vdd vss dump out nbias iref otabias pump_ota pairscale=2 mirrorscale=2 mirrorlength=4
* Miller capacitor around the sink, as nbias carries about 1 pF of sink gates
* and dump is a high-impedance node once the loop has matched the currents
xmiller nbias dump sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 14.5 pF on dump and 3.6 pF from nbias to ground. The switches put about
* 16 fC onto dump at each changeover, and the Miller capacitor passes part of
* that step to nbias for the length of the pulse. With 1.8 pF on dump and
* nothing on nbias the sink moved by 4 % at 0.9 V, with both capacitors by
* 0.6 % at vdd - 0.4 V. The loop keeps about 3 mV of overshoot on a 20 mV step.
xnbiascap nbias vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xdumpcap dump vss sky130_fd_pr__cap_mim_m3_1 w=85 l=85

* amplifier tail bias, 2 uA, same devices as the tails
xotaref otabias iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xotadiode otabias otabias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed reference, 16 LSB (430 nA) down to the DAC diode
* Ten source units in series on iref give about 1/12 of a unit (body effect
* costs the rest). Built from the same 8/2 units as the source, the ratio holds
* within 2 % over the corners, where one narrow long device moved by 17 %.
xbleedref1 bleedstack1 iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref2 bleedstack2 iref bleedstack1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref3 bleedstack3 iref bleedstack2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref4 bleedstack4 iref bleedstack3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref5 bleedstack5 iref bleedstack4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref6 bleedstack6 iref bleedstack5 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref7 bleedstack7 iref bleedstack6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref8 bleedstack8 iref bleedstack7 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref9 bleedstack9 iref bleedstack8 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleedref10 bleedn iref bleedstack9 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 16 units of 0.42/4 at one LSB each, so the diode, the fixed sink and the copy
* match the DAC unit for unit
xbleeddiode bleedn bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbleedcopy bleedp bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbleedpdiode bleedp bleedp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fixed 16 LSB sink on out cancels the DAC at code 16
xbleedsink out bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* binary DAC, 25 nA a unit, steered between out and dump
* Steering keeps each unit flowing, so a code change moves no charge onto out
* beyond the switch overlap. Minimum switches, as they carry nanoamperes.
xdac0 dac0 bleedp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac1 dac1 bleedp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac2 dac2 bleedp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac3 dac3 bleedp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdac4 dac4 bleedp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacout0 out o0b dac0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacdump0 dump o0 dac0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacout1 out o1b dac1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacdump1 dump o1 dac1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacout2 out o2b dac2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacdump2 dump o2 dac2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacout3 out o3b dac3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacdump3 dump o3 dac3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacout4 out o4b dac4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacdump4 dump o4 dac4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump-side complement, NMOS units of the same weights that sink from dump
* while their bit is clear and from vdd while it is set
* Without them dump takes (31 - code) LSB from the DAC, which moves the dump
* buffer's offset by 1 mV per 100 nA and the pulse charge by 0.45 fC per mV, so
* each code step lost a third of its charge.
xdacn0 dacn0 bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacn1 dacn1 bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacn2 dacn2 bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacn3 dacn3 bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacn4 dacn4 bleedn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacndump0 dump o0b dacn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacnvdd0 vdd o0 dacn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacndump1 dump o1b dacn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacnvdd1 vdd o1 dacn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacndump2 dump o2b dacn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacnvdd2 vdd o2 dacn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacndump3 dump o3b dacn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacnvdd3 vdd o3 dacn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacndump4 dump o4b dacn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdacnvdd4 vdd o4 dacn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load, out and dump run across the switch array
cwireout out vss 5f
cwiredump dump vss 5f
.ends pump
