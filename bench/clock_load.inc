* Channel clock load
* One channel as the delay line sees it: two sampling switches fed through 25 ohm, each into a
* lumped kit MIM of the DAC array's 1.09 pF, the DAC sides' dither reset gates, the SAR logic's
* one inverter on TRKD and the comparator's release delay. The lumped array keeps the core
* benches several times faster than 4,000 unit caps would, and TRKD sees the same gates.
.subckt channel_clock_load TRKD VIN VDD VSS
RINP VIN inp 25
RINN VIN inn 25
XSWITCHP inp topp TRKD VDD VSS bootstrap
XSWITCHN inn topn TRKD VDD VSS bootstrap
XARRAYP topp VSS cap_cmim w=26.9u l=26.9u
XARRAYN topn VSS cap_cmim w=26.9u l=26.9u
XRESETP1 VSS TRKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRESETP2 VSS TRKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRESETN1 VSS TRKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRESETN2 VSS TRKD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSEQUENCER sequencer TRKD VDD VSS sg13g2_inv_2
XRELEASEN tracking TRKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRELEASEP tracking TRKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRELEASEC tracking VSS cap_cmim w=3.5u l=3.5u
.ends channel_clock_load
