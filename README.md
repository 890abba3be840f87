# WILCA

WILCA is a two-way time-interleaved 10-bit SAR ADC converting at 20 MS/s on IHP SG13G2, for the receive channel of a duty-cycled ultrasound imaging chip. Two identical channels each convert at 10 MS/s. At power-on the converter trims its own timing skew by foreground extraction from the sign of the input's derivative. Channel 1's sampling edge passes through a 5-bit current-starved delay line whose trim switches binary-weighted MIM loads in steps of about 2.2 ps, and a SystemVerilog controller searches the trim code with a 110 MHz calibration tone. The circuit is hand-written SPICE on sg13_lv devices and kit cells.

This is the first cut. Every block is built on transistors at the schematic level, and the whole converter converts a sine with its controller in co-simulation. It does not yet reach the 57 dB of the typical-corner sine row. The core is not drawn yet, and the behavioural model, the controller's own benches and its OpenROAD flow come later. `signoff/pending` lists everything that is not met or not built.

## Block diagram

```
VINP/VINN ──┬── channel 0: bootstrap x2 → cdac x2 → comparator → sar_logic ── CODE0[9:0] ──┐
            └── channel 1: bootstrap x2 → cdac x2 → comparator → sar_logic ── CODE1[9:0] ──┤
                     ▲ TRKD0        ▲ DITHER       ▲ TRKD1                                  │
CLKS ─ phase_gen ─ TRK0 → delay_line (code 16)     │                     PHASE ────────────┤
                 └ TRK1 → delay_line (TRIM1) ──────┘                                        ▼
IBIAS ─ bias ─ starving current to both lines                  wilca_ctrl (SystemVerilog)
CLKB ─ phase_gen ─ CLKBG ─ both sar_logic blocks   DOUT[11:0], INVERT, CAL_DONE, CAL_ERR,
core = bias + phase_gen + both delay lines          DIR, TRIM1[4:0], DITHER[1:0]
```

## Results

The figures below come from the schematic netlists, with nominal devices unless the row says mismatch. The sine, sign, cdac, standby and wakeup figures come from the CI run of this configuration on a clean clone, and the others from `signoff sim` runs of each bench made while the design was built. The whole-circuit figures are from runs with gear at reltol 1e-3, the final settings. Rows that are not met, and parts that are not built, stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| sine_typical, SINAD at 9.375 MHz, -1 dBFS | at least 57 dB | 54.02 dB | | | not met |
| sine_every_corner | at least 54 dB | 54.02 dB | run stopped, time step too small | 58.45 dB | not met |
| active_power (VDD 161.6, VREF 11.0, IBIAS 5.4 uW) | at most 500 uW | 178.0 uW | | 230.2 uW | met at tt, controller not included, about 3 uW of it drawn by the 1 Gohm node shunts |
| sign_decision, margin (D at code - 2 and + 2, LSB: tt 2.0 and -3.0, fast_hot 1.5 and -2.25) | at least 0.25 LSB | 2.0 LSB | run stopped, time step too small | 1.5 LSB | not met at slow_cold |
| trim_range, five mismatch samples | at least 25 ps | | 34.9 ps | | met at slow_cold |
| trim_step, five mismatch samples | at most 3 ps | | 4.33 ps | | not met |
| trim_monotonic, five mismatch samples | at least 0.1 ps | | 1.75 ps | | met at slow_cold |
| trim range, step and insertion, nominal | | 33.8, 2.46, 0.284 | 35.6, 2.66, 0.378 | 31.8, 2.17, 0.233 | ps, ps, ns |
| wakeup | at most 300 ns | 90.3 ns | 90.4 ns | 90.3 ns | met |
| powerdown_current at 70 C (stretch) | at most 2 uA | 1.24 uA | 0.17 uA | 1.52 uA | met |
| bootstrap_on_resistance | at most 150 ohm | 70.2 | 99.8 | 60.1 | met |
| bootstrap_stress margin | at least 0 mV | 16.2 | 5.6 | 3.0 | met |
| cdac_parasitic | at most 5 % | 2.95 | 2.69 | 3.26 | met |
| cdac_msb_weight | within 0.5 LSB | -0.003 | 0.006 | 0.162 | met |
| cdac_settling | at most 5 ns | 0.91 | 0.85 | 0.74 | met |
| cdac dither, quarter and half LSB | 0.2 to 0.3, 0.4 to 0.6 | 0.247, 0.494 | | | met at every corner |
| comparator_offset_shift, five mismatch samples | at most 0.4 mV | 0.15 to 19.5 mV | | | not met |
| sar_logic_errors | 0 | 0 | | | met at tt |

The behavioural model rows (residual skew, spur, SNDR), the model's agreement with the core, and the controller's bench, reset test and flow rows are not built yet.

![Spectrum of the 32-sample record at tt](doc/sine_spectrum.png)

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

`make signoff` runs every check of `signoff/wilca.toml`. `.ci/run` does what CI does. It installs the packages, builds from source, runs `signoff run` whole, prints `signoff/pending` and runs the tests.

## Simulation time

The whole circuit holds about 2,400 PSP103 transistors, and each costs about 11.5 us per Newton iteration on the build machine. The clock edges set the density of time points, so a run costs about the same per simulated nanosecond in reset as in conversion.

| Run | Tolerances | Simulated | Processor time |
|---|---|---|---|
| 200 ns pilot, first cut with a register-based SAR logic | gear, reltol 1e-4 | 200 ns | 28 min |
| 200 ns pilot, latch-based SAR logic | gear, reltol 1e-4 | 200 ns | 20 min |
| profile, latch-based SAR logic | gear, reltol 1e-3 | 300 ns | 11.2 min |
| profile, latch-based SAR logic | trapezoidal, reltol 1e-3 | 300 ns | 8.4 min |
| sine segment, eight samples, at tt | trapezoidal, reltol 1e-3 | 670 ns | 22.4 to 23.1 min |
| sine segment, eight samples, at tt | gear, reltol 1e-3 | 620 ns | 26.2 to 26.9 min |
| sine segment, eight samples, at fast_hot | gear, reltol 1e-3 | 620 ns | 26.5 to 27.0 min |
| sine segment, eight samples, at slow_cold | gear, reltol 1e-3 | 620 ns | 30.6 to 31.3 min |
| sine segment, eight samples from edge 1, at tt | gear, reltol 1e-3 | 570 ns | 23.6 to 24.4 min |
| sine segment, sixteen samples from edge 1, at tt and fast_hot (CI) | gear, reltol 1e-3 | 970 ns | 42.1 to 44.9 min |
| sign run, one trim code, at tt | gear, reltol 1e-3 | 1.15 us | 49.5 and 50.1 min |

The whole-circuit decks run gear at reltol 1e-3. The sine and sign decks add a 1 Gohm shunt on every node, which the standby deck leaves out because the shunts draw about 3 uA. Trapezoidal integration was faster, but it stopped with a time step too small in CI. The sine bench converts its 32 samples in two segments of sixteen, each its own run from reset of 970 ns, and joins them into one coherent record. Two segments simulate 15 percent less time than four, because each run spends about 190 ns on its start and on reading its last codes. The sign bench runs its two trim codes side by side. Every command bench prints each run's processor time. The processor times above were taken with up to eleven runs sharing eight cores. A sign run takes about 50 minutes and a sine segment of sixteen samples 42 to 45, against the 30 minutes planned for a whole-circuit run.

The CI run of this configuration on a clean clone, with all 8 cores of the build machine free, reached its whole-circuit benches 24 minutes in, after the fifteen delay runs, which took about 12 minutes each with eight of them sharing the cores. Its sine segments of sixteen samples took 42 to 45 processor minutes, its sign sweeps 11 to 12 and its sign runs 48.6 to 50.6. It took 110 minutes of wall time and 792 processor minutes, and it ended with SIGNOFF FAIL, because the slow_cold sine and sign runs stopped with a time step too small (see doc/failures.rst). CI therefore is not green. Its 110 minutes are close to the 120-minute limit and far over the 30 minutes aimed at, and its 792 processor minutes are four times the 200 aimed at. A leaner SAR logic or a shorter whole-circuit schedule is needed.

## Repository

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file, and the levels channel, core and wilca_analog |
| rtl/ | the controller, wilca_ctrl.sv |
| bench/ | testbench decks, the co-simulation wrapper of the controller and the measurement scripts |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement code and the controller, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review, the design failures and plots |
