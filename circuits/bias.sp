* WILCA bias

.subckt bias IBIAS PD VBN VBP VDD VSS

* Bias diode
XNdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um long, since a longer one would put more than 1 pF on VBN, and kept narrow, since a diode of the mirror's finger would need four times the mirror gate for the same current
XCdiode IBIAS VSS cap_cmim w=8u l=8u $ about 100 fF, so the diode node does not follow each kick from the mirrors, and it recharges VBN at wake-up

* Power-down control
XPinvert power_up PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNinvert power_up PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Mirror gate switch
* The diode keeps its 10 uA in power-down, so wake-up only recharges the mirror gates.
XNpass IBIAS power_up VBN VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ both halves sit near threshold at mid-rail at slow_cold, so they are wide
XPpass IBIAS PD VBN VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNclamp VBN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds both starving mirrors off in power-down

* Preamplifier bias
* VBP sets both comparators' preamplifier tails. It follows VBN, so it is off in power-down with the
* starving mirrors, and the pull-up below holds both tails off. VBP carries no decoupling cap, which
* would hold it near VDD after the supply ramps and after power-down, so that the first conversions
* would find both preamplifiers starved.
XNmirror VBP VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the bias diode, 10 uA, which brings VBP down from VDD within about 65 ns after power-up or power-down
XPdiode VBP VBP VDD VDD sg13_lv_pmos w=48u l=3u ng=12 as=10.92p ad=9.12p ps=65.46u pd=52.56u $ 2.5 times each preamplifier tail, so each tail carries 4 uA while VBP holds only about 1.5 pF of gate
XPrelease VBP power_up VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds both tails off in power-down

.ends bias
