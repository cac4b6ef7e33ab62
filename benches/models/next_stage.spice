* Next-stage load: input stage of a limiting amplifier on its own 1.2 V supply

.subckt next_stage inp inn

vsupply supply 0 1.2

* about 0.2 V drop at 1 mA per side
xrloadp outn supply 0 rppd w=4u l=2.8u
xrloadn outp supply 0 rppd w=4u l=2.8u

* 8 um per side
xmp outn inp tail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xmn outp inn tail 0 sg13_lv_nmos w=8u l=0.13u ng=4
* Input capacitance per side at 5 GHz, tt, 27 C, routing included (.ac run on this
* schematic): 24.7 fF for a differential drive at 0.9 V common mode, 24.5 to 24.9 fF
* from 0.7 to 1.0 V, and 15.0 fF for a common-mode drive. The pair's gain is near 1,
* so the Miller part is small.

* The ideal tail lets the tail node sit near 0 V at low common mode, which a real
* limiting amplifier would not allow. It keeps the load the same at every input level.
itail tail 0 2m

* routing
croutep inp 0 10f
crouten inn 0 10f

.ends next_stage
