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

The figures of the whole filter come from the sign-off run `signoff run signoff/grulow.toml` of the sources in
this commit, whose table is written to build/signoff/grulow/spec/table.md. In that run the SLP core is its drawn
layout, extracted by Magic with capacitance only, and the other blocks (ota_in, bias, mode decoder, switches,
ladder, Cf, Ra, Ca) are schematics with junction areas, estimated wire loads and MIM bottom-plate loads. The
benches read the extraction with the parallel fingers of each device merged (python/grulow/parallel.py), which
sign-off matches against the schematic. Sign-off's own table labels every row "schematic"; the source column
below says what was simulated. The typical column is tt_3v3_27c. The worst column is the worst of tt_3v3_27c,
ss_3v0_125c, ss_3v0_m40c, ff_3v6_m40c and ff_3v6_m40c_rhigh_clow, and of ss_3v6_m40c, which the project adds,
with the corner in parentheses. Mismatch rows are eight or twenty fixed-seed samples at tt_3v3_27c.

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| -3 dB frequency, untrimmed | 1.9 to 3.2 MHz | 2.447 MHz | 2.007 (ss_3v0_125c), 3.021 (ff_3v6_m40c) | extracted core | met |
| -3 dB frequency, 20 mismatch samples | 1.9 to 3.2 MHz | | 2.420 to 2.450 MHz | extracted core | met |
| attenuation at 10 MHz | at least 35 dB | 45.9 dB | 38.9 dB (ff_3v6_m40c) | extracted core | met |
| input-referred noise at 100 kHz | at most 30 nV/rtHz | 22.9 nV/rtHz | 28.7 nV/rtHz (ss_3v0_125c) | extracted core | met |
| THD, 1.6 Vppd at 200 kHz, 3.0 V | at most -60 dBc | -109.8 dBc | -104.0 dBc (ff_3v6_m40c) | extracted core | met |
| THD, 8 mismatch samples, 3.0 V | at most -60 dBc | | -81.6 dBc | extracted core | met |
| phase margin, ota_in differential | at least 55 deg | 76.5 deg | 69.8 deg (ff_3v6_m40c_rhigh_clow) | ota_in schematic, loaded by the extracted core | met |
| phase margin, ota_in common mode | at least 55 deg | 126.6 deg | 124.6 deg (ff_3v6_m40c_rhigh_clow) | ota_in schematic, loaded by the extracted core | met |
| phase margin, ota_bq differential | at least 55 deg | 73.0 deg | 63.9 deg (ff_3v6_m40c_rhigh_clow) | extracted core | met |
| phase margin, ota_bq common mode | at least 55 deg | 63.9 deg | 61.1 deg (ff_3v6_m40c_rhigh_clow) | extracted core | met |
| test-mode step cutoff against the .ac cutoff | at most 8 % | 1.40 % | 1.47 % (ss_3v0_125c) | extracted core and extractor | met |
| supply power, 3.3 V, normal mode | at most 16 mW | 15.35 mW | 15.42 mW (mismatch sample) | extracted core | met |
| 500 kHz against 10 MHz at the same input level | at least 35 dB | 46.0 dB | 38.9 dB (ff_3v6_m40c) | extracted core | met |
| gain from the pins through power-up, test mode and back, 200 kHz | -0.2 to 0.2 dB | 0.153 dB | | extracted core | met |
| start-up time, three starts | at most 20 us | 0.41 us | 0.53 us (ss_3v0_125c), 0.49 us (mismatch sample) | extracted core | met |
| model against transistors, -3 dB frequency | at most 5 % | 0.52 % | 0.82 % (ss_3v0_125c) | model against the extracted core | met |
| integrated output noise, 10 kHz to 2.5 MHz (stretch) | at most 50 uV | 49.35 uV | | extracted core | met |

The THD typical figure is at 3.0 V. The margins of ota_bq are taken on the extracted core. The loops bench
breaks each loop at the gates that read it, in the netlists that sign-off supplies, and takes the loop gain from
a voltage and a current injection. The margins of ota_in are schematic figures of that OTA, loaded by the
extracted core. The input pair's end dummies in the core sit wholly on the tail, so the extraction gives the
first-stage outputs the schematic's junction exactly. Extraction still takes about 8.5 deg from ota_bq's
differential loop at ff_3v6_m40c_rhigh_clow and about 8 deg from its common-mode loop, which is the wiring's
cost, not the dummies'. Those schematic figures (72.4 and 69.3 deg) come from the loops bench run alone by
`signoff sim` with `--schematic` at that corner on the landed placement, and were not taken again on this one.

The project adds rows of its own, each met in the same run, at every corner unless said otherwise:

| Row | Limit | Worst | Source |
|---|---|---|---|
| passband gain from the 50 ohm source | -0.1 to 0.1 dB | -0.022 to -0.059 dB | extracted core |
| output level of the distortion run, 3.0 V | at least 1.6 Vppd | 1.649 Vppd | extracted core |
| output level of the full-scale 2 MHz run, drive set from the corner's gain, 3.0 V | at least 1.6 Vppd | 1.649 Vppd | extracted core |
| THD of the full-scale 2 MHz run, 3.0 V | at most -60 dBc | -68.3 dBc (ss_3v0_125c) | extracted core |
| THD at the input stage's output, 1.6 Vppd input at 3 MHz | at most -60 dBc | -65.1 dBc (ss_3v0_125c) | extracted core |
| the four test-mode margins | at least 55 deg | 63.1 deg (ota_bq differential, ff_3v6_m40c_rhigh_clow) | as the normal-mode margins |
| largest abs(VGS), abs(VGD) or abs(VDS) of any MOS | at most 3.3 V | 3.24 V (the 3.6 V corners) | schematic blocks and the extracted core |
| the same, every corner at 125 C | at most 3.3 V | 3.24 V (the 3.6 V corners) | schematic blocks and the extracted core |
| MOS below the rated length (0.6 um NMOS, 0.5 um PMOS) | none | none | every netlist simulated |
| on-resistance of Sin and of Sfb | at most 60 ohm | 51.5 ohm (ss_3v0_m40c) | schematic |
| on-resistance of Sstep | at most 60 ohm | 38.9 ohm (ss_3v0_125c) | schematic |
| on-resistance of Sout | at most 200 ohm | 48.0 ohm (ss_3v0_125c) | schematic |
| summing nodes against VOCM in the switches bench, normal mode | at most 100 mV | 4.5 mV (ss_3v0_125c) | extracted core |
| TM and TMB against their rails in the switches bench, both modes | at most 100 mV | 0.0004 mV | schematic |
| cutoff with VOCM overdriven to 1.2 V and to VDD - 1.2 V | 1.9 to 3.2 MHz | 2.006 to 3.019 MHz | extracted core |
| ota_bq's second-stage current | at least 0.7 mA | 0.975 mA (ss_3v0_125c) | extracted core |
| start-up, power, second-stage current and every margin, 8 mismatch samples | as above | 0.49 us, 15.42 mW, 0.965 mA, 62.9 deg | as above |

The drawn core has a configuration of its own, `signoff run signoff/slp_core.toml`, whose table is written to
build/signoff/slp_core/spec/table.md. Its LVS matches and its extraction gives 9.43 pF of wiring capacitance.
On the extracted core alone, driven through Ra and Ca, the biquad's pole pair lies at 2.319 to 3.485 MHz over
the five corners (2.837 MHz at tt_3v3_27c), within the 2.215 to 3.730 MHz that the cutoff window allows (the
pair sits at 1.166 times the cutoff). The project's own script counts zero violations of LU.b and of the
wide-metal spacing rules, and the kit's KLayout antenna deck, run by python/grulow/antenna.py, finds no
violation. The kit's DRC deck finds one fault, its recommended rule MIM.gR: the core holds 216,211 um2 of MIM,
more than the 174,800 um2 recommended for a whole chip, because the noise row sets the impedance level and
with it the capacitance. It stands in signoff/pending.

The model of the filter's pole errors and noise (python/grulow/model.py) takes every parameter from block runs
that its command bench makes at each corner in the netlists that sign-off supplies: each OTA's gain, poles and
input noise from its gates to its outputs in its place in the filter, and every resistor, capacitor and switch
at the corner. It places the -3 dB frequency within 0.36 to 0.82 % of the transistors with the extracted core,
its noise at 100 kHz within 0.3 %, and its integrated noise 2.1 to 4.1 % above the transistors'. Its breakdown
of the integrated noise at tt_3v3_27c gives ota_bq 39.8 %, the biquad's resistors 37.9 % and the input stage's
resistors 13.3 % of the total. The prototype's poles, which the model's synthesis and the step extractor
share, are one table in python/grulow/prototype.py. The datasheet (doc/datasheet.rst) gives the model's
figures, its sweeps and the typical curves.

The pole placement is the best of the model's search (`make placement`) that holds ota_in's full-scale output
current to the previous design's and rounds Ci and Cx to even unit counts, so that the core's array keeps the
centroids of all four groups on its centre. By the model at tt_3v3_27c in the sign-off run, its pair has a Q of
1.19 at 0.98 times the cutoff and its real poles sit at 1.19 and 1.27 times the cutoff. Against the previous placement
it takes the integrated noise from 59.14 to 49.35 uV and the filter MIM from 291,401 to 247,046 um2, and leaves
10 MHz 38.9 dB down at the fast corner (Design failures, section Fifth attempt).

signoff/grulow.toml ends in SIGNOFF PASS, the stretch row met, and signoff/slp_core.toml in SIGNOFF OPEN, its one
failure on the pending list. Every figure not yet met is listed in signoff/pending, which CI prints. The
corners outside the locked set are recorded in Corner crossings, run by `make crossings` on these sources.

In a clean clone with an empty HOME, `bash .ci/run` passed on these sources in 1,197 s (20.0 minutes) on
8 cores, with 234 tests passed, grulow in SIGNOFF PASS and slp_core in SIGNOFF OPEN. Restricted to two cores
(`taskset -c 0,1 bash .ci/run`), again in a clean clone with an empty HOME, it passed in 3,990 s (66.5 minutes)
with the same verdicts, while `make sweeps` and `make crossings` ran on the machine's other six cores.

## Layout of the SLP core

![SLP core layout](doc/slp_core_layout.png)

The core (574 x 626 um) is drawn by layout/slp_core.tcl, which places the kit's device generators and wires them
with straight segments, and by layout/ota_bq.tcl, which it sources for the OTA. Ci and Cx of both sides are 200
unit capacitors of 1.19 pF (Ci 46 units, Cx 54 units a side) in one array of 16 by 13 units with eight inner
dummies and a ring of dummy units. Each group of the map is unchanged by a half turn, which the script checks
before it draws, so the centroids of the four groups coincide, and no e1 plate faces the other side's e1. The
bottom plates of Ci and Cx are on the virtual grounds and e1. Rb, Rq and Rfb are fourteen unit strips of 0.45 kohm, interdigitated in one row with a dummy at
each end. The OTA's input pair is drawn as ABBA over BAAB, and its loads, second-stage drivers and sources are
interdigitated. layout/mend.py adds the EXTBlock layer that Magic leaves off the rppd resistors, and
layout/plot.py draws the picture above.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at every
corner and with mismatch and judges each figure against the specification. Only its last line `SIGNOFF PASS`
means signed off; `SIGNOFF OPEN` means that every failure is on the pending list. It also needs ngspice with the
IHP SG13G2 kit under $PDK_ROOT, Magic, netgen, KLayout, GNU make, and Python 3 with numpy, pytest and the klayout
package, and matplotlib for the datasheet's curves.

| Command | What it does |
|---|---|
| `make` | builds the core's layout, then every bench of the whole filter at tt_3v3_27c, no mismatch (`make CORNER=ss_3v0_125c` for another corner) |
| `make test` | what CI runs: the Python tests, then `signoff run` whole on signoff/slp_core.toml and signoff/grulow.toml |
| `make build` | the core's GDS and its extraction with merged fingers, under build/ |
| `make crossings` | the shortest benches at the corner crossings outside CI, recorded in Corner crossings |
| `make placement` | the model's search of the pole placement, from the model bench's runs at the five locked corners, under build/placement/ |
| `make sweeps` | the records too long for CI, under build/sweeps/: the model at the five locked corners and over temperature, and the whole filter's THD against output level |
| `make plots` | the layout picture and the datasheet's curves in doc/, from the sign-off run's records and the sweeps (needs matplotlib) |

`bash .ci/run` installs the packages, prints signoff/pending and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ota_in, ota_bq, bias, mode_decoder, tgate, step_ladder, the drawn core slp_core, and the levels input_stage and grulow |
| layout/ | the Magic Tcl scripts of the SLP core and its OTA, the GDS mending step and the layout picture |
| benches/ | ngspice decks, one per bench, and board.sp with the references, source impedance and loads |
| python/grulow/ | the cutoff extractor, the filter model with its bench and its temperature sweep, the readers of the stress, noise and THD records, the loops bench's probes, the merging of parallel fingers and the layout-rule script |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| corners/ | the crossing corners, added to the sign-off configuration by `make crossings`, and the THD sweep of `make sweeps` |
| tests/ | pytest tests of the Python code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves and doc/plots.py, which draws them, the design review table, the design failures and the corner crossings |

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

With TEST high, Sin opens, Sstep connects the two 2.25 kohm step resistors from the ladder taps (5/8 and 3/8 of
VREF) to the input stage's summing nodes, and Sout connects OUTP to TOUT. STEP swaps the taps, which gives a
differential step of about 0.58 V at the input (0.6 V from the unloaded ladder, less the lift of the taps by the
current from the summing nodes). The tester records TOUT, and the extractor fits the crossing times of the
normalised record at 10 to 90 % against the prototype's, so that the time scale gives the cutoff and the offset
absorbs the switching delay:

    PYTHONPATH=python python3 -m grulow.cutoff tout.txt --after 20e-6

The record is ngspice's `wrdata` form, a line of names and two columns of time and volts. A missing, truncated or
garbled record is refused with an error.
