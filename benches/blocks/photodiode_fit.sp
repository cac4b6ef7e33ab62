* Photodiode model into 50 ohm: 3-dB frequency and low-frequency responsivity

.include ../models/photodiode.spice

* 1 V on opt is 1 mW
vopt opt 0 dc 0 ac 1
vbias vpd 0 10.7
xpd opt pd vpd photodiode
rload pd 0 50

.control
set numdgt=10
ac dec 2000 1k 100g
* real part, so a reversed photocurrent reads negative
meas ac vlow find vr(pd) at=1k
let vcorner = vlow / sqrt(2)
meas ac f3db when vm(pd)=vcorner fall=1
let f3db_ghz = f3db / 1e9
let resp_a_per_w = vlow / 50 / 1e-3
print f3db_ghz resp_a_per_w
.endc

.end
