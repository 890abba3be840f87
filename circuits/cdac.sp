* Capacitive DAC, one side

* Unit groups
* Every unit is its own cap_cmim instance so that mismatch is drawn per unit.
.subckt cdac_units2 TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=1.14u l=1.14u $ unit of about 2.13 fF at the kit's minimum side
XC2 TOP BOTTOM cap_cmim w=1.14u l=1.14u
.ends cdac_units2

.subckt cdac_units4 TOP BOTTOM
X1 TOP BOTTOM cdac_units2
X2 TOP BOTTOM cdac_units2
.ends cdac_units4

.subckt cdac_units8 TOP BOTTOM
X1 TOP BOTTOM cdac_units4
X2 TOP BOTTOM cdac_units4
.ends cdac_units8

.subckt cdac_units16 TOP BOTTOM
X1 TOP BOTTOM cdac_units8
X2 TOP BOTTOM cdac_units8
.ends cdac_units16

.subckt cdac_units32 TOP BOTTOM
X1 TOP BOTTOM cdac_units16
X2 TOP BOTTOM cdac_units16
.ends cdac_units32

.subckt cdac_units64 TOP BOTTOM
X1 TOP BOTTOM cdac_units32
X2 TOP BOTTOM cdac_units32
.ends cdac_units64

.subckt cdac_units128 TOP BOTTOM
X1 TOP BOTTOM cdac_units64
X2 TOP BOTTOM cdac_units64
.ends cdac_units128

.subckt cdac_units256 TOP BOTTOM
X1 TOP BOTTOM cdac_units128
X2 TOP BOTTOM cdac_units128
.ends cdac_units256

.subckt cdac TOP D8 D7 D6 D5 D4 D3 D2 D1 D0 DD1 DD0 TRKD VREF VSS

* Binary array
XA8 TOP bottom8 cdac_units256
XA7 TOP bottom7 cdac_units128
XA6 TOP bottom6 cdac_units64
XA5 TOP bottom5 cdac_units32
XA4 TOP bottom4 cdac_units16
XA3 TOP bottom3 cdac_units8
XA2 TOP bottom2 cdac_units4
XA1 TOP bottom1 cdac_units2
XA0 TOP bottom0 cap_cmim w=1.14u l=1.14u
XAX TOP VREF cap_cmim w=1.14u l=1.14u $ dummy unit, bottom plate held at VREF

* Bottom-plate drivers
* The comparator's tail edge kicks both top plates by about 60 mV for some 100 ps, faster than the
* drivers of the large bits respond. A side whose drivers conduct less moves further, so drivers to VREF
* weaker than those to VSS turned that common-mode kick into a differential error of up to 20 mV.
XN8 bottom8 D8 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ settles the 545 fF bit to a quarter LSB in about 2 ns
XP8 bottom8 D8 VREF VREF sg13_lv_pmos w=7.2u l=0.13u as=2.45p ad=2.45p ps=15.08u pd=15.08u $ 1.8 times the NMOS, which matches their conductance within 10 percent at every corner
XN7 bottom7 D7 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ halved with each bit down to the minimum
XP7 bottom7 D7 VREF VREF sg13_lv_pmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
XN6 bottom6 D6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP6 bottom6 D6 VREF VREF sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XN5 bottom5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5 bottom5 D5 VREF VREF sg13_lv_pmos w=1.08u l=0.13u as=0.367p ad=0.367p ps=2.84u pd=2.84u
XN4 bottom4 D4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum size from here down
XP4 bottom4 D4 VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u
XN3 bottom3 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 bottom3 D3 VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u
XN2 bottom2 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 bottom2 D2 VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u
XN1 bottom1 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1 bottom1 D1 VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u
XN0 bottom0 D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP0 bottom0 D0 VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u

* Dither branches
* Each branch couples one unit to the top plate through a capacitive divider, so that its inner node moves
* by only one eighth of the top plate. With plain series units the node nearest the top plate would fall to
* -0.75 V during a full-scale conversion, turn its reset switch on and bend the transfer curve.

* Half LSB: 1 unit to the top, 3 to VSS, 4 to the driver
XH1 TOP half cap_cmim w=1.14u l=1.14u
XHX1 half VSS cdac_units2 $ 3 units to VSS with the next line
XHX2 half VSS cap_cmim w=1.14u l=1.14u
XHY half half_bottom cdac_units4 $ 4 of 8 units on the node, so half an LSB
XHR half TRKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ resets the divider node while tracking, minimum for the least junction load
XHN1 half_drive DD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, 4 units settle in well under 1 ns
XHP1 half_drive DD1 VREF VREF sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHN2 half_bottom half_drive VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ second inverter so that DD1 high lifts the plate
XHP2 half_bottom half_drive VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u

* Quarter LSB: 1 unit to the top, 5 to VSS, 2 to the driver
XQ1 TOP quarter cap_cmim w=1.14u l=1.14u
XQX1 quarter VSS cdac_units4 $ 5 units to VSS with the next line
XQX2 quarter VSS cap_cmim w=1.14u l=1.14u
XQY quarter quarter_bottom cdac_units2 $ 2 of 8 units on the node, so a quarter LSB
XQR quarter TRKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, for the least junction load
XQN1 quarter_drive DD0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, 2 units settle in well under 1 ns
XQP1 quarter_drive DD0 VREF VREF sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQN2 quarter_bottom quarter_drive VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQP2 quarter_bottom quarter_drive VREF VREF sg13_lv_pmos w=0.54u l=0.13u as=0.184p ad=0.184p ps=1.76u pd=1.76u

* Top-plate wiring
CW TOP VSS 12f $ estimated wire load of the top plate to the switch and the comparator

.ends cdac
