Design review
=============

The plan of WILCA was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan added cases C1 to C3. The table keeps each finding that held, its fix, and the test or run that covers it. Where a finding is not covered yet, the table says so, and the missing check stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With S toggling on the CLKS falling edge, TRK0 = not CLKS and S pulses for 0.1 to 0.3 ns at t0 + 25 ns. The converting channel's latches reset mid-conversion and every code is wrong.
     - Critical
     - S toggles on the CLKS rising edge, while both track gates are closed, and reaches the gates through a delay of at least 0.2 ns, so CLKS alone sets both sampling edges.
     - The delay bench counts the falling edges of TRK0, TRK1, TRKD0 and TRKD1 in every frame and fails its run on any extra pulse. The sine rows on transistors.
   * - DR2
     - The divider's phase was set only by PD, so on half of all power-ups the tone's crossing direction at channel 0 was reversed, D changed sign and the search ran to the wrong end (38 ps, -58.8 dBc).
     - Critical
     - RST_N resets the divider, so channel 0 samples at the first rising edge after release. PHASE is a pin, and a search ending at code 0 or 31 raises CAL_ERR.
     - The sign bench on transistors releases reset and locks the tone to channel 0's edges. The controller bench (both reset parities, a misaligned tone) is not built yet.
   * - DR3
     - Without dither each of the four codes in D keeps a fixed rounding error, the dead zone reaches 3.7 ps and the residual skew 6.5 ps against 5 ps.
     - Critical
     - A deterministic dither of k/4 LSB (k = 0 to 3) in the DAC over every group of four samples, the same in both channels and polarities, a tie rule, and theta referred to the sampling instant.
     - The cdac bench measures the quarter and half LSB dither steps. The sign bench runs the tone at 30 degrees. The residual_skew row on the model is not built yet.
   * - DR4
     - A 21-cycle step becomes 22 on the channel-0 grid and calibration takes 120 or 121 cycles.
     - Major
     - A 20-cycle step that drops a pair only after an INVERT change, and a wait ending on a channel-0 edge, for 110 cycles in all.
     - The controller's RTL test checks CAL_DONE at edge 110. The calibration_cycles row is not built yet.
   * - DR5
     - Channel 1's offset correction turns 4092 into 4100, which wraps to 4 on a strong echo.
     - Major
     - DOUT is saturated to channel 0's end codes, 0 and 4092.
     - The controller's RTL test drives both ends with both offset signs.
   * - DR6
     - A trim of starving-current legs left no room for mismatch (steps of 1.7 to 2.8 ps, 22 percent carry sigma).
     - Major
     - A fixed mirrored starving current and binary-weighted switched MIM loads built from unit caps.
     - The trim_range, trim_step and trim_monotonic rows with five mismatch seeds at each corner, on the schematic until the core is drawn.
   * - DR7
     - A 3.4 us whole-circuit record at reltol 1e-4 takes 20 to 60 minutes on one core.
     - Major
     - A 200 ns pilot at the final tolerance sets the record length, each whole-circuit run stays under 30 minutes, and CI reports its wall time. The sine record runs as two segments of sixteen samples and the sign bench as two runs, each from reset.
     - The pilot timing in the README, and each run's processor time printed by the sine and sign benches. A sign run takes 48.6 to 50.6 minutes and a sine segment 42 to 45, so the budget is not met for either yet. The CI run on a clean clone took 110 minutes and 792 processor minutes on 8 cores.
   * - DR8
     - The bootstrap rule "every terminal pair within VDD" cannot hold, because the switch's gate reaches VDD + VIN while its bulk is at VSS.
     - Minor
     - Gate-source and gate-drain stay within VDD plus 5 percent while a device conducts, with the switch's gate-to-bulk as the stated exception.
     - The bootstrap bench prints the largest gate-source or gate-drain voltage and its margin at each corner.
   * - C1
     - Comparator offset that changes with common mode (0.50 V at the MSB, near 0 V at the last bits) biases the offset calibration, because calibration samples sit at mid-code where the MSB decides. A 3 mV shift costs 1.75 LSB of correction and 3.5 dB of SNDR, and no row saw it.
     - Major
     - The comparator bench measures the offset at both common modes with five mismatch samples, and a row of the project holds the shift to 0.4 mV. The model is to take per-bit offsets for each seed.
     - The comparator_offset_shift row. The model is not built yet.
   * - C2
     - The whole-circuit sine run had no usable controller mode. Calibration first costs 110 cycles, and TEST_EN keeps the dither and INVERT moving.
     - Major
     - A TEST_CONVERT pin selects plain conversion (TRIM1 = TEST_TRIM, DITHER 0, INVERT low, no correction, DOUT valid once the pipeline has filled).
     - The sine bench runs in plain conversion and counts DOUT words that differ from four times the channel code.
   * - C3
     - The controller's power was in neither the active nor the power-down figure, and its clock kept running in power-down.
     - Major
     - The controller is clocked by CLKSG, the phase generator's CLKS buffer, which is held in power-down.
     - The flow's power report is not built yet, so the controller's share is not yet added to active_power_uw or current_ua.
