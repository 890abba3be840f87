Design failures
===============

Each failure met while the blocks were designed is kept here with its cause and its fix. A failure that is still open says so and names the row that shows it in ``signoff/pending``.

Bootstrapped switch
-------------------

Bottom-plate dip at the track edge
   The boost cap's bottom plate fell to -0.4 V and the stress reached 1.59 V, because the plate floated while the cap charged the switch gate. The bottom plate is now released from VSS late, through a delay of about 300 ps, and the control node's pull-down is driven straight from TRKD.

Overshoot in the delay inverters
   Long-channel inverters in the release delay overshot to 1.37 to 1.40 V. They were replaced by minimum inverters loaded by 14 fF MIM caps.

Top-plate switch left on at the hold edge
   The control node followed the falling bottom plate, so the PMOS between the boost cap and the gate stayed on and dragged the cap down. A PMOS gated from TRKD now pulls the control node to VDD at the hold edge.

Capacitive DAC
--------------

Dither node below VSS
   With dither caps made of units in series, the inner node nearest the top plate fell to about -0.75 V during a full-scale conversion and turned its reset switch on. Each dither branch is now one unit to the top plate over a capacitive divider (three units to VSS and four to the driver for half an LSB, five and two for a quarter), and the inner node stays above -0.13 V.

Operating point of a floating top plate
   The DAC top plate, held only by capacitors and an open switch, made the operating point fail with NaN in the block benches. The block benches add a 1 Tohm shunt from every node (``rshunt``). The fallback operating point had also left a drift of 16 uV/ns on the top plate.

Comparator
----------

Nonlinear input capacitance
   With its tail floating in reset, the comparator's input pair loaded the top plate with a capacitance that moved with the input, and the MSB weight was 1.9 LSB wrong at fast_hot. A small NMOS now holds the tail at VSS in reset, and the error is 0.15 LSB.

Offset that moves with common mode (open)
   The first comparator was a StrongARM latch whose PMOS input pair had a switched tail. At 0.05 V common mode the pair ran at about 0.6 V of overdrive and entered triode before the latch regenerated, so latch mismatch set the offset. Five mismatch samples at tt gave offset shifts of 0.15 to 19.5 mV between 0.50 V and 0.05 V against the project's 0.4 mV. Current-limited tails (attempt 1) lowered the low-common-mode gain to 0.3 to 0.5 and slowed resolution at slow_cold to 1.9 to 2.8 ns. A 4u/0.4u pair with a 4u tail (attempt 2) gave shifts of 0.9 to 7.8 mV. A 12u/0.2u pair (attempt 3) resolved in 1.4 ns at slow_cold but kept the large shift. A static preamplifier ahead of the latch, whose PMOS pair has a tail mirrored from IBIAS, brings the shift to 0.02 to 0.51 mV over the same five samples. With a 64u/4u tail the five samples gave 0.03 to 0.36 mV, but that tail held VBP for 300 ns after power-up (below). With the 19.2u/3u tail, sample 5 stays over the limit. The 2u/0.2u pair that the typical-corner SINAD needs (below) gives 0.07 to 0.60 mV over the same five samples, again with sample 5 over, and the row ``comparator_offset_shift`` stays open. With the second preamplifier stage (below) the five samples give 0.04 to 0.49 mV. They are other draws, because the new devices take draws of their own. In sample 5, switching off the first pair's mismatch leaves a shift of 0.04 mV, and switching off that of the second stage and the latch leaves 0.35 mV, so the first pair sets the shift.

Preamplifier tail out of saturation at slow_cold
   The common source of the preamplifier pair sits about 0.45 V above the input, so at 0.50 V common mode and 1.08 V a tail leaves only 0.14 to 0.17 V of headroom. Tails of reasonable size sized for a saturation voltage near 0.12 V still lost 5 to 8 percent of their current there through length modulation. The pair's n-well is tied to its common source, which takes the body effect out of its source-gate voltage, and the tail is a 19.2u/3u device at 4 uA, 0.4 of a 48u/3u diode that carries 10 uA, which left a change of 4.6 percent at slow_cold with the 6u pair then in use. A 64u/4u tail at 4 uA gave 4.1 percent but put about 4 pF on VBP. That slewed down from VDD on 4 uA for about 300 ns after the supply ramp and after power-down, and every sample of a sine segment came out compressed by about 3 percent. VBP now settles to 90 percent within 64 ns at slow_cold.

Preamplifier gate charge bending the MSB step
   A 32u/0.3u pair, wide for a low source-gate voltage, steers a gate charge that follows the input at the hold edge and returns to the top plates as the conversion balances the pair. The cdac bench, which loads one DAC side with the comparator, measured an MSB weight error of 1.65 to 2.44 LSB against 0.5 LSB, and the whole converter at tt missed codes 446 to 577 by up to 1.5 LSB, for 53.97 dB. A 6u/0.2u pair left an MSB weight error of 0.30 to 0.42 LSB, and the whole converter at tt still missed codes 481 and 542 by 1.34 LSB with opposite signs, for 55.02 dB. A record at 625 kHz, one cycle in 32 samples, missed codes near mid-scale in the same way and gave 56.75 dB, so the error is static and not in the sampling. The pair is now 2u/0.2u, a third of the gate, which brings the MSB weight error to -0.04 to 0.16 LSB and the whole converter to 58.87 dB at tt (below). Its larger source-gate voltage costs tail headroom at slow_cold (below).

Offset shift of a short preamplifier pair
   An 8u/0.13u pair gave MSB weight errors of 0.36 to 0.44 LSB, but five mismatch samples at tt gave offset shifts of 0.05 to 2.0 mV. The pair's source rises by 0.5 V over a conversion while its drains stay near 0.14 V, so a mismatch in drain-induced barrier lowering moves the offset. The 0.2 um pair keeps the shift under 0.4 mV.

Pair saturation at fast_hot
   The preamplifier outputs must stay under about 0.12 V at fast_hot, where the pair's source sits lowest at 0 V common mode. The 105 um poly loads at 4 uA leave 30 mV of margin there, which held the preamplifier gain near 2.6 to 2.9 with the 6u pair. The 2u pair now in use sits higher and leaves 91 mV of margin there, with a gain of 1.7 to 1.8.

Preamplifier starved after the supply ramp
   A 1 pF cap from VBP to VDD held both tails off after the supply ramp, because the bias gate rose with the supply and came down only on the mirror current. The tails carried 5.5 uA of 10 uA when channel 1 converted its first sample 75 ns after the ramp, and the first sample of each sine segment read code 0. VBP now carries no decoupling, and the tails settle from power-down in about 72 ns.

Overload in the comparator bench
   Raising one plate and lowering the other drove the pair's common source up by 0.43 V on its tail current, and two of six samples decided wrongly. Monotonic switching only ever lowers the higher side, so the comparator bench now raises one plate and lowers it again. An overload applied through the bench DAC's integrator also left 0.2 percent of it behind, which read as a recovery error of 0.5 LSB, so the overload is now a pulse.

Small inputs within the offset
   The first small-input segments of the comparator bench counted each input from zero. Under mismatch the comparator's offset of several millivolts put every small input on one side of the threshold, and the five samples at tt read wrong decisions of 1.22 to 1.36 mV that were only the offset. The bench now searches the offset at the same common mode first and counts each small input from it.

Condition in a bench function
   The first schedule of the comparator bench's small inputs stopped ngspice while it read the deck, with no such function named for a function that was defined. A function that the failing one called held a condition joined with ``&&``, which ngspice did not accept inside ``.func``, although ``||`` passed. The condition is now written with ``abs``.

Tail headroom of the small pair at slow_cold (open)
   The 2u/0.2u pair needs more source-gate voltage than the 6u pair at the same current, so at 0.50 V common mode and 1.08 V its common source leaves the tail too little headroom, and the tail current falls by 9.66 percent at slow_cold against the project's 5 percent. Comparator benches at slow_cold tried a 3u/0.2u pair (6.81 percent), a 4u/0.2u pair (5.63), 2.6u/0.15u and 3u/0.15u pairs (8.36 and 7.47), a tail and bias diode of twice the width (6.94 with the 2u pair, 5.18 with a 3u pair), and of twice the width and half the length (7.42 and 6.21). The earlier 6u pair held 4.64 percent but gave 55.02 dB at tt. Tails of twice the width double the gate on VBP, which slows the bias start-up that the first samples after power-up depend on, so none was taken. Loads half as long again (160 um), to raise the small pair's gain, left the preamplifier too slow to recover from an overload, and the comparator bench's decision after it went wrong or stayed unresolved, so the loads stay at 105 um. Tails of 0.3 and 0.25 of the bias diode, for 3.1 and 2.6 uA, gave changes of 7.51 and 6.56 percent in the comparator bench at slow_cold and lowered the preamplifier gain there from 2.22 to 1.88 and 1.69, so the tail stays at 0.4. The row ``comparator_tail_change`` stays open at slow_cold. The second preamplifier stage (below) leaves the first stage's tail and pair as they were, and the change is 9.63 percent at slow_cold.

Wrong decisions at 0.1 ns steps
   At the whole-circuit tolerances with steps of 0.1 ns, the comparator bench's small-input segments took inputs of up to 0.98 mV the wrong way at fast_hot and 0.81 mV at tt. A scratch deck of those segments compared each attempt at fast_hot with largest steps of 75 to 100 ps. A second preamplifier stage alone, a 2u/0.2u pair on 10 uA with 100 um loads for a total gain of 6.4 at tt and 4.9 at fast_hot, still went wrong up to 0.67 mV, with up to 1.25 mV at the latch input. Its two poles also left about 2 percent of the previous input at each decision. A latch tail switch of half the width decided every input correctly with 0.1 ns steps, but went wrong up to 0.46 mV with 75 ps steps and took 1.62 ns for a 1 mV input at slow_cold. Shorter rhigh loads lowered the gain at fast_hot to 4.2, and the latch tipped the wrong way with 4.7 mV at its input, so a larger input alone does not help.

   The saved latch nodes show the cause. The latch regenerated with a time constant of 32 ps at fast_hot, and its nodes carry only transistor charge, so nothing held the step down while it regenerated. Once the step doubled to about 80 ps, gear's solution changed sign and the latch tipped whichever way the steps fell. PMOS cross-coupled devices of 0.4 um raised the time constant at fast_hot to 54 ps, but also to 158 ps at slow_cold (137 ps before), where a 1 mV decision took 1.45 ns. NMOS cross-coupled devices of 0.4 um gave 67 ps at fast_hot and 140 ps at slow_cold, and decided every input correctly at all six step limits. With the single preamplifier stage they still went wrong up to 0.27 mV at one of them.

   The second stage with the longer NMOS devices then failed the comparator bench at slow_cold, deciding wrongly after the overload in three segments. The latch's input pair kicks the second stage's outputs by up to 0.4 V when it decides and when it resets, the overload drives both stages to their rails, and at the next decision the second stage still held 12 mV of the previous sign. A switch now shorts the second stage's outputs from the moment either latch node rises until the latch resets.

   The comparator keeps the second stage (a 10u/0.5u tail for about 10 uA, a 2u/0.2u pair with its n-well at VDD, 100 um loads), the short after each decision and 2u/0.4u NMOS latch devices. It decides every small input correctly at the whole-circuit tolerances with 0.1 ns steps at tt, slow_cold and fast_hot, and at fast_hot also with steps of 0.2 ns. The table gives the comparator bench's figures.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow_cold
        - fast_hot
      * - Largest small input decided wrongly with 0.1 ns steps
        - 0 mV
        - 0 mV
        - 0 mV
      * - Slowest 0.5 LSB decision (1.12 ns at slow_cold before)
        - 0.79 ns
        - 1.25 ns
        - 0.59 ns
      * - Gain at 0.50 V and 0.05 V common mode
        - 6.2, 6.0
        - 7.0, 7.1
        - 5.0, 4.7
      * - Kick
        - 0.003 LSB
        - 0.005 LSB
        - 0.009 LSB
      * - Preamplifier current, both stages
        - 14.2 uA
        - 12.8 uA
        - 15.6 uA

   The second tail puts 5 um2 of gate on VBP in each channel, 269 um2 in all against 259 um2. A schematic bias with both channels' tails brings VBP to 90 percent of its swing 37 ns after power-down at slow_cold, against 35 ns before. Over five mismatch samples at tt, the largest wrongly decided input is 0.01 mV, the slowest decision takes 0.81 ns and the preamplifier draws 12.5 to 16.4 uA. The row ``comparator_whole_step`` holds the largest wrongly decided input.

Core
----

Carry steps of the delay line
   With gates of one size on every bank, the carry from code 15 to code 16 gave a step of 3.9 ps, because the switch gates added load in proportion to their number rather than to the bank's caps. Each bank's switch now scales with its number of units, and every bank carries dummy gates so that the gate load seen by the line does not change with the code. Since the unit gates were widened (below), the dummies are smaller than the gates, and each step carries the difference of their channels, which is the same for every unit.

Starving mirror in triode
   The switch in series with the starving mirror took too much of the drain voltage, and the mirror left saturation before the ramp reached the trip point. The switch was made 8 um wide for the 48-finger mirror and now scales with the mirror, 22 um for 132 fingers, which leaves the mirror about 0.35 V at the trip point.

Insertion delay
   The first line, with an inverter and a NAND in front of the starved stage, had 0.52 ns of insertion delay at tt. Track gates of NOR3 cells that take CLKS straight in cut it to 0.38 ns at slow_cold and 0.28 ns at tt.

Bias stall at slow_cold
   After power-down release the mirror gates stalled below their final level at slow_cold, because both halves of the pass gate sit near threshold at mid-rail there. The pass gate is now wide, and a 100 fF cap on the diode node recharges the mirror gates at wake-up. Wakeup settled in about 90 ns at every corner with the 48-finger starving mirrors, and takes 190 ns at slow_cold with the 132-finger mirrors of the unit gate fix (below).

Trim changes during an edge
   A trim code that changed within the line's edge gave a pulse of the wrong width. The delay bench and the controller move the trim 1 ns after the CLKS edge, while both track signals are steady.

Floating nodes in the core bench
   The unit caps between switched banks float when a bank is off, and the core bench found no operating point. The delay and wakeup benches add a 1 Gohm shunt on every node (``rshunt``), and run at trtol 3 so that the edges of the line are placed to within a fraction of a picosecond.

Unit gate mismatch
   At slow_cold the ramp trips the sharpening inverter near 0.54 V, where both halves of a unit gate sit near threshold. With minimum unit gates, 0.2/0.13 um NMOS and 0.4/0.13 um PMOS, runs of one delay line with the bias block showed every plate still about 270 mV above the ramp at the trip point, so the gate's resistance decided how much of each unit's charge arrived in time. The NMOS threshold, whose sigma is 24 mV at that area, then moved each unit's step by about 6 percent. A 30 mV shift of one unit's NMOS moved its step by 0.14 ps, against 0.02 ps for the same shift on its dummy, and the caps' own mismatch of 0.9 percent a unit is too small to matter. The unit errors add up where many units change at once, most of all from code 15 to code 16.

   Wider gates lower both the resistance and the threshold sigma, but with dummies of the same size they also load the ramp node twice over. In runs of one line, gates and dummies of twice the width kept about 70 percent of the carry error, and three times the width put the insertion delay near 0.5 ns at slow_cold. The unit gates are therefore four times minimum, 0.8/0.13 um NMOS and 1.6/0.13 um PMOS, and the dummies stay at minimum. Each step then carries the gate's channel as well as the unit cap, which nearly triples it at the same current, so the starving mirror and its series switch are wider to bring the step back near the plan. The table gives the largest step of each corner's five mismatch samples, and the sample that holds it.

   .. list-table::
      :header-rows: 1
      :widths: 8 32 20 20 20

      * - Attempt
        - Change
        - slow_cold
        - tt
        - fast_hot
      * - 1
        - First cut, minimum unit gates and dummies, 48-finger mirror
        - 4.33 ps at sample 5, three of five over
        - not run
        - not run
      * - 2
        - Preamplifier bias added to the bias block, unit gates unchanged
        - 3.36 ps at sample 4, the largest of all fifteen samples, which gave 2.11 to 3.36 ps with three over
        - not recorded by corner
        - not recorded by corner
      * - 3
        - Unit gates four times minimum, dummies at minimum, 120-finger mirror, 20 um switch
        - 3.09 ps at sample 1, two of five over, smallest range 36.40 ps
        - not run, stopped for attempt 4
        - 2.33 ps at sample 1 over samples 1 to 4, smallest range 29.87 ps
      * - 4
        - As attempt 3 with a 132-finger mirror and a 22 um switch
        - 2.76 ps at sample 5, none over, smallest range 33.12 ps
        - 2.42 ps at sample 3, none over, smallest range 29.54 ps
        - 2.14 ps at sample 1, none over, smallest range 27.11 ps

   The wider unit gates with minimum dummies, and the 132-finger mirror with its 22 um switch, fixed the row. Over the fifteen samples of attempt 4 the largest step is 2.76 ps at slow_cold sample 5, the smallest step 1.66 ps at fast_hot sample 5 and the smallest range 27.11 ps at fast_hot sample 2. The insertion delay is at most 0.394 ns at slow_cold, 0.280 ns at tt and 0.219 ns at fast_hot. The wider mirrors put 2.75 times the gate on VBN, and wake-up at slow_cold now takes 190 ns in place of 90 ns.

Power-down current of the delay lines
   In a CI run the stretch row ``powerdown_current`` gave 3.95 uA at tt, 0.82 uA at slow_cold and 2.67 uA at fast_hot, all at 70 C, against 2 uA, and ``make crossed`` gave up to 3.70 uA at sf. A scratch copy of the standby deck at tt, with a separate supply source for each block, put 3.84 uA of the 3.95 in the extracted core, and about 0.05 uA in each channel. With the schematic core in its place, each delay line drew 1.30 uA, and the bias block and the phase generator together less than 0.03 uA. In power-down TRK is low, so the precharge PMOS is off and the series switch joins the ramp to the starving mirror, whose gate the bias block clamps to VSS. The ramp then floated between the two leakages. It settled at 0.37 V, where the sharpening inverter's NMOS conducts while its PMOS holds the output high.

   Each line now has an NMOS from its tail to VSS with PD on its gate, which holds the ramp at VSS through the series switch in power-down. TRKD stays low in power-down as before, and the phase generator is unchanged. The two pull-downs take the places of the dummies at the ends of the mirror row and keep their two fingers of 1.78 um, so the row's ends are drawn as before and each tail gains one drain. In ``signoff sim`` runs with nominal devices, the standby bench on the extracted core now gives 0.18 uA at tt, 0.05 uA at slow_cold and 0.98 uA at fast_hot, and 0.05 to 0.98 uA at the seven crossed corners. The delay bench at tt, run the same way, gives a range of 28.38 ps, steps of 1.40 to 2.32 ps and an insertion delay of 0.300 ns, against 28.38 ps, 1.43 to 2.29 ps and 0.300 ns before, and wake-up still takes 190.3 ns.

SAR logic and controller
------------------------

Controller never reset in co-simulation
   Icarus sees its inputs only when one of them changes after time zero, so an RST_N held low from time zero and released before any clock edge was never seen. The benches hold RST_N low across a CLK edge.

Dither advancing twice a step
   The 0.4 V and 0.8 V thresholds of the input bridge produce an unknown level during a transition, and Icarus counted 0 to x and x to 1 as two rising edges. CLK and RST_N now pass through their own bridge with one threshold at half the supply.

Register-based sequencer too heavy to simulate
   The first SAR logic held 43 flip-flops a channel (1,428 transistors), and the whole converter took 42 ms for each Newton iteration. The sequencer is now a six-stage Johnson counter, the decisions sit in set-reset latches of NAND gates, and the output register is ten latches, for about 800 transistors a channel. The comparator clock also stops after the 11th comparison.

Settling at slow_cold with the register-based logic
   Two registers between VALID and the DAC left 4.73 ns for settling at slow_cold, under the 5 ns planned. The latch-based logic sets the DAC switch from the comparator output through one gate and one latch.

Counter-based SAR logic too heavy to simulate
   The Johnson counter, its decode and the set-reset latches still held 798 transistors a channel, two thirds of the whole circuit. The logic now sequences itself. Each bit is held reset until the bit before it is decided, a decided side locks out the other, and a parity flop that toggles when both comparator outputs return low sends odd and even decisions on separate lines, so a decision cannot set the bit it has just released. The code latches are mux2 cells with their output fed back. The count is 500 transistors a channel, and a sine segment at tt takes 20.5 processor minutes where it took 42 to 45.

Settling at slow_cold with the self-sequencing logic
   The first self-sequencing logic fed the decision lines through an inverter and a NOR and drove the small bits with nor2_1 cells, and left 5.015 ns of settling at slow_cold. Each bit output rose through two series PMOS. The decision lines are now and2_2 cells fed from the comparator, every bit output is a nor2_2, and the CLKB gate is a nand2_2, for 5.12 ns.

Dither released late
   With a dlygate4sd3 cell the dither moved 0.65 ns after the hold edge at tt and 0.94 ns at slow_cold. A dlygate4sd1 cell gives 0.42, 0.66 and 0.30 ns at tt, slow_cold and fast_hot.

Whole converter
---------------

No operating point
   ngspice finds no DC solution for the whole converter, neither with gmin nor source stepping nor a 1 Tohm shunt on every node. The whole-circuit decks start from zero with ``uic`` and ramp the supplies over the first 10 ns, before reset is released.

Simulation time far over the plan
   The kit's PSP103 transistors cost 11.5 us each per Newton iteration on this machine, not the 2 us the plan assumed (measured on a chain of 1,000 inverters), and the matrix load takes nine tenths of a run. A 200 ns pilot of the first whole circuit at reltol 1e-4 took 28 minutes, and the record of 1.8 us would have taken about four hours. The clock edges set the pace: every 25 ns window holds about the same number of time points, in reset as in conversion. Three changes bring a sine run near 30 minutes. The SAR logic was slimmed (above). The decks run gear at reltol 1e-3, which takes 670 s for 300 ns at tt against 1,217 s for the 200 ns pilot at reltol 1e-4. The sine record is converted in segments, first four of eight samples and now two of sixteen, each its own run from reset with the tone's phase set so that the segments join into one coherent record, and the sign bench runs its two trim codes as two runs. A sign run simulates 1.15 us and still takes about 50 minutes, over the 30 minutes planned, and a sine segment at slow_cold just over 30. A looser charge tolerance (0.1 pC) took 30 percent off but stopped runs with a time step too small. Looser voltage and current tolerances added nothing, and the KLU solver saved 3 percent. The CI run on a clean clone with the sixteen-sample segments took 110 minutes and 792 processor minutes on 8 cores, with sine segments of 42 to 45 processor minutes and sign runs of 48.6 to 50.6, so CI is close to its 120-minute limit. Clocks with tanh-shaped edges instead of pulse sources halved the time points but doubled the Newton iterations, trtol of 14 and reltol of 2e-3 each saved about 15 percent of the iterations, and the delay bench at reltol 1e-3 gave steps from -14 to 22 ps, so none of these was taken.

Whole-circuit runs over their budget
   The 50 ps step that the latch needed, the extracted core and the larger starving mirrors took the sine segments to 35.8 to 38.3 processor minutes and the sign runs to 42.3 to 44.4, against the 35 minutes planned for a whole-circuit run, and CI to 112 minutes of wall time and 839.4 processor minutes against about 100 and 800. The two-stage comparator (above) decides correctly with 0.1 ns steps, and the whole-circuit decks are back at 0.1 ns. On the extracted core a sine segment then took 18.3 processor minutes at tt with the first comparator and 23.3 to 23.6 at fast_hot with the two-stage one, and a sign run 24.8 at tt with the first comparator, 27.1 to 27.3 at tt and 29.8 at fast_hot with the two-stage one.

Sign run stopped at 0.1 ns steps with the first comparator
   Before the comparator had its second stage, a sign run at tt on the extracted core with 0.1 ns steps stopped at 602.76 ns with a time step too small, in channel 1's conversion of edge 11, while the same run at code - 2 ended normally. This is the stop of a balanced latch described under the time step too small in whole-circuit runs (above). With the two-stage comparator both sign runs ran to their end at tt and at fast_hot, with margins of 2.25 and 1.75 LSB.

Transfer step at mid-scale at fast_hot
   With 0.1 ns steps and the two-stage comparator, the fast_hot sine gave 54.12 dB against the 54 dB of ``sine_every_corner``, where the first comparator with 50 ps steps gave 54.68 dB. A fit of the record's error against the fitted sine gives a step of 0.78 LSB with the sign of the input and a cubic compression of 1.28 LSB at the ends (0.46 and 0.78 LSB at tt, where the record gives 57.46 dB). A step of this shape is an error in the effective weight of the MSB, which the comparator's first pair moves as the steered gate charge returns to the top plates when the conversion balances it. The cdac bench, which loads one side with the comparator, gives an MSB weight error of 0.16 LSB at fast_hot, so the whole converter adds an effect that the block bench does not hold, and its cause is not found yet. The row is met with 0.12 dB of margin.

Time step too small with trapezoidal integration
   Trapezoidal integration at reltol 1e-3 took 506 s for the 300 ns that gear takes in 670 s, but in CI it stopped with a time step too small in conversions at every corner, and during the supply ramp at fast_hot. A 1 Gohm shunt on every node (``rshunt``) carried one such segment through, not all of them. The sine and sign decks now run gear with the shunt, and the supplies ramp over 10 ns, which carried the fast_hot start through where 5 ns did not. The shunt discharges a DAC top plate by a gain error below 0.01 percent over a conversion. It also draws 3 to 3.7 uA from VDD and VREF, so the standby deck, whose figure is a current of about 1 uA, runs without it. The codes are now also formed from the saved bit levels after the run, and the sign bench's tone follows INVERT through a smooth function rather than a step, so no behavioural source jumps during the analysis.

No decoupling on the reference
   With gear, a slow_cold sine segment stopped with a time step too small, and ngspice named the node VREF. The node held only the DAC drivers' junctions behind the bench's 10 ohm feed. A 2 pF MIM cap now decouples VREF inside wilca_analog, and the same segment now runs to its end.

Controller absent from the command benches
   The first sine and sign runs as command benches loaded no controller, and ngspice reported that it could not open ``$root/build/ctrl/wilca_ctrl.vvp``. signoff fills in ``$ROOT`` only in the decks it writes itself, and ngspice expands it in an include line but not inside the d_cosim arguments. The command benches now inline every project include with ``$ROOT`` filled in, and a test checks the controller's path in the inlined text.

Time reversal in the co-simulation
   With trapezoidal integration, ngspice rejected a step just after a CLKS edge had reached the controller, and the Icarus shim printed a time reversal error of about 6 ps. The controller has no delays, so its time precision is now 100 ps, and such a step is no longer a reversal.

Comparator kickback turned into code errors
   The comparator's tail edge kicks both DAC top plates up by about 60 mV for some 100 ps, which is faster than the drivers of the large bits respond. The drivers to VREF had twice the width of those to VSS but about half their conductance, so a side whose bottom plates sat at VREF moved further than a side whose plates sat at VSS. The common-mode kick became a differential error of about 20 mV against the side with fewer bits switched, and every decision within that margin went the wrong way. A conversion at tt ended 17 mV, or 9 LSB, from its input, with the sign of the error following the input's sign. The drivers to VREF are now 1.8 times the NMOS width, which matches their conductance within 10 percent at every corner, and the final residue of a conversion stays within 1.1 LSB at tt and slow_cold and within 2 LSB at fast_hot (200 ns runs of the whole circuit at reltol 1e-3). SINAD at tt rose from 51.96 dB to 54.02 dB.

SINAD short of the typical-corner row
   Before the kickback was found, the whole converter at tt gave 54.25 dB with trapezoidal integration and 51.96 dB with gear at reltol 1e-3. After the driver balance it gave 54.02 dB, with misses of up to 1.5 LSB, and further attempts on the first comparator did not remove them. MIM caps of 30 and 60 fF on the drains of the input pair, a tail switch of a quarter the width, caps of 10 and 20 fF from each input to the comparator's reset node, and an input pair of half the width each left the final residues of the last decisions as they were. With the preamplifier the kick left on a top plate is 0.01 to 0.025 LSB, and the whole converter gave 55.02 dB at tt, with codes 481 and 542 1.34 LSB off a fitted sine and the first sample 1.0 LSB off. An ideal 10-bit quantizer gives 60.8 dB on the same samples. The spectrum held its error in the odd harmonics, which with this record means an error that changes sign with the input. The preamplifier pair's gate charge caused the misses near mid-scale, and a 2u/0.2u pair gave 57.68 dB. The dither hold latches caused the first sample's miss (below). With both fixes the whole converter gives 58.87 dB at tt and 55.22 dB at slow_cold.

First sample after the supply ramp
   The first sample of each sine segment, channel 1's first conversion 75 ns after the supply ramp, missed by 1.0 LSB at tt and slow_cold and read code 0 at fast_hot, for 32.58 dB there. The two causes were different. The SAR logic captured DITHER only while the last decision of the previous conversion was still set, so the first conversion after power-up kept the dither its hold latches had come up with, which was three quarters of an LSB. The capture window is now the first 0.4 ns of tracking, and the SAR logic bench now checks the dither of its first frame, which starts with a track edge as after power-up. At fast_hot the comparator latch of that conversion stayed balanced for four comparator clocks with 0.1 mV at its input, so the conversion ended after its code load and the code latches kept their power-up zeros. A step limit fixed it (below). The fast_hot sine then gave 53.76 dB with every sample converted.

Time step too small in whole-circuit runs
   With the wider drivers to VREF, the first-cut slow_cold sine run stopped in its second segment at 458 ns and the slow_cold sign runs at 286 ns and 1.06 us, each with a time step too small and its cause unrecorded. With the preamplifier and the self-sequencing logic, runs stopped the same way at 5.8 ns (slow_cold, during the supply ramp), 473 ns (slow_cold) and 760 ns (tt). The deck of the 5.8 ns stop reproduces it in 30 s. In every stop the step had been cut to about 1e-21 s before the run gave up, so Newton failed to converge even where the circuit could hardly move. Fifty Newton iterations a point and a voltage tolerance of 10 uV did not carry the 5.8 ns point through. With a fixed largest step of 5 ps the deck passed 5.8 ns and stopped at 28.1 ns, and there ngspice named the unknown that failed, the branch current of VDDL, which supplies the controller's output buffers. An absolute current tolerance of 100 pA in place of 1 pA carried the 5.8 ns and 473 ns points through, and both slow_cold segments ran to their end. The whole-circuit decks now set it. It is a solver tolerance, 1e-7 of the supply current, and no node shunt or design change was made for it. It was not enough everywhere. The slow_cold and fast_hot sign runs at code - 2 still stopped at 223 ns and 251 ns, while channel 1's latch regenerated with its preamplifier output at 0.34 V. The stop at fast_hot in the first sample (above) shows the mechanism. When a latch's input lies within about 0.1 mV of its threshold, gear takes long steps over the balanced latch and damps its regeneration, which an integrator does once a step is longer than a few of the latch's time constants. The latch then stays balanced until it tips, and Newton fails as it tips. The whole-circuit decks then limited the step to 0.1 ns, which is now 40 ps (below). Both stopped sign decks then ran to their end, in 23.3 and 26.7 minutes of wall time, and every sine and sign run of the full check ran to its end at every corner, with sine segments of 22.1 to 25.0 processor minutes and sign runs of 26.2 to 28.4.

Controller missing from a co-simulation
   A sine run started in a work tree where the controller had not been compiled ran to its end without it. ngspice only warned that it could not open the compiled controller, so TRIM1 stayed at code 0, about 35 ps from channel 0, and every DOUT word read 0. An earlier rerun of the first-cut segment that had stopped at 458 ns ran to its end in the same way, so it showed nothing about that stop. The command benches now fail a run whose log holds either warning.

Sign record rejected for a level below 0 V
   In a CI run on the extracted core, the slow_cold sign bench rejected its record as holding a failed measure, because one trim level read -2.5 nV. The bench's failed measures leave a sentinel of -1, so the record check now rejects values below -0.5 and reads levels a few nanovolts below 0 V as low.

Misses at fast_hot
   The fast_hot sine gave 53.76 dB against the 54 dB of ``sine_every_corner``, and missed a fitted sine by up to 1.6 LSB at codes that mirror each other about mid-scale. The off sampling switch leaks up to 16 nA into a top plate near 0 V at 70 C, which over the last 30 ns of a conversion makes about 0.2 LSB, not the whole miss. A rerun of the first segment to 650 ns showed channel 1's conversion of code 664 taking its seventh decision the wrong way with -1.07 mV between the top plates and -1.8 mV between the preamplifier outputs, right after a decision the other way, and the conversion of code 172 going wrong the same way at +0.29 mV. The preamplifier had passed the input on with the right sign, so the error lay in the latch or in its simulation.

   The comparator bench now repeats the case in its first four segments. They sample at the common mode of the seventh decision, search the offset there, then move the DAC about it 0.7 ns after each clock edge as the SAR logic does, and follow a large input of about 7.6 mV of one sign with a small one of 0.1 to 1.2 mV of the other. At the bench's own tolerances every small input of either sign is decided correctly at fast_hot, tt and slow_cold, so no memory of the last decision reaches 0.1 mV. At the tolerances of the whole-circuit decks, reltol 1e-3 with steps of up to 0.1 ns, small inputs of up to +0.98 mV and -0.41 mV went the wrong way at fast_hot. A scratch deck of the same case gave wrong decisions of up to 0.7 mV of either sign, and the same ones after a large input of the same sign, so they do not depend on the decision before.

   The saved latch and preamplifier nodes show the mechanism. About 0.35 ns after the clock edge both latch nodes sit near 0.51 V, their difference lies far below the tolerance, and the step grows to its 0.1 ns limit, about three of the latch's 35 ps time constants at fast_hot. Gear's solution of a mode that grows that fast changes sign at every step, and the difference between the preamplifier outputs ran -0.30, +1.08, -2.21 and +3.99 mV over four steps before the latch tipped. The way it tips then depends on where the steps fall, not on the input. The scratch deck went wrong up to 0.5 mV at tt and not at all at slow_cold, where the latch is slower. At fast_hot, steps of at most 60 ps decided every input from 0.05 mV up correctly, 70 ps stopped with a time step too small, and 80 ps went wrong up to 0.7 mV. Reltol 1e-4, as in the block benches, and a charge tolerance of 1e-16 C also decided correctly with 0.1 ns steps, each at about twice the time of that scratch run.

   The comparator is unchanged. With the step limited to 40 ps the fast_hot sine gave 57.44 dB, and its two segments took 37.9 and 38.6 processor minutes, where they took about 25 with 0.1 ns steps. That is over the 35 minutes planned for a whole-circuit run, so the whole-circuit decks now limit the step to 50 ps, below the 60 ps that decided every input correctly. The comparator bench runs its first four segments a second time at the whole-circuit tolerances with 50 ps steps, and prints the largest small input decided the wrong way. With 40 ps steps that run decided every small input correctly at every corner, and with 0.1 ns steps it took inputs of up to 0.98 mV the wrong way at fast_hot.

Typical-corner SINAD after the short mirror row (open)
   In the CI run on a clean clone after the starving mirrors were redrawn as a short row of 32 wide fingers, the sine bench gave 55.88 dB at tt against the 57 dB of ``sine_typical``, with 56.35 dB at slow_cold and 57.04 dB at fast_hot. The same bench on the earlier core, with the two-stage comparator and 0.1 ns steps, gave 57.40, 55.35 and 54.12 dB. The mirror change moves each line's starving current and insertion delay, and core_skew at code 16 stays within 0.2 ps, so the cause is not found yet. With the power-down pull-downs, which are off in conversion and add one drain to each tail, the next CI run gave 56.46 dB at tt, 58.13 dB at slow_cold and 56.87 dB at fast_hot, so the 32-sample record moves by more than a decibel with small changes of the core. The row stands in ``signoff/pending``.

Delay runs over the run time-out
   In a CI run on a clean clone, the nominal delay runs at tt and slow_cold had not finished after the 30 minutes that signoff allows a run by default, so ``delay_insertion`` had no value there and the run failed. The runs took 15 to 20 processor minutes on that build machine, against about 10 on the one before, and the nominal run at tt took 11.9 there when run alone with ``signoff sim``. In CI they shared the eight cores with thirteen other runs, the whole-circuit runs among them. In the CI run before it, of the same circuits on the same machine, they finished within it. The delay bench now allows 60 minutes a run, as the sine, sign and standby benches set their own. CI has not been run again since.

Crossed corners
---------------

Tail headroom at the slow crossed corners (open)
   ``make crossed`` found the preamplifier tail losing 5.45 percent of its current at ss_low_hot and 9.23 percent at ss_fast_passives, against the 5 percent of ``comparator_tail_change``. Both corners run slow devices at 1.08 V, and the cause is the one at slow_cold (above). The case stands in ``signoff/pending`` under the row ``comparator_tail_change``. With the second preamplifier stage the two changes are 5.44 and 9.21 percent, and at all seven crossed corners the comparator decides every small input correctly at the whole-circuit tolerances with 0.1 ns steps, resolving in 1.24 ns or less.

Time step too small at the bias diode
   The delay bench of the schematic core at ff_high_cold stopped at 2.725 us with a time step too small, and ngspice named the node IBIAS. The stop came at a CLKS rising edge, when the starving mirrors draw their edge current and kick the mirror gates. A current tolerance of 100 pA, which carried the whole-circuit stops through, stopped at the same point. The benches now simulate the extracted core, whose delay bench at ff_high_cold ran to its end with both the earlier line and the line of 132-finger mirrors, so the cause was not searched further. With the short mirror row, a nominal delay run of the extracted core at tt stopped the same way at 2.025 us (attempt 2 under Trim steps of the extracted core, below), while the same run with the present mirror ran to its end.

   After each line gained its power-down pull-down, the delay run of the extracted core at tt mismatch sample 2 stopped the same way in CI, at 2.025 us, a CLKS rising edge. Scratch copies of that run stopped at the same instant with KLU off, with an absolute tolerance of 1e-10 A and 10 uV, with gmin at 1e-10 and with the integration order held at 2, and trapezoidal integration stopped earlier, at 1.525 us. With 1 aF from every node to ground (``cshunt``) it ran to its end, so the delay bench now sets it. With it, ``signoff sim`` of the delay bench at tt and fast_hot with five mismatch samples ran all twelve runs to their end, with the same smallest range of 25.31 ps at fast_hot sample 2 and a range of 28.37 ps at tt with nominal devices. The shunt first went into the core fixture, which the sign bench's core search shares. There it moved the insertion delay that times the calibration tone by 0.2 ps, and in the next CI run the sign bench's whole-circuit run at tt stopped at 803 ns with a time step too small, cause unrecorded, where the same run with the earlier tone had run to its end. The delay bench alone now sets the shunt, so the sign bench runs as it did before.

Trim range of the extracted core at ff_high_cold
   On the extracted core with the 132-finger mirror row, the delay bench at ff_high_cold gave a range of 22.52 ps on the smaller side against the 25 ps of ``trim_range``, with steps of 1.17 to 2.12 ps. With the earlier line of minimum unit gates, its extraction gave 38.23 ps and a largest step of 3.46 ps at the carry from code 15 to code 16. The cause was the tail wiring of the long mirror row (Trim steps of the extracted core, below). With the short row, a nominal run of ``signoff sim signoff/crossed.toml delay`` at ff_high_cold on the extracted core gives 28.21 ps, with steps of 1.68 to 2.29 ps and an insertion delay of 0.241 ns.

Core layout
-----------

Trim steps of the extracted core
   With the resized delay line, the delay bench of the extracted core gave steps about 13 percent smaller than the schematic at slow_cold and about a quarter smaller at fast_hot. Five mismatch samples at fast_hot gave ranges of 20.20 to 22.63 ps against the 25 ps of ``trim_range``, and five at tt gave 23.79 to 26.17 ps. The extraction showed two causes. The starving mirrors of both lines shared one row of 132 finger pairs about 400 um long, and each line's tail ran the whole row, so each tail carried 130 fF of wiring against about 25 fF of junction in the schematic. The tail sits at VSS between edges, so each edge began by sharing the ramp's charge with it, whatever the code. The ramp also coupled 28 fF to its bank select and deselect lines. Most of it scales with the bank, but 1.5 fF of it reached the select0 track, the one beside the VSS rail, and the ramp ran over the bank drivers' output bars, which put an error at the carry from code 15 to code 16.

   The mirrors are now one short row of 32 fingers a line, 1.78 um wide, interdigitated about the bias diode and its copy at the centre. The two tail tracks lie just above the row and change places under the axis, and each tail carries 22 to 23 fF of wiring. A Metal3 track at VSS between the VSS rail and the select tracks takes the coupling that reached select0, and the ramp crosses the bank drivers along the VDD rail. The diode keeps its 0.5 um finger, since a diode of the mirror's finger would need four times the mirror gate on VBN for the same current. A wide finger carries more current for its width than the diode's narrow one, by about 8 percent at tt and 18 percent at slow_cold, and 1 percent less at fast_hot, in DC runs of the diode and one line's mirror alone with 0.35 V on the mirror's drain. The spread of the step between corners is therefore smaller than with narrow fingers.

   Each attempt was judged by ``signoff sim signoff/wilca.toml delay`` on the extracted core, first with nominal devices. The table gives the smaller side of the range, and the largest and smallest steps with the codes between which they lie.

   .. list-table::
      :header-rows: 1
      :widths: 8 32 20 20 20

      * - Attempt
        - Change
        - fast_hot
        - slow_cold
        - tt
      * - 1
        - 32 fingers of 1.93 um a line, which carry at tt what 132 fingers of 0.5 um did, and tails still on the channel's tracks, 42 fF each
        - 24.82 ps, steps 2.31 ps (13 to 14) and 1.28 ps (22 to 23)
        - 28.08 ps, steps 2.52 ps (11 to 12) and 1.45 ps (22 to 23)
        - not run
      * - 2
        - As 1 with the tail tracks beside the row, 23 fF each, the select tracks shielded and the ramp along the VDD rail over the drivers
        - 25.18 ps, steps 2.08 ps (15 to 16) and 1.53 ps (22 to 23)
        - 28.32 ps, steps 2.23 ps (0 to 1) and 1.67 ps (24 to 25)
        - stopped at 2.025 us with a time step too small at IBIAS
      * - 3
        - As 2 with 32 fingers of 1.78 um, 8 percent less current at tt in the same DC runs
        - 27.31 ps, steps 2.26 ps (15 to 16) and 1.65 ps (19 to 20)
        - 30.27 ps, steps 2.69 ps (15 to 16) and 1.80 ps (25 to 26)
        - 28.38 ps, steps 2.29 ps (8 to 9) and 1.43 ps (29 to 30)

   Attempt 1 left the fast_hot range under 25 ps with nominal devices, since the tails still ran 80 um of track beside each other and the TRK track. Attempt 2 cut the tails to 23 fF but gained only 0.4 ps at fast_hot, which left no room for mismatch, as five samples had spread the range over 2.4 ps before. Its tt run stopped at a CLKS edge with ngspice naming the diode's node, as the schematic core once did at ff_high_cold (above), and the same run of attempt 3 ran to its end. Attempt 3 lowers the mirror current, which raised the range by 8.5 percent at fast_hot and 6.9 percent at slow_cold. With nominal devices the carry from code 15 to code 16 still gives the largest step at fast_hot and slow_cold, about 0.25 and 0.45 ps above its neighbours.

   Attempt 3 meets the three rows. Runs of the same bench with five mismatch samples at each corner, on the extracted core, give the figures below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Range, smaller side
        - Largest step
        - Smallest step
      * - tt
        - 26.44 to 28.72 ps, smallest at sample 2
        - 2.25 to 2.52 ps, largest at sample 5 (15 to 16)
        - 1.33 to 1.57 ps
      * - slow_cold
        - 28.64 to 30.76 ps, smallest at sample 2
        - 2.32 to 2.69 ps, largest at sample 5 (15 to 16)
        - 1.44 to 1.80 ps
      * - fast_hot
        - 25.36 to 27.56 ps, smallest at sample 2
        - 2.10 to 2.29 ps, largest at sample 5 (15 to 16)
        - 1.45 to 1.59 ps

   The carry from code 15 to code 16 holds the largest step in nine of the fifteen samples, so some of its error remains. The fast_hot range keeps 0.36 ps of margin at sample 2.

Ideal wire loads in the core netlist
   The core netlist carried estimated wire loads of 5 to 20 fF as ideal capacitors, and the layout's LVS refused them as elements that cannot be drawn. Written as the kit's ``cparasitic`` they were refused the same way. The estimates are gone from the core netlist, since the extracted core now carries its own wiring.

Unit cap under the smallest MIM area
   A 1.14 um square MIM has an area of 1.2996 um², and the kit's deck asks for at least 1.30 um² a device (MIM.f). The unit cap is drawn 1.14 by 1.145 um, 0.4 percent over the netlist's unit, which LVS accepts within its 1 percent.

Unit cap plate under the TopMetal1 width
   The kit's unit cap has a top plate of 1.26 um on TopMetal1, under the 1.64 um that TM1.a asks for. The plate's lead is 1.64 um wide and now covers the whole plate.

Gap between a finger and its gate bar
   On a 0.2 um finger the kit's PCell ends the poly 0.18 um past the channel rather than past the wider Activ of its contacts, so a gate bar drawn 0.18 um past the Activ left a 50 nm gap. Each gate bar now starts at the end of the PCell's poly.

Small Metal1 islands
   The drain strips of 0.2 and 0.3 um fingers with their via pads stayed under the 0.09 um² that M1.d asks for, and so did a gate contact with its via. The strips of narrow fingers are lengthened by 0.3 um away from the gate, and each gate contact's Metal1 is 0.36 um wide.

PHASE from the wrong flip-flop output
   The kit's ``sg13g2_dfrbp_1`` takes its ports in the order Q, Q_N, CLK, D, RESET_B, so the retiming flip-flop drives PHASE from Q_N. The first drawing took PHASE from Q, and LVS found the phase generator's nets wired differently. PHASE now leaves from Q_N.

Cells placed 30 nm apart
   Taking a kit cell's width from its bounding box counted the 0.27 um overhang of ``sg13g2_nor2b_1`` as 0.24 um, and left a 30 nm gap between two cells' Activ (Act.b). Each cell's width is now the length of its VSS rail.

Supply stubs through the mirror row
   The phase generator's supply stubs ran down to the supply tracks through the drain stubs of the starving mirror row and came within 0.2 um of one. The phase generator's rails now join the lines' rails beside it.

Unequal tail wiring
   In the first drawing each line's tail had a track of its own across the whole mirror row. Line 1's track ran beside the VSS track along its whole length, and line 0's beside the short TRK tracks, and the extraction gave line 1's tail 55.0 fF against 48.6 fF, and the skew of the two lines at equal code reached 0.9 ps at fast_hot against the 1 ps bound of ``core_skew``. The two tracks now change places under the axis, both tails carry 51.8 fF, and the skew lies within -0.2 to 0.1 ps at the three corners.

Supply stubs beside the line's supply drops
   With 132 mirror fingers a line, the mirror row reaches under the inner ends of both lines. The bias block's supply stubs, placed a fixed distance outside the row, then came 0.1 um from line 0's VSS drop, and DRC found Metal2, Metal3 and Via2 spacing errors there. The bias block's supplies now join the tracks on line 0's own supply drops, PD comes down outside them, and the row's own stubs sit 1.4 um inside its ends.

Inner nets of the extracted core
   The extraction is flat and names the net xphase/state_late as xphase_state_late. signoff renames a deck's probes to match, but the delay bench's analysis still looked for the schematic's names and failed on every extracted run, and the sign bench's short core runs, which the project's own script writes, probed nets that the extraction does not hold. The analysis now takes either name, and the command benches rename their probes where the netlist holds the flat name. Both follow one naming helper.

Skew bench without the channel load
   The channel clock load of the other core benches holds the bootstrapped switch, which the core's own configuration does not list, so ngspice found no such subcircuit. The core skew bench loads each line with the sequencer inverter and 50 fF.
