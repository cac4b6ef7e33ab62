* Serlux limiting amplifier
.subckt limiting_amp vdd vss inp inn outp outn vbn

* coupling from the buffer
xc1p g1p inp cap_cmim w=25.8u l=25.8u $ 1 pF, about 70 times the first pair's gate
xc1n g1n inn cap_cmim w=25.8u l=25.8u $ matches xc1p
xh1p g1p h1p vss rhigh w=0.5u l=20u $ 60 kohm head; with 1 um the long resistor's 26 fF end capacitance halved the bandwidth
xh1n g1n h1n vss rhigh w=0.5u l=20u $ matches xh1p
xb1p h1p vrep1 vss rhigh w=0.5u l=550u $ 1.5 Mohm with 1 pF, high-pass near 0.1 MHz
xb1n h1n vrep1 vss rhigh w=0.5u l=550u $ matches xb1p

* stage 1
xm1p o1n g1p t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ 0.5 mA a side at 63 uA/um; small, so the buffer sees no more than the next-stage model
xm1n o1p g1n t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xm1p
xt1 t1 vbn vss vss sg13_lv_nmos w=440u l=0.25u ng=44 $ 1.0 mA at tt, about 9% under the width ratio since its Vds is lower than the bias diode's
xr1p vdd o1p vss rppd w=4u l=14.8u $ 1 kohm, 0.49 V drop at balance at tt; the buffer's swing never switches this pair
xr1n vdd o1n vss rppd w=4u l=14.8u $ matches xr1p

* coupling to stage 2
xc2p g2p o1p cap_cmim w=25.8u l=25.8u $ 1 pF
xc2n g2n o1n cap_cmim w=25.8u l=25.8u $ matches xc2p
xh2p g2p h2p vss rhigh w=0.5u l=20u $ head segment
xh2n g2n h2n vss rhigh w=0.5u l=20u $ matches xh2p
xb2p h2p vrep2 vss rhigh w=0.5u l=550u $ 1.5 Mohm
xb2n h2n vrep2 vss rhigh w=0.5u l=550u $ matches xb2p

* stage 2
xm2p o2n g2p t2 vss sg13_lv_nmos w=22u l=0.13u ng=11 $ 1.27 mA a side at 58 uA/um; at 39 uA/um the eye at ss_hot closed
xm2n o2p g2n t2 vss sg13_lv_nmos w=22u l=0.13u ng=11 $ matches xm2p
xt2 t2 vbn vss vss sg13_lv_nmos w=1120u l=0.25u ng=112 $ 2.5 mA at tt
xr2p vdd o2p vss rppd w=4u l=5.93u $ 400 ohm
xr2n vdd o2n vss rppd w=4u l=5.93u $ matches xr2p
xn2p g2p o2p cap_cmim w=3.5u l=3.5u $ 19 fF, 1.8 times the pair's Cgd; 2.5 times peaked 3.4 dB at ss_cold
xn2n g2n o2n cap_cmim w=3.5u l=3.5u $ matches xn2p

* coupling to stage 3
xc3p g3p o2p cap_cmim w=25.8u l=25.8u $ 1 pF
xc3n g3n o2n cap_cmim w=25.8u l=25.8u $ matches xc3p
xh3p g3p h3p vss rhigh w=0.5u l=20u $ head segment
xh3n g3n h3n vss rhigh w=0.5u l=20u $ matches xh3p
xb3p h3p vrep3 vss rhigh w=0.5u l=550u $ 1.5 Mohm
xb3n h3n vrep3 vss rhigh w=0.5u l=550u $ matches xb3p

* stage 3
xm3p o3n g3p t3 vss sg13_lv_nmos w=26u l=0.13u ng=13 $ 1.53 mA a side at 59 uA/um
xm3n o3p g3n t3 vss sg13_lv_nmos w=26u l=0.13u ng=13 $ matches xm3p
xt3 t3 vbn vss vss sg13_lv_nmos w=1360u l=0.25u ng=136 $ 3.1 mA at tt
xr3p vdd o3p vss rppd w=4u l=4.74u $ 320 ohm
xr3n vdd o3n vss rppd w=4u l=4.74u $ matches xr3p
xn3p g3p o3p cap_cmim w=3.8u l=3.8u $ 22 fF, 1.8 times the pair's Cgd
xn3n g3n o3n cap_cmim w=3.8u l=3.8u $ matches xn3p

* coupling to the output stage
xc4p g4p o3p cap_cmim w=25.8u l=25.8u $ 1 pF
xc4n g4n o3n cap_cmim w=25.8u l=25.8u $ matches xc4p
xh4p g4p h4p vss rhigh w=0.5u l=20u $ head segment
xh4n g4n h4n vss rhigh w=0.5u l=20u $ matches xh4p
xb4p h4p vrep4 vss rhigh w=0.5u l=550u $ 1.5 Mohm
xb4n h4n vrep4 vss rhigh w=0.5u l=550u $ matches xb4p

* output stage
xm4p outn g4p t4 vss sg13_lv_nmos w=22u l=0.13u ng=11 $ 0.92 mA a side at 42 uA/um, gain near unity
xm4n outp g4n t4 vss sg13_lv_nmos w=22u l=0.13u ng=11 $ matches xm4p
xt4 t4 vbn vss vss sg13_lv_nmos w=800u l=0.25u ng=80 $ 1.8 mA at tt
xr4p vdd outp vss rppd w=4u l=2.34u $ 158 ohm; 0.32 V of I*R sets the limited swing, 0.43 to 0.64 V pp differential over the corners
xr4n vdd outn vss rppd w=4u l=2.34u $ matches xr4p

* replicas: one pair device at its stage's density over an rppd that stands for the tail's Vds
xrp1 vrep1 vrep1 rt1 vss sg13_lv_nmos w=0.36u l=0.13u $ xm1p scaled to 25 uA
xrt1 rt1 vss vss rppd w=0.5u l=18.5u $ 10 kohm, 0.25 V; a tail-density diode would take 0.35 V and put the gates above 1.1 V
xrp2 vrep2 vrep2 rt2 vss sg13_lv_nmos w=0.39u l=0.13u $ xm2p scaled to 25 uA
xrt2 rt2 vss vss rppd w=0.5u l=18.5u $ 10 kohm
xrp3 vrep3 vrep3 rt3 vss sg13_lv_nmos w=0.38u l=0.13u $ xm3p scaled to 25 uA
xrt3 rt3 vss vss rppd w=0.5u l=18.5u $ 10 kohm
xrp4 vrep4 vrep4 rt4 vss sg13_lv_nmos w=0.55u l=0.13u $ xm4p scaled to 25 uA
xrt4 rt4 vss vss rppd w=0.5u l=18.5u $ 10 kohm

* replica currents from vbn
xrn vbpl vbn vss vss sg13_lv_nmos w=10u l=0.25u $ 25 uA at the tails' density
xrd vbpl vbpl vdd vdd sg13_lv_pmos w=4u l=0.5u $ mirror diode
xrs1 vrep1 vbpl vdd vdd sg13_lv_pmos w=4u l=0.5u $ 25 uA into replica 1
xrs2 vrep2 vbpl vdd vdd sg13_lv_pmos w=4u l=0.5u $ 25 uA into replica 2
xrs3 vrep3 vbpl vdd vdd sg13_lv_pmos w=4u l=0.5u $ 25 uA into replica 3
xrs4 vrep4 vbpl vdd vdd sg13_lv_pmos w=4u l=0.5u $ 25 uA into replica 4

* estimated wire loads: coupling plates (6 fF a pF) and wiring on the nodes that drive them
cw1p inp vss 9f $ xc1p plate, 6 fF, and 3 fF of wiring from the buffer
cw1n inn vss 9f $ matches cw1p
cw2p o1p vss 10f $ xc2p plate, 6 fF, and 4 fF of wiring between stages
cw2n o1n vss 10f $ matches cw2p
cw3p o2p vss 10f $ xc3p plate and wiring
cw3n o2n vss 10f $ matches cw3p
cw4p o3p vss 10f $ xc4p plate and wiring
cw4n o3n vss 10f $ matches cw4p
cw5p outp vss 5f $ wiring to the output pins
cw5n outn vss 5f $ matches cw5p
.ends limiting_amp
