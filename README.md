# keiband

keiband is a SKY130 IP block that digitises the 432 MHz input of a sub-GHz radio directly. It is a
second-order LC bandpass sigma-delta modulator sampled at 576 MHz, so the carrier at 3fs/4 folds to fs/4,
and it gives a 1-bit stream. An off-core 20 nH coil (Q 8) and an on-chip MIM bank form the tank, a
cross-coupled pair lifts its Q to about 50, and a cascoded sinusoidal DAC feeds each decision back as a
raised-cosine current pulse. The DAC's measured output resistance and capacitance are taken out of the
pair's Gm and the tank capacitor, following the method of "Sinusoidal RF DACs for Undersampled LC
Bandpass Sigma-Delta Modulators" (Section III).

```
 inp,inn --> gm_in ------------------+---- lp,ln ---- coil (off core, centre tap lct)
                                     |      |-- captrim (f_trim[5:0])
 sinp,sinn --> dacbias --> core: DAC main --+-- Q-enhancement pair (q_trim[5:0])
                           core: DAC aux ---+-- tankcm (holds lct at vdd/2)
                                 |          |
                                sum <-R_sum-+
                                 |
 clk --> clkbuf --(p_trim[3:0])--> strongarm --> L1 --> L2 --> L3 --> L4 --> swdrv --> DAC switches
            |                                           |
            +-- clkout                                  +--> outbuf --> dout
```

## Features

- 1-bit bandpass modulator at fs = 576 MHz for a 432 MHz carrier, 4 MHz band around fs/4 (OSR 72)
- Sine-shaped feedback with one period of excess loop delay: f1,1 = 15/(16 sqrt 2) at fs/4 (0.309 at
  3fs/4) into the tank and f2,1 = 1/4 just before sampling, from "Using Finite Impulse Response Feedback
  DACs to design Sigma-Delta modulators based on LC filters" (Section III.B, Table II)
- Cascoded, degenerated sinusoidal DAC with its own reference; P and N amplitudes track by construction
- Trim pins: 6-bit tank capacitance (f_trim), 6-bit Q-enhancement tail (q_trim), 4-bit sampling delay
  (p_trim), found by the searches in keiband/searches.py and keiband/alignment.py
- 1.71 to 1.89 V, -40 to 105 C

## Results

Every figure below comes from one `signoff run` of the whole configuration in a fresh clone (CI's
`.ci/run`, 2026-12-20), on the schematic netlists with junction areas and estimated wire loads. No layout is
drawn yet, and no row is judged on the model yet. "min" and "max" are over the three corners tt,
ss_1v71_m40 (1.71 V, -40 C, slow, res and cap high) and ff_1v89_105 (1.89 V, 105 C, fast, res and cap low).

| figure | bench | view | min | tt | max | limit |
|---|---|---|---|---|---|---|
| in-band tone for a -6 dBFS input, 256 cycles | modulator | schematic | -6.48 dBFS (ss) | -6.44 dBFS | -6.40 dBFS (ff) | -7.5 to -4.5 at tt, -9 to -3 at every corner |
| supply power | modulator | schematic | 4.88 mW (ss) | 7.17 mW | 10.66 mW (ff) | 10 mW at tt |
| centre frequency error after trim | trim | schematic | -0.081 % (ff) | -0.068 % | +0.101 % (ss) | within 0.15 % |
| centre frequency error before trim (code 32) | trim | schematic | -6.35 % (ss) | -0.73 % | +5.44 % (ff) | quoted only |
| loaded Q near 0.1 V, DAC switching 1010 | trim | schematic | 46.9 (ff) | 50.2 | 50.2 (tt) | 40 to 100 |
| ring-down decay over 100 ns | trim | schematic | 22.0 dB (tt) | 22.0 dB | 23.9 dB (ff) | at least 3 dB |
| sampling instant less DAC pulse centre after p_trim | trim | schematic | -2.6 ps (ff) | +2.5 ps | +2.5 ps (tt) | within 15 ps (plan) |
| DAC differential output resistance at 432 MHz | size | schematic | | | 242 kOhm (ss) | at least 150 kOhm at ss_1v71_m40 |
| DAC P/N amplitude mismatch, mean and 3 sigma, 40 samples | dacpulse | schematic | -3.08 % | | +2.07 % | within 3 %: **not met** |
| CM loop phase margin, q_trim codes 0 and 63 | cmloop | schematic | 76.2 deg (tt) | 76.2 deg | 100.6 deg (ff) | at least 45 deg |
| main and DAC reference after a supply ramp | startup | schematic | 100 % | 100 % | 100 % | at least 95 % |
| SNDR in 4 MHz at -6 dBFS | model | model | | | | not built yet |

The whole-circuit transient (228 MOSFETs, 1 us of power-up and 320 clock cycles, one thread) took
6.7 to 7.5 minutes a corner in that run, and the whole modulator bench with its trim searches 12.6 to 15.4
minutes. The CI run took about 20 minutes on 8 cores. The spectrum of the tt run is below (doc/modulator_tt.png,
written by the modulator bench, keiband/modulator.py).

![bitstream spectrum at tt](doc/modulator_tt.png)

Open items, each with its reason, are in signoff/pending, which CI prints.

## Use

The main job, the whole modulator on transistors at one corner (trim searches, then 64 + 256 clock
cycles with a -6 dBFS tone; the spectrum is written to build/modulator_CORNER.png):

    make sim CORNER=tt

Every test and the whole sign-off:

    make test

`make size CORNER=ss_1v71_m40` prints the DAC's Rout and Cout and the pair's Gm and the tank's Cp
from them. `make layout`, `make model` and `make datasheet` are not built yet and say so.

## Required tools

- signoff, the project's sign-off command. `make test` runs `signoff run` on each configuration in
  signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  everything that failed is listed in signoff/pending, which CI prints.
- ngspice 45, xschem and the SKY130 PDK under $PDK_ROOT.
- Python 3.11 with numpy, scipy, matplotlib and pytest.

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a file |
| spice/ | the hand-written top level (keiband.spice) and the off-core coil (coil.spice) |
| benches/ | ngspice decks of the block benches |
| keiband/ | sizing, FIRDAC coefficient solver, spectra, ring-down, trim searches and the command benches |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | pytest cases, planted faults (tests/faults/) |
| doc/ | design review, design failures met and fixed |
