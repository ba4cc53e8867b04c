* osc_divider: oscillator and dividers as one phase integrator that emits only the divider edge
* x is the oscillator phase minus f0 t, in cycles; rho is the residue share r/80 of the next edge
.subckt osc_divider vtune rho out vss f0=2.44e9 fref=80e6 vc=0.9 k0=2.44e9 k1=80e6 k2=0 k3=0 cvt=0.7p vhigh=1.8 tdel=3.125n

* varactor and wiring load on vtune, from the vco bench
cvt vtune vss {cvt}

* phase integrator, current scaled so x is in cycles
bx vss x i={1e-9*({k0}-{f0}+{k1}*(v(vtune)-{vc})+{k2}*(v(vtune)-{vc})**2+{k3}*(v(vtune)-{vc})**3)}
cx x vss 1n

* divider edge where the element's time crosses a reference period
bout ideal vss v={vhigh*0.5*(1+tanh(100*sin(2*pi*fref*(time-tdel+(v(x)+v(rho))/f0))))}

* The RC puts the edge on a capacitor, so the time-step control resolves it at any step size.
rout ideal out 1k
cout out vss 20f
.ends osc_divider
