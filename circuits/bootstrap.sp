* Bootstrapped sampling switch

.subckt bootstrap VIN VOUT TRKD VDD VSS

* Clock inverters
XI1N hold TRKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small against its load, to keep the overshoot low
XI1P hold TRKD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stronger rise, since this edge samples
XI2N track hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives only the delay chain
XI2P track hold VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Late hold edge for the bottom plate
* The delay comes from plate loads rather than long channels. Every edge in the chain is then slow
* against the Miller coupling of the next inverter, and no gate overshoots the supply.
XL0 track VSS cap_cmim w=3u l=3u $ 14 fF, so that the fast hold edge cannot kick this node over the supply
XI3N late1 track VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, the plate load sets the delay
XI3P late1 track VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL1 late1 VSS cap_cmim w=3u l=3u $ 14 fF for about 100 ps
XI4N late2 late1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4P late2 late1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XL2 late2 VSS cap_cmim w=3u l=3u $ 14 fF for about 100 ps
XI5N holdl late2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds its output against the bottom-plate swing
XI5P holdl late2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the bottom-plate device

* Sampling switch
XMS VOUT gate VIN VSS sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u $ 100 ohm at 1.0 V input at slow_cold, against 150 ohm allowed

* Boost capacitor and its charging devices
XCB top bottom cap_cmim w=19u l=19u $ about 545 fF, nine times the gate load
XMCH top gate VDD top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ recharges the top plate within the hold phase
XMBT bottom holdl VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the bottom plate until the gate has risen

* Gate drive in track
XMIN bottom gate VIN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lifts the bottom plate to the input
XMTG gate control top top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so that it feeds little charge against the discharge
XMX1 control gate bottom VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so that the pull-up wins at the hold edge
XMX2 control TRKD bottom VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the control node down at the track edge, straight from TRKD so that the gate never floats
XMX3 control TRKD VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns the top-plate switch off at once at the hold edge

* Gate discharge
XMD1 gate VDD discharge VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ takes the drain stress off the discharge device
XMD2 discharge hold VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ gate falls in about 50 ps, for a sharp sampling edge

.ends bootstrap
