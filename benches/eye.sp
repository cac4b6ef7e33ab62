* Serlux eye: 10 Gb/s PRBS7 at 25 uA pp, differential at the buffer and limiting amplifier outputs
.include ../spice/rx_top.spice
.include common.sp
.include quiet.sp
.include stimuli/prbs7_25u.spice

* three PRBS7 periods after 1 ns at the average photocurrent
xsource opt prbs7_25u

* KLU solves the extracted TIA core's matrix several times faster. It is kept out of the
* noise bench, where it breaks .noise.
.option klu

.control
save v(xrx.bufp) v(xrx.bufn) v(outp) v(outn)
* A 2 ps step limit read the eye within 0.2% of 1 ps (ss_hot and tt, schematic).
* A 1 ps limit took about 25 minutes at ss_hot with the TIA core extracted.
tran 2p 39n
wrdata eye.txt v(xrx.bufp)-v(xrx.bufn)
wrdata la_eye.txt v(outp)-v(outn)
.endc
.end
