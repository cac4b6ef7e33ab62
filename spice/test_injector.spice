* Test current injector
.subckt test_injector vdd vss itest en selp seln injp injn

* enable inverter
xenbp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic

* select gating, switches held off while en is low
xselpnandpa selpb selp vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
xselpnandpb selpb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum logic
xselpnandna selpb selp selpmid vss sg13_lv_nmos w=0.5u l=0.13u $ stacked pair, twice the single width
xselpnandnb selpmid en vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xselpinvp gatep selpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ drives one 1 um switch gate
xselpinvn gatep selpb vss vss sg13_lv_nmos w=0.3u l=0.13u $ same
xselnnandpa selnb seln vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ copy of the selp side
xselnnandpb selnb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same
xselnnandna selnb seln selnmid vss sg13_lv_nmos w=0.5u l=0.13u $ same
xselnnandnb selnmid en vss vss sg13_lv_nmos w=0.5u l=0.13u $ same
xselninvp gaten selnb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same
xselninvn gaten selnb vss vss sg13_lv_nmos w=0.3u l=0.13u $ same

* reference diode, cut off and pulled down while en is low
* The enable switch is a transmission gate. An NMOS alone has its source at
* the diode voltage and cannot pass 25 uA from a 1.14 V gate.
xenablen itest en mirror vss sg13_lv_nmos w=1u l=0.13u $ conducts while itest is low
xenablep itest enb mirror vdd sg13_lv_pmos w=2u l=0.13u $ conducts as itest rises, itest stays near 0.6 V at tt
xdiode mirror mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=2 $ 25 uA at vdsat near 0.2 V, leaves the tail headroom at 0.5 V pins
xpulldown mirror enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ only holds the gate, no current to carry

* 1:1 tail
xtail tail mirror vss vss sg13_lv_nmos w=2u l=0.5u ng=2 $ separate copy of xdiode

* steering switches
xswitchp injp gatep tail vss sg13_lv_nmos w=1u l=0.13u $ drop near 0.15 V, 0.9 fF on the pin while off
xswitchn injn gaten tail vss sg13_lv_nmos w=1u l=0.13u $ same

.ends test_injector
