# Oshtrim

Oshtrim is a junction temperature sensor hard macro on IHP SG13G2 for the hotspots of a processor
die. It gives the die's shared monitor ADC a held PTAT voltage, VOUT = VCM + 8(kT/q)ln8, or
1.434 mV/K above a 0.3 V common-mode pin. One npn13G2 diode is fed in turn by eight and by one unit
of a PTAT current, and a correlated-double-sampling switched-capacitor amplifier with an 8:1
cap_cmim array multiplies the difference of the two base-emitter voltages. A 6-bit capacitive trim,
set once from a reading at 30 C, removes what is left at that temperature.

```
              PB                    HIF (8 or 1 units)
 bias ────────┬──> frontend ──D──── Cin 8 Cu ──X──┬── opamp (-) ──┬── VOUT ──> ADC
 (beta        │    (8 PMOS units,                  │      (+) VCM  │   1.5 pF
  multiplier, │     npn13G2 diode)        Cf 1 Cu + Cg              │
  rppd,       │                              └──Y── S_fb ──────────┘
  start-up)   └──> opamp          S_rst X to VOUT, S_az Y to VCM
 phasegen (SystemVerilog, d_cosim) ──> kit buffers ──> drivers ──> switch gates
 trim array on T ── Cb ──> X        Cfix ──> X; both plates rest on Y, fall to VSS at amplify
 VCM pin ── 30 pF of decoupling inside the macro
```

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VCM | input | 0.3 V reference, driven through about 10 kOhm |
| VOUT | output | held PTAT voltage, load 1.5 pF |
| CLK | input | 500 kHz phase clock, rising edge |
| RST_N | input | asynchronous reset of the phase logic, active low; HOLD falls at once, the switches follow after the hold-off |
| EN | input | enables the bias; low drops HOLD at once, and resets the logic and stops the bias after the hold-off |
| T5..T0 | input | signed trim code, two's complement, static, 0.4 mV a step |
| HOLD | output | high while VOUT is valid; the ADC samples on its falling edge |

A conversion is four clock periods (8 us): reset, amplify, hold and a tail period in which the
amplifier keeps VOUT while HOLD is low, so an ADC that samples on HOLD's falling edge never races
the next reset. The reset period starts with S_fb still closed, so S_rst and S_fb short Cf and the
op-amp pulls X, Y and VOUT to VCM + Vos from its own output. On the falling clock edge in the
middle of the period S_fb opens and S_az closes, so Y reaches VCM without drawing its charge from
the VCM pin. At the amplify edge S_rst opens first, then S_az once S_rst's gate is near an NMOS
threshold, and only then does S_fb close and the diode, Cfix and the trim step. Cfix's plate and
the trim's stepping plates rest on Y through reset and fall to VSS at the amplify edge, so nothing
is drawn from the VCM pin there. Inside the array the code is offset binary: at code 0 the sign
group's 32 units step with Cfix, and -32 steps none.

| period | switches closed | diode | HOLD |
|---|---|---|---|
| reset, first half | S_rst, S_fb | 8 units | low |
| reset, second half | S_rst, S_az | 8 units | low |
| amplify | S_fb | 1 unit | low |
| hold | S_fb | 1 unit | high |
| tail | S_fb | 1 unit | low |

RST_N or EN low drops HOLD at once. The switch state and the bias follow the late clear, which two
hold-off cells (an rppd resistor into a cap_cmim, no bias current) pass on 210 to 270 ns later, so
an ADC that samples on HOLD's falling edge still reads the held output. A low pulse shorter than
the hold-off drops HOLD alone, and HOLD returns in the next conversion. After RST_N is released or
EN rises, the release is synchronised to CLK and HOLD stays low for the first four conversions
(32 us) while the bias starts.

## Results

Every figure below is from the schematic (transistors, junction areas and estimated wire loads),
made by one full `signoff run signoff/oshtrim.toml` on 2026-12-25, at the corners tt (1.2 V, 30 C),
slow (ss, 1.08 V, -20 C, wcs passives and HBT) and fast (ff, 1.32 V, 110 C, bcs). The diode and
switch figures are from `signoff sim signoff/oshtrim.toml diode|switch --corner C`, since no row of
the specification reads them. Nothing is extracted yet, and there is no model yet.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| held output minus VCM, code 0 | | 434.05 mV | 363.17 mV | 548.00 mV | chain bench |
| error before trim (chain.error_mv) | -12.4 to 12.8 mV | -0.53 mV | 0.27 mV | -1.26 mV | chain bench |
| supply current (chain.idd_ua) | 50 uA at tt | 46.2 uA | 32.6 uA | 70.8 uA | chain bench |
| hold pedestal | ±2 mV (stretch ±0.5 mV) | 0.52 mV | 0.56 mV | -0.43 mV | pedestal bench |
| pedestal with S_az forced to open first | | -0.17 mV | -0.07 mV | -0.88 mV | pedestal bench |
| offset sigma, 30 fixed-seed mismatch samples | 3 mV | 0.80 mV | | | offset bench |
| error after trim at -20 C | ±2.5 C (stretch ±1 C) | 0.79 C | 0.75 C | 0.96 C | trim bench |
| error after trim at 30 C | ±2.5 C (stretch ±1 C) | -0.01 C | -0.02 C | 0.02 C | trim bench |
| error after trim at 110 C | ±2.5 C (stretch ±1 C) | 0.30 C | 0.31 C | -0.01 C | trim bench |
| trim code from the 30 C reading | -32 to 31 | 1 | 1 | 3 | trim bench |
| settling to 0.25 mV | 1.5 us at slow | | 1.40 us | | settle bench |
| phase margin, reset / amplify | 55 deg | 98.7 / 96.4 deg | 97.2 / 95.2 deg | 97.1 / 98.4 deg | loop bench |
| open-loop gain | | 84.8 dB | 85.9 dB | 77.6 dB | loop bench |
| bias start-up, worse of 1 us ramp, 100 us ramp and a 1 us EN pulse | 20 us | 2.31 us | 3.25 us | 3.44 us | startup bench |
| mirror saturation margin, diode at 8 units | 0 mV at slow | | 159 mV | | headroom bench |
| 8 I(1x)/I(8x) at -20 C and at 110 C | | | 1.0033 / 1.0028 | | headroom bench |
| sampled output noise, estimated from .noise | 0.5 mV at tt | 0.484 mV | | | noise bench |
| computed against simulated pedestal, slow / middle / fast fall | ±20 % | 7.57 / 0.63 / 0.21 % | 3.33 / 0.28 / 0.11 % | 7.48 / 0.76 / 0.15 % | sheu bench |
| unknown outputs in the Icarus reset test | 0 | 0 | | | phase_bench |

The noise estimate is the power sum of four sampled terms at tt: the op-amp's noise left on X at
the end of reset (0.336 mV), the diode and mirrors at the two sampling instants (0.250 mV), the VCM
pin (0.108 mV) and the op-amp's output noise in hold (0.218 mV). ngspice has no periodic noise
analysis, so each term is integrated from .noise in its own configuration and scaled by its
transfer to VOUT.

The diode bench gave a least-squares gain of 7.369 and a step of 23.0 mV at tt (7.371 and 23.0 mV
at slow, 7.367 and 23.2 mV at fast), from which Cg and Cfix are sized. The switch bench gave
S_rst and S_az 3.1, 7.2 and 2.3 kOhm at tt, slow and fast, and S_fb at most 0.68, 7.6 and 0.26 kOhm
over VOUT from 0.28 to 0.90 V (the architecture allows 10 kOhm).

The whole `signoff run` took 3 min 7 s on 8 cores. Its longest bench is the chain, about 2.5
minutes a corner on one thread. The whole CI, `.ci/run` on a clean clone with an empty HOME,
spent 183 to 195 s in `make check` over the last three clean-clone runs, about 3.3 minutes in all.

What is not built or not met is on the pending list (signoff/pending), which CI prints: the drawn
core and its extraction, the real-number model, the self-checking phase bench, the OpenROAD flow
of the phase logic, the datasheet, the four planted faults, the corner crossings, the missed
pedestal stretch row and a few departures from the architecture's targets.

## Using it

The macro needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Python 3
with numpy, scipy and pytest (`python3 -m pip install numpy scipy pytest`), and `signoff`, the
project's sign-off command. On a fresh machine two commands cover daily use:

```
make chain    # builds the phase logic, runs the whole chain at tt, prints held_mv and error_mv
make test     # builds the phase logic, runs the Icarus reset test and the Python tests
```

`make gds` draws the core into build/gds/core.gds (never committed), `make rules` runs our own
LU.b and wide-metal spacing script on it, and `make crossings` runs each block's short benches at
the corner crossings outside CI (see doc/crossings.rst).

`.ci/run` installs the packages, runs `make check` (the tests, then `signoff run` on each
configuration in signoff/) and prints the pending list. One bench at one corner is run with
`signoff sim signoff/oshtrim.toml BENCH --corner tt`.

## Sign-off

`signoff` is a tool the project needs: it runs the benches at the corners of the specification
and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the list in signoff/pending, which also holds every
part of the specification not built yet, and is not a sign-off.

## Repository

| path | contents |
|---|---|
| spice/ | one subcircuit a file: bias, frontend, opamp, driver, trim, core, macro and the top level oshtrim; bias, frontend and core are the cells that signoff lists |
| layout/ | the drawn core: a klayout.db script a block (array, switches, drivers, trim, opamp) placed and wired by core.py; rules.py, our own LU.b and wide-metal spacing check; png.py for the picture |
| rtl/ | phasegen.sv, the phase logic, and its d_cosim shell |
| tb/ | Icarus reset test of the phase logic |
| benches/ | ngspice decks and command benches, one for each figure |
| analysis/ | the charge-injection analysis, the noise integration and the trim-code calculation |
| tests/ | pytest tests of the analysis, the bench copies and the rule script; tests/cases holds their inputs; tests/faults the planted faults, patches that a fault run applies to a copy |
| signoff/ | oshtrim.toml (the macro) and core.toml (the drawn core alone), their locked limits, and the pending list |
| doc/ | the design review, the corner crossings, the core's picture and one note for each design failure, with its cause and fix |
