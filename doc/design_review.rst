Design review
=============

The plan of WILCA was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand. A second reading of the plan added cases C1 to C3, the review of the first cut added R1 to R8, and the review of the drawn core added R9 to R11. The table keeps each finding that held, its fix, and the test or run that covers it. Where a finding is not covered yet, the table says so, and the missing check stands in ``signoff/pending``.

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
     - The pilot timing in the README, and each run's processor time, which every bench prints. With the two-stage comparator and a largest step of 0.1 ns on the extracted core, a sine segment takes 21.8 to 23.7 processor minutes and a sign run 27.1 to 29.8, within the 30 minutes planned. CI prints its wall and processor time and each bench's processor minutes.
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
   * - R1
     - The comparator's offset followed the input common mode, which monotonic switching walks from 0.50 V to near 0 V in every conversion. Five samples at tt gave shifts of 0.15 to 19.5 mV, so the MSB threshold sat up to 5 LSB from those of the last bits.
     - Critical
     - A static preamplifier ahead of the StrongARM latch, a PMOS pair with its n-well on its common source and a tail mirrored from IBIAS.
     - The comparator_offset_shift row with five mismatch samples at tt, which stands in ``signoff/pending`` with one sample at 0.49 mV. The comparator bench prints the offset at each bit's own common mode for the model, which is not built yet.
   * - R2
     - The latch's tail edge kicked both floating top plates by about 60 mV at every decision and left 0.5 to 5 mV at the last decisions, for code errors of up to 1.5 LSB and 54.02 dB at tt.
     - Critical
     - The preamplifier keeps the latch off the top plates.
     - The comparator_kick row (at most 0.25 LSB on a held 1.1 pF top plate), met at every corner, and the sine_typical row, met at 58.87 dB with a 2u/0.2u preamplifier pair whose steered gate charge no longer bends the transfer near mid-scale.
   * - R3
     - Preamplifier outputs saturated by the input at the hold edge carry it into the held charge through the pair's gate-drain overlap, about 3 mV with the input's sign.
     - Critical
     - The preamplifier outputs are shorted while TRKD tracks and released 0.19 to 0.61 ns after it falls.
     - The sine rows, and the comparator bench's kick figure, taken with a full-scale input held at the hold edge.
   * - R4
     - A preamplifier tail left out of saturation at 0.50 V common mode at slow_cold loses about 21 percent of its current at the MSB decision.
     - Major
     - A 3 um tail at 4 uA, with the pair's body effect removed by its n-well tie.
     - The comparator_tail_change row (at most 5 percent) at every corner. It stands in ``signoff/pending`` at 9.63 percent at slow_cold, because the 2u/0.2u pair that the sine rows need sits higher on its tail.
   * - R5
     - The common mode ends near 0.015 V, not 0.05 V, and loads sized for 0.05 V leave the pair short of saturation at fast_hot.
     - Minor
     - The loads are sized for 0 V common mode at fast_hot.
     - The comparator bench prints the pair's saturation margin at 0 V and the offsets at each bit's own common mode.
   * - R6
     - CI took 110 minutes and 792 processor minutes at the first cut, and would need about 970 processor minutes with the model, agreement, layout and flow added.
     - Critical
     - A self-sequencing SAR logic of 500 transistors a channel (798 before), and a sign bench that finds its code with short core runs in place of a 32-code sweep.
     - The processor time that every command bench prints for each run, and the wall and processor time that .ci/run prints.
   * - R7
     - The slow_cold whole-circuit runs stopped with a time step too small, so sine_every_corner and sign_decision had no slow_cold figure.
     - Major
     - The whole-circuit decks give currents an absolute tolerance of 100 pA. With the first comparator, steps longer than 50 ps let gear damp the regeneration of a latch whose input lies within about 0.1 mV of its threshold, which stopped runs and at fast_hot held a conversion past its code load, and steps of 0.1 ns let the latch tip the wrong way on inputs of up to 1 mV. The two-stage comparator of R9 decides at 0.1 ns steps, and the decks are back at 0.1 ns.
     - The sine_every_corner and sign_decision rows, whose runs now end at every corner, and the comparator bench, which repeats its small-input decisions at the whole-circuit tolerances and prints the largest input decided the wrong way.
   * - R8
     - Five mismatch samples at slow_cold gave a largest trim step of 4.33 ps against 3 ps.
     - Major
     - The unit gates are four times minimum with minimum dummies, and the starving mirror has 132 fingers. Fifteen mismatch samples give a largest step of 2.76 ps.
     - The trim_step row, met at every corner and sample on the schematic, and with five samples at every corner on the extracted core of the short mirror row of R10 (at most 2.69 ps, at slow_cold).
   * - R9
     - CI took 6,904 s and 839 processor minutes on 8 cores, against a hard limit of 7,200 s, before the model, agreement, controller benches and flow, which add about 110 processor minutes. The whole-circuit runs took 480 of the 839, because their step was held to 50 ps. At 0.1 ns the latch behind a preamplifier of gain about 2 was integrated with steps of three of its 35 ps time constants, and inputs of up to 0.98 mV were decided the wrong way at fast_hot.
     - Critical
     - A second preamplifier stage (a 2u/0.2u pair on a 10 uA tail with 100 um loads, shorted after each decision) for a gain of 5.0 to 7.0 at 0.50 V, NMOS latch devices of 0.4 um that slow the regeneration at fast_hot to about 67 ps, and the whole-circuit decks back at 0.1 ns steps.
     - The comparator_whole_step row (at most 0.25 mV decided wrongly at the whole-circuit tolerances with 0.1 ns steps), met at every corner, and at most 0.01 mV in the five mismatch samples at tt that the offset row runs. The sine_typical, sine_every_corner and sign_decision rows at 0.1 ns. The processor time of each bench, which .ci/run prints as a table.
   * - R10
     - trim_range failed on the extracted core, at tt too (24.69 ps at tt and 21.41 ps at fast_hot with nominal devices, against 25 ps). Each line's tail node, between the series switch and the starving mirror, carried 130 fF of wiring where the schematic has about 25 fF of junction, because both mirrors shared one row of 132 finger pairs about 330 um long. The tail sits at VSS between edges, so each edge began by sharing the ramp's charge with it.
     - Critical
     - The mirrors are drawn as one short row of 32 pairs of 1.78 um fingers (about 83 um), with the tails on two tracks just above it that swap places under the axis, for 22 to 23 fF of wiring on each tail. The mirror was lowered from 132 fingers of 0.5 um to 32 of 1.78 um, which moves the steps for the spread between corners.
     - The trim_range, trim_step and trim_monotonic rows with five samples at every corner on the extracted core. The delay bench gives ranges of 26.44 ps at tt, 28.64 ps at slow_cold and 25.36 ps at fast_hot at their smallest. The delay_insertion row, whose nominal runs print every code's step.
   * - R11
     - Each ramp coupled 28 fF to its bank select and deselect lines, 8 fF of it to select4, and the small bank drivers let the ramp kick those lines. The carry from code 15 to 16 carried a systematic error (2.32 ps at slow_cold against neighbours near 1.9 ps).
     - Major
     - The ramp crosses the bank drivers along the VDD rail, clear of their outputs, and a grounded Metal3 track lies between the VSS rail and the bank select tracks. The coupling to the select lines fell to 24.5 fF and now scales with the bank.
     - The trim_step row and the delay bench's printed steps for all 31 codes. The carry from code 15 to 16 still holds the largest step in nine of the fifteen samples, at most 2.69 ps, and about 0.45 ps over its neighbours at slow_cold with nominal devices, so the finding is reduced and not removed.
