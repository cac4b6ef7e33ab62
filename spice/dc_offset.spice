* Serlux DC offset canceller
.subckt dc_offset vdd vss senp senn sinkp sinkn vbn

* dominant pole, 1 Mohm a side into 15 pF across the lines; the large capacitor keeps the
* loop crossover near 0.1 MHz, well under the amplifier's own poles near 3 MHz
* A short 20 kohm head keeps the long resistor's substrate capacitance off the buffer output.
* 2.4 Mohm to vss drops the common mode to 0.68 V, which the amplifier's headroom needs
xr0p senp hp vss rhigh w=0.5u l=7.4u
xr0n senn hn vss rhigh w=0.5u l=7.4u
xr1p hp fp vss rhigh w=0.5u l=360u
xr1n hn fn vss rhigh w=0.5u l=360u
xrdp fp vss vss rhigh w=0.5u l=882u
xrdn fn vss vss rhigh w=0.5u l=882u
xc1 fp fn cap_cmim w=100u l=100u

* error amplifier first stage, 10 uA a side; long input pair for offset
xa_p an fp a_t vss sg13_lv_nmos w=10u l=2u ng=2
xa_n ap fn a_t vss sg13_lv_nmos w=10u l=2u ng=2
xa_t a_t vbn vss vss sg13_lv_nmos w=0.8u l=0.5u
* loads biased from their own output common mode through 4 Mohm
xa_lp an acm vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xa_ln ap acm vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xa_rp an acm vss rhigh w=0.5u l=1470u
xa_rn ap acm vss rhigh w=0.5u l=1470u

* error amplifier second stage, same bias scheme
xb_p bn ap b_t vss sg13_lv_nmos w=4u l=1u
xb_n bp an b_t vss sg13_lv_nmos w=4u l=1u
xb_t b_t vbn vss vss sg13_lv_nmos w=0.8u l=0.5u
xb_lp bn bcm vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xb_ln bp bcm vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xb_rp bn bcm vss rhigh w=0.5u l=1470u
xb_rn bp bcm vss rhigh w=0.5u l=1470u

* second pole near 3 MHz, ten times the loop crossover; it keeps the amplifier's noise off the inputs
xr2p bp gp vss rhigh w=0.5u l=173u
xr2n bn gn vss rhigh w=0.5u l=173u
xc2p gp vss cap_cmim w=8.2u l=8.2u
xc2n gn vss cap_cmim w=8.2u l=8.2u

* steering pair with split tails; 30 kohm rhigh between the sources sets Gm
xst_p sinkp gp stp vss sg13_lv_nmos w=4u l=1u
xst_n sinkn gn stn vss sg13_lv_nmos w=4u l=1u
xrdeg stp stn vss rhigh w=0.5u l=11u
xst_tp stp vbn vss vss sg13_lv_nmos w=0.8u l=0.5u
xst_tn stn vbn vss vss sg13_lv_nmos w=0.8u l=0.5u
.ends dc_offset
