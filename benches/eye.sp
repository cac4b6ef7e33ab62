* Serlux eye: 10 Gb/s PRBS7 at 25 uA pp, differential at the next-stage input
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp
.include stimuli/prbs7_25u.spice

* three PRBS7 periods after 1 ns at the average photocurrent
xsource opt prbs7_25u

.control
save v(outp) v(outn)
tran 1p 39n
wrdata eye.txt v(outp)-v(outn)
.endc
.end
