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

RESULTS_TABLE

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
