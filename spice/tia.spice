* Serlux under-damped shunt-feedback TIA
.subckt tia vdd vss inp inn outp outn vbn

* first stage, gm/Id near 7 at 1.35 mA a side
xm1a d1n inp t1 vss sg13_lv_nmos w=32u l=0.13u ng=16
xm1b d1p inn t1 vss sg13_lv_nmos w=32u l=0.13u ng=16
* 2.8 mA tail, 28 units of the bias diode
xt1 t1 vbn vss vss sg13_lv_nmos w=112u l=0.5u ng=16
* 390 ohm rppd, stable over temperature so the output common mode holds at ss_hot
xr1a vdd d1n vss rppd w=2u l=3u
xr1b vdd d1p vss rppd w=2u l=3u
* bleeders take about 40% of the branch, l=0.22u for output resistance
xb1a d1n vbp vdd vdd sg13_lv_pmos w=9u l=0.22u ng=4
xb1b d1p vbp vdd vdd sg13_lv_pmos w=9u l=0.22u ng=4
* cross-coupled neutralisation, 1.6 times Cgd of the pair to cancel part of its Miller load
xn1a inp d1p cap_cmim w=4u l=4u
xn1b inn d1n cap_cmim w=4u l=4u

* second stage, 1.15 mA a side
xm2a outp d1n t2 vss sg13_lv_nmos w=24u l=0.13u ng=12
xm2b outn d1p t2 vss sg13_lv_nmos w=24u l=0.13u ng=12
* 2.3 mA tail, 23 units
xt2 t2 vbn vss vss sg13_lv_nmos w=92u l=0.5u ng=23
* 430 ohm rppd, in parallel with RF and the buffer input
xr2a vdd outp vss rppd w=2u l=3.3u
xr2b vdd outn vss rppd w=2u l=3.3u
xb2a outp vbp vdd vdd sg13_lv_pmos w=5.4u l=0.22u ng=4
xb2b outn vbp vdd vdd sg13_lv_pmos w=5.4u l=0.22u ng=4
* neutralisation of the second pair, also covers the buffer's Miller load
xn2a d1n outn cap_cmim w=3.5u l=3.5u
xn2b d1p outp cap_cmim w=3.5u l=3.5u

* feedback, 880 ohm rsil from each output to the opposite input
xrfa outp inn vss rsil w=0.5u l=61.5u
xrfb outn inp vss rsil w=0.5u l=61.5u

* bleeder gate reference, one bias unit into a narrow diode
xpr vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=0.22u ng=1
xnr vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* estimated wire loads
cw1 inp vss 4f
cw2 inn vss 4f
cw3 d1n vss 3f
cw4 d1p vss 3f
cw5 outp vss 4f
cw6 outn vss 4f
.ends tia
