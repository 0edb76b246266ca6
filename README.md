# Grulow

Grulow is a fully differential fourth-order active-RC anti-alias lowpass for the ADC input of a sensor and
data-acquisition chip on IHP SG13G2. It passes the band below 2.45 MHz at unity gain, attenuates 10 MHz by more
than 35 dB at every corner without trim, and runs from one supply of 3.0 to 3.6 V over -40 to 125 C. A static
pin RANGE selects a second range with its cutoff near 9.86 MHz, in which 40 MHz is attenuated by more than 35 dB.
A production test mode, selected by static pins, injects a differential step and routes the output to a test
pin, and a Python extractor turns the recorded step into a cutoff estimate.

The filter follows the Sevastopoulos-LaPorte structure. An inverting input stage with an R-parallel-C feedback
network places the first real pole, a passive RC section the second, and a differential SLP biquad the complex
pair. The biquad's capacitor Cx returns to the opposite output, which gives K = -1 with no buffer amplifier
(C.-W. Pei, "Macromodeling and Demonstration of the LT6600 Amplifier and Lowpass Filter", Appendix A.4). Both
amplifiers are two-stage fully differential Miller OTAs whose common-mode loop acts on the second-stage sources.
Every transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim.

Each filter capacitor (Cf, Ca, Ci and Cx) is an always-connected part of about a quarter, which alone sets the
10 MHz range, and a bank behind a bank switch that is closed in the 2.5 MHz range. An open bank is shorted across
its own plates by a hold switch. In the 10 MHz range the bias doubles the current into each OTA.

```
                 +------------------- input_stage --------------------+              +------------ slp_core -------------+
 INP o--50R--+---+ Rin -- Sin --+-- ota_in --+-- Rf + Sfb || Cf       +--- Ra ---+---+ Rb -- e1 -- Rq -- ota_bq            +--+--o OUTP
 INN o--50R--+---+ Rin -- Sin --+            +-- Rf + Sfb || Cf       +--- Ra ---+   | Rb -- e1 -- Rq --   Ci, Rfb, Cx (K=-1)+--+--o OUTN
                 |  Rstep -- Sstep (test) --+  (Cf: fixed + bank)      |          Ca  (fixed + bank, across the sides)       |
                 +-----------------------------------------------------+                 (Ci, Cx: fixed + bank)           Sout
 VREF o-- step_ladder -- NMOS polarity gates --> Rstep                                                                      +--o TOUT
 TEST, STEP, RANGE o-- mode_decoder (VDDL = 0.9 VDD) --> TM, TMB, SP, SPB, RG, RGB     IREF o-- bias (x2 in RG) --> ota_in, ota_bq
 VOCM o-- divider (VDD/2)
```

## Results

The new rows of the load and sampling benches, and the rows compared with the sign-off run of d0a9ccf (the
start-up rows, the distortion rows, ota_bq's differential margins in normal and test mode, the normal-mode margins
at tt_3v3_27c, the four margins, the second-stage current and the power over mismatch, the offsets and the 10 kHz
rejections over mismatch, and the overload), are read from the sign-off run that `bash .ci/run` made in a clean
clone of commit 4bab8b4, whose circuits and configurations this commit keeps, and whose benches differ from
this commit's only in the nodes that they save; the compared rows read the
same figures in both runs. The other figures in the tables were written from the sign-off run of d0a9ccf: their
decks and netlists are the same in both, and they were not compared one by one. The table of a run is written to
build/signoff/grulow/spec/table.md. In these runs the SLP core is its drawn layout,
extracted by Magic with capacitance only, and the other blocks (ota_in, bias, mode decoder, switches, ladder,
Cf, Ra, Ca) are schematics with junction areas, estimated wire loads and MIM bottom-plate loads. The benches
read the extraction with the parallel fingers of each device merged (python/grulow/parallel.py), which sign-off
matches against the schematic. Sign-off's own table labels every row "schematic"; the source column below says
what was simulated. The typical column is tt_3v3_27c. The worst column is the worst of tt_3v3_27c, ss_3v0_125c,
ss_3v0_m40c, ff_3v6_m40c and ff_3v6_m40c_rhigh_clow, and of ss_3v6_m40c, which the project adds, with the corner
in parentheses. Mismatch rows are eight or twenty fixed-seed samples at tt_3v3_27c. Every bench runs both ranges
from one deck at a corner.

The specification's rows, in the 2.5 MHz range:

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| -3 dB frequency, untrimmed | 1.9 to 3.2 MHz | 2.448 MHz | 2.004 (ss_3v0_125c), 3.021 (ff_3v6_m40c) | extracted core | met |
| -3 dB frequency, 20 mismatch samples | 1.9 to 3.2 MHz | | 2.419 to 2.446 MHz | extracted core | met |
| attenuation at 10 MHz | at least 35 dB | 46.1 dB | 39.1 dB (ff_3v6_m40c) | extracted core | met |
| input-referred noise at 100 kHz | at most 30 nV/rtHz | 23.0 nV/rtHz | 28.8 nV/rtHz (ss_3v0_125c) | extracted core | met |
| THD, 1.6 Vppd at 200 kHz, 3.0 V | at most -60 dBc | -82.5 dBc | -71.9 dBc (ss_3v0_m40c) | extracted core | met |
| THD, 8 mismatch samples, 3.0 V | at most -60 dBc | | -81.3 dBc | extracted core | met |
| phase margin, ota_in differential | at least 55 deg | 73.3 deg | 69.6 deg (ff_3v6_m40c) | ota_in schematic, loaded by the extracted core | met |
| phase margin, ota_in common mode | at least 55 deg | 124.7 deg | 122.8 deg (ff_3v6_m40c_rhigh_clow) | ota_in schematic, loaded by the extracted core | met |
| phase margin, ota_bq differential | at least 55 deg | 67.5 deg | 57.9 deg (ff_3v6_m40c_rhigh_clow) | extracted core | met |
| phase margin, ota_bq common mode | at least 55 deg | 66.6 deg | 64.6 deg (ff_3v6_m40c_rhigh_clow) | extracted core | met |
| test-mode step cutoff against the .ac cutoff | at most 8 % | 1.49 % | 1.59 % (ff_3v6_m40c) | extracted core and extractor | met |
| supply power, 3.3 V, normal mode | at most 16 mW | 15.45 mW | 15.80 mW (mismatch sample) | extracted core | met |
| 500 kHz against 10 MHz at the same input level | at least 35 dB | 46.2 dB | 39.2 dB (ff_3v6_m40c) | extracted core | met |
| gain from the pins through power-up, test mode and back, 200 kHz | -0.2 to 0.2 dB | 0.153 dB | | extracted core | met |
| start-up time, three starts | at most 20 us | 0.93 us | 1.41 us (ss_3v0_m40c), 0.97 us (mismatch sample) | extracted core | met |
| model against transistors, -3 dB frequency | at most 5 % | 1.52 % | 1.95 % (ff_3v6_m40c_rhigh_clow) | model against the extracted core | met |
| integrated output noise, 10 kHz to 2.5 MHz (stretch) | at most 50 uV | 50.95 uV | | extracted core | unmet, pending |

The project's rows of the 10 MHz range, at every corner unless said otherwise:

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| -3 dB frequency, untrimmed (f3db_10m) | 7.6 to 12.8 MHz | 9.852 MHz | 8.075 (ss_3v0_m40c), 12.171 (ff_3v6_m40c) | extracted core | met |
| the same, 20 mismatch samples | 7.6 to 12.8 MHz | | 9.739 to 9.840 MHz | extracted core | met |
| attenuation at 40 MHz (atten_40m) | at least 35 dB | 48.6 dB | 41.2 dB (ff_3v6_m40c) | extracted core | met |
| passband gain at 40 kHz from the source (passband_10m) | -0.1 to 0.1 dB | -0.032 dB | -0.049 dB (ss_3v0_125c) | extracted core | met |
| rise above the passband below f3db (peak_10m) | at most 1 dB | 0.85 dB | 0.94 dB (ff_3v6_m40c) | extracted core | met |
| input-referred noise at 400 kHz (noise_400k) | at most 30 nV/rtHz | 20.8 nV/rtHz | 25.8 nV/rtHz (ss_3v0_125c) | extracted core | met |
| THD, 1.6 Vppd at 800 kHz, 3.0 V (thd_800k) | at most -60 dBc | -101.9 dBc | -92.3 dBc (ss_3v0_125c) | extracted core | met |
| phase margin, ota_in differential and common mode | at least 55 deg | 93.6, 126.8 deg | 91.2, 125.6 deg (ff_3v6_m40c) | ota_in schematic, loaded by the extracted core | met |
| phase margin, ota_bq differential (pm_bq_dm_10m) | at least 55 deg | 62.1 deg | 52.3 deg (ff_3v6_m40c_rhigh_clow), 53.1 (ss_3v6_m40c), 53.8 (ss_3v0_m40c) | extracted core | unmet, pending |
| phase margin, ota_bq common mode | at least 55 deg | 60.1 deg | 58.5 deg (ff_3v6_m40c_rhigh_clow) | extracted core | met |
| the four test-mode margins | at least 55 deg | 64.1 deg and more | 55.5 deg (ota_bq differential, ff_3v6_m40c_rhigh_clow) | as the normal-mode margins | met |
| test-mode step cutoff, 10 ns STEP edge (step_cutoff_10m) | at most 8 % | 0.44 % | 0.70 % (ff_3v6_m40c_rhigh_clow) | extracted core and extractor | met |
| supply power, 3.3 V (power_10m), typical only | at most 32 mW | 29.76 mW | | extracted core | met |
| model against transistors, -3 dB frequency (model_f3db_10m) | at most 5 % | 0.11 % | 0.91 % (ff_3v6_m40c_rhigh_clow) | model against the extracted core | met |
| start-up time, three starts (startup_10m) | at most 20 us | 0.44 us | 0.56 us (ss_3v0_m40c) | extracted core | met |
| outputs settled within 1 mV after each RANGE edge, normal and test mode (range_change) | at most 20 us | 1.59 us | 1.82 us (ss_3v0_m40c) | extracted core | met |
| RG and TM edges in the range-change run | two RG edges for two RANGE edges in each mode, one TM edge | as the limit | as the limit | extracted core | met |
| VDDL's dip at the RANGE edges | at most 300 mV | 102 mV | 158 mV (ff_3v6_m40c_rhigh_clow) | extracted core | met |
| THD at the input stage's output, 1.6 Vppd input at 12 MHz (stage_thd_10m) | at most -60 dBc | -54.7 dBc | -53.8 dBc (ss_3v0_125c) | extracted core | unmet, pending |
| cutoff with VOCM overdriven to 1.2 V and to VDD - 1.2 V | 7.6 to 12.8 MHz | 9.786, 9.833 MHz | 8.042 to 12.141 MHz | extracted core | met |

The project adds rows of its own for the 2.5 MHz range and for both ranges, each met in the same runs, at every
corner unless said otherwise:

| Row | Limit | Worst | Source |
|---|---|---|---|
| passband gain from the 50 ohm source | -0.1 to 0.1 dB | -0.023 to -0.061 dB | extracted core |
| output level of the distortion run, 3.0 V | at least 1.6 Vppd | 1.649 Vppd | extracted core |
| output level of the full-scale 2 MHz run, drive set from the corner's gain, 3.0 V | at least 1.6 Vppd | 1.650 Vppd | extracted core |
| THD of the full-scale 2 MHz run, 3.0 V | at most -60 dBc | -67.2 dBc (ss_3v0_125c) | extracted core |
| THD at the input stage's output, 1.6 Vppd input at 3 MHz | at most -60 dBc | -64.1 dBc (ss_3v0_125c) | extracted core |
| the four test-mode margins | at least 55 deg | 56.8 deg (ota_bq differential, ff_3v6_m40c_rhigh_clow) | as the normal-mode margins |
| shift of f3db by the bank switches, model (bank_f3db_shift) | at most 1 % | 0.85 % (ss_3v0_m40c) | model |
| shift of the pair's Q by the bank switches, model (bank_q_shift) | at most 2 % | 0.64 % (ss_3v0_125c) | model |
| on-resistance of the Cf, Ca, Ci and Cx bank switches | at most 26, 17, 10.5 and 13 ohm | 25.7, 15.6, 10.3 and 12.9 ohm (ss_3v0_m40c) | schematic |
| largest abs(VGS), abs(VGD) or abs(VDS) of any MOS, both ranges | at most 3.3 V | 3.24 V (the 3.6 V corners) | schematic blocks and the extracted core |
| the same, every corner at 125 C | at most 3.3 V | 3.24 V (the 3.6 V corners) | schematic blocks and the extracted core |
| MOS below the rated length (0.6 um NMOS, 0.5 um PMOS) | none | none | every netlist simulated |
| on-resistance of Sin and of Sfb | at most 60 ohm | 51.5 ohm (ss_3v0_m40c) | schematic |
| on-resistance of Sstep | at most 60 ohm | 38.7 ohm (ss_3v0_125c) | schematic |
| on-resistance of Sout | at most 200 ohm | 47.8 ohm (ss_3v0_125c) | schematic |
| summing nodes against VOCM in the switches bench, normal mode | at most 100 mV | 4.5 mV (ss_3v0_125c) | extracted core |
| TM and TMB against their rails in the switches bench, both modes | at most 100 mV | 0.0006 mV | schematic |
| cutoff with VOCM overdriven to 1.2 V and to VDD - 1.2 V | 1.9 to 3.2 MHz | 2.011 to 3.062 MHz | extracted core |
| ota_bq's second-stage current | at least 0.7 mA | 0.976 mA (ss_3v0_125c) | extracted core |
| start-up, power, second-stage current and every margin, 8 mismatch samples | as above | 0.97 us, 15.80 mW, 0.969 mA, 66.6 deg | as above |

Offset, rejection and overload, the project's rows in both ranges (2.5 MHz range first, then the 10 MHz range).
Without mismatch the two sides are equal, so the mismatch samples set these figures. The typical column is the
median of the 20 samples (the standard deviation for the offset), and the worst column the worst sample or, for
the overload, the worst corner:

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| differential output offset from a settled transient, worse of the internal and the driven VOCM (offset, offset_10m and their mismatch rows) | at most 10 mV | 2.68, 2.94 mV (sigma) | 6.55, 7.20 mV | extracted core | met |
| supply ripple at 10 kHz to the differential output, internal divider (psrr_10k, psrr_10k_10m and their mismatch rows) | at least 50 dB | 69.8, 69.0 dB | 59.6, 59.6 dB | extracted core | met |
| input common mode at 10 kHz to the differential output, worse of the two VOCM sources (cmrr_10k, cmrr_10k_10m and their mismatch rows) | at least 45 dB | 64.4, 63.7 dB | 54.5, 54.6 dB | extracted core | met |
| differential output within 1 mV after a 3.2 V differential input held for 10 us (overload_recovery, overload_recovery_10m) | at most 5 us | 1.39, 0.42 us | 1.69, 0.52 us (ss_3v0_125c) | extracted core | met |

The same runs give the differential input resistance, 4.47 kohm at tt_3v3_27c and 3.97 to 5.05 kohm over the
corners, and the rejection at 100 kHz and 1 MHz, with VOCM driven and to the output common mode, in the
datasheet's section Offset, rejection and overload. Rin, Rf and Rstep are 6 um wide strips, which took the worst
common-mode rejection over the samples from 45.1 to 54.5 dB (Design review, section Review of the rejection
figures).

Driving an ADC, the project's rows in both ranges (2.5 MHz range first), at every corner, from the load and
sampling benches. The sampler is a 2 pF capacitor per side, discharged to VSS and connected through 50 ohm for
half of each period, 40 ns (25 MS/s) in the 2.5 MHz range and 10 ns (100 MS/s) in the 10 MHz range, with the
outputs at the full-scale level; one LSB is 0.39 mV, 12 bits of 1.6 Vppd:

| Row | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| least of the four normal-mode margins with 10 pF per side (pm_load, pm_load_10m) | at least 55 deg | 62.4, 59.2 deg | 52.4, 50.2 deg (ff_3v6_m40c_rhigh_clow) | extracted core | unmet, pending |
| sampled error at the end of track through 50 ohm and 10 pF per side (kick_rc, kick_rc_10m) | at most 1 LSB | 1.3, 16.7 LSB | 7.1 LSB (ss_3v0_125c), 29.0 LSB (ff_3v6_m40c_rhigh_clow) | extracted core | unmet, pending |

The same runs give the filter's own differential output impedance, 3.3 ohm at 10 kHz, 62.6 ohm at 2.5 MHz and
134.7 ohm at 40 MHz at tt_3v3_27c in the 2.5 MHz range (176.9 ohm at 40 MHz at ss_3v0_125c), the common-mode
impedance of 150 to 250 ohm per side, and the error with no rc, 2.2 to 4.3 LSB at 25 MS/s. Three recorded attempts
on the 25 MS/s error (the rc's size, the sampling capacitors re-referenced to VDD/2, 50 ohm and 100 pF per side)
came to 1.9 LSB at worst, and an 80 ns track brings it within 1 LSB at tt_3v3_27c and ss_3v0_125c (`make kick`,
datasheet section Driving an ADC, Design failures, section Sampled error of a 25 MS/s ADC above one LSB). Of
three recorded attempts on the margins with 10 pF, ota_bq's Miller capacitors at 0.79 pF read 60.1 deg on the
schematic at ff_3v6_m40c_rhigh_clow and wait for room in the OTA's layout (Design failures, section ota_bq's
margin with 10 pF per side).

The margins of ota_bq are taken on the extracted core. The loops bench breaks each loop at the gates that read
it, in the netlists that sign-off supplies, and takes the loop gain from a voltage and a current injection. The
margins of ota_in are schematic figures of that OTA, loaded by the extracted core. At ff_3v6_m40c_rhigh_clow
extraction takes about 5.7 deg from ota_bq's differential loop in the 2.5 MHz range (63.6 deg on the schematic,
from `signoff sim signoff/grulow.toml loops --corner ff_3v6_m40c_rhigh_clow --samples 0 --schematic`) and about
4 deg in the 10 MHz range (56.4 deg), which is the wiring's cost (Design failures, sections Bottom-plate lines
under the other group's units and ota_bq's differential margin in the 10 MHz range).

The drawn core has a configuration of its own, `signoff run signoff/slp_core.toml`, whose table is written to
build/signoff/slp_core/spec/table.md. Its LVS matches and its extraction gives 14.4 pF of wiring capacitance. On
the extracted core alone, driven through Ra and Ca, the biquad's pole pair lies at 2.262 to 3.389 MHz over the
five corners (2.763 MHz at tt_3v3_27c) within the window of 2.093 to 3.523 MHz, and at 8.033 to 12.057 MHz in
the 10 MHz range (9.851 MHz at tt_3v3_27c) within that window scaled by four. The project's own script counts
zero violations of LU.b and of the wide-metal spacing rules, and the kit's KLayout antenna deck, run by
python/grulow/antenna.py, finds no violation. The kit's DRC deck finds one fault, its recommended rule MIM.gR:
the core holds 216,211 um2 of MIM, more than the 174,800 um2 recommended for a whole chip, because the noise row
sets the impedance level and with it the capacitance. It stands in signoff/pending.

The model of the filter's pole errors and noise (python/grulow/model.py) takes every parameter from block runs
that its command bench makes at each corner in the netlists that sign-off supplies, for both ranges in one
command: each OTA's gain, poles and input noise from its gates to its outputs in its place in the filter, and
every resistor, capacitor and switch at the corner, the bank switches' on-resistance among them. It places the
-3 dB frequency within 0.97 to 1.95 % of the transistors in the 2.5 MHz range and within 0.11 to 0.91 % in the
10 MHz range, with the extracted core. Each range was centred on its own by the model (`make centring`): the
always-connected parts of Cf and Ca for the 10 MHz range, then their banks for the 2.5 MHz range, with Ci and Cx
kept to whole units of the core's array (12 of 46 and 14 of 54 always connected). The prototype's poles, which
the model's synthesis and the step extractor share, are one table per range in python/grulow/prototype.py. The
datasheet (doc/datasheet.rst) gives the model's figures, its sweeps and the typical curves.

The pole placement is the best of the model's search (`make placement`) that holds ota_in's full-scale output
current to the previous design's and rounds Ci and Cx to even unit counts, so that the core's array keeps the
centroids of all its groups on its centre (Design failures, section Fifth attempt).

signoff/grulow.toml ends in SIGNOFF OPEN, every failure on the pending list: ota_bq's differential margin in the
10 MHz range (pm_bq_dm_10m), the input stage's distortion at 12 MHz (stage_thd_10m), the margins with 10 pF per
side (pm_load, pm_load_10m) and a sampler's kick (kick_rc, kick_rc_10m), with the stretch row noise_int unmet and
gating nothing. signoff/slp_core.toml ends in SIGNOFF OPEN, its one failure MIM.gR on the
pending list. Every figure not yet met is listed in signoff/pending, which CI prints. The corners outside the
locked set are recorded in Corner crossings, run by `make crossings` on an earlier revision and not run again on
this one.

In a clean clone of 4bab8b4 with an empty HOME, `bash .ci/run` passed with 249 tests passed and both
configurations in SIGNOFF OPEN, every failure on the pending list, in 1,393 s (23.2 minutes) on the 8 cores of
this machine with nothing else running (the filter's sign-off check took 1,068 s and its faults 185 s). In a
clean clone of c5447b7, which adds only documents to 4bab8b4, `taskset -c 0,1 bash .ci/run` with an empty HOME
passed the same way in 4,479 s (74.7 minutes) on two cores, while runs restricted to the other six cores shared
the machine for about 15 of those minutes (the filter's sign-off check 3,830 s, its faults 406 s). Both are
under CI's limits of 35 minutes on 8 cores and 100 minutes on two. The sign-off run's bench runs add up to about
133 CPU-minutes by the times of their files; the rejection (17), sampling (14), loops (18 for both benches),
model (9.5), start-up (15 for both), load (9) and step (9) benches take the most.

## Layout of the SLP core

![SLP core layout](doc/slp_core_layout.png)

The core (574 x 788 um) is drawn by layout/slp_core.tcl, which places the kit's device generators and wires them
with straight segments, and by layout/ota_bq.tcl, which it sources for the OTA. Ci and Cx of both sides are 200
unit capacitors of 1.19 pF (Ci 12 always-connected and 34 bank units a side, Cx 14 and 40) in one array of 16 by
13 units with eight inner dummies and a ring of dummy units. The always-connected part and the bank of each side's
Ci and Cx are separate groups of the map, each unchanged by a half turn, which the script checks before it draws,
so the centroids of all eight groups coincide, and no e1 plate faces the other side's e1 in either range. The
bottom plates are on the virtual grounds, e1 and the banks, and their column lines run on metal2, three levels
below the plates. The bank and hold switches stand in two rows between the array's buses and the resistor row,
next to the OTA, each bank switch gate behind its own 200 kohm resistor. Rb, Rq and Rfb are fourteen unit strips
of 0.45 kohm, interdigitated in one row with a dummy at each end. The OTA's input pair is drawn as ABBA over
BAAB, and its loads, second-stage drivers and sources are interdigitated. layout/mend.py adds the EXTBlock layer
that Magic leaves off the rppd resistors, and layout/plot.py draws the picture above.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on the machine, which runs the benches at every
corner and with mismatch and judges each figure against the specification. Only its last line `SIGNOFF PASS`
means signed off; `SIGNOFF OPEN` means that every failure is on the pending list. It also needs ngspice with the
IHP SG13G2 kit under $PDK_ROOT, Magic, netgen, KLayout, GNU make, and Python 3 with numpy, pytest and the klayout
package, and matplotlib for the datasheet's curves.

| Command | What it does |
|---|---|
| `make` | builds the core's layout, then every bench of the whole filter at tt_3v3_27c in both ranges, no mismatch (`make CORNER=ss_3v0_125c` for another corner) |
| `make test` | what CI runs: the Python tests, then `signoff run` whole on signoff/slp_core.toml and signoff/grulow.toml |
| `make build` | the core's GDS and its extraction with merged fingers, under build/ |
| `make crossings` | the shortest benches at the corner crossings outside CI, recorded in Corner crossings |
| `make centring` | the model's centring of each range on its own, from the model bench's run at tt_3v3_27c, under build/centring/ |
| `make placement` | the model's search of the pole placement, from the model bench's runs at the five locked corners, under build/placement/ |
| `make sweeps` | the records too long for CI, under build/sweeps/: the model at the five locked corners and over temperature, and the whole filter's THD against output level |
| `make split` | the conversion of common mode and supply into a differential output by each resistor pair, with each geometry's mismatch over 60 samples, at tt_3v3_27c on the schematic, under build/split/ |
| `make kick` | a sampling ADC's kick in the 2.5 MHz range against the rc, the capacitors' reference and the track time, under build/kick/ |
| `make plots` | the layout picture and the datasheet's curves in doc/, from the sign-off run's records, the sweeps and `make kick` (needs matplotlib) |

`bash .ci/run` installs the packages, prints signoff/pending and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block: ota_in, ota_bq, bias, mode_decoder, tgate, step_ladder, the drawn core slp_core, and the levels input_stage and grulow |
| layout/ | the Magic Tcl scripts of the SLP core and its OTA, the GDS mending step and the layout picture |
| benches/ | ngspice decks, one per bench, and board.sp with the references, source impedance and loads |
| python/grulow/ | the cutoff extractor, the filter model with its bench and its temperature sweep, the readers of the stress, noise and THD records, the loops bench's probes, the merging of parallel fingers and the layout-rule script |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| corners/ | the crossing corners, added to the sign-off configuration by `make crossings`, the THD sweep of `make sweeps`, the split by resistor pair of `make split` and the sampling sweep of `make kick` |
| tests/ | pytest tests of the Python code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its curves and doc/plots.py, which draws them, the design review table, the design failures and the corner crossings |

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | differential input, common mode at VOCM, 4.47 kohm differential at tt_3v3_27c |
| OUTP, OUTN | output | differential output, 1.6 Vppd full scale, 2 pF per side; 62.6 ohm differential at 2.5 MHz at tt_3v3_27c, and 10 pF per side leaves ota_bq under 55 deg at three corners (datasheet, section Driving an ADC) |
| VOCM | input/output | output common mode, VDD/2 from an internal 30 kohm divider, may be overdriven within 1.2 V to VDD - 1.2 V |
| IREF | input | reference current, 20 uA into the pin |
| VREF | input | reference voltage of the test step, 1.2 V |
| TEST, STEP | input | static mode pins, VDD levels, open reads low |
| RANGE | input | static range pin, VDD levels, open reads low: low selects the 2.5 MHz range, high the 10 MHz range |
| TOUT | output | OUTP in test mode, open in normal mode, for a tester load of 10 pF in parallel with 1 Mohm |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Test mode

With TEST high, Sin opens, Sstep connects the two 2.25 kohm step resistors from the ladder taps (5/8 and 3/8 of
VREF) to the input stage's summing nodes, and Sout connects OUTP to TOUT. STEP swaps the taps, which gives a
differential step of about 0.58 V at the input (0.6 V from the unloaded ladder, less the lift of the taps by the
current from the summing nodes). The tester records TOUT, and the extractor fits the crossing times of the
normalised record at 10 to 90 % against the prototype's, so that the time scale gives the cutoff and the offset
absorbs the switching delay:

    PYTHONPATH=python python3 -m grulow.cutoff tout.txt --after 4e-6

The record is ngspice's `wrdata` form, a line of names and two columns of time and volts. A missing, truncated or
garbled record is refused with an error.
