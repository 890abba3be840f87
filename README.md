# WILCA

WILCA is a two-way time-interleaved 10-bit SAR ADC converting at 20 MS/s on IHP SG13G2, for the receive channel of a duty-cycled ultrasound imaging chip. Two identical channels each convert at 10 MS/s. At power-on the converter trims its own timing skew by foreground extraction from the sign of the input's derivative. Channel 1's sampling edge passes through a 5-bit current-starved delay line whose trim switches binary-weighted MIM loads in steps of about 2.2 ps, and a SystemVerilog controller searches the trim code with a 110 MHz calibration tone. While INVERT is low, the tone must rise through zero at channel 0's sampling instants, which follow the CLKS rising edges at which PHASE is high by the delay line's insertion delay, within 30 degrees referred to the sampling instant, and it is inverted while INVERT is high. A tone that falls there reverses every decision, and the search runs to the wrong end of the trim range. The benches drive it at 0.89 V peak differential. The circuit is hand-written SPICE on sg13_lv devices and kit cells.

Every block is built on transistors, and the whole converter converts a sine with its controller in co-simulation. The comparator has two static preamplifier stages ahead of its StrongARM latch, and the SAR logic sequences itself with 500 transistors a channel. The core (bias, phase generator and both delay lines) is drawn by a KLayout script, DRC clean and LVS matched, and the delay, wakeup, sine and sign benches simulate its extraction. The behavioural model, the controller's own benches and its OpenROAD flow come later. `signoff/pending` lists everything that is not met or not built.

## Block diagram

```
VINP/VINN ──┬── channel 0: bootstrap x2 → cdac x2 → comparator → sar_logic ── CODE0[9:0] ──┐
            └── channel 1: bootstrap x2 → cdac x2 → comparator → sar_logic ── CODE1[9:0] ──┤
                     ▲ TRKD0        ▲ DITHER       ▲ TRKD1                                  │
CLKS ─ phase_gen ─ TRK0 → delay_line (code 16)     │                     PHASE ────────────┤
                 └ TRK1 → delay_line (TRIM1) ──────┘                                        ▼
IBIAS ─ bias ─ starving current to both lines, VBP to both     wilca_ctrl (SystemVerilog)
              comparators' preamplifier tails
CLKB ─ phase_gen ─ CLKBG ─ both sar_logic blocks   DOUT[11:0], INVERT, CAL_DONE, CAL_ERR,
core = bias + phase_gen + both delay lines          DIR, TRIM1[4:0], DITHER[1:0]
```

## Results

Every figure below comes from the last CI run on a clean clone, of the present circuit, with nominal devices unless the row says mismatch. The channel blocks are simulated from their schematic netlists, and the core from its extraction wherever a bench places it. Rows that are not met, and parts that are not built, stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| sine_typical, SINAD at 9.375 MHz, -1 dBFS, extracted core | at least 57 dB | 56.46 dB | | | not met |
| sine_every_corner, extracted core | at least 54 dB | 56.46 dB | 58.13 dB | 56.87 dB | met |
| active_power, extracted core (VDD 176.2, VREF 13.7, IBIAS 5.4 uW at tt) | at most 500 uW | 195.3 uW | | | met, controller not included |
| sign_decision, margin (D at code - 2 and + 2: 1.75 and -2.00 LSB at tt) | at least 0.25 LSB | 1.75 LSB | 2.75 LSB | 1.75 LSB | met |
| trim_range, five mismatch samples a corner, extracted core | at least 25 ps | 26.18 ps, smallest | 28.63 ps, smallest | 25.31 ps, smallest | met |
| trim_step, five mismatch samples a corner, extracted core | at most 3 ps | 2.64 ps, largest | 2.65 ps, largest | 2.36 ps, largest | met |
| trim_monotonic, five mismatch samples a corner, extracted core | at least 0.1 ps | 1.17 ps, smallest | 1.52 ps, smallest | 1.46 ps, smallest | met |
| delay_insertion, extracted core | at most 0.5 ns | 0.300 ns | 0.416 ns | 0.242 ns | met |
| wakeup, extracted core | at most 300 ns | 190.3 ns | 190.4 ns | 190.3 ns | met |
| powerdown_current at 70 C (stretch), extracted core | at most 2 uA | 0.18 uA | 0.05 uA | 0.98 uA | met, controller not included |
| bootstrap_on_resistance | at most 150 ohm | 70.2 | 99.8 | 60.1 | met |
| bootstrap_stress margin | at least 0 mV | 16.2 | 5.6 | 3.0 | met |
| cdac_parasitic | at most 5 % | 2.07 | 1.90 | 2.28 | met |
| cdac_msb_weight | within 0.5 LSB | 0.04 | -0.02 | 0.16 | met |
| cdac_settling | at most 5 ns | 0.92 | 0.84 | 0.72 | met |
| cdac dither, quarter and half LSB | 0.2 to 0.3, 0.4 to 0.6 | 0.247, 0.494 | | | met at every corner |
| comparator_offset_shift, five mismatch samples | at most 0.4 mV | 0.04 to 0.49 mV | | | not met, one of five over |
| comparator_tail_change | at most 5 % | 2.23 | 9.63 | 1.32 | not met at slow_cold |
| comparator_resolve, 0.5 LSB input | at most 1.5 ns | 0.79 | 1.25 | 0.59 | met |
| comparator_kick on a held 1.1 pF top plate | at most 0.25 LSB | 0.003 | 0.005 | 0.009 | met |
| comparator_current, both preamplifier stages of one channel | at most 20 uA | 14.2 | 12.8 | 15.6 | met |
| comparator_whole_step, largest small input decided wrongly at 0.1 ns steps | at most 0.25 mV | 0 | 0 | 0 | met |
| sar_logic_errors | 0 | 0 | 0 | 0 | met |

The sign bench finds code 16 as the correct code at every corner, with skews of -1.99, 0.04 and 1.87 ps at codes 15 to 17 at tt. The behavioural model rows (residual skew, spur, SNDR), the model's agreement with the core, and the controller's bench, reset test and flow rows are not built yet.

![Spectrum of the 32-sample record at tt](doc/sine_spectrum.png)

## Crossed corners

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high supply. `make crossed` runs the short bench of each block once more, with nominal devices, at seven corners that cross them. It runs outside CI, and its corners are defined in `signoff/crossed.toml`.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 70 C | typical |
| ff_low_hot | ff | 1.08 V | 70 C | typical |
| ff_high_cold | ff | 1.32 V | 0 C | typical |
| ss_fast_passives | ss | 1.08 V | 0 C | bcs |
| ff_slow_passives | ff | 1.32 V | 70 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

The table below comes from `signoff sim signoff/crossed.toml` runs of the present circuit with nominal devices, with the same corners and options as `make crossed` but seven runs at a time. The bootstrap, cdac, comparator and sar_logic benches simulate the schematic netlists. The wakeup, delay and standby benches simulate the extracted core with each line's power-down pull-down, and were run again after it was added, before the delay bench gave every node 1 aF to ground. The figures in the table took 153 processor minutes.

| Row | Limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_fast_passives | ff_slow_passives | sf | fs |
|---|---|---|---|---|---|---|---|---|
| bootstrap_on_resistance | at most 150 ohm | 106.6 | 84.7 | 53.3 | 107.2 | 58.2 | 73.2 | 67.4 |
| bootstrap_stress margin | at least 0 mV | 12.1 | 6.4 | 6.8 | 5.5 | 1.5 | 11.0 | 19.2 |
| cdac_msb_weight | within 0.5 LSB | -0.10 | 0.12 | 0.06 | -0.04 | 0.12 | 0.03 | 0.04 |
| cdac_settling | at most 5 ns | 1.08 | 1.19 | 0.41 | 0.73 | 0.86 | 0.84 | 1.12 |
| comparator_tail_change | at most 5 % | **5.44** | 2.30 | 1.71 | **9.21** | 1.33 | 2.09 | 2.41 |
| comparator_resolve | at most 1.5 ns | 1.24 | 0.85 | 0.54 | 1.18 | 0.62 | 0.76 | 0.81 |
| comparator_kick | at most 0.25 LSB | 0.004 | 0.008 | 0.003 | 0.003 | 0.011 | 0.003 | 0.003 |
| comparator_current | at most 20 uA | 13.6 | 14.5 | 14.9 | 12.9 | 15.6 | 14.1 | 14.2 |
| comparator_whole_step | at most 0.25 mV | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sar_logic_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wakeup | at most 300 ns | 190.4 | 190.3 | 190.3 | 190.4 | 190.3 | 190.3 | 190.3 |
| trim range, smaller side | at least 25 ps | 30.2 | 27.3 | 28.1 | 28.3 | 29.8 | 26.9 | 29.9 |
| trim step, largest | at most 3 ps | 2.72 | 2.25 | 2.30 | 2.42 | 2.38 | 2.39 | 2.53 |
| trim step, smallest | at least 0.1 ps | 1.58 | 1.62 | 1.75 | 1.72 | 1.90 | 1.43 | 1.75 |
| insertion delay | at most 0.5 ns | 0.417 | 0.294 | 0.240 | 0.413 | 0.244 | 0.294 | 0.308 |
| powerdown_current at 70 C (stretch) | at most 2 uA | 0.05 | 0.78 | 0.98 | 0.05 | 0.98 | 0.28 | 0.20 |

One row misses. The preamplifier tail loses 5.44 and 9.21 percent of its current at the two slow corners with a 1.08 V supply, for the same lack of headroom as at slow_cold, and these cases stand in `signoff/pending` under the row comparator_tail_change. Before the pull-downs were added, the extracted core drew 0.90 to 3.70 uA in power-down at these corners and missed the stretch row at ff_high_cold, ff_slow_passives, sf and fs, as `doc/failures.rst` explains.

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its d_cosim code model, Icarus Verilog and Python 3 with pip. The project's sign-off command `signoff` must be on the path. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

Set up the Python packages and run the main job, the whole converter on transistors at the typical corner, which writes its spectrum to `doc/sine_spectrum.png`:

```
make setup
make sine
```

Run the tests of the measurement code and the controller with:

```
make test
```

`make signoff` runs every check of `signoff/wilca.toml`. `.ci/run` does what CI does. It installs the packages, builds from source, runs `signoff run` whole on `signoff/wilca.toml` and `signoff/core.toml`, prints `signoff/pending` and runs the tests.

## Core layout

The core is drawn by `layout/core.py` from the kit's PCells and standard cells, with hand-placed straight wires. The phase generator's cells sit in one row on the axis, and the two delay lines lie either side of it as mirror images, each with its input at the inner end and TRKD leaving at the outer end. Both TRKD wires therefore have the same length. Each line holds its 31 trim units in one row in the order of their banks, bank 4 at every other place and bank 0 at the centre, with a dummy unit at each end and a row of unit caps on one grounded Metal5 sheet above them. Under the channel of tracks, the starving mirrors of both lines share one short row of 32 pairs of 1.78 um fingers, with the bias diode and its copy at the centre. At each end of the row, in the place of a dummy pair, sits the NMOS that holds its line's tail at VSS in power-down. The diode and its copy keep their 0.5 um finger, since a diode of the mirror's finger would need four times the mirror gate on VBN for the same current. The pairs of the two lines alternate, so each half of the row holds half of each line's fingers. Each line's tail runs from its series switch down to one of two tracks just above the row, and the two tracks change places under the axis, so both tails see the same wiring. The ramp runs over the trim units on two Metal3 bars and crosses the bank drivers along the VDD rail, clear of their outputs, and a Metal3 track at VSS lies between the VSS rail and the bank select tracks. The bias block lies below the mirror row.

![Layout of the core](doc/core_layout.png)

Build the layout, its picture and its own sign-off with:

```
make layout
make layout_picture
signoff run signoff/core.toml
```

`make layout` writes `build/layout/core.gds`, which is not committed. `make layout_picture` writes the picture above, `doc/core_layout.png`, which is generated by `layout/core.py` and committed with it. The script reads the sizes of the trim units, their drivers, the mirror's series switch, the mirror's finger count and width and the power-down pull-downs from the delay line's netlist, and the bias diode's width from the bias netlist, so a resize there needs no change to the script, and the unit pitch widens by itself where the gates need more room than the caps.

| Check of `signoff/core.toml` | Result |
|---|---|
| DRC, kit deck | no errors |
| LVS | matched |
| extraction | C only, 1,329 fF of wiring |
| area | 427.1 by 39.7 um, 16,951 um² |
| core_skew, at code 16 on both lines, -1 to 1 ps | 0.1 ps at tt, 0.2 ps at slow_cold, 0.1 ps at fast_hot |
| planted fault, one mirror pair given to the wrong line | caught, 13.9 to 17.5 ps |

The delay, wakeup, sine and sign benches of `signoff/wilca.toml` simulate the extracted core, and the sign bench's short core runs do so too. In the extraction each tail carries 22 to 23 fF of wiring, where the long row of 132 finger pairs gave it 130 fF. In the last CI run, the delay bench with five mismatch samples on the extraction gave the ranges and steps in the table below, on the smaller side of code 16. The largest step lies at the carry from code 15 to code 16 in eight of the fifteen samples. The wakeup bench gives 190.3 to 190.4 ns at the three corners.

| Corner | Range | Largest step | Smallest step | Insertion delay |
|---|---|---|---|---|
| tt | 26.18 to 28.38 ps | 2.28 to 2.64 ps | 1.17 to 1.66 ps | 0.293 to 0.297 ns |
| slow_cold | 28.63 to 30.74 ps | 2.37 to 2.65 ps | 1.52 to 1.73 ps | 0.408 to 0.412 ns |
| fast_hot | 25.31 to 27.38 ps | 2.03 to 2.36 ps | 1.46 to 1.66 ps | 0.235 to 0.239 ns |

| Port | Layer | Place |
|---|---|---|
| CLKS, CLKB, RST_N, PD, PHASE, CLKSG, CLKBG | Metal3 | the phase generator's tracks |
| TRIM1_4 to TRIM1_0 | Metal2 | under channel 1's bank drivers |
| TRKD0, TRKD1 | Metal2 | the outer end of each line |
| IBIAS, VBP | Metal3 | the bias block's tracks |
| VDD, VSS | Metal3 | the supply tracks under the lines |

## Simulation time

The whole circuit holds about 1,800 PSP103 transistors, and each costs about 11.5 us per Newton iteration on the build machine. The clock edges set the density of time points, so a run costs about the same per simulated nanosecond in reset as in conversion. The first cut held about 2,400, 1,600 of them in its two SAR logic blocks.

The whole-circuit decks run gear at reltol 1e-3 with a current tolerance of 100 pA and a largest step of 0.1 ns, and add a 1 Gohm shunt on every node, which the standby deck leaves out because the shunts draw about 3 uA. The comparator's second preamplifier stage and its slower latch let gear decide every input of 0.25 mV and more the right way with 0.1 ns steps, which the row comparator_whole_step holds. Before it, the decks needed 50 ps steps. The sine bench converts its 32 samples in two segments of sixteen, each its own run from reset of 970 ns, and joins them into one coherent record. The sign bench finds its code from a core run of codes 15 to 17, and from three more codes about the fitted zero where the skew does not change sign among them, and then runs its two trim codes side by side. The delay sweep solves with KLU, which gives the same edges about a tenth faster on the extracted core.

The column at 50 ps steps comes from the CI run of the earlier comparator on the extracted core, which took 112 minutes and 839.4 processor minutes, and the column at 0.1 ns steps from the CI run of 63 minutes named below. Both ran before the last CI run, so they compare with each other rather than with its table.

| Run | Simulated | Processor time at 50 ps steps | Processor time at 0.1 ns steps |
|---|---|---|---|
| sine segment, sixteen samples, every corner | 970 ns | 35.8 to 38.3 min | 19.7 min on average |
| sign run, one trim code, every corner | 1.15 us | 42.3 to 44.4 min | 48.7 min a corner for both runs and the code search |
| delay bench, extracted core, one corner or sample | 3.25 us | not recorded | about 9.7 min on average |

Every bench prints the processor time of each of its runs, and `.ci/run` prints the table below at the end of each run, with the wall and processor time of the whole run. The table comes from the last CI run on a clean clone, which took 54 minutes of wall time and 418.2 processor minutes on eight cores. An earlier CI run of nearly the same circuits took 109 minutes and 854.6 processor minutes on a slower build machine. The plan holds CI to about 620 processor minutes before the behavioural model, its agreement bench, the controller's benches and the flow are added, so that all of them fit in about 95 minutes. A "Runs" entry counts a bench's run folders, and "ngspice runs" the simulator runs within them.

| Bench | Runs | ngspice runs | Processor minutes |
|---|---|---|---|
| delay | 18 | 18 | 134.9 |
| sign | 3 | 9 | 129.5 |
| sine | 3 | 6 | 104.2 |
| comparator | 8 | 8 | 20.2 |
| wakeup | 3 | 3 | 11.6 |
| sar_logic | 3 | 3 | 6.2 |
| standby | 3 | 3 | 4.8 |
| bootstrap | 3 | 3 | 2.3 |
| core, fault mirror_order_slip | 3 | 3 | 1.0 |
| core | 3 | 3 | 1.0 |
| cdac | 3 | 3 | 0.8 |
| cdac, fault msb_bank_short | 3 | 3 | 0.7 |
| total | 56 | 65 | 417.3 |

A 200 ns pilot of the first whole circuit at reltol 1e-4 took 28 minutes on one core, which set the segmented records above.

## Repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, and the levels channel, core and wilca_analog |
| layout/ | the generator of the core's layout |
| rtl/ | the controller, wilca_ctrl.sv |
| bench/ | testbench decks, the co-simulation wrapper of the controller and the measurement scripts |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement code and the controller, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review, the design failures and plots |
