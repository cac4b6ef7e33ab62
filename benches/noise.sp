* Serlux noise: input-referred photocurrent noise, 1 MHz to 7.5 GHz
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp

vopt opt 0 dc 0.25 ac 1

.control
* a missing output node must stop the run, since noise alone would take it as ground
op
let outputs = v(xrx.bufp) - v(xrx.bufn)

* 1 MHz steps end exactly at 7.5 GHz; a decade grid moved the integral by 7%
noise v(xrx.bufp, xrx.bufn) vopt lin 7500 1e6 7.5e9
setplot noise1

* trapezoid integral of the input-referred density, because ngspice's own
* inoise_total came out nan at ss_hot on this grid
let density = inoise_spectrum*inoise_spectrum
let points = length(density)
let step = frequency[1] - frequency[0]
let integral = step*(mean(density)*points - 0.5*density[0] - 0.5*density[points - 1])

* the source is in volts of optical power, 50 uA/V
let in_rms_ua = sqrt(integral)*50e-6*1e6
print in_rms_ua

* input-referred density in A/sqrt(Hz), for the datasheet plot
let in_density = inoise_spectrum*50e-6
wrdata noise.txt in_density
.endc
.end
