* Kit resistor thermal noise in .noise against 4kT/R at 27 C

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* each resistor fed from its own current source
isil 0 nsil dc 1u ac 1
xrsil nsil 0 0 rsil w=1u l=142u
ippd 0 nppd dc 1u ac 1
xrppd nppd 0 0 rppd w=0.5u l=19u
ihigh 0 nhigh dc 0.1u ac 1
xrhigh nhigh 0 0 rhigh w=0.5u l=30.8u

.control
set numdgt=7
op
let rsil_ohm = v(nsil) / 1u
let rppd_ohm = v(nppd) / 1u
let rhigh_ohm = v(nhigh) / 0.1u
let fourkt = 4 * 1.380649e-23 * (27 + 273.15)
print rsil_ohm rppd_ohm rhigh_ohm

* Evaluate at 1 MHz, where flicker noise and the resistor's own capacitance are both
* below 1e-5 of the thermal term. Each sweep has two points because a one-point
* sweep returns scalars that cannot be indexed.
noise v(nsil) isil lin 2 1meg 2meg
setplot noise1
let rsil_ratio = inoise_spectrum[0] * sqrt(op1.rsil_ohm / op1.fourkt)
print rsil_ratio

noise v(nppd) ippd lin 2 1meg 2meg
setplot noise3
let rppd_ratio = inoise_spectrum[0] * sqrt(op1.rppd_ohm / op1.fourkt)
print rppd_ratio

noise v(nhigh) ihigh lin 2 1meg 2meg
setplot noise5
let rhigh_ratio = inoise_spectrum[0] * sqrt(op1.rhigh_ohm / op1.fourkt)
print rhigh_ratio
.endc

.end
