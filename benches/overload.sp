* Serlux overload: the eye bench's PRBS7 at 25 uA pp around a raised average photocurrent
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp
.include stimuli/prbs7_25u.spice

* average photocurrent, 50 uA per mW at the detector
.param iavg=12.5u
xsource light prbs7_25u
vraise opt light {iavg/50u - 0.25}

.option klu

.control
save v(xrx.bufp) v(xrx.bufn) v(outp) v(outn)
tran 2p 39n
wrdata eye.txt v(xrx.bufp)-v(xrx.bufn)
wrdata la_eye.txt v(outp)-v(outn)
.endc
.end
