* Photodiode bench model: 0.05 A/W, transit-time pole, Cj and N-well Rs
* Dark dummy: instantiate the same subckt with opt tied to ground.

.subckt photodiode opt pd vpd rs=100 ctr=29.847f rtr=1k cj=80f

* ctr is fitted with benches/blocks/photodiode_fit.sp so that the model into 50 ohm is
* 3 dB down at 4.70 GHz (4.6999 GHz in ngspice 45). That puts the transit pole at
* 5.33 GHz beside the 13.3 GHz Rs-Cj pole. Refit ctr whenever rs, rtr or cj changes.
* With rs=250 the refitted value is ctr=19.490f (4.7000 GHz, transit pole 8.17 GHz).

* photocurrent, 50 uA per mW
gphoto 0 transit opt 0 50u

* transit-time low-pass
* Rtr only shapes the response in time, so it must not add noise.
rtransit transit 0 {rtr} noisy=0
ctransit transit 0 {ctr}

* junction, current leaves the anode
gjunction cathode pd transit 0 {1/rtr}
cjunction cathode pd {cj}

* N-well series resistance
rwell cathode vpd {rs}

.ends photodiode
