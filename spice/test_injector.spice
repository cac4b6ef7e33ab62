* Test current injector
.subckt test_injector vdd vss itest en selp seln injp injn

* enable inverter
xenbp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* select gating, switches forced off while en is low
xselpnandpa selpb selp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpnandpb selpb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpnandna selpb selp selpmid vss sg13_lv_nmos w=0.5u l=0.13u
xselpnandnb selpmid en vss vss sg13_lv_nmos w=0.5u l=0.13u
xselpinvp gatep selpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselpinvn gatep selpb vss vss sg13_lv_nmos w=0.3u l=0.13u
xselnnandpa selnb seln vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnnandpb selnb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselnnandna selnb seln selnmid vss sg13_lv_nmos w=0.5u l=0.13u
xselnnandnb selnmid en vss vss sg13_lv_nmos w=0.5u l=0.13u
xselninvp gaten selnb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xselninvn gaten selnb vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference diode, cut off and pulled down while en is low
xenablen itest en mirror vss sg13_lv_nmos w=1u l=0.13u
xenablep itest enb mirror vdd sg13_lv_pmos w=2u l=0.13u
xdiode mirror mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xpulldown mirror enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* 1:1 tail
xtail tail mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* steering switches
xswitchp injp gatep tail vss sg13_lv_nmos w=0.5u l=0.13u
xswitchn injn gaten tail vss sg13_lv_nmos w=0.5u l=0.13u

.ends test_injector
