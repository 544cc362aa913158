# keiband

keiband is a SKY130 IP block that digitises the 432 MHz input of a sub-GHz radio directly. It is a
second-order LC bandpass sigma-delta modulator sampled at 576 MHz, so the carrier at 3fs/4 folds to fs/4,
and it gives a 1-bit stream. An off-core 20 nH coil (Q 8) and an on-chip MIM bank form the tank, a
cross-coupled pair lifts its working Q to 74, and a cascoded sinusoidal DAC feeds each decision back as a
raised-cosine current pulse. The DAC's measured output resistance and capacitance are taken out of the
pair's Gm and the tank capacitor, following the method of "Sinusoidal RF DACs for Undersampled LC
Bandpass Sigma-Delta Modulators" (Section III).

```
 inp,inn --> gm_in ------------------+---- lp,ln ---- coil (off core, centre tap lct)
                                     |      |-- captrim (f_trim[5:0])
 sinp,sinn --> dacbias --> core: DAC main --+-- Q-enhancement pair <-- qtrim (q_trim[6:0])
                           core: DAC aux ---+-- tankcm (holds lct at vdd/2)
                                 |          |
                                sum <-R_sum-+          por --> pair gate bias at power-up
                                 |
 clk --> clkbuf --(p_trim[3:0])--> strongarm --> L1 --> L2 --> L3 --> L4 --> swdrv --> DAC switches
            |                          ^ditp,ditn               |
            |                          |                        +--> outbuf --> dout
            +--> dithergen: LFSR taps 1, 3, 7 at 4:2:1 + low-pass of dout <--------+
            |    (own flops, preset by the loop's por)                              |
            +-- clkout ----------------------> deser (rtl/deser.sv) <---------------+--> word[7:0], wclk
```

The cell core (DAC switching core, R_sum and the Q-enhancement pair) is drawn in Magic
(doc/layout.rst); every bench that holds it simulates its extraction, capacitance only.

![core layout](doc/core_layout.png)

## Features

- 1-bit bandpass modulator at fs = 576 MHz for a 432 MHz carrier, 4 MHz band around fs/4 (OSR 72)
- Sine-shaped feedback with one period of excess loop delay: f1,1 = 15/(16 sqrt 2) at fs/4 (0.309 at
  3fs/4) into the tank and f2,1 = 1/4 just before sampling, from "Using Finite Impulse Response Feedback
  DACs to design Sigma-Delta modulators based on LC filters" (Section III.B, Table II)
- Working Q and aux weight settled on the lowest of eight tones by an ideal loop (doc/loop.rst)
- Dither from a 17-stage LFSR and a low-pass of the decisions, both on a second input pair of the
  StrongARM, against the stuck state and the dead zone of a 1-bit bandpass loop at weak inputs
  (doc/loop.rst, "Small inputs and the band centre")
- Cascoded, degenerated sinusoidal DAC with its own reference; its P and N source units are sized so that
  their sinusoidal amplitudes agree within 3 % at 3 sigma at every corner (doc/failures/dac-pn-mismatch.rst)
- Trim pins: 6-bit tank capacitance (f_trim), 7-bit Q-enhancement tail in 10 uA steps (q_trim), 4-bit
  sampling delay (p_trim), found by the searches in keiband/searches.py and keiband/alignment.py. f_trim
  and q_trim are searched at the supply and temperature of use and searched again when either moves: codes
  searched at 1.8 V, 27 C and held were seen to fail the Q row at 1.71 V, 105 C (typical transistors) and at
  1.89 V, -40 C (fast), and the centre-frequency row at 105 C (fast). Those held-code runs were made outside
  the project's benches and are not kept; the codes that the searches find at each corner are in the
  results below, and those at the crossed corners in doc/crossings.rst (run of commit ff172d1: f_trim 3 to
  60, q_trim 11 to 120 over eight corners)
- 1.71 to 1.89 V, -40 to 105 C
- Real-number SystemVerilog model of the loop (model/keiband.sv, Verilator) whose parameters come from
  block simulations at each corner; it carries the SNDR row (doc/model.rst)
- 1:8 output deserializer in synthesisable SystemVerilog (rtl/deser.sv), taken through the stock OpenROAD
  flow on sky130hd at 576 MHz

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| inp, inn | input | RF input at 432 MHz, AC-coupled inside, 50 Ohm source; -6 dBFS is 64 mV peak differential |
| lp, ln, lct | analog | the off-core 20 nH coil (Q 8) and its centre tap |
| clk | input | 576 MHz CMOS clock from the system PLL; the sampling instant follows its rising edge |
| sinp, sinn | input | 576 MHz DAC sine, 0.3 V peak each side about vdd/2, 50 Ohm source, phase below |
| f_trim[5:0] | input | tank capacitance; more code is more capacitance, lower f0 |
| q_trim[6:0] | input | Q-enhancement tail above a 0.88 mA fixed part, 10 uA a step (seven bits, where the plan had six: doc/failures/tank-q-trim-range.rst) |
| p_trim[3:0] | input | delay of the comparator clock, about 12 ps a step at tt (chain bench) |
| dout | output | bitstream, CMOS, one decision a clock period |
| clkout | output | clock for the deserializer |

The deserializer (rtl/deser.sv) sits in the digital domain beside the block:

| pin | direction | function |
|---|---|---|
| clkout, dout | input | from the modulator; dout changes 1.05 to 1.29 ns after each rising clkout edge (chain and output buffer, three corners) and is taken on the next |
| rst_n | input | asynchronous reset, active low, released inside through two flops on clkout |
| word[7:0] | output | eight consecutive decisions, the earliest in word[7], a new word every eight clkout periods |
| wclk | output | clkout/8 (72 MHz); word changes four clkout periods before each rising wclk edge and holds for eight |

The DAC sine comes from the system with the clock, so its phase against clk is an interface requirement:
the peak of v(sinp) - v(sinn) must lie 50 ps after the mid-edge of each rising clk edge (both from 50 Ohm
sources with 50 ps edges, as in the benches). The p_trim search then puts the sampling instant on the DAC
pulse's centre at every corner with codes inside 1 to 14 (3 to 13 over the three corners; the five crossings
were not rerun since the DAC's source units changed). The switch instant against the DAC current's zero that this phase gives is in the results
below, and doc/timing.rst explains how far the sine could move.

## Results

Every figure below comes from one `signoff run` of the whole configuration in a fresh clone (CI's
`.ci/run`, 2026-12-22, commit 3238ac1; the runs of the same circuits at fe4920f and 75521d6 gave the same
figures), unless its line says otherwise. The core is simulated from its
extraction (C only) in every bench that holds it, and the other blocks from their schematics with junction
areas and estimated wire loads; the SNDR rows are judged on the real-number model (doc/model.rst), whose
parameters come from block simulations of the same views at the same corner. "min" and "max" are over the
three corners tt, ss_1v71_m40 (1.71 V, -40 C, slow, res and cap high) and ff_1v89_105 (1.89 V, 105 C, fast,
res and cap low). The sndr, weak_signal and stuck_escape rows are missed and stand in signoff/pending
with their reasons, and so is the centre-frequency row for the tank as it runs in the loop with the
comparator clocked, which is missed at every crossed corner (trim-clocked-f0).

| figure | bench | view | min | tt | max | limit |
|---|---|---|---|---|---|---|
| in-band tone for a -6 dBFS input, 256 cycles | modulator | extracted | -5.87 dBFS (ff) | -5.60 dBFS | -5.41 dBFS (ss) | -7.5 to -4.5 dBFS at tt, -9 to -3 at every corner |
| supply power, whole modulator | modulator | extracted | 6.64 mW (ss) | 9.64 mW | 14.28 mW (ff) | at most 10 mW at tt |
| centre frequency error after trim: the front's AC impedance peak, comparator held in reset | trim | extracted | +0.039 % (ff) | +0.070 % | +0.088 % (ss) | within 0.15 % |
| the same centre with the comparator clocked as in the loop (clocked ring-down, f0_clocked_error_pct) | model | extracted | -0.131 % (tt) | -0.131 % | -0.100 % (ss) | within 0.15 %: met at the three corners, missed at all five crossed corners, -0.151 to -0.246 %, -0.244 % at 1.89 V, -40 C on fast transistors (doc/crossings.rst; signoff/pending, trim-clocked-f0) |
| centre frequency error before trim (code 32) | trim | extracted | -6.32 % (ss) | -0.77 % | +5.25 % (ff) | quoted only |
| trim codes f_trim, q_trim, p_trim | trim | extracted | 3, 75, 3 (ss) | 28, 51, 6 | 58, 82, 13 (ff) | searches end inside the range |
| loaded Q, 140 to 65 mV, DAC switching 1010 | trim | extracted | 74.9 (ff) | 75.0 | 79.2 (ss) | 40 to 100 |
| small-signal Q, 45 to 20 mV | trim | extracted | 85.3 (tt) | 85.3 | 96.7 (ss) | 40 to 100 (own row) |
| Q from full scale down to 85 mV | trim | extracted | 56.4 (ff) | 59.1 | 63.4 (ss) | 40 to 100 (own row) |
| working Q change for one q_trim step | trim | extracted | 2.69 % (ss) | 3.17 % | 3.46 % (ff) | under 5 % (own row) |
| ring-down decay over 100 ns | trim | extracted | 15.5 dB (ss) | 16.9 dB | 16.9 dB (tt) | at least 3 dB |
| ring-down frequency error | trim | extracted | +0.085 % (ff) | +0.091 % | +0.111 % (ss) | within 0.15 % (own row) |
| sampling instant less DAC pulse centre | trim | extracted | -3.2 ps (tt) | -3.2 ps | +6.8 ps (ss) | within 15 ps (own row) |
| DAC differential output resistance at 432 MHz | size | extracted | | | 232 kOhm (ss) | at least 150 kOhm at ss_1v71_m40 |
| DAC P/N amplitude mismatch, fundamental at fs of each source's current, mean less and plus 3 sigma of 40 samples at each corner | dacpulse | extracted | -2.51 % (tt) | -2.51 %, +1.02 % | +2.66 % (ss) | within 3 % (tt the specification's row, ss and ff an own row) |
| StrongARM input offset, mean and 3 sigma, 40 samples | offset | schematic | -6.91 mV | | +7.05 mV | within 10 mV (own row, at tt) |
| DAC switch instant less the current's zero | modulator (response decks) | extracted | +45.7 ps (ff) | +57.6 ps | +92.5 ps (ss) | within 150 ps (own row; goal 60 ps, met at tt and ff) |
| aux path against its nominal weight | modulator (response decks) | extracted | 0.670 (ff) | 0.765 | 0.904 (ss) | 0.6 to 0.95 (own row) |
| pair's G drop at 0.1 V | dacac | extracted | 1.65 % (ff) | 1.71 % | 1.72 % (ss) | at most 2 % (own row) |
| StrongARM decision on 1 mV | chain | schematic | 187 ps (ff) | 225 ps | 292 ps (ss) | at most 400 ps (own row) |
| dither generator: preset, sequence and level errors | dither | schematic | | 0, 0, 0 | | 0 at every corner (own rows) |
| dither settling before the sampling edge, 1 % of the taps' full step | dither | schematic | 289 ps (ss) | 411 ps | 495 ps (ff) | at least 150 ps (own row) |
| SNDR in 4 MHz at -6 dBFS, lowest of 16 tones (the band and the 0.5 MHz about its centre) with the offset at its mean and 10 mV either side, 65 536 cycles | model | model, parameters from the extracted core | 37.1 dB (tt) | 37.1 dB | 37.4 dB (ff) | at least 40 dB at every corner: missed (signoff/pending) |
| longest run of equal decisions, -80 to 0 dBFS, 16 tones, three offsets, from rest and after a burst | model | model | 16 (ff) | 18 | 19 (ss) | at most 32 (own row) |
| SNDR at -40 dBFS, lowest of 16 tones and three offsets | model | model | -0.86 dB (ss) | -0.81 dB | -0.47 dB (ff) | at least 0 dB (own row): missed (signoff/pending) |
| longest run after an input at fs held every decision at +1, -40 dBFS tone, 64 cycles | modulator | extracted | 3 (ff) | 5 | 5 (tt) | at most 32 (own row); not certified at ss_1v71_m40 (signoff/pending) |
| in-band tone, model less transistors, same 256 cycles | modulator | model against extracted | -0.35 dB (tt) | -0.35 dB | -0.20 dB (ff) | within 1 dB at every corner |
| deserializer: words wrong behind the model, unknown outputs after reset | logic | RTL (Verilator, Icarus) | | 0, 0 | | 0 and 0 |
| deserializer: worst setup and hold slack, violations | flow | routed, ss_100C_1v60 and ff_n40C_1v95, 5 % derate | | +0.006 ns, +0.056 ns, 0 | | at least 0, at least 0, 0 |

The SNDR is measured without the window's cap: the tone is fitted at its frequency with Hann weights and
taken out of the record before the band is summed (keiband/spectrum.py). The model bench's tone set now
covers the 0.5 MHz about the band centre, where the idle cycle of a 1-bit bandpass loop is strongest, and
judges the comparator offset at 10 mV either side of its mean. On that set no setting of the levers tried
(dither, a low-pass of the decisions, a decision window, a run breaker, a higher working Q) holds 40 dB
even on the ideal loop, so the sndr row stays open with its three attempts in doc/loop.rst. On the eight
band tones with the offset at its mean the same loop without the cure read 42.2 to 42.9 dB (CI run of
commit 81584e3).

The loop carries a cure for weak inputs (doc/loop.rst, "Small inputs and the band centre"). Without it
every decision sticks at one value for weak inputs (doc/failures/loop-stuck-state.rst) and the idle cycle
carries no tone below about -35 dBFS. With it the model's worst tone keeps a tone down to -50 dBFS and
crosses 0 dB between -45 and -40 dBFS at every corner (`make model CORNER=C`, tree of commit 3238ac1),
and the longest run of equal decisions is 16 to 19 over every level. The lowest of the 16 tones and
three offsets at -40 dBFS still reads under 0 dB.

![model, SNDR against input level at every corner](doc/datasheet_levels.png)

![model, SNDR against tone frequency at every corner](doc/datasheet_tones.png)

Long records near the band centre of the circuit without the cure, outside CI (`make sim CORNER=C
CYCLES=4096 TONE=F SCHEMATIC=1` on the circuit of commit ead5a77, core from its schematic), against the
model of commit 81584e3 on the same tone, level and length (`python3 -m keiband.compare`;
doc/long_runs.rst). They were not rerun with the dither generator, which makes the whole-circuit
transient about four times slower (signoff/pending, near-centre-long-runs).

| tone | corner | transistors | model, silent | model, four seeds |
|---|---|---|---|---|
| 432.140625 MHz (0.14 MHz from the centre, on a bin) | tt | 41.5 dB, -5.96 dBFS | 40.7 dB | 41.2 to 42.0 dB |
| 431.9 MHz (0.1 MHz from the centre, off the bins) | tt | 41.8 dB, -5.96 dBFS | 40.0 dB | 39.8 to 40.7 dB |
| 432.140625 MHz | ss_1v71_m40 | 39.4 dB, -5.64 dBFS | 42.3 dB | 40.7 to 42.1 dB |
| 431.9 MHz | ss_1v71_m40 | 38.1 dB, -5.65 dBFS | 39.0 dB | 39.5 to 41.2 dB |
| 432.140625 MHz | ff_1v89_105 | 40.7 dB, -6.15 dBFS | 43.8 dB | 43.2 to 44.6 dB |
| 431.9 MHz | ff_1v89_105 | 40.0 dB, -6.13 dBFS | 40.8 dB | 40.2 to 42.6 dB |

![spectrum, tt, 431.9 MHz, 4096 cycles, schematic core, commit ead5a77](doc/spectrum_tt_431p9.png)

Power-up: after a 10 ns supply ramp the front settles in 187.5 ns at tt, 277.8 ns at ss_1v71_m40 and
177.1 ns at ff_1v89_105 (powerup bench, drawn core, `signoff sim` at each corner, tree of commit 3238ac1).
The 200 ns aim is missed at ss_1v71_m40, where the pair's gate bias and the main bias settle last, and
stays open in signoff/pending. The modulator bench allows 0.5 us, and the dither register is released by
the loop's power-up pulse at 446 to 562 ns (dither bench).

Schematic against extracted core, at the rows that the specification judges on the extraction:

| figure | bench | corner | schematic core | extracted core |
|---|---|---|---|---|
| DAC differential output resistance at 432 MHz | size (dacac deck) | ss_1v71_m40 | 236 kOhm | 232 kOhm |
| the same, core alone with bench bias through 10 kOhm | core configuration (coreac deck) | ss_1v71_m40 | 239 kOhm | 222 kOhm |
| centre frequency error after trim, impedance peak, comparator in reset | trim | tt | +0.092 % | +0.070 % |
| | | ss_1v71_m40 | +0.046 % | +0.088 % |
| | | ff_1v89_105 | -0.043 % | +0.039 % |
| loaded Q, DAC switching 1010 | trim | tt | 71.0 | 75.0 |
| | | ss_1v71_m40 | 70.9 | 79.2 |
| | | ff_1v89_105 | 76.1 | 74.9 |
| small-signal Q | trim | tt | 83.7 | 85.3 |
| | | ss_1v71_m40 | 89.4 | 96.7 |
| | | ff_1v89_105 | 93.4 | 90.2 |
| ring-down decay over 100 ns (no oscillation) | trim | tt, ss, ff | 17.2, 16.3, 16.2 dB | 16.9, 15.5, 16.5 dB |
| q_trim code | trim | tt, ss, ff | 45, 68, 75 | 51, 75, 82 |

The schematic figures come from `signoff sim signoff/keiband.toml size` and `trim --corner C --samples 0
--schematic` on the tree of commit 3238ac1, the core-alone pair from doc/layout.rst, and the extracted ones
from the CI run above (the core-alone figure from `make layout`'s signoff run, which is also part of CI).
The extracted core needs 6 to 7 more q_trim codes of tail
than the schematic for the same working Q.

CI time: the `.ci/run` of commit 75521d6 in a fresh clone took 44.1 minutes of wall time on this 8-core
machine and 238.7 CPU minutes (14 172 s user and 152 s system, `/usr/bin/time` around it, empty HOME), with
only `duplicates --change` beside it for its first minute, and gave every figure of the run of 3238ac1
again. Runs of the same circuits took 208.2 CPU minutes (3238ac1, with `make model` and `make curves`
beside it for part of the time), 205.2 (d95a9b2) and 219.6 (fe4920f, nothing beside it), so the figure
moves by about a sixth between runs on this machine. That is over the 3 hours that CI
aims at (signoff/pending, ci-time). It ended SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN on
signoff/keiband.toml, where every failure is in signoff/pending, with all three of its faults caught. The
dither generator makes the whole-circuit transient about four times slower, and the modulator bench is the
longest. The DAC mismatch rows draw 120 dacpulse runs over the three corners. The run of commit 81584e3,
before the cure and with the mismatch samples at tt alone, took 23.4 minutes and 122.5 CPU minutes.

Open items, each with its reason, are in signoff/pending, which CI prints. The crossed corners are in
doc/crossings.rst. Before the DAC's source units changed every block bench ran at all five, and every row of
those benches was met there except at ss_1v71_m40_low, where the Q pair's compression (2.45 % G drop at
0.1 V) lifts the small-signal Q to 108.5 and one Q step to 5.38 % (`make crossings LOCKED=1` at commit ff172d1, trim and
response again at 6dbc338). Since then only the model bench has run there (commit fe4920f): the clocked
centre is outside 0.15 % at all five, the sndr row reads 36.0 to 38.6 dB, the weak-signal row is missed at
the three fast crossings, and the ring-down's small-signal Q reads 102.8 at ss_1v71_105.
The switch timing is in doc/timing.rst, the long records in doc/long_runs.rst, and the benches with their
CPU time in doc/benches.rst.

## Use

The main job, the whole modulator on transistors at one corner: trim searches, 0.5 us of power-up, then
64 + 256 clock cycles with a -6 dBFS tone at 433 MHz, then the model fitted at the same corner on the same
stimulus. The spectrum is written to the run's folder, build/sim_CORNER_CYCLES_TONE/spec/modulator/CORNER/
(spectrum.png, bits.txt and figures.txt):

    make sim CORNER=tt

make sim shows signoff's verdict on each row that reads the modulator bench at that corner, the power row
too, which the specification states at tt alone, so at ff_1v89_105 it prints that row as missed. It fails
only where the bench itself did not finish. Longer records and other tones are as in doc/long_runs.rst. A
4096-cycle record needs the core from its schematic to end inside the bench's 120 minutes, and takes about
45 minutes of one core; the bench then also prints the model's SNDR on the same stimulus, silent and on
four noise seeds:

    make sim CORNER=tt CYCLES=4096 TONE=431.9e6 SCHEMATIC=1

Every test and the whole sign-off:

    make test

make sim, make test and the other targets that run Python first install the packages that it imports
(numpy, scipy, matplotlib, pytest) with pip where one is missing (make setup), and .ci/run calls the same
target. A fresh clone with only numpy installed ran `make sim CORNER=ff_1v89_105` through to its figures,
with exit code 0 and the power row printed as missed (commit d83fbb0, a Python virtual environment with
only numpy on the PATH), and `.ci/run` in the same way (commit 81584e3).

| command | what it does |
|---|---|
| `make size CORNER=ss_1v71_m40` | the DAC's Rout and Cout, and the pair's Gm and the tank's Cp from them |
| `make loop` | the ideal loop's sweep of working Q and aux weight, the Q step it asks for, and the levers against the stuck state at every level (doc/loop.rst) |
| `make layout` | the core in Magic, then `signoff run signoff/core.toml` (DRC, LVS, C-only extraction, the core's own Rout row and the layout fault) and doc/core_layout.png |
| `make crossings` | each block's short bench at the five crossed corners, outside CI (doc/crossings.rst) |
| `make model CORNER=tt` | the model bench at one corner: block simulations for the parameters, 16 tones of 65 536 cycles at -6 and -40 dBFS with three offsets, the stuck-state sweep, then the worst tone's spectrum, its SNDR against input level and the SNDR against tone frequency in build/model_CORNER_* |
| `make logic` | the deserializer's self-checking bench behind the model (Verilator) and its reset test (Icarus) |
| `make flow` | the deserializer through the stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate), results in build/flow |
| `make curves` | f0 against f_trim, Q against q_trim and the DAC's Rout against frequency at three corners, outside CI (about 2 CPU minutes) |
| `make datasheet` | doc/datasheet.md from the last `signoff run` of signoff/keiband.toml, make model's curves at the three corners and make curves, running each first where it is missing |

## Required tools

- signoff, the project's sign-off command. `make test` runs `signoff run` on each configuration in
  signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is listed in signoff/pending, which CI prints.
- ngspice 45, xschem, Magic, netgen, KLayout and the SKY130 PDK under $PDK_ROOT.
- Verilator 5 (the model and the logic bench), Icarus Verilog (the reset test), and Yosys with
  OpenROAD-flow-scripts under $FLOW_HOME (the deserializer's flow).
- Python 3.11 with numpy, scipy, matplotlib and pytest.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a file |
| spice/ | the hand-written top level (keiband.spice) and the off-core coil (coil.spice) |
| layout/ | the core in Magic Tcl (core.tcl) and its plot script |
| benches/ | ngspice decks of the block benches, and the deserializer's testbenches |
| model/ | the real-number model (keiband.sv) and its runner (keiband_tb.sv) |
| rtl/ | the output deserializer |
| flow/ | the deserializer's OpenROAD flow script, configuration and constraints |
| keiband/ | sizing, FIRDAC coefficient solver, ideal loop, spectra, ring-down, trim searches, the model's fit and the command benches |
| signoff/ | the configurations, the copy of the locked limits, and the open items |
| crossings/ | the crossed-corner configuration and its driver |
| tests/ | pytest cases, planted faults (tests/faults/) |
| doc/ | design review, loop, timing, layout, long runs, crossings, design failures met and fixed |
