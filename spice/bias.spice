* Serlux bias distribution
.subckt bias vdd vss ibias vbn

* 100 uA reference diode; every tail mirrors it at l=0.5u and 4u per 100 uA
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* 20 kohm and 0.6 pF keep the reference's noise off the tails above 13 MHz
xrfilt ibias vbn vss rppd w=0.5u l=38.5u
xcfilt vbn vss cap_cmim w=20u l=20u
.ends bias
