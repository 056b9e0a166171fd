* two-step power header and VDDP discharge
.subckt header SLEEP SLEEP_MAIN VDDP VDD VSS
* trickle device, charges about 2.5 pF of periphery in under one cycle at ss
* and keeps the inrush under 3 mA at ff
XMtrickle VDDP SLEEP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.58p ad=0.58p ps=6.58u pd=6.58u

* main device, about 8 ohm on, 60 mV drop at the bitline restore peak
XMmain VDDP SLEEP_MAIN VDD VDD sg13_lv_pmos w=120u l=0.13u ng=60 as=20.4p ad=20.4p ps=124u pd=124u

* discharge, empties VDDP within a few ns of sleep rising
XMdis VDDP SLEEP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.29p ad=0.29p ps=4.58u pd=4.58u
.ends header
