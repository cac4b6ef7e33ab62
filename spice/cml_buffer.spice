* Serlux CML output buffer
.subckt cml_buffer vdd vss inp inn outp outn vbn

* crossed drains keep the chain's sign: inp high pulls outn low
xma outn inp tb vss sg13_lv_nmos w=18u l=0.13u ng=9 $ sized for 4 dB; a larger pair loads the TIA's second stage
xmb outp inn tb vss sg13_lv_nmos w=18u l=0.13u ng=9 $ matches xma
xtb tb vbn vss vss sg13_lv_nmos w=76u l=0.5u ng=19 $ 1.9 mA, 19 units
xrla vdd outn vss rppd w=4u l=4u $ 260 ohm, pole near 11 GHz with the next stage
xrlb vdd outp vss rppd w=4u l=4u $ matches xrla

* estimated wire loads
cw1 outp vss 5f
cw2 outn vss 5f
.ends cml_buffer
