* Serlux CML output buffer
.subckt cml_buffer vdd vss inp inn outp outn vbn

* crossed drains keep the chain's sign: inp high pulls outn low
xma outn inp tb vss sg13_lv_nmos w=18u l=0.13u ng=9
xmb outp inn tb vss sg13_lv_nmos w=18u l=0.13u ng=9
* 1.9 mA tail, 19 units; its input load on the TIA sets this size
xtb tb vbn vss vss sg13_lv_nmos w=76u l=0.5u ng=19
* 260 ohm rppd, about 3 dB of gain into the next stage
xrla vdd outn vss rppd w=4u l=4u
xrlb vdd outp vss rppd w=4u l=4u

* estimated wire loads
cw1 outp vss 5f
cw2 outn vss 5f
.ends cml_buffer
