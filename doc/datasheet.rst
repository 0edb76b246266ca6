Grulow datasheet
================

Grulow is a fully differential fourth-order active-RC lowpass that protects the ADC input of a sensor and
data-acquisition chip from aliasing. It passes its band at unity gain with a -3 dB frequency of 2.45 MHz at the
typical corner, holds that frequency within 1.9 to 3.2 MHz at every corner without trim, and attenuates 10 MHz
by at least 35 dB. It runs from one supply of 3.0 to 3.6 V over -40 to 125 C on IHP SG13G2, and every
transistor is sg13_hv, every resistor rppd and every capacitor cap_cmim. A production test mode, selected by
static pins, replaces the input with a differential step and routes OUTP to a test pin, and a Python extractor
turns the recorded step into a cutoff estimate.

The filter follows the Sevastopoulos-LaPorte structure. An inverting input stage sets the gain by Rf/Rin and
places the first real pole with Cf across Rf. A passive section (Ra on each side, Ca across the two sides) places
the second real pole, and a differential SLP biquad places the complex pair. In the biquad, Cx returns each E1 node
to the opposite output, which gives K = -1 without a buffer amplifier (C.-W. Pei, "Macromodeling and
Demonstration of the LT6600 Amplifier and Lowpass Filter", Appendix A.4). Both amplifiers are two-stage fully
differential Miller OTAs whose common-mode loop acts on the second-stage current sources.

::

                     +------------------- input_stage --------------------+              +------------ slp_core -------------+
     INP o--50R--+---+ Rin -- Sin --+-- ota_in --+-- Rf + Sfb || Cf       +--- Ra ---+---+ Rb -- e1 -- Rq -- ota_bq            +--+--o OUTP
     INN o--50R--+---+ Rin -- Sin --+            +-- Rf + Sfb || Cf       +--- Ra ---+   | Rb -- e1 -- Rq --   Ci, Rfb, Cx (K=-1)+--+--o OUTN
                     |  Rstep -- Sstep (test) --+                          |          Ca  (across the sides)                     |
                     +-----------------------------------------------------+                                                  Sout
     VREF o-- step_ladder -- NMOS polarity gates --> Rstep                                                                      +--o TOUT
     TEST, STEP o-- mode_decoder (VDDL = 0.9 VDD) --> TM, TMB, SP, SPB       IREF o-- bias --> ota_in, ota_bq   VOCM o-- divider (VDD/2)

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - grulow
     - The top level. It holds the blocks below, Ra and Ca, the four NMOS polarity gates, Sout, and an off copy
       of Sout that gives OUTN the same junction load as OUTP.
   * - input_stage
     - ota_in with Rin, Rf, Cf, the input switches Sin, the feedback switches Sfb (always on, matched to Sin),
       and the step resistors Rstep with their switches Sstep.
   * - slp_core
     - ota_bq with Rb, Rq, Rfb, Ci and Cx. This is the one block drawn in layout so far.
   * - ota_in, ota_bq
     - One OTA topology in two sizings, with a PMOS input pair, an NMOS second stage, Miller compensation and
       a resistive common-mode sense.
   * - bias
     - The IREF mirror, which gives each OTA 20 uA, and the VOCM divider with its 5 pF bypass to VSS.
   * - mode_decoder
     - The local rail VDDL (an rppd divider at 0.9 VDD), the pin inputs with their pull-downs, and the
       inverters that drive TM, TMB, SP and SPB.
   * - tgate
     - One transmission gate. Its NMOS body is at VSS and its PMOS body at VDD.
   * - step_ladder
     - A 750 ohm rppd ladder from VREF with taps at 5/8 and 3/8, and an NMOS foot switch that is on only in
       test mode.

The element values of one side are listed below. The resistors of the core are unit strips of 449.8 ohm and
its capacitors units of 1.1991 pF.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Element
     - Value
     - Role
   * - Rin
     - 2203 ohm
     - Input resistor, 47 ohm below Rf, which splits the 50 ohm source between the gain from the source and
       the gain from the pins
   * - Rf, Cf
     - 2250 ohm, 23.24 pF
     - Feedback of the input stage, which places the first real pole
   * - Rstep
     - 2.25 kohm
     - Step resistor of the test mode, equal to Rf for a step gain of one
   * - Ra, Ca
     - 900 ohm, 85.25 pF across the two sides (two antiparallel halves)
     - Passive section, which places the second real pole
   * - Rb, Rq, Rfb
     - 2, 1 and 4 units (0.90, 0.45 and 1.80 kohm)
     - Biquad resistors R4, R6 and R5, with Rfb = Ra + Rb for unity gain
   * - Ci, Cx
     - 46 units (55.16 pF) and 54 units (64.75 pF)
     - Biquad capacitors C4 and C3. Cx returns to the opposite output.

In the filter run's model bench at tt_3v3_27c, the model places the real poles at 1.19 and 1.27 times the -3 dB
frequency and the pair at 0.98 times it with a Q of 1.19. The prototype that the model's synthesis and the step
extractor share (python/grulow/prototype.py) holds real poles at 1.183 and 1.263 and a pair at 0.981 with
Q = 1.19. The previous placement had real poles at 0.903 and 1.023 and a pair at 0.940 with Q = 1.60. The
present one lowers the MIM of Ci, Cx, Cf and Ca of both sides from 291,401 to 247,046 um2, and holds ota_in's
peak output current at full scale to the previous design's (Design failures, section Fifth attempt: the
placement constrained and adopted).

The SLP core (574 by 626 um) places Ci and Cx of both sides in one common-centroid array of 16 by 13 units of
1.19 pF, with eight inner dummies and a ring of dummy units, and Rb, Rq and Rfb in one interdigitated row of
0.45 kohm strips. The layout script refuses a map that a half turn does not carry onto itself group by group,
so the centroids of the four capacitor groups coincide. The bottom plates of Ci and Cx are on the virtual
grounds and e1 (Design review, case N4). In the core run (``signoff run signoff/slp_core.toml``) its LVS matches
with 47 devices and 8 ports, its extraction adds 9.43 pF of wiring capacitance, and the project's own script for
LU.b and the wide-metal spacing rules counts no violation. The kit's DRC deck in that run reports one
recommended rule, MIM.gR, because the core holds 216,211 um2 of MIM against the 174,800 um2 recommended for a
whole chip. The rest of the filter adds about 114,000 um2 (Design failures, section MIM area above the kit's
recommended total for a chip), so the chip's MIM budget must be agreed before the filter is placed. The other
blocks have no layout yet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 38 38

   * - Pin
     - Direction
     - Range
     - Function
   * - INP, INN
     - input
     - Common mode at VOCM, 1.6 Vppd differential at full scale, driven from 50 ohm per side
     - Differential input
   * - OUTP, OUTN
     - output
     - VOCM +-0.4 V per side (1.6 Vppd), 2 pF per side
     - Differential output to the ADC
   * - VOCM
     - input/output
     - VDD/2 from an internal 30 kohm divider when open, or driven within 1.2 V to VDD - 1.2 V
     - Output common-mode reference
   * - IREF
     - input
     - 20 uA into the pin
     - Bias reference current, the only bias source of both OTAs
   * - VREF
     - input
     - 1.2 V
     - Reference of the test step, loaded only in test mode
   * - TEST
     - input
     - VSS or VDD, open reads low
     - Test mode when high
   * - STEP
     - input
     - VSS or VDD, open reads low
     - Selects which ladder tap drives which side in test mode
   * - TOUT
     - output
     - Tester load of 10 pF in parallel with 1 Mohm
     - OUTP in test mode, open in normal mode
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - Supply
   * - VSS
     - supply
     - 0 V
     - Ground

Electrical characteristics
--------------------------

The figures come from the records of two sign-off runs on the sources of this revision, which sign-off writes to
spec/table.md and spec/values.csv under build/signoff/grulow/ and build/signoff/slp_core/. The filter run is
``signoff run signoff/grulow.toml`` and the core run is ``signoff run signoff/slp_core.toml``. The filter run
ended in SIGNOFF PASS with every row met, the stretch row noise_int among them. The core run ended in SIGNOFF
OPEN, with its one failure, the kit's recommended rule MIM.gR, on the pending list.

In the filter run the SLP core is its drawn layout, extracted by Magic with capacitance only and read with the
parallel fingers of each device merged. Every other block is simulated from its schematic with junction areas and
estimated wire loads. The source column calls this the extracted core. Sign-off's own table marks these rows as
met on the schematic. Its notes list the blocks that were simulated from their schematics, and the SLP core is
not among them. The core's netlist in that run is the merged extraction. In the core run the core's unmerged
extraction is driven alone through Ra and Ca, with VOCM and the bias current from ideal sources.

Unless a row says otherwise, a figure holds at every corner below, in normal mode, with the inputs driven from
50 ohm per side, 2 pF on each output and the tester load on TOUT. The typical column is tt_3v3_27c. Mismatch rows
are fixed-seed samples at tt_3v3_27c, and their worst column gives the worst sample. For a window, the worst
column gives both ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - rppd
     - cmim
   * - tt_3v3_27c
     - tt
     - 3.3
     - 27
     - typical
     - typical
   * - ss_3v0_125c
     - ss
     - 3.0
     - 125
     - wcs (high)
     - wcs (high)
   * - ss_3v0_m40c
     - ss
     - 3.0
     - -40
     - wcs (high)
     - wcs (high)
   * - ff_3v6_m40c
     - ff
     - 3.6
     - -40
     - bcs (low)
     - bcs (low)
   * - ff_3v6_m40c_rhigh_clow
     - ff
     - 3.6
     - -40
     - wcs (high)
     - bcs (low)
   * - ss_3v6_m40c
     - ss
     - 3.6
     - -40
     - wcs (high)
     - wcs (high)

The first five corners are locked with the specification. The project adds ss_3v6_m40c, where the outputs rise
last during a fast supply ramp. The core run covers the five locked corners only. The rows marked "project" in
the last column are the project's own, and the others are locked with the Grulow specification.

.. list-table::
   :header-rows: 1
   :widths: 17 25 11 9 18 12 8

   * - Row
     - Condition
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - Set by
   * - ``f3db``
     - -3 dB frequency, untrimmed
     - 1.9 to 3.2 MHz
     - 2.447
     - 2.007 (ss_3v0_125c), 3.021 (ff_3v6_m40c)
     - filter run, extracted core
     - specification
   * - ``f3db_mismatch``
     - -3 dB frequency, 20 samples
     - 1.9 to 3.2 MHz
     -
     - 2.420 (sample 14), 2.450 (sample 11)
     - filter run, extracted core
     - specification
   * - ``f3db_vocm_low``
     - -3 dB frequency, VOCM driven to 1.2 V through 100 ohm
     - 1.9 to 3.2 MHz
     - 2.446
     - 2.006 (ss_3v0_125c), 3.018 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``f3db_vocm_high``
     - -3 dB frequency, VOCM driven to VDD - 1.2 V through 100 ohm
     - 1.9 to 3.2 MHz
     - 2.447
     - 2.008 (ss_3v0_125c), 3.019 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``model_f3db``
     - -3 dB frequency of the model against the transistors, magnitude of the error
     - at most 5 %
     - 0.52
     - 0.82 (ss_3v0_125c)
     - filter run, model against the extracted core
     - specification
   * - ``f0``
     - Pole-pair frequency of the biquad alone, core inputs to outputs
     - 2.215 to 3.730 MHz
     - 2.837
     - 2.319 (ss_3v0_125c), 3.485 (ff_3v6_m40c)
     - core run, extracted core alone
     - project
   * - ``passband``
     - Gain at 10 kHz from the 50 ohm source
     - -0.1 to 0.1 dB
     - -0.040
     - -0.059 (ss_3v0_125c), -0.022 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``atten_10m``
     - Attenuation at 10 MHz relative to the passband gain
     - at least 35 dB
     - 45.9
     - 38.9 (ff_3v6_m40c)
     - filter run, extracted core
     - specification
   * - ``function``
     - Transient, 500 kHz tone against a 10 MHz tone of the same input level
     - at least 35 dB
     - 46.0
     - 38.9 (ff_3v6_m40c)
     - filter run, extracted core
     - specification
   * - ``function_tt``
     - Transient through power-up, test mode and back, 200 kHz gain from the input pins, tt_3v3_27c only
     - -0.2 to 0.2 dB
     - 0.153
     -
     - filter run, extracted core
     - specification
   * - ``noise_100k``
     - Differential input-referred noise at 100 kHz, source excluded
     - at most 30 nV/rtHz
     - 22.9
     - 28.7 (ss_3v0_125c)
     - filter run, extracted core
     - specification
   * - ``noise_int``
     - Integrated output noise, 10 kHz to 2.5 MHz, tt_3v3_27c only, stretch row
     - at most 50 uV
     - 49.35
     -
     - filter run, extracted core
     - specification
   * - ``thd``
     - THD of a 1.6 Vppd 200 kHz output, VDD at 3.0 V at every corner
     - at most -60 dBc
     - -109.8
     - -104.0 (ff_3v6_m40c at 3.0 V)
     - filter run, extracted core
     - specification
   * - ``thd_mismatch``
     - THD as above, 8 samples at 3.0 V
     - at most -60 dBc
     -
     - -81.6 (sample 7)
     - filter run, extracted core
     - specification
   * - ``thd_level``
     - Output level of the THD run, VDD at 3.0 V
     - at least 1.6 Vppd
     - 1.652
     - 1.649 (ss_3v0_125c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``thd_2m_level``
     - Output level of the full-scale 2 MHz run, drive set from the corner's gain at 2 MHz, VDD at 3.0 V
     - at least 1.6 Vppd
     - 1.649
     - 1.649 (ss_3v0_125c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``thd_2m``
     - THD of the full-scale 2 MHz run, VDD at 3.0 V
     - at most -60 dBc
     - -71.8
     - -68.3 (ss_3v0_125c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``stage_thd``
     - THD at the input stage's output (stage_p - stage_n) for a 1.6 Vppd input at 3 MHz
     - at most -60 dBc
     - -66.3
     - -65.1 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``pm_in_dm``
     - Phase margin of ota_in, differential loop
     - at least 55 deg
     - 76.5
     - 69.8 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_in_cm``
     - Phase margin of ota_in, common-mode loop
     - at least 55 deg
     - 126.6
     - 124.6 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_bq_dm``
     - Phase margin of ota_bq, differential loop
     - at least 55 deg
     - 73.0
     - 63.9 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_bq_cm``
     - Phase margin of ota_bq, common-mode loop
     - at least 55 deg
     - 63.9
     - 61.1 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_in_dm_test``
     - As pm_in_dm, in test mode
     - at least 55 deg
     - 79.3
     - 69.3 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_in_cm_test``
     - As pm_in_cm, in test mode
     - at least 55 deg
     - 130.4
     - 129.2 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_bq_dm_test``
     - As pm_bq_dm, in test mode
     - at least 55 deg
     - 70.4
     - 63.1 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_bq_cm_test``
     - As pm_bq_cm, in test mode
     - at least 55 deg
     - 66.3
     - 63.5 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_in_dm_mismatch``
     - As pm_in_dm, 8 samples
     - at least 55 deg
     -
     - 76.3 (sample 1)
     - filter run, extracted core
     - project
   * - ``pm_in_cm_mismatch``
     - As pm_in_cm, 8 samples
     - at least 55 deg
     -
     - 126.3 (sample 3)
     - filter run, extracted core
     - project
   * - ``pm_bq_dm_mismatch``
     - As pm_bq_dm, 8 samples
     - at least 55 deg
     -
     - 72.7 (sample 4)
     - filter run, extracted core
     - project
   * - ``pm_bq_cm_mismatch``
     - As pm_bq_cm, 8 samples
     - at least 55 deg
     -
     - 62.9 (sample 8)
     - filter run, extracted core
     - project
   * - ``stage2_bq``
     - Second-stage current of ota_bq, one side
     - at least 0.7 mA
     - 1.000
     - 0.975 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``stage2_bq_mismatch``
     - As stage2_bq, 8 samples
     - at least 0.7 mA
     -
     - 0.965 (sample 8)
     - filter run, extracted core
     - project
   * - ``step_cutoff``
     - Cutoff from the test-mode step against the normal-mode ac cutoff, magnitude of the error
     - at most 8 %
     - 1.40
     - 1.47 (ss_3v0_125c)
     - filter run, extracted core and extractor
     - specification
   * - ``power``
     - Supply power at 3.3 V, normal mode, no signal, tt_3v3_27c only
     - at most 16 mW
     - 15.35
     -
     - filter run, extracted core
     - specification
   * - ``power_mismatch``
     - As power, 8 samples
     - at most 16 mW
     -
     - 15.42 (sample 2)
     - filter run, extracted core
     - project
   * - ``startup``
     - Time from the end of the supply ramp to settled outputs, worst of three starts
     - at most 20 us
     - 0.41
     - 0.53 (ss_3v0_125c)
     - filter run, extracted core
     - specification
   * - ``startup_mismatch``
     - As startup, 8 samples
     - at most 20 us
     -
     - 0.49 (sample 6)
     - filter run, extracted core
     - project
   * - ``stress``
     - Largest abs(VGS), abs(VGD) or abs(VDS) of any MOS, at both modes' operating points and during a 1 us
       supply ramp
     - at most 3.3 V
     - 2.97
     - 3.24 (ff_3v6_m40c, ff_3v6_m40c_rhigh_clow, ss_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``stress_125c``
     - As stress, every corner at 125 C
     - at most 3.3 V
     - 2.97
     - 3.24 (ff_3v6_m40c, ff_3v6_m40c_rhigh_clow, ss_3v6_m40c at 125 C)
     - filter run, extracted core
     - project
   * - ``device_length``
     - MOS shorter than 0.6 um (NMOS) or 0.5 um (PMOS)
     - none
     - 0
     - 0
     - filter run, every netlist
     - project
   * - ``ron_sin``, ``ron_sfb``
     - On-resistance of Sin and of Sfb, normal mode, at the summing node's level
     - at most 60 ohm
     - 27.2
     - 51.5 (ss_3v0_m40c)
     - filter run, schematic switches
     - project
   * - ``ron_sstep``
     - On-resistance of Sstep, test mode, at the summing node's level
     - at most 60 ohm
     - 19.8
     - 38.9 (ss_3v0_125c)
     - filter run, schematic switches
     - project
   * - ``ron_sout``
     - On-resistance of Sout, test mode, at the level of OUTP
     - at most 200 ohm
     - 27.7
     - 48.0 (ss_3v0_125c)
     - filter run, schematic switches
     - project
   * - ``level_summing``
     - Summing nodes against VOCM in the switches testbench, normal mode
     - at most 100 mV
     - 2.7
     - 4.5 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``level_tm``, ``level_tmb``
     - TM and TMB against their rails (VSS or VDDL) in the switches testbench, both modes
     - at most 100 mV
     - below 0.001
     - 0.0001 and 0.0004 (ss_3v6_m40c)
     - filter run, schematic mode decoder
     - project
   * - ``antenna``
     - Violations of the kit's KLayout antenna deck on the drawn core
     - none
     - 0
     -
     - core run, drawn core
     - project

Every row is met. The stretch row noise_int, which gates nothing, reads 49.35 uV against its 50 uV limit and
has left the pending list (Design failures, section Fifth attempt: the placement constrained and adopted). The
window of the f0 row is the cutoff window scaled by 1.166, the ratio of the biquad's own pair to the cutoff on the
schematic at tt_3v3_27c (2.852 against 2.446 MHz).

The rows of the thd testbench run at 3.0 V at every process and temperature, so at ss_3v6_m40c they repeat
ss_3v0_m40c. For its 2 MHz point the thd testbench first takes the filter's gain at 2 MHz in a one-point ac run
at the corner and sets the drive for a 1.65 Vppd output. The stage testbench runs at the corner's own supply,
and the input stage's output reads 1.12 Vppd there at tt_3v3_27c. The level rows check that the switches
testbench measures the on-resistance at the levels that the filter gives the switches. Supply power includes the
20 uA that the testbench's IREF source draws from VDD, and 15.35 mW is 4.65 mA at 3.3 V. The passband row is
judged at the corners only. Over the 20 samples of the f3db_mismatch run, the same ac testbench read a passband
gain of -0.084 to 0.011 dB, inside that row's window.

In the filter run, the operating points of the ac, noise, thd, stage, step, func, stress, switches and overdrive
testbenches were found only by ngspice's transient fallback. Sign-off notes each of these, because a node may
then float or be unsettled.

Passband shape and group delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac testbench of the filter run records the differential gain and the group delay from 10 kHz to 100 MHz at
100 points a decade, on the whole filter with the extracted core. At tt_3v3_27c the record gives the figures
below, with the gain relative to its value at 10 kHz and interpolated in log frequency between the points.

.. list-table:: Passband at tt_3v3_27c (filter run, ac testbench, extracted core)
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - -3 dB frequency (f3db)
     - 2.447 MHz
   * - Gain at 0.5 f3db (1.22 MHz)
     - +0.06 dB
   * - Gain at 0.8 f3db (1.96 MHz)
     - -0.63 dB
   * - Gain at 0.9 f3db (2.20 MHz)
     - -1.56 dB
   * - Largest rise above the 10 kHz gain below f3db
     - 0.063 dB at 1.23 MHz
   * - Attenuation at 3.125 f3db (7.65 MHz)
     - 37.0 dB
   * - Group delay at 10 kHz and at 0.5 f3db
     - 168.0 ns and 193.8 ns
   * - Variation of the group delay from 10 kHz to 0.5 f3db
     - 25.8 ns, rising throughout
   * - Group delay at f3db
     - 226.8 ns

Over the six corners of the filter run, the gain at 0.9 f3db lies within -1.55 to -1.62 dB, the largest rise
below f3db within 0.014 to 0.090 dB and the attenuation at 3.125 f3db within 36.6 to 37.1 dB. The delay's
variation up to 0.5 f3db scales with the inverse of the cutoff, from 21.6 ns at ff_3v6_m40c to 30.8 ns at
ss_3v0_125c.

Filter model
------------

The model (python/grulow/model.py) writes the filter as the differential half-circuit equations of its four
summing nodes, with each OTA as a two-pole amplifier inside its own feedback network:

.. math::

   A(s) = \frac{A_0}{(1 + s/\omega_1)(1 + s/\omega_2)}, \qquad \omega_1 = \mathrm{GBW}/A_0

The input stage gives the real pole of Rf with Cf, the passive section that of Ra with Ca (which lies across the
two sides and so counts twice in the half circuit), and the biquad the pair of the Sevastopoulos-LaPorte
equations (C.-W. Pei, "Macromodeling and Demonstration of the LT6600 Amplifier and Lowpass Filter", Appendix A,
equations A.1 to A.4) with R4 = Rb, R5 = Rfb, R6 = Rq, C3 = Cx, C4 = Ci and K = -1. With ideal OTAs the model
gives exactly those equations, and the tests in tests/test_model.py hold it to them. The switches Sin and Sfb add
their on-resistance to Rin and Rf, and the wiring capacitance of each level (the extracted core's among it) is
lumped at the nodes that it touches.

Every parameter comes from runs at the same corner, by the model bench of the filter run (python/grulow/
model_bench.py, a command bench of signoff/grulow.toml):

- Each OTA's gain is taken from its gates to its outputs in its place in the filter, with the loop broken at its
  gates as in the loops bench. A0 is the gain at 10 Hz, and the two poles are fitted to the magnitude and phase
  of the measured gain at 2.5 MHz, where the filter's poles sit (Design failures, section Model's second pole
  taken at the crossover). The unity-gain frequency is where the measured gain crosses one.
- Each OTA's input-referred noise density is the noise power of its own devices at its output, from a .noise run,
  over the gain from a differential source at its gates.
- Every rppd, cap_cmim and cparasitic geometry in the netlists that sign-off supplies is measured at the corner
  in a run of one instance of each, and the capacitors of the extraction are taken as written. The switches'
  on-resistance is measured at the summing nodes' level, with the gate drive of the operating point.
- The same command runs the whole filter's ac and .noise on the same netlists for the transistors' figures.

.. list-table:: Model against transistors (filter run, model bench; transistors with the extracted core)
   :header-rows: 1

   * - Corner
     - f3db model (MHz)
     - f3db transistors (MHz)
     - Error (%)
     - f3db, ideal OTAs (MHz)
     - Noise at 100 kHz, model / transistors (nV/rtHz)
     - Integrated noise, model / transistors (uV)
   * - tt_3v3_27c
     - 2.434
     - 2.447
     - 0.52
     - 2.397
     - 23.0 / 22.9
     - 51.0 / 49.4
   * - ss_3v0_125c
     - 1.990
     - 2.007
     - 0.82
     - 1.959
     - 28.8 / 28.7
     - 67.0 / 65.6
   * - ss_3v0_m40c
     - 2.013
     - 2.023
     - 0.45
     - 2.000
     - 20.5 / 20.4
     - 45.5 / 44.5
   * - ff_3v6_m40c
     - 3.010
     - 3.021
     - 0.36
     - 2.957
     - 18.9 / 18.8
     - 38.4 / 36.9
   * - ff_3v6_m40c_rhigh_clow
     - 2.475
     - 2.484
     - 0.37
     - 2.451
     - 20.1 / 20.0
     - 43.5 / 42.0
   * - ss_3v6_m40c
     - 2.017
     - 2.026
     - 0.43
     - 2.005
     - 20.4 / 20.4
     - 45.3 / 44.4

The model places the -3 dB frequency 0.36 to 0.82 % below the transistors', its noise at 100 kHz within 0.3 %
of theirs and its integrated noise 2.1 to 4.1 % above. The OTAs raise the cutoff by 0.6 to 1.8 % over ideal
amplifiers. They pull the input stage's real pole down by 2.9 to 4.8 % and the biquad's pair down by 0.4 to
1.0 %, and they raise the pair's Q from 1.14 to 1.17 to 1.20, which lifts the response near the cutoff. The
passive pole moves by less than 0.1 %. The model bench gives the two real poles in rising order. With ideal
OTAs the lower one is exactly the input stage's, Rf with Sfb against Cf, and the table names them so.

.. list-table:: Poles of the model (filter run, model bench, MHz)
   :header-rows: 1

   * - Corner
     - Input-stage pole, ideal / OTAs
     - Passive pole, ideal / OTAs
     - Pair, ideal / OTAs
     - Pair Q, ideal / OTAs
   * - tt_3v3_27c
     - 3.007 / 2.889
     - 3.079 / 3.080
     - 2.409 / 2.394
     - 1.14 / 1.19
   * - ss_3v0_125c
     - 2.422 / 2.306
     - 2.525 / 2.526
     - 1.980 / 1.961
     - 1.14 / 1.20
   * - ss_3v0_m40c
     - 2.489 / 2.409
     - 2.575 / 2.575
     - 2.016 / 2.003
     - 1.14 / 1.17
   * - ff_3v6_m40c
     - 3.754 / 3.628
     - 3.790 / 3.793
     - 2.957 / 2.945
     - 1.14 / 1.19
   * - ff_3v6_m40c_rhigh_clow
     - 3.086 / 2.997
     - 3.145 / 3.145
     - 2.459 / 2.447
     - 1.14 / 1.17
   * - ss_3v6_m40c
     - 2.517 / 2.437
     - 2.575 / 2.575
     - 2.016 / 2.003
     - 1.14 / 1.17

.. list-table:: OTA parameters in the model (filter run, model bench)
   :header-rows: 1

   * - Corner
     - ota_in A0 (dB), unity (MHz), GBW (MHz), second pole (MHz), noise at 100 kHz (nV/rtHz)
     - ota_bq A0 (dB), unity (MHz), GBW (MHz), second pole (MHz), noise at 100 kHz (nV/rtHz)
   * - tt_3v3_27c
     - 61.1, 62.6, 67.2, 28.5, 4.73
     - 72.0, 49.0, 333.4, 2.36, 5.08
   * - ss_3v0_125c
     - 59.3, 41.9, 45.6, 31.7, 6.14
     - 70.1, 35.0, 214.8, 2.14, 6.66
   * - ff_3v6_m40c
     - 61.9, 83.7, 93.9, 27.0, 3.77
     - 72.8, 61.5, 464.6, 2.56, 4.02

ota_bq's fitted second pole near 2.1 to 2.6 MHz and its large GBW describe its gain near the cutoff, with Ci,
Cx and Rfb around it. At tt_3v3_27c its gain falls by about 34 dB a decade from 2 to 10 MHz and more slowly
above, where its phase recovers, so the measured unity-gain frequency lies far below the GBW.

Noise breakdown
~~~~~~~~~~~~~~~

The model's share of the integrated output noise (10 kHz to 2.5 MHz) at tt_3v3_27c, from the filter run's model
bench, with a resistor group counting both sides:

.. list-table::
   :header-rows: 1

   * - Source
     - Share (%)
   * - ota_bq
     - 39.8
   * - Rq
     - 19.1
   * - Rfb
     - 9.5
   * - Rb
     - 9.4
   * - Rin with Sin
     - 6.7
   * - Rf with Sfb
     - 6.6
   * - ota_in
     - 5.8
   * - Ra
     - 3.2

The biquad's own OTA and resistors give 78 % of the noise, because their noise gain rises near the pole pair.
The model reads 51.0 uV against the transistors' 49.35 uV. At 100 kHz, in the noise testbench of the filter run
at tt_3v3_27c, ota_bq's input pair gives about 55 % of that OTA's noise and its loads the rest (11.0 and 9.0 %
of the output noise). The share at 2 MHz, about 70 % for the input pair, comes from a model-bench run with the
schematic core on the previous placement, and no record of this revision holds it.

Records outside CI
------------------

``make sweeps`` makes the records that CI has no time for, under build/sweeps/. It ran once on the sources of
this revision with JOBS=5, on a machine shared with CI runs, and took 43 minutes for these commands in turn:

#. ``signoff sim signoff/grulow.toml model --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c,ff_3v6_m40c_rhigh_clow --samples 0 -j 5 --out build/sweeps/model``,
   the model bench at the five locked corners, whose model magnitude and group delay from 10 kHz to 100 MHz
   are copied to build/sweeps/model_response_CORNER.csv. Its figures repeat those of the filter run's model
   bench.
#. ``python3 -m grulow.model_sweep --netlist build/sweeps/model/spec/model/tt_3v3_27c/cells.spice --header build/sweeps/model/spec/model/tt_3v3_27c/header.spice --out build/sweeps --jobs 5 --command "make sweeps"``,
   the model's -3 dB frequency from -40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V, with rppd and cmim
   together at typ, bcs and wcs and the transistors at tt. Each of the 306 points makes its own block runs at
   its supply, temperature and passives, in the netlists of the first command (extracted core).
#. ``signoff sim corners/sweeps.toml thd_sweep --corner tt_3v3_27c --samples 0 --at vdd=3.0 --at tone=200k,2meg --at level=0.4,0.6,0.8,1.0,1.2,1.4,1.6,1.8,2.0 -j 5 --out build/sweeps/thd``,
   the whole filter's THD on transistors with the extracted core, collected by ``python3 -m grulow.thd_record``
   into build/sweeps/thd_level.csv.

.. list-table:: Model -3 dB frequency over -40 to 125 C, transistors at tt (make sweeps, model)
   :header-rows: 1

   * - VDD (V)
     - Passives
     - Lowest (MHz, at C)
     - Highest (MHz, at C)
     - At 25 C (MHz)
   * - 3.0
     - typ
     - 2.421 (125)
     - 2.436 (-40)
     - 2.433
   * - 3.0
     - bcs
     - 3.009 (-40)
     - 3.015 (90)
     - 3.014
   * - 3.0
     - wcs
     - 1.991 (125)
     - 2.016 (-40)
     - 2.009
   * - 3.3
     - typ
     - 2.421 (125)
     - 2.438 (-40)
     - 2.435
   * - 3.3
     - bcs
     - 3.011 (-40)
     - 3.016 (80)
     - 3.015
   * - 3.3
     - wcs
     - 1.992 (125)
     - 2.017 (-40)
     - 2.010
   * - 3.6
     - typ
     - 2.421 (125)
     - 2.439 (-40)
     - 2.435
   * - 3.6
     - bcs
     - 3.011 (-40)
     - 3.016 (70)
     - 3.015
   * - 3.6
     - wcs
     - 1.992 (125)
     - 2.018 (-40)
     - 2.011

Over all 306 points the model gives 1.991 to 3.016 MHz, inside the 1.9 to 3.2 MHz window. The supply moves the
cutoff by 0.1 % at most, and the temperature by 0.2 % (bcs) to 1.3 % (wcs) over the range. The passive corners
move it by -17 % and +24 % at 25 C. At the locked corners the model reads 0.36 to 0.82 % below the transistors
(section Filter model), and their figures are marked on the plot below. They lie off the lines where the
corner's process or its mixed passives differ from the sweep's.

Up to 10 MHz the model's magnitude lies within 1.4 dB of the transistors' and its group delay within 8 ns at
every locked corner, and up to 3 MHz within 0.14 dB and 5 ns. The two part by more than 3 dB from 22 to 37 MHz,
because the transistors' response flattens towards -80 dB at 100 MHz through capacitive feedthrough, which the
model does not hold.

.. list-table:: THD against output level, tt_3v3_27c at 3.0 V (make sweeps, extracted core)
   :header-rows: 1

   * - Output (Vppd)
     - THD at 200 kHz (dBc)
     - THD at 2 MHz (dBc)
   * - 0.4
     - -132.5
     - -94.0
   * - 0.6
     - -126.0
     - -88.2
   * - 0.8
     - -121.3
     - -83.7
   * - 1.0
     - -117.6
     - -80.1
   * - 1.2
     - -114.7
     - -77.1
   * - 1.4
     - -112.3
     - -74.5
   * - 1.6
     - -110.2
     - -72.3
   * - 1.8
     - -108.6
     - -70.3
   * - 2.0
     - -107.2
     - -68.5

The output level is the measured fundamental. At 2 MHz the filter attenuates the tone by up to 0.05 % more than
the small-signal gain that sets the drive, so the level reads up to 0.001 Vppd below its target. Near 1.6 Vppd
the sweep agrees with the thd testbench of the filter run at tt_3v3_27c and 3.0 V, which reads -109.8 dBc at
1.652 Vppd and 200 kHz, and -71.8 dBc at 1.649 Vppd and 2 MHz.


Typical curves
--------------

.. figure:: magnitude.png
   :alt: magnitude response at the five locked corners

   Differential gain of the whole filter from 10 kHz to 100 MHz at the five locked corners, and the passband
   with each -3 dB point on a linear scale, from the ac records of the filter run (extracted core).

.. figure:: noise_density.png
   :alt: input-referred noise density

   Input-referred noise density from 10 kHz to 2.5 MHz at tt_3v3_27c and at ss_3v0_125c, the corner of the
   highest spot noise, from the noise records of the filter run (extracted core).

.. figure:: step_fit.png
   :alt: test-mode step on TOUT with the extractor's fit

   The test-mode step on TOUT at tt_3v3_27c, with the crossing times that the extractor uses and its fitted
   prototype (2.413 MHz against the ac cutoff of 2.447 MHz), from the step records of the filter run
   (extracted core).

.. figure:: thd_level.png
   :alt: THD against output level

   THD against output level at 200 kHz and 2 MHz at tt_3v3_27c with VDD at 3.0 V, from ``make sweeps``
   (extracted core).

.. figure:: f3db_temperature.png
   :alt: model -3 dB frequency against temperature

   The model's -3 dB frequency against temperature for each supply and passive corner, from ``make sweeps``,
   with the transistors' figures at the locked corners of the filter run as points (model, and extracted core
   for the points). The lines of the three supplies lie on top of each other.

.. figure:: model_response.png
   :alt: model magnitude and group delay against the transistors

   The model's magnitude and group delay at the five locked corners from ``make sweeps``, on the same axes as
   the transistors' curves from the filter run (model, and extracted core for the transistors).

.. figure:: slp_core_layout.png
   :alt: layout of the SLP core

   The drawn SLP core (574 by 626 um), plotted from build/layout/slp_core.gds by ``make plots``. The capacitor
   array with its ring of dummy units fills the upper part, and ota_bq lies below it.

Operation
---------

Power-up
~~~~~~~~

Grulow has no enable pin and no power-down mode. Its bias is set by the current into IREF, which an NMOS diode
takes and a cascoded PMOS mirror copies into 20 uA for each OTA. Both OTAs' common-mode loops act on the
second-stage current sources, so they pull the outputs to VOCM while the supply rises, even before the input
pairs conduct. VOCM follows VDD/2 through the internal divider and its 5 pF bypass, whose pole lies at 1.1 MHz.
The mode decoder runs from VDDL, so the switches' gates swing from VSS to VDDL.

The startup testbench applies IREF, VREF and the input common mode before the supply, holds TEST and STEP low,
and ramps VDD from 0 V in 1 us and in 100 us. A third start uses the 1 us ramp with the outputs of both stages
clamped at VDD - 0.2 V until the ramp ends. The start-up time runs from the end of the ramp until the output
common-mode error and the differential output together stay within 10 mV. In the filter run the slowest start
took 0.53 us (ss_3v0_125c), the 100 us ramp had settled before it ended at every corner, and the slowest of eight
mismatch samples took 0.49 us.

The chip testbench ramps VDD in 10 us, then runs normal mode, test mode with a step, and normal mode again at
tt_3v3_27c. In the filter run the 200 kHz gain from the input pins read 0.1535 dB both before and after test
mode. Ramps slower than 100 us, a supply that dips, and a power-up with TEST high have not been simulated.

Common mode and the VOCM pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both OTAs hold their outputs at VOCM. With the pin open, VOCM is VDD/2 from an rppd divider of 30 kohm source
resistance, bypassed inside by 5 pF to VSS. Every testbench sets the input common mode equal to VOCM, and other
input common modes have not been simulated. No testbench places capacitance on the pin. A larger bypass (15 pF)
once made VOCM lag a 1 us supply ramp and raised the drain-source stress at ss_3v6_m40c to 3.43 V (Design
failures, section Drain-source stress at the end of a fast ramp, slow and cold at 3.6 V), so added capacitance
on VOCM should be avoided where the supply can ramp fast.

VOCM can be driven from outside within 1.2 V to VDD - 1.2 V, with the input common mode moved to the same level.
Beyond that range the OTA inputs leave their common-mode range (Design review, case R6). The overdrive
testbench drives the pin through 100 ohm to both ends of the range at every corner, and in the filter run the
-3 dB frequency stayed within 2.006 to 3.019 MHz (rows f3db_vocm_low and f3db_vocm_high). The driving source
must sink or source the divider's current, which reached 22.5 uA at ff_3v6_m40c, where rppd is at its low
corner. In the crossings run (``make crossings``, recorded in Corner crossings, section VOCM overdrive), the func
and step testbenches at ss_3v0_m40c with VOCM at 1.2 V and at 1.8 V gave 56.8 dB between the 500 kHz and
10 MHz tones and a step cutoff error of 1.13 %. That run was made on the previous placement and has not been
repeated on this one.

Test mode
~~~~~~~~~

TEST and STEP are static pins at VDD logic levels, and a weak pull-down holds an open pin low. Each pin enters
the mode decoder through a series NMOS gated from VDDL.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - TEST
     - STEP
     - Mode
   * - low
     - any
     - Normal mode. Sin connects the inputs, Sstep and Sout are open, the ladder is off and TOUT is open.
   * - high
     - low
     - Test mode. Sin is open, the ladder's low tap drives the p side and its high tap the n side through
       Rstep, and Sout connects OUTP to TOUT.
   * - high
     - high
     - Test mode with the taps swapped. TOUT settles 0.275 V higher than with STEP low at tt_3v3_27c (filter
       run, step testbench).

The ladder divides VREF at 5/8 and 3/8, and the taps drive the summing nodes through the 2.25 kohm step
resistors. The current from the summing nodes lifts the taps to 0.795 V and 0.507 V at tt_3v3_27c, and to
0.787 to 0.804 V and 0.498 to 0.515 V over the corners (filter run, step testbench). Toggling STEP therefore
steps the differential input by about 0.58 V. In normal mode the foot switch is off and VREF draws 1.2 pA
(filter run, power testbench, tt_3v3_27c).

A tester uses the sequence that the step and chip testbenches simulate:

#. Power the filter with IREF and VREF applied and the tester load (10 pF in parallel with 1 Mohm) on TOUT.
#. Drive TEST high with STEP low. The chip testbench waits 10 us before the next step.
#. Drive STEP high. The step testbench uses a 10 ns edge and records TOUT from 5 us before the edge to 10 us
   after it.
#. Run the extractor on the record, with the time of the STEP edge.

The extractor needs Python 3 with numpy and runs from the project's root::

    PYTHONPATH=python python3 -m grulow.cutoff tout.txt --after 20e-6

The record is in ngspice's wrdata form with ``wr_vecnames`` and ``wr_singlescale`` set, a line of two names
followed by time in seconds and TOUT in volts. Time must increase from line to line. The step testbench's record
at tt_3v3_27c begins::

     time              v(tout)
     1.5000560000e-05  1.5070213870e+00

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Argument
     - Meaning
   * - ``record``
     - The TOUT record
   * - ``--after SECONDS``
     - Time of the STEP edge in the record's time base. Earlier samples are ignored.
   * - ``--after-file PATH``
     - A file that holds that time, as a bare number or a line ``name = number``
   * - ``--reference-mhz F``
     - A cutoff in MHz to compare the estimate with
   * - ``--reference-file PATH``
     - A file that holds that cutoff, in the same forms as ``--after-file``

The extractor prints ``fc_step_mhz``, and ``fc_err_pct`` as well when a reference is given, and exits with 0. The
first sample at or after the edge gives the initial level and the mean of the last 10 % of the record the final
level. Between them the record is normalised, and its crossing times at 10 to 90 % in steps of 10 % are fitted by
least squares to those of the filter's ideal prototype (real poles at 1.183 and 1.263 and a pair at 0.981 with
Q = 1.19, relative to the -3 dB frequency). The time scale of the fit gives the cutoff, and its offset absorbs
the switching delay. The extractor writes a message to standard error and exits with 1 for a record that is
missing, empty, garbled or not increasing in time, one with fewer than 20 samples in all or after the edge, a step
below 1 mV, an edge whose last 10 % moves by more than 1 % of the step, and an edge whose worst crossing misses
the prototype by more than 4 % of the 10 to 90 % time.

The sign-off step testbench runs the extractor with the normal-mode ac cutoff of the same circuit and corner as
its reference. In the filter run the estimate read 0.80 to 1.47 % below the ac cutoff at every corner, for
example 2.413 MHz against 2.447 MHz at tt_3v3_27c.

Gate stress at 3.6 V
~~~~~~~~~~~~~~~~~~~~

The SG13G2 Process Specification, Rev. 1.2 (sections 2.4 and 2.5) rates HV transistors at 3.3 V of VGS, at
27 C and for gate lengths of at least 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS). Every transistor of the IP is at
least that long, the switches, the polarity gates, the ladder's foot switch and the mode decoder included. The
stress testbench reads each device's length and type as simulated, and the row device_length counts the devices
below their rated length, which must be none.

The gates of the switches Sin, Sfb, Sstep and Sout swing between VSS and VDDL, and the PMOS body is tied to VDD.
A conducting PMOS therefore has up to the full supply, 3.6 V at the top of the range, from gate to body. In
inversion, though, the gate faces the channel, not the body, and the channel sits at the potential of the
switched node. The oxide then carries the voltage from gate to channel, which lies between VGS and VGD, and the
body's difference to the channel falls across the junction below it. The stress testbench reads VGS, VGD and VDS
of every transistor, at both modes' operating points and through a 1 us supply ramp, and the rows stress and
stress_125c hold the largest of them to 3.3 V at every corner, at the corner's own temperature and at 125 C.
The 3.6 V corners read 3.24 V, which is VDDL (0.9 VDD) across a mode-decoder transistor or across the
gate of the off copy of Sout, whose gate sits at VDDL and its far side at VSS.
