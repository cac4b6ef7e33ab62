* Serlux under-damped shunt-feedback TIA
.subckt tia vdd vss inp inn outp outn vbn adjp adjn

* first stage
xm1a d1n inp t1 vss sg13_lv_nmos w=56u l=0.13u ng=28 $ 2.0 mA at gm/Id near 8; 28 fingers split into four equal common-centroid units
xm1b d1p inn t1 vss sg13_lv_nmos w=56u l=0.13u ng=28 $ matches xm1a
xt1 t1 vbn vss vss sg13_lv_nmos w=1660u l=0.25u ng=166 $ 4.0 mA at tt; 2.5 uA/um keeps vdsat low enough for t1 at ss_hot, and 10 um fingers keep the drawn core's device count down
xr1a vdd d1n vss rppd w=4u l=4.3u $ 296 ohm at tt; its pole keeps the peaking under 2 dB with the tails at full current (slow devices, 1.26 V, 85 C); rppd barely moves with temperature, so the pair keeps its Vds at ff_hot
xr1b vdd d1p vss rppd w=4u l=4.3u $ matches xr1a
xb1a d1n vbp1 vdd vdd sg13_lv_pmos w=20u l=0.25u ng=10 $ 0.43 mA bleeder, so the loads carry less than the pair
xb1b d1p vbp1 vdd vdd sg13_lv_pmos w=20u l=0.25u ng=10 $ matches xb1a
xn1a inp d1p cap_cmim w=1.7u l=1.7u $ 4.4 fF, the smallest its TopMetal1 allows; 8.6 fF peaked 2.4 dB at ss_hot on the drawn core
xn1b inn d1n cap_cmim w=1.7u l=1.7u $ matches xn1a

* coupling to the second stage
xca g2n d1n cap_cmim w=40u l=40u $ 2.4 pF, about 30 times the second pair's gate; the Metal5 bottom plate goes on d1, which it loads less
xcb g2p d1p cap_cmim w=40u l=40u $ matches xca
xrba g2n hn vss rhigh w=0.5u l=1u $ head segment keeps the long resistor's end capacitance off the gate
xrbb g2p hp vss rhigh w=0.5u l=1u $ matches xrba
xrla hn adjn vss rhigh w=0.5u l=8u $ about 25 kohm with the head; with Ra and Cc times (1 + A0) the bias pole sits near 0.25 MHz
xrlb hp adjp vss rhigh w=0.5u l=8u $ matches xrla
xraa adjn vrep vss rhigh w=0.5u l=7.4u $ 20 kohm, turns the canceller's current into gate bias
xrab adjp vrep vss rhigh w=0.5u l=7.4u $ matches xraa

* second stage
xm2a outp g2n t2 vss sg13_lv_nmos w=42u l=0.13u ng=21 $ 1.1 mA at gm/Id near 9
xm2b outn g2p t2 vss sg13_lv_nmos w=42u l=0.13u ng=21 $ matches xm2a
xt2 t2 vbn vss vss sg13_lv_nmos w=950u l=0.25u ng=95 $ 2.3 mA at tt
xr2a vdd outp vss rsil w=1u l=34u $ 240 ohm; larger loads take the first tail and the buffer's tail under 50 mV at ss_hot
xr2b vdd outn vss rsil w=1u l=34u $ matches xr2a
xb2a outp vbp2 vdd vdd sg13_lv_pmos w=24u l=0.25u ng=12 $ 0.27 mA bleeder, a quarter of the branch
xb2b outn vbp2 vdd vdd sg13_lv_pmos w=24u l=0.25u ng=12 $ matches xb2a
xn2a g2n outn cap_cmim w=1.7u l=1.7u $ 4.4 fF; at 14 fF the drawn core peaked 2.0 dB at ss_hot
xn2b g2p outp cap_cmim w=1.7u l=1.7u $ matches xn2a

* second-stage replica: vrep sits one Vgs2 above a tail-density diode, so t2 follows vbn
xrr vrep vrep rt vss sg13_lv_nmos w=1u l=0.13u $ xm2a scaled by 42 at its own current density
xrt rt rt vss vss sg13_lv_nmos w=11.2u l=0.25u ng=2 $ tail density
xrs vrep vbpr vdd vdd sg13_lv_pmos w=4u l=0.5u $ 31 uA at tt: 26 uA into the replica and 6 uA through xraa and xrab to the canceller's steering tails
xrd vbpr vbpr vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror diode, the size of xrs; xrs runs at a lower Vds and carries less
xrn vbpr vbn vss vss sg13_lv_nmos w=16u l=0.25u ng=2 $ 42 uA from vbn through xrd

* feedback from each output to the opposite input
xrfa outp inn vss rsil w=0.5u l=57.5u $ 792 ohm at tt, sets the transimpedance and the input pole
xrfb outn inp vss rsil w=0.5u l=57.5u $ matches xrfa

* bleeder gate references
xnr1 vbp1 vbn vss vss sg13_lv_nmos w=12.4u l=0.25u ng=2 $ 28 uA
xpr1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=1.2u l=0.25u $ xb1a copies it about 16 times
xnr2 vbp2 vbn vss vss sg13_lv_nmos w=12.4u l=0.25u ng=2 $ 30 uA
xpr2 vbp2 vbp2 vdd vdd sg13_lv_pmos w=2.2u l=0.25u $ xb2a copies it about 9 times
.ends tia
