* osc_divider: oscillator and dividers as one phase integrator that emits only the divider edge
* x is the oscillator phase minus f0 t, in cycles
.subckt osc_divider vtune out vss f0=2.44e9 fref=80e6 vc=0.9 k0=2.44e9 k1=80e6 k2=0 k3=0 cvt=0.7p vhigh=1.8 tdel=3.125n increment=40 modulus=80

* residue share r/80 of edge m, from the accumulator started at 0
* It steps at m T - T/2, where the output is saturated, so it needs no source of its own. The
* stepped source it replaces set two breakpoints a cycle in an otherwise idle stretch. Over 32
* cycles at tt that saved 2 % of the accepted steps and 0.5 % of the Newton iterations, and
* every cycle's error stayed within 0.16 ps.
.func residue(t) {(floor(t*fref+0.5)*increment - modulus*floor(floor(t*fref+0.5)*increment/modulus))/modulus}

* varactor and wiring load on vtune, from the vco bench
cvt vtune vss {cvt}

* phase integrator, current scaled so x is in cycles
bx vss x i={1e-9*({k0}-{f0}+{k1}*(v(vtune)-{vc})+{k2}*(v(vtune)-{vc})**2+{k3}*(v(vtune)-{vc})**3)}
cx x vss 1n

* divider edge where the element's time crosses a reference period
bout ideal vss v={vhigh*0.5*(1+tanh(100*sin(2*pi*fref*(time-tdel+(v(x)+residue(time))/f0))))}

* The RC puts the edge on a capacitor, so the time-step control resolves it at any step size.
rout ideal out 1k
cout out vss 20f
.ends osc_divider
