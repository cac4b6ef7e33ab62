* StrongARM slicer with NAND SR latch
.subckt slicer vdd vss inp inn clk q qb

* clocked tail
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* input pair
xinputp drainp inp tail vss sg13_lv_nmos w=12u l=0.5u ng=6
xinputn drainn inn tail vss sg13_lv_nmos w=12u l=0.5u ng=6

* cross-coupled latch
xlatchnp setb resetb drainp vss sg13_lv_nmos w=2u l=0.13u ng=2
xlatchnn resetb setb drainn vss sg13_lv_nmos w=2u l=0.13u ng=2
xlatchpp setb resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xlatchpn resetb setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* precharge
xprep setb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpren resetb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpredp drainp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xpredn drainn clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* isolation inverters
* The SR latch loads its inputs differently in its two states, which made
* the previous decision win a 2 mV input. Two inverters per side keep the
* load on setb and resetb independent of the latch state.
xsetbufp set setb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsetbufn set setb vss vss sg13_lv_nmos w=0.4u l=0.13u
xresetbufp reset resetb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xresetbufn reset resetb vss vss sg13_lv_nmos w=0.4u l=0.13u
xsetdrvp setlatch set vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xsetdrvn setlatch set vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetdrvp resetlatch reset vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xresetdrvn resetlatch reset vss vss sg13_lv_nmos w=0.5u l=0.13u

* NAND SR latch
xsetpa q setlatch vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xsetpb q qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xsetna q setlatch setmid vss sg13_lv_nmos w=0.8u l=0.13u
xsetnb setmid qb vss vss sg13_lv_nmos w=0.8u l=0.13u
xresetpa qb resetlatch vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xresetpb qb q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xresetna qb resetlatch resetmid vss sg13_lv_nmos w=0.8u l=0.13u
xresetnb resetmid q vss vss sg13_lv_nmos w=0.8u l=0.13u

.ends slicer
