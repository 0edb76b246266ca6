# Grulow

Grulow is a fully differential fourth-order active-RC anti-alias lowpass for the ADC input of a sensor and
data-acquisition chip on IHP SG13G2. It passes the band below 2.45 MHz at unity gain, attenuates 10 MHz by more
than 35 dB at every corner without trim, and runs from one supply of 3.0 to 3.6 V over -40 to 125 C. A
production test mode, selected by static pins, injects a differential step and routes the output to a test pin,
and a Python extractor turns the recorded step into a cutoff estimate.

The filter follows the Sevastopoulos-LaPorte structure. An inverting input stage with an R-parallel-C feedback
network places the first real pole, a passive RC section the second, and a differential SLP biquad the complex
pair. The biquad's capacitor Cx returns to the opposite output, which gives K = -1 with no buffer amplifier
(C.-W. Pei, "Macromodeling and Demonstration of the LT6600 Amplifier and Lowpass Filter", Appendix A.4). Both
amplifiers are two-stage fully differential Miller OTAs whose common-mode loop acts on the second-stage sources.
Every transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim.

```
                 +------------------- input_stage --------------------+              +------------ slp_core -------------+
 INP o--50R--+---+ Rin -- Sin --+-- ota_in --+-- Rf + Sfb || Cf       +--- Ra ---+---+ Rb -- e1 -- Rq -- ota_bq            +--+--o OUTP
 INN o--50R--+---+ Rin -- Sin --+            +-- Rf + Sfb || Cf       +--- Ra ---+   | Rb -- e1 -- Rq --   Ci, Rfb, Cx (K=-1)+--+--o OUTN
                 |  Rstep -- Sstep (test) --+                          |          Ca  (across the sides)                     |
                 +-----------------------------------------------------+                                                  Sout
 VREF o-- step_ladder -- NMOS polarity gates --> Rstep                                                                      +--o TOUT
 TEST, STEP o-- mode_decoder (VDDL = 0.9 VDD) --> TM, TMB, SP, SPB       IREF o-- bias --> ota_in, ota_bq   VOCM o-- divider (VDD/2)
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no
layout), from the sign-off run `signoff run signoff/grulow.toml` of the sources in this commit, whose table is
written to build/signoff/grulow/spec/table.md. The typical column is tt_3v3_27c; the worst column is the worst of
tt_3v3_27c, ss_3v0_125c, ss_3v0_m40c and ff_3v6_m40c, with the corner in parentheses. Mismatch rows are eight
or twenty fixed-seed samples at tt_3v3_27c.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| -3 dB frequency, untrimmed | 1.9 to 3.2 MHz | 2.450 MHz | 2.005 (ss_3v0_125c), 3.026 (ff_3v6_m40c) | met |
| -3 dB frequency, 20 mismatch samples | 1.9 to 3.2 MHz | | 2.425 to 2.457 MHz | met |
| attenuation at 10 MHz | at least 35 dB | 50.8 dB | 43.5 dB (ff_3v6_m40c) | met |
| input-referred noise at 100 kHz | at most 30 nV/rtHz | 22.8 nV/rtHz | 28.5 nV/rtHz (ss_3v0_125c) | met |
| THD, 1.6 Vppd at 200 kHz, 3.0 V | at most -60 dBc | -104.0 dBc | -100.6 dBc (ff_3v6_m40c) | met |
| THD, 8 mismatch samples, 3.0 V | at most -60 dBc | | -83.5 dBc | met |
| phase margin, ota_in differential | at least 55 deg | 77.3 deg | 61.0 deg (ss_3v0_m40c) | met |
| phase margin, ota_in common mode | at least 55 deg | 130.4 deg | 128.5 deg (ff_3v6_m40c) | met |
| phase margin, ota_bq differential | at least 55 deg | 79.6 deg | 75.0 deg (ss_3v0_m40c) | met |
| phase margin, ota_bq common mode | at least 55 deg | 71.2 deg | 69.9 deg (ff_3v6_m40c) | met |
| test-mode step cutoff against the .ac cutoff | at most 8 % | 1.46 % | 1.54 % (ss_3v0_125c) | met |
| supply power, 3.3 V, normal mode | at most 16 mW | 15.35 mW | 15.65 mW (mismatch sample) | met |
| 500 kHz against 10 MHz at the same input level | at least 35 dB | 50.8 dB | 43.5 dB (ff_3v6_m40c) | met |
| gain through power-up, test mode and back, 200 kHz | -0.2 to 0.2 dB | -0.039 dB | | met |
| start-up time, three starts | at most 20 us | 0.20 us | 0.44 us (ss_3v0_m40c) | met |
| model against transistors, -3 dB frequency | at most 5 % | | | not built yet |
| integrated output noise, 10 kHz to 2.5 MHz (stretch) | at most 50 uV | 59.0 uV | | missed, gates nothing |

The project adds rows of its own: the largest |VGS|, |VGD| or |VDS| of any MOS, at most 3.3 V (2.97 V typical,
3.24 V at ff_3v6_m40c); the cutoff with VOCM overdriven to 1.2 V and to VDD - 1.2 V (2.005 to 3.026 MHz); the
biquad OTA's second-stage current, at least 0.7 mA (0.975 mA at ss_3v0_125c); and start-up, power, second-stage
current and every phase margin over eight mismatch samples.

What is not built yet, and every figure not yet met, is listed in signoff/pending, which CI prints.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at every
corner and with mismatch and judges each figure against the specification. Only its last line `SIGNOFF PASS`
means signed off; `SIGNOFF OPEN` means that every failure is on the pending list. It also needs ngspice with the
IHP SG13G2 kit under $PDK_ROOT, GNU make, Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make` | every bench of the whole filter at tt_3v3_27c, no mismatch (`make CORNER=ss_3v0_125c` for another corner) |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/grulow.toml` whole |

`bash .ci/run` installs the packages, prints signoff/pending and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block: leaf cells ota_in, ota_bq, bias, mode_decoder, tgate, step_ladder, and the levels input_stage, slp_core and grulow |
| benches/ | ngspice decks, one per bench, and board.sp with the references, source impedance and loads |
| python/grulow/ | the cutoff extractor, the readers of the stress and noise benches' records, and the generator of the probed netlists for the loops bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the Python code, with their inputs in tests/cases/ |
| doc/ | the design review table and the design failures |

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode at VOCM |
| OUTP, OUTN | output | differential output, 1.6 Vppd full scale, 2 pF per side |
| VOCM | input/output | output common mode, VDD/2 from an internal 30 kohm divider, may be overdriven within 1.2 V to VDD - 1.2 V |
| IREF | input | reference current, 20 uA into the pin |
| VREF | input | reference voltage of the test step, 1.2 V |
| TEST, STEP | input | static mode pins, VDD levels, open reads low |
| TOUT | output | OUTP in test mode, open in normal mode, for a tester load of 10 pF in parallel with 1 Mohm |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Test mode

With TEST high, Sin opens, Sstep connects the two 1.8 kohm step resistors from the ladder taps (5/8 and 3/8 of
VREF) to the input stage's summing nodes, and Sout connects OUTP to TOUT. STEP swaps the taps, which gives a
0.6 V differential step at the input. The tester records TOUT, and the extractor fits the crossing times of the
normalised record at 10 to 90 % against the prototype's, so that the time scale gives the cutoff and the offset
absorbs the switching delay:

    PYTHONPATH=python python3 -m grulow.cutoff tout.txt --after 20e-6

The record is ngspice's `wrdata` form, a line of names and two columns of time and volts. A missing, truncated or
garbled record is refused with an error.
