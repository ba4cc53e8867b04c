* coil: 2.0 nH differential pi model, Q 10 at 2.44 GHz

* The PDK has no inductor device, so the coil is written with ideal elements.
* The series resistance sets Q 10 at 2.44 GHz (2 pi 2.44 GHz 2 nH / 10 = 3.07 ohm).
.subckt coil a b

* winding
rwind_a a wind_a 1.533
lwind wind_a wind_b 2n
rwind_b wind_b b 1.533

* substrate, each end
* The substrate returns to node 0 because the coil has no ground port.
csub_a a sub_a 50f
rsub_a sub_a 0 400
csub_b b sub_b 50f
rsub_b sub_b 0 400

.ends coil
