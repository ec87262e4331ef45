Corner crossings
================

The three corners of the specification put slow transistors with the cold end and fast ones with
the hot end. The crossings below combine them the other way, and move the passives against the
transistors. Each block's shortest benches were run once at each, outside CI, by ``make
crossings`` on commit 8f47887 (the drawn core, before the fixes of review cases 15, 16 and 23 and
of the crossing misses below). The target writes a scratch copy of the limits with the two passive
corners added, so the locked limits are untouched.

The core is simulated from its extraction (Magic, capacitance only), and the bias and front end
from their schematics. The switch, loop, diode, headroom and start-up benches hold no core and are
schematic throughout. The Sheu bench runs its own schematic copy of the core with a probe on S_rst.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - MOS
     - supply
     - temperature
     - passives and HBT
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 110 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 110 C
     - typical
   * - tt_wcs
     - tt
     - 1.2 V
     - 30 C
     - wcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 110 C
     - wcs passives, bcs HBT

The bench rows that read ``temp`` and ``vdd`` (the loop's gain at the top of the output window)
also ran at 110 C and 1.08 V on the two passive corners.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - figure (limit)
     - ff_cold
     - ss_hot
     - ff_hot_low
     - tt_wcs
     - ff_wcs
   * - start-up, worst case (20 us)
     - 2.99 us
     - 6.15 us
     - 4.43 us
     - 2.68 us
     - 4.22 us
   * - mirror saturation margin (0 mV)
     - 393.9 mV
     - 216.6 mV
     - 222.7 mV
     - 301.8 mV
     - 475.8 mV
   * - 8 I(1x)/I(8x) at -20 C / 110 C
     - 1.0016 / 1.0015
     - 1.0033 / 1.0028
     - 1.0031 / 1.0025
     - 1.0022 / 1.0019
     - 1.0016 / 1.0015
   * - diode gain fit / step
     - 7.367 / 23.24 mV
     - 7.371 / 23.00 mV
     - 7.368 / 23.51 mV
     - 7.368 / 22.87 mV
     - 7.373 / 23.18 mV
   * - S_rst and S_az on-resistance
     - 1.91 kOhm
     - 6.31 kOhm
     - 3.87 kOhm
     - 3.10 kOhm
     - 2.26 kOhm
   * - S_fb, worst over 0.28 to 0.90 V (10 kOhm)
     - 0.32 kOhm
     - 1.61 kOhm
     - 0.47 kOhm
     - 0.68 kOhm
     - 0.26 kOhm
   * - phase margin, worse configuration (55 deg)
     - 77.9 deg
     - 74.3 deg
     - 78.2 deg
     - 77.1 deg
     - 79.5 deg
   * - A0 with VOUT at 0.90 V (74 dB)
     - 82.9 dB
     - **54.8 dB**
     - **48.4 dB**
     - 78.8 dB, **53.8 dB** at 110 C, 1.08 V
     - 75.9 dB, **50.4 dB** at 110 C, 1.08 V
   * - hold pedestal (2 mV, stretch 0.5 mV)
     - 0.359 mV
     - 0.442 mV
     - 0.248 mV
     - 0.441 mV
     - 0.311 mV
   * - settling to 0.25 mV, code 0 (1.5 us)
     - 0.72 us
     - **1.55 us**
     - 0.92 us
     - 1.39 us
     - 1.32 us
   * - settling at codes -32 / -1 / +31 (1.5 us)
     - 0.96 / 1.39 / 0.82 us
     - **1.64 / 1.90 / 1.59 us**
     - 1.02 / 1.33 / 0.96 us
     - **1.50** / **1.84** / 1.43 us
     - 1.41 / **1.72** / 1.36 us
   * - hold drift, code 0 (0.25 mV)
     - -0.032 mV
     - **0.320 mV**
     - -0.074 mV
     - 0.144 mV
     - 0.054 mV
   * - chain error before trim (-12.4 to 12.8 mV)
     - -0.74 mV
     - -1.37 mV
     - -2.75 mV
     - -1.28 mV
     - -1.77 mV
   * - held output minus VCM, code 0
     - 362.16 mV
     - 547.89 mV
     - 546.51 mV
     - 433.30 mV
     - 547.49 mV
   * - shared ADC against the fixed load, worse phase (0.25 mV)
     - 0.021 mV
     - -0.028 mV
     - 0.022 mV
     - 0.038 mV
     - 0.070 mV
   * - supply current (50 uA, at typical only)
     - 48.3 uA
     - 51.6 uA
     - 69.4 uA
     - 43.9 uA
     - 61.3 uA
   * - Sheu analysis against ngspice, slow / mid / fast fall (20 %)
     - 4.5 / -2.8 / -8.6 %
     - -2.4 / -7.3 / -8.6 %
     - 1.8 / -5.9 / -8.3 %
     - 3.0 / -5.2 / -8.6 %
     - 4.6 / -3.0 / -8.4 %

Figures in bold miss their limit. Every block kept its operating point and started at every
crossing. The specification bounds the supply current at the typical corner alone, so the hot
crossings' 52 to 69 uA are recorded and judged against nothing.

Misses
------

The open-loop gain with the output held at 0.90 V falls to 48 to 55 dB wherever the supply is
1.08 V at 110 C, as it does at the slow and fast corners at that point. This is the row
``a0_top`` of the project's own configuration, which stays on the pending list after three recorded
attempts (see the note on op-amp gain at the top of the output window).

Settling with trim codes -32 and -1 misses at ss_hot and on both passive corners, as it does at the
slow corner. It is the row ``settling_codes`` on the pending list (see the note on settling at slow
with negative trim codes).

At ss_hot the held output still rises 0.32 mV between 1.5 us after the amplify edge and HOLD's
fall at code 0, and since settling is read against the value at HOLD's fall, settling misses by
55 ns with it. The schematic gave 0.218 mV and 1.47 us there. A waveform of that run shows a
settling tail, not leakage (see the note on the settling tail at ss and 110 C).
