Grulow datasheet
================

Grulow is a fully differential fourth-order active-RC lowpass that protects the ADC input of a sensor and
data-acquisition chip from aliasing. It passes its band at unity gain in one of two ranges, which the static pin
RANGE selects. In the 2.5 MHz range (RANGE low) the -3 dB frequency must stay within 1.9 to 3.2 MHz at every
corner without trim, and 10 MHz must be attenuated by at least 35 dB. In the 10 MHz range (RANGE high) the
-3 dB frequency must stay within 7.6 to 12.8 MHz, and 40 MHz must be attenuated by at least 35 dB. The model
centres the ranges on 2.45 MHz and 9.86 MHz at the typical corner. The filter runs from one supply of 3.0 to
3.6 V over -40 to 125 C on IHP SG13G2, and every transistor is sg13_hv, every resistor rppd and every capacitor
cap_cmim. A production test mode, selected by static pins, replaces the input with a differential step and routes
OUTP to a test pin, and a Python extractor turns the recorded step into a cutoff estimate in either range.

The filter follows the Sevastopoulos-LaPorte structure. An inverting input stage sets the gain by Rf/Rin and
places the first real pole with Cf across Rf. A passive section (Ra on each side, Ca across the two sides) places
the second real pole, and a differential SLP biquad places the complex pair. In the biquad, Cx returns each E1 node
to the opposite output, which gives K = -1 without a buffer amplifier (C.-W. Pei, "Macromodeling and
Demonstration of the LT6600 Amplifier and Lowpass Filter", Appendix A.4). Both amplifiers are two-stage fully
differential Miller OTAs whose common-mode loop acts on the second-stage current sources.

The two ranges share every resistor and both amplifiers. Each filter capacitor (Cf, Ca, Ci and Cx) is an
always-connected part of about a quarter of its value, which alone sets the 10 MHz range, and a bank that a bank
switch connects in the 2.5 MHz range. In the 10 MHz range the bank switches are open, a small hold switch shorts
each bank across its own plates, and the bias doubles the current into each OTA.

::

                     +--------------------- input_stage ---------------------+              +--------------- slp_core ----------------+
     INP o--50R--+---+ Rin -- Sin --+-- ota_in --+-- Rf + Sfb || Cf (+ bank)  +--- Ra ---+---+ Rb -- e1 -- Rq -- ota_bq                  +--+--o OUTP
     INN o--50R--+---+ Rin -- Sin --+            +-- Rf + Sfb || Cf (+ bank)  +--- Ra ---+   | Rb -- e1 -- Rq --   Ci, Rfb, Cx (K=-1)     +--+--o OUTN
                     |  Rstep -- Sstep (test) --+                            |          Ca (+ bank)     Ci and Cx with their banks     |
                     +-------------------------------------------------------+          across the sides                              Sout
     VREF o-- step_ladder -- NMOS polarity gates --> Rstep                                                                                +--o TOUT
     TEST, STEP, RANGE o-- mode_decoder (VDDL = 0.9 VDD) --> TM, TMB, SP, SPB, RG, RGB
     IREF o-- bias (x2 in the 10 MHz range) --> ota_in, ota_bq              VOCM o-- divider (VDD/2)

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - grulow
     - The top level. It holds the blocks below, Ra, Ca with its bank, the Ca bank and hold switches, the four
       NMOS polarity gates, Sout, and an off copy of Sout that gives OUTN the same junction load as OUTP.
   * - input_stage
     - ota_in with Rin, Rf, Cf with its bank, the Cf bank and hold switches, the input switches Sin, the
       feedback switches Sfb (always on, matched to Sin), and the step resistors Rstep with their switches
       Sstep.
   * - slp_core
     - ota_bq with Rb, Rq, Rfb, Ci and Cx with their banks, and the Ci and Cx bank and hold switches. This is
       the one block drawn in layout so far.
   * - ota_in, ota_bq
     - One OTA topology in two sizings, with a PMOS input pair, an NMOS second stage, Miller compensation and
       a resistive common-mode sense.
   * - bias
     - The IREF mirror, which gives each OTA 20 uA in the 2.5 MHz range and 40 uA in the 10 MHz range, and the
       VOCM divider with its 5 pF bypass to VSS.
   * - mode_decoder
     - The local rail VDDL (an rppd divider at 0.9 VDD), the pin inputs with their pull-downs and hysteresis,
       the inverters that drive TM, TMB, SP and SPB from VDDL, and the drivers of RG and RGB, which run from a
       second divider at 0.9 VDD (the bank rail).
   * - tgate
     - One transmission gate. Its NMOS body is at VSS and its PMOS body at VDD.
   * - step_ladder
     - A 750 ohm rppd ladder from VREF with taps at 5/8 and 3/8, and an NMOS foot switch that is on only in
       test mode.

Element values
--------------

The element values of one side are listed below. The resistors of the core are unit strips of 449.8 ohm and
its capacitors units of 1.1991 pF (28.22 um squares). The capacitances are those that the filter run's model
bench measured at tt_3v3_27c for the drawn geometries (section Filter model).

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Element
     - 2.5 MHz range
     - 10 MHz range
     - Role
   * - Rin
     - 2203 ohm
     - 2203 ohm
     - Input resistor, 47 ohm below Rf, which splits the 50 ohm source between the gain from the source and
       the gain from the pins. Rin, Rf and Rstep are 6 um wide strips, whose ratio mismatch sets the
       common-mode and supply rejection (Offset, rejection and overload).
   * - Rf
     - 2250 ohm
     - 2250 ohm
     - Feedback resistor of the input stage
   * - Cf
     - 22.47 pF
     - 5.56 pF
     - Feedback capacitor of the input stage, which places the first real pole. A 60.82 um square is always
       connected, and a 106.12 um square bank is added in the 2.5 MHz range.
   * - Rstep
     - 2.25 kohm
     - 2.25 kohm
     - Step resistor of the test mode, equal to Rf for a step gain of one
   * - Ra
     - 900 ohm
     - 900 ohm
     - Resistor of the passive section
   * - Ca
     - 82.41 pF across the two sides
     - 20.39 pF across the two sides
     - Capacitor of the passive section, which places the second real pole. Two antiparallel 82.38 um halves
       are always connected. The bank is two 143.73 um halves, each switched at the opposite side from the
       other, so an open half hangs from neither side alone.
   * - Rb, Rq, Rfb
     - 2, 1 and 4 units (0.90, 0.45 and 1.80 kohm)
     - as in the 2.5 MHz range
     - Biquad resistors R4, R6 and R5, with Rfb = Ra + Rb for unity gain
   * - Ci
     - 46 units (55.16 pF)
     - 12 units (14.39 pF)
     - Biquad capacitor C4, 12 units always connected and a bank of 34
   * - Cx
     - 54 units (64.75 pF)
     - 14 units (16.79 pF)
     - Biquad capacitor C3, which returns to the opposite output, 14 units always connected and a bank of 40

Each bank lies in series with its bank switch, an NMOS and a PMOS in parallel, whose drains face the amplifier's
node. The bank switches are closed in the 2.5 MHz range and open in the 10 MHz range. A hold switch (a 10 um NMOS
and a 30 um PMOS in parallel, 0.3 to 1.0 kohm over the corners) closes in the 10 MHz range and shorts the open bank
across its own plates, so it carries no charge into the next change of range. The NMOS gates take RGB and the PMOS
gates RG. The gates of the core's bank switches, both polarities, each take their signal through their own 200 kohm
resistor, so above about 100 kHz each gate follows its channel and keeps the channel's gate capacitance off the
amplifier's nodes near the loops' crossover (Design failures, section Bank gate resistors on both switch
polarities). The Cf and Ca bank switches have the resistor on their NMOS gates only, and their PMOS gates take RG
directly.

.. list-table::
   :header-rows: 1
   :widths: 10 26 18 16 30

   * - Bank
     - Bank switch, NMOS and PMOS (W/L in um)
     - Gate resistors
     - On-resistance limit
     - Node on the switch's drain
   * - Cf
     - 420/0.6 and 1200/0.5
     - NMOS only
     - 26 ohm
     - summing node
   * - Ca
     - 690/0.6 and 1980/0.5, each half
     - NMOS only
     - 17 ohm
     - the other side's passive node
   * - Ci
     - 1050/0.6 and 3000/0.5
     - NMOS and PMOS
     - 10.5 ohm
     - virtual ground
   * - Cx
     - 840/0.6 and 2400/0.5
     - NMOS and PMOS
     - 13 ohm
     - e1

The on-resistance limits (rows ron_cf_bank, ron_ca_bank, ron_ci_bank and ron_cx_bank) are the budgets that
the model set for each switch at the slow corners, where the on-resistance is highest. The rows bank_f3db_shift
and bank_q_shift check the switches' effect itself, on the 2.5 MHz range's cutoff and pair Q against the same
filter with ideal switches.

Each range was centred on its own by the model (``make centring``, python/grulow/centring.py), each target
corrected by the model's error against the transistors at tt_3v3_27c. The always-connected parts of Cf and Ca
were scaled first for the 10 MHz range's centre, 9.86 MHz (the geometric middle of 7.6 and 12.8 MHz), and
their banks then for 2.45 MHz. The always-connected counts of Ci and Cx were chosen among even counts near a
quarter of each group, by the model's peaking and its attenuation at 40 MHz. In the filter run the -3 dB
frequency at tt_3v3_27c reads 2.448 MHz and 9.852 MHz (extracted core).

In the filter run's model bench at tt_3v3_27c, the model places the real poles at 1.20 and 1.27 times its own
-3 dB frequency and the pair at 0.96 times it with a Q of 1.21 in the 2.5 MHz range. In the 10 MHz range it
places them at 1.14 and 1.29 and the pair at 0.92 with a Q of 1.32. The prototypes that the step extractor fits
(python/grulow/prototype.py) hold real poles at 1.183 and 1.263 and a pair at 0.981 with Q = 1.19 for the
2.5 MHz range, and real poles at 1.100 and 1.291 and a pair at 0.954 with Q = 1.26 for the 10 MHz range. The
placement before the present one had real poles at 0.903 and 1.023 and a pair at 0.940 with Q = 1.60. The change
was made before the 10 MHz range was added, and in the model's search it lowered the MIM of Ci, Cx, Cf and Ca
of both sides from 291,401 to 247,046 um2 and held ota_in's peak output current at full scale to the previous
design's (Design failures, section Fifth attempt: the placement constrained and adopted). By the sizes in the
cells of this revision, those capacitors take 244,100 um2.

Layout
------

The SLP core (574 by 788 um) places Ci and Cx of both sides, banks included, in one common-centroid array of 16
by 13 units of 1.19 pF, with eight inner dummies and a ring of dummy units. The always-connected units are spread
from the centre to the outer columns. The layout script refuses a map that a half turn does not carry onto itself
group by group, so the centroids of the eight groups (the always-connected part and the bank of Ci and of Cx on
each side) coincide. The bottom plates of Ci and Cx are on the virtual grounds, e1 and the banks' switch nodes
(Design review, case N4). The bottom-plate column lines run on metal2, three levels below the plates, with a via
stack at each unit of their own net. On metal4, where they ran before, they passed under the other group's
units and coupled Ci's nets to Cx's by about 1.2 pF a side (Design failures, section Bottom-plate lines under
the other group's units). Below the array and its buses, the
bank and hold switches stand in two rows, each with its gate resistors below it. The upper row holds the Ci bank
switches, and the lower one the Cx bank switches and the hold switches of both banks. Rb, Rq and Rfb follow in one
interdigitated row of 0.45 kohm strips, and ota_bq lies at the bottom. ota_bq's first-stage midpoint resistors
are 200 kohm, down from 490 kohm, so that its load gates follow a fast supply ramp (Design failures, section
Outputs held at VSS at the end of the supply ramp).

In the core run (``signoff run signoff/slp_core.toml``, part of ``make signoff``) the core's LVS matches with 75
devices and 10 ports, its extraction adds 14.43 pF of wiring capacitance, and the project's own script for LU.b
and the wide-metal spacing rules counts no violation, nor does the kit's antenna deck. The kit's DRC deck in that
run reports one recommended rule, MIM.gR, because the core holds 216,211 um2 of MIM against the 174,800 um2
recommended for a whole chip. The cells of the other blocks hold about 124,000 um2 more by their drawn sizes
(Cf and Ca with their banks, the VOCM bypass, the VDDL and bank-rail capacitors and ota_in's capacitors), so the
chip's MIM budget must be agreed before the filter is placed (Design failures, section MIM area above the kit's
recommended total for a chip). The rule stands unmet on the pending list. The other blocks have no layout yet.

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
     - Common mode at VOCM, 1.6 Vppd differential at full scale, driven from 50 ohm per side. 4.47 kohm
       differential at tt_3v3_27c, 3.97 to 5.05 kohm over the corners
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
   * - RANGE
     - input
     - VSS or VDD, open reads low
     - 10 MHz range when high, 2.5 MHz range when low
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

The figures come from runs on the sources of this revision. ``make signoff`` runs the core run
(``signoff run signoff/slp_core.toml``) and then the filter run (``signoff run signoff/grulow.toml``), whose
records are spec/table.md and spec/values.csv under build/signoff/slp_core/ and build/signoff/grulow/. The new rows of the load and sampling benches, and the rows compared with the filter run of d0a9ccf (the
start-up rows, the distortion rows, ota_bq's differential margins in normal and test mode, the normal-mode margins
at tt_3v3_27c, the four margins, the second-stage current and the power over mismatch, the offsets and the 10 kHz
rejections over mismatch, and the overload), are read from the filter run that ``bash .ci/run`` made in a clean
clone of commit 4bab8b4, whose circuits and configurations this commit keeps, and whose benches differ from
this commit's only in the nodes that they save; the compared rows read the
same figures in both runs. The other figures in the tables were written from the filter run of d0a9ccf: their
decks and netlists are the same in both, and they were not compared one by one. The core run quoted is that of the clean clone of 4bab8b4.

The core run ended in SIGNOFF OPEN, with its one failure, the kit's recommended rule MIM.gR, on the pending list.
The filter run ended in SIGNOFF OPEN. It failed the rows pm_bq_dm_10m, stage_thd_10m, pm_load, pm_load_10m,
kick_rc and kick_rc_10m, which stand unmet on the pending list, and it missed the stretch row noise_int, which
gates nothing.

In the filter run the SLP core is its drawn layout, extracted by Magic with
capacitance only and read with the parallel fingers of each device merged. Every other block is simulated from
its schematic with junction areas and estimated wire loads. The source column calls this the extracted core.
Sign-off's own tables mark these rows as judged on the schematic, but their notes list the blocks that were
simulated from their schematics, and the SLP core is not among them. In the core run the core's unmerged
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
last during a fast supply ramp. The core run covers the five locked corners only. Rows marked "specification" in
the last column are locked with the Grulow specification (signoff/grulow.limits.toml). Rows marked "project" are
the project's own, in signoff/grulow.toml and signoff/slp_core.toml, and every row of the 10 MHz range is among
them.

2.5 MHz range
~~~~~~~~~~~~~

.. list-table:: RANGE low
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
     - 2.448
     - 2.004 (ss_3v0_125c), 3.021 (ff_3v6_m40c)
     - filter run, extracted core
     - specification
   * - ``f3db_mismatch``
     - -3 dB frequency, 20 samples
     - 1.9 to 3.2 MHz
     -
     - 2.419 (sample 11), 2.446 (sample 4)
     - filter run, extracted core
     - specification
   * - ``f3db_vocm_low``
     - -3 dB frequency, VOCM driven to 1.2 V through 100 ohm
     - 1.9 to 3.2 MHz
     - 2.477
     - 2.016 (ss_3v0_125c), 3.062 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``f3db_vocm_high``
     - -3 dB frequency, VOCM driven to VDD - 1.2 V through 100 ohm
     - 1.9 to 3.2 MHz
     - 2.453
     - 2.011 (ss_3v0_125c), 3.024 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``model_f3db``
     - -3 dB frequency of the model against the transistors, magnitude of the error
     - at most 5 %
     - 1.52
     - 1.95 (ff_3v6_m40c_rhigh_clow)
     - filter run, model against the extracted core
     - specification
   * - ``bank_f3db_shift``
     - Shift of the -3 dB frequency by the bank switches, against ideal switches
     - at most 1 %
     - 0.49
     - 0.85 (ss_3v0_m40c)
     - filter run, model
     - project
   * - ``bank_q_shift``
     - Shift of the pair Q by the bank switches, against ideal switches
     - at most 2 %
     - 0.37
     - 0.64 (ss_3v0_125c)
     - filter run, model
     - project
   * - ``f0``
     - Pole-pair frequency of the biquad alone, core inputs to outputs
     - 2.093 to 3.523 MHz
     - 2.763
     - 2.261 (ss_3v0_125c), 3.389 (ff_3v6_m40c)
     - core run, extracted core alone
     - project
   * - ``passband``
     - Gain at 10 kHz from the 50 ohm source
     - -0.1 to 0.1 dB
     - -0.042
     - -0.060 (ss_3v0_125c), -0.023 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``atten_10m``
     - Attenuation at 10 MHz relative to the passband gain
     - at least 35 dB
     - 46.1
     - 39.1 (ff_3v6_m40c)
     - filter run, extracted core
     - specification
   * - ``function``
     - Transient, 500 kHz tone against a 10 MHz tone of the same input level
     - at least 35 dB
     - 46.2
     - 39.2 (ff_3v6_m40c)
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
     - 23.0
     - 28.8 (ss_3v0_125c)
     - filter run, extracted core
     - specification
   * - ``noise_int``
     - Integrated output noise, 10 kHz to 2.5 MHz, tt_3v3_27c only, stretch row
     - at most 50 uV
     - 50.95, unmet
     -
     - filter run, extracted core
     - specification
   * - ``thd``
     - THD of a 1.6 Vppd 200 kHz output, VDD at 3.0 V at every corner
     - at most -60 dBc
     - -82.5
     - -71.9 (ss_3v0_m40c and ss_3v6_m40c at 3.0 V)
     - filter run, extracted core
     - specification
   * - ``thd_mismatch``
     - THD as above, 8 samples at 3.0 V
     - at most -60 dBc
     -
     - -81.3 (sample 5)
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
     - 1.650
     - 1.650 (ff_3v6_m40c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``thd_2m``
     - THD of the full-scale 2 MHz run, VDD at 3.0 V
     - at most -60 dBc
     - -71.6
     - -67.2 (ss_3v0_125c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``stage_thd``
     - THD at the input stage's output (stage_p - stage_n) for a 1.6 Vppd input at 3 MHz
     - at most -60 dBc
     - -65.1
     - -64.1 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``pm_in_dm``
     - Phase margin of ota_in, differential loop
     - at least 55 deg
     - 73.3
     - 69.6 (ff_3v6_m40c)
     - filter run, extracted core
     - specification
   * - ``pm_in_cm``
     - Phase margin of ota_in, common-mode loop
     - at least 55 deg
     - 124.7
     - 122.8 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_bq_dm``
     - Phase margin of ota_bq, differential loop
     - at least 55 deg
     - 67.5
     - 57.9 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_bq_cm``
     - Phase margin of ota_bq, common-mode loop
     - at least 55 deg
     - 66.6
     - 64.6 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - specification
   * - ``pm_in_dm_test``
     - As pm_in_dm, in test mode
     - at least 55 deg
     - 77.7
     - 69.6 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_in_cm_test``
     - As pm_in_cm, in test mode
     - at least 55 deg
     - 128.7
     - 127.5 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_bq_dm_test``
     - As pm_bq_dm, in test mode
     - at least 55 deg
     - 65.6
     - 56.8 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_bq_cm_test``
     - As pm_bq_cm, in test mode
     - at least 55 deg
     - 68.5
     - 66.3 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``pm_in_dm_mismatch``
     - As pm_in_dm, 8 samples
     - at least 55 deg
     -
     - 73.3 (sample 1)
     - filter run, extracted core
     - project
   * - ``pm_in_cm_mismatch``
     - As pm_in_cm, 8 samples
     - at least 55 deg
     -
     - 124.2 (sample 3)
     - filter run, extracted core
     - project
   * - ``pm_bq_dm_mismatch``
     - As pm_bq_dm, 8 samples
     - at least 55 deg
     -
     - 66.7 (sample 6)
     - filter run, extracted core
     - project
   * - ``pm_bq_cm_mismatch``
     - As pm_bq_cm, 8 samples
     - at least 55 deg
     -
     - 66.6 (sample 2)
     - filter run, extracted core
     - project
   * - ``stage2_bq``
     - Second-stage current of ota_bq, one side
     - at least 0.7 mA
     - 1.000
     - 0.976 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``stage2_bq_mismatch``
     - As stage2_bq, 8 samples
     - at least 0.7 mA
     -
     - 0.969 (sample 3)
     - filter run, extracted core
     - project
   * - ``step_cutoff``
     - Cutoff from the test-mode step against the normal-mode ac cutoff, magnitude of the error
     - at most 8 %
     - 1.49
     - 1.59 (ff_3v6_m40c)
     - filter run, extracted core and extractor
     - specification
   * - ``power``
     - Supply power at 3.3 V, normal mode, no signal, tt_3v3_27c only
     - at most 16 mW
     - 15.45
     -
     - filter run, extracted core
     - specification
   * - ``power_mismatch``
     - As power, 8 samples
     - at most 16 mW
     -
     - 15.80 (sample 6)
     - filter run, extracted core
     - project
   * - ``startup``
     - Time from the end of the supply ramp to outputs settled within 1 mV, worst of three starts
     - at most 20 us
     - 0.93
     - 1.41 (ss_3v0_m40c)
     - filter run, extracted core
     - specification
   * - ``startup_mismatch``
     - As startup, 8 samples
     - at most 20 us
     -
     - 0.97 (sample 1)
     - filter run, extracted core
     - project
   * - ``ron_cf_bank``
     - On-resistance of the Cf bank switch at the summing node's level
     - at most 26 ohm
     - 13.6
     - 25.7 (ss_3v0_m40c)
     - filter run, schematic switches
     - project
   * - ``ron_ca_bank``
     - On-resistance of the Ca bank switch at the passive node's level
     - at most 17 ohm
     - 8.3
     - 15.6 (ss_3v0_m40c)
     - filter run, schematic switches
     - project
   * - ``ron_ci_bank``
     - On-resistance of the Ci bank switch at the level of ota_bq's inputs
     - at most 10.5 ohm
     - 5.4
     - 10.3 (ss_3v0_m40c)
     - filter run, schematic switches
     - project
   * - ``ron_cx_bank``
     - On-resistance of the Cx bank switch at the level of e1
     - at most 13 ohm
     - 6.8
     - 12.9 (ss_3v0_m40c)
     - filter run, schematic switches
     - project

10 MHz range
~~~~~~~~~~~~

.. list-table:: RANGE high
   :header-rows: 1
   :widths: 17 25 11 9 18 12 8

   * - Row
     - Condition
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - Set by
   * - ``f3db_10m``
     - -3 dB frequency, untrimmed
     - 7.6 to 12.8 MHz
     - 9.852
     - 8.075 (ss_3v0_m40c), 12.171 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``f3db_10m_mismatch``
     - -3 dB frequency, 20 samples
     - 7.6 to 12.8 MHz
     -
     - 9.739 (sample 11), 9.840 (sample 4)
     - filter run, extracted core
     - project
   * - ``f3db_vocm_low_10m``
     - -3 dB frequency, VOCM driven to 1.2 V through 100 ohm
     - 7.6 to 12.8 MHz
     - 9.786
     - 8.042 (ss_3v0_m40c), 12.077 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``f3db_vocm_high_10m``
     - -3 dB frequency, VOCM driven to VDD - 1.2 V through 100 ohm
     - 7.6 to 12.8 MHz
     - 9.833
     - 8.073 (ss_3v6_m40c), 12.141 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``model_f3db_10m``
     - -3 dB frequency of the model against the transistors, magnitude of the error
     - at most 5 %
     - 0.11
     - 0.91 (ff_3v6_m40c_rhigh_clow)
     - filter run, model against the extracted core
     - project
   * - ``f0_10m``
     - Pole-pair frequency of the biquad alone, core inputs to outputs
     - 7.804 to 13.142 MHz
     - 9.851
     - 8.033 (ss_3v0_125c), 12.057 (ff_3v6_m40c)
     - core run, extracted core alone
     - project
   * - ``passband_10m``
     - Gain at 40 kHz from the 50 ohm source
     - -0.1 to 0.1 dB
     - -0.032
     - -0.049 (ss_3v0_125c), -0.015 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``peak_10m``
     - Largest gain below the -3 dB frequency above the gain at 40 kHz
     - at most 1 dB
     - 0.85
     - 0.94 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``atten_40m``
     - Attenuation at 40 MHz relative to the passband gain
     - at least 35 dB
     - 48.6
     - 41.2 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``noise_400k``
     - Differential input-referred noise at 400 kHz, source excluded
     - at most 30 nV/rtHz
     - 20.8
     - 25.8 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``thd_800k``
     - THD of a 1.6 Vppd 800 kHz output, VDD at 3.0 V at every corner
     - at most -60 dBc
     - -101.9
     - -92.3 (ss_3v0_125c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``thd_800k_level``
     - Output level of the 800 kHz THD run, VDD at 3.0 V
     - at least 1.6 Vppd
     - 1.657
     - 1.656 (ss_3v0_125c at 3.0 V)
     - filter run, extracted core
     - project
   * - ``stage_thd_10m``
     - THD at the input stage's output for a 1.6 Vppd input at 12 MHz
     - at most -60 dBc
     - -54.7, unmet
     - -53.8 (ss_3v0_125c), unmet at every corner
     - filter run, extracted core
     - project
   * - ``pm_in_dm_10m``
     - Phase margin of ota_in, differential loop
     - at least 55 deg
     - 93.6
     - 91.2 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``pm_in_cm_10m``
     - Phase margin of ota_in, common-mode loop
     - at least 55 deg
     - 126.8
     - 125.6 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``pm_bq_dm_10m``
     - Phase margin of ota_bq, differential loop
     - at least 55 deg
     - 62.1
     - 52.3 (ff_3v6_m40c_rhigh_clow), 53.1 (ss_3v6_m40c), 53.8 (ss_3v0_m40c), unmet
     - filter run, extracted core
     - project
   * - ``pm_bq_cm_10m``
     - Phase margin of ota_bq, common-mode loop
     - at least 55 deg
     - 60.1
     - 58.5 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_in_dm_test_10m``
     - As pm_in_dm_10m, in test mode
     - at least 55 deg
     - 93.8
     - 72.1 (ss_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``pm_in_cm_test_10m``
     - As pm_in_cm_10m, in test mode
     - at least 55 deg
     - 128.5
     - 127.6 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``pm_bq_dm_test_10m``
     - As pm_bq_dm_10m, in test mode
     - at least 55 deg
     - 64.1
     - 55.5 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core
     - project
   * - ``pm_bq_cm_test_10m``
     - As pm_bq_cm_10m, in test mode
     - at least 55 deg
     - 65.1
     - 63.2 (ff_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``step_cutoff_10m``
     - Cutoff from the test-mode step against the normal-mode ac cutoff, 10 ns STEP edge, magnitude of the
       error
     - at most 8 %
     - 0.44
     - 0.70 (ff_3v6_m40c_rhigh_clow)
     - filter run, extracted core and extractor
     - project
   * - ``power_10m``
     - Supply power at 3.3 V, normal mode, no signal, tt_3v3_27c only
     - at most 32 mW
     - 29.76
     -
     - filter run, extracted core
     - project
   * - ``startup_10m``
     - As startup, powered up with RANGE high
     - at most 20 us
     - 0.44
     - 0.56 (ss_3v0_m40c)
     - filter run, extracted core
     - project

Switches, range changes and stress
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Both ranges
   :header-rows: 1
   :widths: 17 25 11 9 18 12 8

   * - Row
     - Condition
     - Limit
     - Typical
     - Worst (corner)
     - Source
     - Set by
   * - ``range_change``
     - Time from each RANGE edge until both outputs, differential and common mode, stay within 1 mV of their
       final values, two edges in normal mode and two in test mode
     - at most 20 us
     - 1.59
     - 1.82 (ss_3v0_m40c)
     - filter run, extracted core
     - project
   * - ``range_rg_normal``, ``range_rg_test``
     - RG edges for the two RANGE edges in normal mode, and for the two in test mode
     - 2 each
     - 2, 2
     - 2, 2 at every corner
     - filter run, schematic mode decoder
     - project
   * - ``range_tm``
     - TM edges for the one TEST edge among the four RANGE edges
     - 1
     - 1
     - 1 at every corner
     - filter run, schematic mode decoder
     - project
   * - ``range_vddl``
     - Dip of VDDL at the RANGE edges
     - at most 300 mV
     - 101.8
     - 158.2 (ff_3v6_m40c_rhigh_clow)
     - filter run, schematic mode decoder
     - project
   * - ``ron_sin``, ``ron_sfb``
     - On-resistance of Sin and of Sfb, normal mode, RANGE low, at the summing node's level
     - at most 60 ohm
     - 27.2
     - 51.5 (ss_3v0_m40c)
     - filter run, schematic switches
     - project
   * - ``ron_sstep``
     - On-resistance of Sstep, test mode, RANGE low, at the summing node's level
     - at most 60 ohm
     - 19.7
     - 38.7 (ss_3v0_125c)
     - filter run, schematic switches
     - project
   * - ``ron_sout``
     - On-resistance of Sout, test mode, RANGE low, at the level of OUTP
     - at most 200 ohm
     - 27.6
     - 47.8 (ss_3v0_125c)
     - filter run, schematic switches
     - project
   * - ``level_summing``
     - Summing nodes against VOCM in the switches testbench, normal mode, RANGE low
     - at most 100 mV
     - 2.7
     - 4.5 (ss_3v0_125c)
     - filter run, extracted core
     - project
   * - ``level_tm``, ``level_tmb``
     - TM and TMB against their rails (VSS or VDDL) in the switches testbench, both modes
     - at most 100 mV
     - below 0.001
     - 0.0002 (tt_3v3_27c) and 0.0006 (ss_3v0_125c)
     - filter run, schematic mode decoder
     - project
   * - ``stress``
     - Largest abs(VGS), abs(VGD) or abs(VDS) of any MOS in either range, at both modes' operating points and
       during a 1 us supply ramp
     - at most 3.3 V
     - 2.97
     - 3.24 (ff_3v6_m40c, ff_3v6_m40c_rhigh_clow, ss_3v6_m40c)
     - filter run, extracted core
     - project
   * - ``stress_125c``
     - As stress, every corner at 125 C
     - at most 3.3 V
     - 3.00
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
   * - ``antenna``
     - Violations of the kit's KLayout antenna deck on the drawn core
     - none
     - 0
     -
     - core run, drawn core
     - project

Offset, rejection and overload
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the rejection and overload testbenches of the filter run, with the core extracted.
Without mismatch the two sides are equal, so the corners give the systematic part alone (an offset below
0.001 mV, rejections at 10 kHz above 115 dB). The mismatch of the 20 samples at tt_3v3_27c sets every figure of the
differential output, and for those the typical column is the median of the samples (the standard deviation for
the offset) and the worst column the worst sample. Figures of the common-mode output and of the overload are
typical at tt_3v3_27c and worst over the six corners. The supply ripple is applied to VDD alone, with the inputs'
common mode held at VDD/2 free of ripple. A driven VOCM is VDD/2 free of ripple through 100 ohm, as an ADC's
common-mode reference would give it.

.. list-table:: Both ranges, normal mode
   :header-rows: 1
   :widths: 22 24 10 10 16 10 8

   * - Parameter
     - Condition
     - Limit
     - Typical
     - Worst
     - Range
     - Row
   * - Differential output offset, from a settled transient
     - Either VOCM source
     - at most 10 mV
     - 2.68, 2.94 (sigma)
     - 6.55, 7.20 (sample 6)
     - 2.5, 10 MHz
     - ``offset``, ``offset_10m`` and their ``_mismatch`` rows
   * - Supply to differential output, internal divider
     - 10 kHz
     - at least 50 dB
     - 69.8, 69.0
     - 59.6, 59.6 (sample 6)
     - 2.5, 10 MHz
     - ``psrr_10k``, ``psrr_10k_10m`` and their ``_mismatch`` rows
   * -
     - 100 kHz
     -
     - 69.9, 69.0
     - 58.7, 59.6 (sample 6)
     - 2.5, 10 MHz
     -
   * -
     - 1 MHz
     -
     - 67.9, 71.6
     - 56.4 (sample 14), 62.5 (sample 1)
     - 2.5, 10 MHz
     -
   * - Supply to differential output, VOCM driven
     - 10 kHz
     -
     - 98.2, 97.4
     - 90.1, 87.1 (sample 6)
     - 2.5, 10 MHz
     -
   * -
     - 100 kHz
     -
     - 85.8
     - 78.4 (sample 14)
     - 2.5 MHz
     -
   * -
     - 1 MHz
     -
     - 68.2, 79.6
     - 58.6 (sample 6), 73.4 (sample 9)
     - 2.5, 10 MHz
     -
   * - Supply to output common mode, internal divider
     - 10 kHz, 100 kHz, 1 MHz
     -
     - 6.1, 6.1, 8.7 dB
     - 6.0 dB (10 kHz, ss_3v0_125c, 10 MHz range)
     - both
     -
   * - Supply to output common mode, VOCM driven
     - 10 kHz
     -
     - 69.5, 71.4
     - 58.8 (ff_3v6_m40c_rhigh_clow), 56.2 (ss_3v0_m40c)
     - 2.5, 10 MHz
     -
   * -
     - 1 MHz
     -
     - 43.4, 40.9
     - 41.0 (ff_3v6_m40c_rhigh_clow), 39.0 (ss_3v0_125c)
     - 2.5, 10 MHz
     -
   * - Input common mode to differential output, worse of the two VOCM sources
     - 10 kHz
     - at least 45 dB
     - 64.4, 63.7
     - 54.5 (sample 6), 54.6 (sample 1)
     - 2.5, 10 MHz
     - ``cmrr_10k``, ``cmrr_10k_10m`` and their ``_mismatch`` rows
   * -
     - 100 kHz
     -
     - 64.4, 63.6
     - 54.5 (sample 6), 54.6 (sample 1)
     - 2.5, 10 MHz
     -
   * -
     - 1 MHz
     -
     - 62.7, 63.3
     - 54.1, 54.5 (sample 1)
     - 2.5, 10 MHz
     -
   * - Differential input resistance
     - 20 mV differential step at the pins, internal divider
     -
     - 4.47 kohm
     - 3.97 (ff_3v6_m40c) to 5.05 kohm (ss_3v0_125c), 4.46 to 4.47 over the samples
     - both
     -
   * - Overload recovery, differential output within 1 mV of its settled value
     - 3.2 V differential input (each input 1.6 V from VDD/2) held for 10 us, then released
     - at most 5 us
     - 1.39, 0.42 us
     - 1.69, 0.52 us (ss_3v0_125c)
     - 2.5, 10 MHz
     - ``overload_recovery``, ``overload_recovery_10m``

The common-mode rejection reads the same with either VOCM source to within 0.1 dB. The rejection of supply ripple
to the differential output has its least value near the cutoff, 47.2 dB at 2.5 MHz for the worst sample in the
2.5 MHz range and 51.2 dB at 7.9 MHz for the worst in the 10 MHz range. No row judges that dip, and its cause has
not been traced. With the internal divider, VOCM is VDD/2, so the outputs' common mode follows half the supply
ripple (6 dB). A chip that needs a quieter common mode should drive VOCM. The input resistance is the two Rin and
the on-resistance of the two Sin, and it follows rppd's sheet resistance over the corners. During the overload both
outputs stay inside the rails, at least 80.6 mV below VDD and 31.9 mV above VSS (ss_3v0_m40c).

.. figure:: supply_rejection.png

   Supply rejection against frequency in the 2.5 MHz range, for the median and the worst of the 20 mismatch
   samples at tt_3v3_27c, with the internal divider and with VOCM driven (filter run, rejection testbench,
   extracted core).

Driving an ADC
~~~~~~~~~~~~~~

The figures below come from the load and sampling testbenches of the filter run, with the core extracted, at the
six corners, and from ``make kick`` (Records outside CI). The output impedance is the filter's own: the load
testbench drives 1 A of ac current into the outputs, of opposite sign for the differential and of the same sign for
the common-mode impedance, and takes the admittance of the loads out of the result. The differential impedance is
that between OUTP and OUTN, the common-mode impedance that of one side. The loop margins with 10 pF per side come
from the loops testbench's injections with 8 pF added on each output to the board's 2 pF.

.. list-table:: Output impedance and load range, normal mode
   :header-rows: 1
   :widths: 24 18 10 14 24 10

   * - Parameter
     - Condition
     - Limit
     - Typical
     - Worst
     - Row
   * - Differential output impedance, 2.5 MHz range
     - 10 kHz, 1 MHz
     -
     - 3.3, 13.4 ohm
     - 4.5, 24.5 ohm (ss_3v0_125c)
     -
   * -
     - 2.5 MHz, 10 MHz, 40 MHz
     -
     - 62.6, 59.3, 134.7 ohm
     - 83.3, 81.8, 176.9 ohm (ss_3v0_125c)
     -
   * - Differential output impedance, 10 MHz range
     - 10 kHz, 2.5 MHz
     -
     - 2.0, 10.6 ohm
     - 2.7, 18.1 ohm (ss_3v0_125c)
     -
   * -
     - 10 MHz, 40 MHz
     -
     - 114.7, 106.5 ohm
     - 143.0, 140.3 ohm (ss_3v0_125c)
     -
   * - Common-mode output impedance, per side
     - 10 kHz, 10 MHz, 2.5 MHz range
     -
     - 151.5, 169.6 ohm
     - 187.4, 211.4 ohm (ss_3v0_125c)
     -
   * -
     - 10 kHz, 10 MHz, 10 MHz range
     -
     - 100.9, 113.7 ohm
     - 125.2, 142.6 ohm (ss_3v0_125c)
     -
   * - Least of the four normal-mode margins, 10 pF per side
     - 2.5 MHz range
     - at least 55 deg
     - 62.4 deg
     - 52.4 deg (ff_3v6_m40c_rhigh_clow), 54.1 (ss_3v6_m40c), 54.4 (ss_3v0_m40c)
     - ``pm_load``, unmet
   * -
     - 10 MHz range
     - at least 55 deg
     - 59.2 deg
     - 50.2 deg (ff_3v6_m40c_rhigh_clow), 50.3 (ss_3v6_m40c), 51.0 (ss_3v0_m40c)
     - ``pm_load_10m``, unmet

The differential impedance rises towards the cutoff, and its real part turns negative below it, from about 0.9 to
1.6 MHz at tt_3v3_27c in the 2.5 MHz range and from about 1.8 to 7 MHz in the 10 MHz range; at its least -2.9 ohm
at tt_3v3_27c and -3.1 ohm at ss_3v0_125c (-15.0 and -18.9 ohm in the 10 MHz range). ota_bq's differential loop sets each margin with 10 pF per side, and ota_in's loops keep 69 deg
and more. With the board's 2 pF, that loop reads 57.9 deg at ff_3v6_m40c_rhigh_clow in the 2.5 MHz range, so the
load range with every margin at 55 deg or more at every corner lies between 2 and 10 pF per side; it has not
been bracketed by a sweep. Behind a series resistor a larger load costs less margin: 20 ohm per side between the
core and the pins gained 1.1 deg at 10 pF in a run on a copy (Design failures, section ota_bq's margin with 10 pF
per side).

The sampling testbench models the input of a switched-capacitor ADC: a 2 pF capacitor per side, discharged to VSS
before each track phase, connected to the filter through 50 ohm for half of each period, 20 ns of 40 ns
(25 MS/s) in the 2.5 MHz range and 5 ns of 10 ns (100 MS/s) in the 10 MHz range, ten times each range's cutoff.
The inputs hold the full-scale level, 0.8 V differential, the worst case for the kick. The error is the held
difference at the end of the last five tracks against the settled output before the ADC starts, in mV and in LSB
of a 12-bit conversion of 1.6 Vppd (0.39 mV).

.. list-table:: Kick of a sampling ADC at a held full-scale level
   :header-rows: 1
   :widths: 24 22 10 12 22 10

   * - Parameter
     - Condition
     - Limit
     - Typical
     - Worst
     - Row
   * - Error at the end of track, 25 MS/s, 2.5 MHz range
     - No rc
     -
     - 0.87 mV, 2.2 LSB
     - 1.67 mV, 4.3 LSB (ss_3v0_125c)
     -
   * -
     - 50 ohm and 10 pF per side
     - at most 1 LSB
     - 0.51 mV, 1.3 LSB
     - 2.77 mV, 7.1 LSB (ss_3v0_125c)
     - ``kick_rc``, unmet
   * - Error at the end of track, 100 MS/s, 10 MHz range
     - No rc
     -
     - 22.8 mV, 58 LSB
     - 24.5 mV, 63 LSB (ff_3v6_m40c_rhigh_clow)
     -
   * -
     - 50 ohm and 10 pF per side
     - at most 1 LSB
     - 6.5 mV, 17 LSB
     - 11.3 mV, 29 LSB (ff_3v6_m40c_rhigh_clow)
     - ``kick_rc_10m``, unmet
   * - Fall of the outputs' common mode at the kick
     - No rc, 25 MS/s
     -
     - 264 mV
     - 292 mV (ff_3v6_m40c_rhigh_clow)
     -
   * -
     - 50 ohm and 10 pF per side, 25 MS/s
     -
     - 122 mV
     - 134 mV (ff_3v6_m40c_rhigh_clow)
     -

In every case the held difference lies above the settled level: the kick rings with the output's inductive
impedance and the load, and 20 ns leave about 0.1 % of the level. ``make kick`` ran the 2.5 MHz range with the
rc, the capacitors' reference and the track time changed (error over the last five of 30 tracks):

- 50 or 100 ohm with 10 or 30 pF per side: 0.51 to 2.82 mV at tt_3v3_27c, 2.74 to 4.45 mV at ss_3v0_125c. 50 ohm
  and 10 pF is the best of the four, and no rc at all does better at ss_3v0_125c (1.63 mV).
- Capacitors re-referenced to VDD/2 before each track, as an ADC with a common-mode reference can do: 0.55 and
  1.02 mV (tt_3v3_27c, ss_3v0_125c) with no rc. The common-mode kick goes and the error falls by a third.
- 50 ohm and 100 pF per side: 0.47 to 0.80 mV at the six corners with the capacitors discharged, 0.04 to 0.75 mV
  re-referenced. Its loop margins have not been run, and its pole at 32 MHz takes 0.4 dB from the 10 MHz range
  at 10 MHz, so it is not recommended here.
- The track time: with no rc and the capacitors discharged, 0.27 mV (0.7 LSB) at tt_3v3_27c and 0.38 mV (1.0 LSB)
  at ss_3v0_125c for 80 ns; 10.0 and 13.1 mV for 10 ns.

No rc that was run holds 1 LSB at 25 MS/s at every corner, so none is recommended for that rate: 50 ohm and 10 pF
per side lowers the error at five corners and nearly doubles it at ss_3v0_125c, and 50 ohm and 100 pF, the best
of the runs, has not had its loop margins run. For a 12-bit result within 1 LSB at tt_3v3_27c and ss_3v0_125c,
sample the 2.5 MHz range with a track phase of
80 ns or more (6.25 MS/s at half duty) and no rc, the only rc that the track-time runs used; the other corners
have not been run at that track time. At 25 MS/s the best case above leaves 1.9 to 2.1 LSB at the worst corners. The 10 MHz range drives a 100 MS/s
sampler to no better than 8 LSB.

.. figure:: output_impedance.png

   The filter's differential and common-mode output impedance, typical corner and the corner of the highest
   differential impedance at 2.5 MHz, both ranges (filter run, load testbench, extracted core).

.. figure:: kick_track.png

   The error at the end of track against the track time, 2.5 MHz range (make kick, extracted core).

Unmet rows
~~~~~~~~~~

Eight items are unmet and stand on the pending list (signoff/pending):

- pm_bq_dm_10m, ota_bq's differential margin in the 10 MHz range, reads 52.3 deg at ff_3v6_m40c_rhigh_clow,
  53.1 deg at ss_3v6_m40c and 53.8 deg at ss_3v0_m40c against 55 deg (filter run, extracted core). The other
  corners read 59.4 to 66.9 deg, and the same loop in test mode meets its row by 0.5 deg. Three recorded
  attempts reached 54.9 deg at best, and the wiring around the core's array costs about 5.4 deg at a crossover
  near 100 MHz (Design failures, section ota_bq's differential margin in the 10 MHz range).
- stage_thd_10m, the distortion at the input stage's output for a full-scale 12 MHz input in the 10 MHz range,
  reads -53.8 dBc at ss_3v0_125c and -54.7 to -59.5 dBc at the other corners against -60 dBc (filter run,
  extracted core). By the model ota_in's gain-bandwidth in that range is 82 MHz at ss_3v0_125c, 6.8 times the
  tone, against 15 times the tone for the 2.5 MHz range's stage_thd row. No attempt has been recorded yet.
- noise_int, the stretch row, reads 50.95 uV at tt_3v3_27c against 50 uV (filter run, extracted core). It gates
  nothing. The filter run of the revision before the 10 MHz range read 49.35 uV, and the cause of the rise has
  not been traced.
- MIM.gR, the kit's recommended total of MIM for a chip, is exceeded by the drawn core alone (core run, section
  Layout).
- pm_load and pm_load_10m, the least normal-mode margin with 10 pF per side, read 52.4 and 50.2 deg at
  ff_3v6_m40c_rhigh_clow against 55 deg, both set by ota_bq's differential loop (filter run, extracted core).
  Of three recorded attempts, Miller capacitors of 0.79 pF reached 60.1 and 54.9 deg on the schematic, and
  have not been drawn yet (Design failures, section ota_bq's margin with 10 pF per side).
- kick_rc, the error of a 25 MS/s sampler through 50 ohm and 10 pF per side, reads 7.1 LSB at ss_3v0_125c against
  1 LSB. Three recorded attempts reached 1.9 LSB at worst (Design failures, section Sampled error of a 25 MS/s
  ADC above one LSB).
- kick_rc_10m, the same at 100 MS/s in the 10 MHz range, reads 8.1 to 29 LSB. No attempt has been recorded yet.

Notes on the rows
~~~~~~~~~~~~~~~~~

The window of the f0 row is the cutoff window scaled by 1.101, and that of f0_10m the 10 MHz range's window
scaled by 1.027, the ratios of the biquad's own pair to the cutoff on the schematic at tt_3v3_27c that
signoff/slp_core.toml records (2.658 against 2.414 MHz, and 10.114 against 9.85 MHz). The rows of the thd and
thd_band testbenches run at 3.0 V at every process and temperature, so at ss_3v6_m40c they repeat ss_3v0_m40c.
For its 2 MHz point the thd_band testbench first takes the filter's gain at 2 MHz in a one-point ac run at the corner and sets
the drive for a 1.65 Vppd output. Its 800 kHz point in the 10 MHz range uses the 200 kHz point's drive. The stage
testbench runs at the corner's own supply, and the input stage's output reads 1.14 Vppd at 3 MHz and 1.16 Vppd at
12 MHz at tt_3v3_27c (filter run, extracted core).

In the filter run THD at 200 kHz reads -82.5 dBc at tt_3v3_27c and -71.9 dBc at its worst corner,
ss_3v0_m40c (extracted core). The filter run of the revision before the 10 MHz range read -109.8 dBc at
tt_3v3_27c and -104.0 dBc at its worst corner, ff_3v6_m40c. The change has not been traced, and the row keeps a
margin of 11.9 dB.

Supply power includes the 20 uA that the testbench's IREF source draws from VDD. 15.45 mW is 4.68 mA and
29.76 mW is 9.02 mA at 3.3 V, and ota_in's second stage carries 0.706 mA a side in the 2.5 MHz range and
1.375 mA in the 10 MHz range (filter run, power testbench, tt_3v3_27c). The passband rows are judged at the
corners only. Over the 20 samples of the mismatch runs, the same ac testbench read a passband gain of -0.074 to
0.013 dB in the 2.5 MHz range and -0.064 to 0.023 dB in the 10 MHz range, inside the rows' windows (filter run,
extracted core).

The level rows check that the switches testbench measures the on-resistance at the levels that the filter gives
the switches. The bank switches are measured with RANGE low and the gate drive of RG and RGB at the operating
point. The same testbench measures each hold switch closed in the 10 MHz range at its bank's other terminal,
where it reads 541 ohm at tt_3v3_27c and 301 to 1027 ohm over the corners (filter run, schematic
switches).

In the filter run, the operating points of every testbench were found by ngspice's transient from the supplies
switched on, because each testbench skips its iteration, gmin stepping and source stepping, which fail on the
whole filter with the banks in (Design failures, section Operating points that took minutes on the extracted
core). Sign-off notes each such testbench, because a node may then float or be unsettled.

Passband shape and group delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ac testbench of the filter run records the differential gain and the group delay from 10 kHz to 100 MHz at
100 points a decade in each range, on the whole filter with the extracted core. At tt_3v3_27c the records give
the figures below, with the gain relative to its value at the passband row's frequency (10 kHz and 40 kHz) and
interpolated in log frequency between the points.

.. list-table:: Passband at tt_3v3_27c (filter run, ac testbench, extracted core)
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - 2.5 MHz range
     - 10 MHz range
   * - -3 dB frequency (f3db)
     - 2.448 MHz
     - 9.852 MHz
   * - Gain at 0.5 f3db
     - +0.17 dB
     - +0.65 dB
   * - Gain at 0.8 f3db
     - -0.47 dB
     - +0.23 dB
   * - Gain at 0.9 f3db
     - -1.46 dB
     - -1.05 dB
   * - Largest rise above the passband gain below f3db
     - 0.18 dB at 1.38 MHz
     - 0.85 dB at 6.31 MHz
   * - Attenuation at 3.125 f3db
     - 37.2 dB
     - 39.5 dB
   * - Group delay at 10 kHz (40 kHz) and at 0.5 f3db
     - 167.6 ns and 196.2 ns
     - 44.1 ns and 54.8 ns
   * - Rise of the group delay from 10 kHz (40 kHz) to 0.5 f3db
     - 28.6 ns
     - 10.7 ns
   * - Group delay at f3db
     - 228.6 ns
     - 61.7 ns

Over the six corners of the filter run, in the 2.5 MHz range the gain at 0.9 f3db lies within -1.45 to
-1.54 dB, the largest rise below f3db within 0.10 to 0.21 dB and the attenuation at 3.125 f3db within 36.9 to
37.4 dB. In the 10 MHz range the same figures lie within -1.01 to -1.23 dB, 0.57 to 0.94 dB and 38.5 to 39.9 dB.
The group delay rises throughout the band up to 0.5 f3db in both ranges, and its rise scales with the inverse of
the cutoff, from 23.7 ns (ff_3v6_m40c) to 34.5 ns (ss_3v0_125c) in the 2.5 MHz range and from 9.1 ns to 12.8 ns
at the same corners in the 10 MHz range.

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
lumped at the nodes that it touches. In the 2.5 MHz range each bank enters in series with its bank switch's
on-resistance, and in the 10 MHz range the banks are left out.

Every parameter comes from runs at the same corner and in the same range, by the model bench of the filter run
(python/grulow/model_bench.py, a command bench of signoff/grulow.toml):

- Each OTA's gain is taken from its gates to its outputs in its place in the filter, with the loop broken at its
  gates as in the loops bench. A0 is the gain at 10 Hz, and the two poles are fitted to the magnitude and phase
  of the measured gain at 2.5 MHz in the 2.5 MHz range and at 10 MHz in the 10 MHz range, where the filter's
  poles sit (Design failures, section Model's second pole taken at the crossover). The unity-gain frequency is
  where the measured gain crosses one.
- Each OTA's input-referred noise density is the noise power of its own devices at its output, from a .noise run,
  over the gain from a differential source at its gates.
- Every rppd, cap_cmim and cparasitic geometry in the netlists that sign-off supplies is measured at the corner
  in a run of one instance of each, and the capacitors of the extraction are taken as written. The switches'
  on-resistance, the bank switches' among it, is measured at the level of the node that each one serves, with
  the gate drive of the operating point.
- The same command runs the whole filter's ac and .noise on the same netlists for the transistors' figures.

The integrated noise runs from 10 kHz to 2.5 MHz in the 2.5 MHz range and from 40 kHz to 10 MHz in the
10 MHz range, and the spot noise is taken at 100 kHz and at 400 kHz.

.. list-table:: Model against transistors, 2.5 MHz range (filter run, model bench; transistors with the extracted core)
   :header-rows: 1

   * - Corner
     - f3db model (MHz)
     - f3db transistors (MHz)
     - Model error (%)
     - f3db, ideal OTAs (MHz)
     - Noise at 100 kHz, model / transistors (nV/rtHz)
     - Integrated noise, model / transistors (uV)
   * - tt_3v3_27c
     - 2.485
     - 2.448
     - +1.52
     - 2.452
     - 23.0 / 23.0
     - 51.4 / 51.0
   * - ss_3v0_125c
     - 2.023
     - 2.004
     - +0.97
     - 1.996
     - 28.8 / 28.8
     - 67.3 / 67.4
   * - ss_3v0_m40c
     - 2.049
     - 2.020
     - +1.42
     - 2.038
     - 20.5 / 20.5
     - 45.8 / 45.6
   * - ff_3v6_m40c
     - 3.079
     - 3.021
     - +1.95
     - 3.031
     - 18.9 / 18.8
     - 38.6 / 38.0
   * - ff_3v6_m40c_rhigh_clow
     - 2.534
     - 2.486
     - +1.95
     - 2.513
     - 20.1 / 20.1
     - 43.9 / 43.4
   * - ss_3v6_m40c
     - 2.062
     - 2.032
     - +1.49
     - 2.052
     - 20.4 / 20.4
     - 45.7 / 45.5

.. list-table:: Model against transistors, 10 MHz range (filter run, model bench; transistors with the extracted core)
   :header-rows: 1

   * - Corner
     - f3db model (MHz)
     - f3db transistors (MHz)
     - Model error (%)
     - f3db, ideal OTAs (MHz)
     - Noise at 400 kHz, model / transistors (nV/rtHz)
     - Integrated noise, model / transistors (uV)
   * - tt_3v3_27c
     - 9.862
     - 9.852
     - +0.11
     - 9.675
     - 20.9 / 20.8
     - 102.2 / 101.2
   * - ss_3v0_125c
     - 8.047
     - 8.096
     - -0.60
     - 7.912
     - 25.8 / 25.8
     - 130.2 / 130.4
   * - ss_3v0_m40c
     - 8.126
     - 8.075
     - +0.63
     - 8.075
     - 18.9 / 18.8
     - 89.3 / 88.7
   * - ff_3v6_m40c
     - 12.242
     - 12.171
     - +0.58
     - 11.931
     - 17.3 / 17.2
     - 77.8 / 76.5
   * - ff_3v6_m40c_rhigh_clow
     - 10.019
     - 9.928
     - +0.91
     - 9.891
     - 18.6 / 18.5
     - 87.9 / 86.7
   * - ss_3v6_m40c
     - 8.139
     - 8.082
     - +0.69
     - 8.092
     - 18.8 / 18.7
     - 89.0 / 88.3

In the 2.5 MHz range the model places the -3 dB frequency 0.97 to 1.95 % above the transistors', its noise at
100 kHz within 0.3 % of theirs and its integrated noise within -0.1 to +1.6 %. In the 10 MHz range it places the
cutoff 0.60 % below the transistors' at ss_3v0_125c and 0.11 to 0.91 % above at the other corners, its noise at
400 kHz within 0.5 % and its integrated noise within -0.1 to +1.7 %. The filter run of the revision before the
10 MHz range placed the cutoff 0.36 to 0.82 % below the transistors'.

The OTAs raise the cutoff over ideal amplifiers by 0.5 to 1.6 % in the 2.5 MHz range and by 0.6 to 2.6 % in the
10 MHz range. They pull the input stage's real pole down by 3.0 to 4.9 % and 7.8 to 12.0 %, and the biquad's
pair down by 0.5 to 1.1 % and 0.6 to 1.6 %. The pair's Q of 1.16 to 1.17 with ideal OTAs becomes 1.19 to 1.22 in
the 2.5 MHz range, and 1.20 to 1.21 becomes 1.27 to 1.33 in the 10 MHz range, which lifts the response near the
cutoff. The passive pole moves by 0.1 % at most in the 2.5 MHz range and by 0.6 % at most in the 10 MHz range.
The model bench gives the two real poles in rising order. With ideal OTAs the lower one is the input stage's, Rf
with Sfb against Cf, and the tables name them so. In the 10 MHz range the two lie within 2.6 % of each other with
ideal OTAs, so the names there are less certain. The bank switches move the 2.5 MHz range's cutoff by 0.25 to
0.85 % and its pair Q by 0.19 to 0.64 % against ideal switches (rows bank_f3db_shift and bank_q_shift).

.. list-table:: Poles of the model, 2.5 MHz range (filter run, model bench, MHz)
   :header-rows: 1

   * - Corner
     - Input-stage pole, ideal / OTAs
     - Passive pole, ideal / OTAs
     - Pair, ideal / OTAs
     - Pair Q, ideal / OTAs
   * - tt_3v3_27c
     - 3.100 / 2.976
     - 3.160 / 3.162
     - 2.407 / 2.389
     - 1.16 / 1.21
   * - ss_3v0_125c
     - 2.492 / 2.370
     - 2.582 / 2.583
     - 1.975 / 1.953
     - 1.16 / 1.22
   * - ss_3v0_m40c
     - 2.560 / 2.476
     - 2.632 / 2.632
     - 2.010 / 1.996
     - 1.16 / 1.19
   * - ff_3v6_m40c
     - 3.875 / 3.742
     - 3.896 / 3.899
     - 2.958 / 2.943
     - 1.17 / 1.22
   * - ff_3v6_m40c_rhigh_clow
     - 3.187 / 3.092
     - 3.235 / 3.236
     - 2.460 / 2.446
     - 1.17 / 1.20
   * - ss_3v6_m40c
     - 2.596 / 2.512
     - 2.646 / 2.646
     - 2.015 / 2.001
     - 1.16 / 1.19

.. list-table:: Poles of the model, 10 MHz range (filter run, model bench, MHz)
   :header-rows: 1

   * - Corner
     - Input-stage pole, ideal / OTAs
     - Passive pole, ideal / OTAs
     - Pair, ideal / OTAs
     - Pair Q, ideal / OTAs
   * - tt_3v3_27c
     - 12.573 / 11.271
     - 12.650 / 12.690
     - 9.126 / 9.031
     - 1.20 / 1.32
   * - ss_3v0_125c
     - 10.129 / 8.913
     - 10.392 / 10.421
     - 7.511 / 7.388
     - 1.20 / 1.33
   * - ss_3v0_m40c
     - 10.408 / 9.551
     - 10.595 / 10.605
     - 7.647 / 7.562
     - 1.20 / 1.27
   * - ff_3v6_m40c
     - 15.539 / 14.252
     - 15.696 / 15.601
     - 11.189 / 11.117
     - 1.21 / 1.33
   * - ff_3v6_m40c_rhigh_clow
     - 12.895 / 11.895
     - 12.903 / 12.919
     - 9.302 / 9.227
     - 1.21 / 1.29
   * - ss_3v6_m40c
     - 10.523 / 9.663
     - 10.595 / 10.604
     - 7.647 / 7.564
     - 1.20 / 1.27

.. list-table:: OTA parameters in the model (filter run, model bench)
   :header-rows: 1

   * - Corner and range
     - ota_in A0 (dB), unity (MHz), GBW (MHz), second pole (MHz), noise (nV/rtHz)
     - ota_bq A0 (dB), unity (MHz), GBW (MHz), second pole (MHz), noise (nV/rtHz)
   * - tt_3v3_27c, 2.5 MHz
     - 61.1, 60.5, 67.2, 27.7, 4.73
     - 70.5, 49.4, 322.1, 2.48, 5.10
   * - ss_3v0_125c, 2.5 MHz
     - 59.3, 41.1, 45.7, 30.4, 6.14
     - 68.6, 35.9, 207.0, 2.26, 6.68
   * - ff_3v6_m40c, 2.5 MHz
     - 61.9, 80.2, 93.8, 26.0, 3.77
     - 71.4, 61.3, 449.2, 2.69, 4.03
   * - tt_3v3_27c, 10 MHz
     - 64.6, 187.2, 116.9, 1090, 3.43
     - 74.2, 99.1, 691.8, 8.07, 3.66
   * - ss_3v0_125c, 10 MHz
     - 62.7, 124.7, 82.0, none, 4.43
     - 72.1, 74.2, 457.1, 7.34, 4.77
   * - ff_3v6_m40c, 10 MHz
     - 65.5, 239.7, 159.1, 342, 2.77
     - 75.2, 120.7, 943.7, 8.68, 2.94

The noise column is taken at 100 kHz in the 2.5 MHz range and at 400 kHz in the 10 MHz range. In the 10 MHz
range the fit gives no second pole of ota_in at four of the six corners, ss_3v0_125c among them, and one far
above the band at the other two. ota_bq's fitted second pole near the cutoff and its large GBW describe its gain
near the cutoff, with Ci, Cx and Rfb around it. At tt_3v3_27c in the 2.5 MHz range its gain falls by about 34 dB
a decade from 2 to 10 MHz and more slowly above, where its phase recovers, so the measured unity-gain frequency
lies far below the GBW. In the 10 MHz range, with twice the bias current, ota_in's GBW reads 117 MHz against
67 MHz and ota_bq's unity-gain frequency 99 MHz against 49 MHz at tt_3v3_27c.

Noise breakdown
~~~~~~~~~~~~~~~

The model's share of the integrated output noise at tt_3v3_27c, from the filter run's model bench, with a
resistor group counting both sides:

.. list-table::
   :header-rows: 1

   * - Source
     - 2.5 MHz range, 10 kHz to 2.5 MHz (%)
     - 10 MHz range, 40 kHz to 10 MHz (%)
   * - ota_bq
     - 40.0
     - 35.6
   * - Rq
     - 18.9
     - 21.7
   * - Rfb
     - 9.4
     - 10.3
   * - Rb
     - 9.1
     - 10.1
   * - Rin with Sin
     - 6.8
     - 7.3
   * - Rf with Sfb
     - 6.7
     - 7.1
   * - ota_in
     - 5.9
     - 4.4
   * - Ra
     - 3.2
     - 3.5

The biquad's own OTA and resistors give 77 % and 78 % of the noise, because their noise gain rises near the pole
pair. The model reads 51.42 uV against the transistors' 50.95 uV in the 2.5 MHz range and 102.2 uV against
101.2 uV in the 10 MHz range. In the noise testbench of the filter run at tt_3v3_27c, ota_bq's input pair gives
about 55 % of that OTA's noise at 100 kHz and its loads the rest (11.1 and 9.1 % of the output noise). At
400 kHz in the 10 MHz range, Rf and Rin of both sides give 34 % of the output noise and ota_bq's input pair and
loads 8.6 and 4.0 %. The share at 2 MHz, about 70 % for the input pair, comes from a model-bench run with the
schematic core on the placement before the present one, and no record of this revision holds it.

Records outside CI
------------------

``make sweeps`` makes the records that CI has no time for, under build/sweeps/. It ran once, on the sources of the
revision before the 10 MHz range, with JOBS=5 on a machine shared with CI runs, and took 43 minutes for the
commands below, in turn. It has not been run on this revision, so its records hold the 2.5 MHz range of a filter
without banks, bank switches or the RANGE pin, and the 10 MHz range has no such records.

#. ``signoff sim signoff/grulow.toml model --corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c,ff_3v6_m40c_rhigh_clow --samples 0 -j 5 --out build/sweeps/model``,
   the model bench at the five locked corners, whose model magnitude and group delay from 10 kHz to 100 MHz
   are copied to build/sweeps/model_response_CORNER.csv. Its figures repeated those of that revision's filter
   run.
#. ``python3 -m grulow.model_sweep --netlist build/sweeps/model/spec/model/tt_3v3_27c/cells.spice --header build/sweeps/model/spec/model/tt_3v3_27c/header.spice --out build/sweeps --jobs 5 --command "make sweeps"``,
   the model's -3 dB frequency from -40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V, with rppd and cmim
   together at typ, bcs and wcs and the transistors at tt. Each of the 306 points makes its own block runs at
   its supply, temperature and passives, in the netlists of the first command (extracted core).
#. ``signoff sim corners/sweeps.toml thd_sweep --corner tt_3v3_27c --samples 0 --at vdd=3.0 --at tone=200k,2meg --at level=0.4,0.6,0.8,1.0,1.2,1.4,1.6,1.8,2.0 -j 5 --out build/sweeps/thd``,
   the whole filter's THD on transistors with the extracted core, collected by ``python3 -m grulow.thd_record``
   into build/sweeps/thd_level.csv.

.. list-table:: Model -3 dB frequency over -40 to 125 C, transistors at tt (make sweeps, model, revision before the 10 MHz range)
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
move it by -17 % and +24 % at 25 C. At the locked corners that revision's filter run placed the model 0.36 to
0.82 % below the transistors, and those figures are marked on the plot in section Typical curves. They lie off
the lines where the corner's process or its mixed passives differ from the sweep's.

In those records, up to 10 MHz the model's magnitude lies within 1.4 dB of the transistors' and its group delay
within 8 ns at every locked corner, and up to 3 MHz within 0.14 dB and 5 ns. The two part by more than 3 dB from 22
to 37 MHz, because the transistors' response flattens towards -80 dB at 100 MHz through capacitive feedthrough,
which the model does not hold.

.. list-table:: THD against output level, tt_3v3_27c at 3.0 V (make sweeps, extracted core, revision before the 10 MHz range)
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
the sweep agreed with the thd testbench of that revision's filter run at tt_3v3_27c and 3.0 V (-109.8 dBc at
1.652 Vppd and 200 kHz, and -71.8 dBc at 1.649 Vppd and 2 MHz). It no longer describes this revision, whose
filter run reads -82.5 dBc at 1.652 Vppd and 200 kHz, and -71.6 dBc at 1.650 Vppd and 2 MHz (extracted core).

``make kick`` runs the sampling sweep (``signoff sim corners/sweeps.toml sampling_sweep``) in the 2.5 MHz range,
one case a run, with the records under build/kick/: the rc sizes, the capacitors re-referenced to VDD/2, 50 ohm
and 100 pF at the six corners, and the track time from 10 to 160 ns at tt_3v3_27c and ss_3v0_125c. It ran once on
this revision's sources with JOBS=8, beside other runs, in about 7.5 minutes. Section Driving an ADC and the design
failures give its figures.

Typical curves
--------------

The first six figures below were plotted by ``make plots`` from records of the revision before the 10 MHz
range and have not been plotted again, so they show the 2.5 MHz range of a filter without banks, and none shows
the 10 MHz range. The last is plotted from the drawn core of this revision. The supply rejection, the output
impedance and the kick against track time, plotted from records of this revision, stand in sections Offset,
rejection and overload and Driving an ADC.

.. figure:: magnitude.png
   :alt: magnitude response at the five locked corners

   Differential gain of the whole filter from 10 kHz to 100 MHz at the five locked corners, and the passband
   with each -3 dB point on a linear scale, from the ac records of the filter run of the revision before the
   10 MHz range (extracted core).

.. figure:: noise_density.png
   :alt: input-referred noise density

   Input-referred noise density from 10 kHz to 2.5 MHz at tt_3v3_27c and at ss_3v0_125c, the corner of the
   highest spot noise, from the noise records of the filter run of the revision before the 10 MHz range
   (extracted core).

.. figure:: step_fit.png
   :alt: test-mode step on TOUT with the extractor's fit

   The test-mode step on TOUT at tt_3v3_27c, with the crossing times that the extractor uses and its fitted
   prototype (2.413 MHz against the ac cutoff of 2.447 MHz), from the step records of the filter run of the
   revision before the 10 MHz range (extracted core). This revision's filter run reads 2.411 MHz against
   2.447 MHz.

.. figure:: thd_level.png
   :alt: THD against output level

   THD against output level at 200 kHz and 2 MHz at tt_3v3_27c with VDD at 3.0 V, from ``make sweeps`` on the
   revision before the 10 MHz range (extracted core). This revision reads about 27 dB worse at 200 kHz (section
   Records outside CI).

.. figure:: f3db_temperature.png
   :alt: model -3 dB frequency against temperature

   The model's -3 dB frequency against temperature for each supply and passive corner, from ``make sweeps``,
   with the transistors' figures at the locked corners of that revision's filter run as points (model, and
   extracted core for the points), all on the revision before the 10 MHz range. The lines of the three
   supplies lie on top of each other.

.. figure:: model_response.png
   :alt: model magnitude and group delay against the transistors

   The model's magnitude and group delay at the five locked corners from ``make sweeps``, on the same axes as
   the transistors' curves from that revision's filter run (model, and extracted core for the transistors),
   all on the revision before the 10 MHz range.

.. figure:: slp_core_layout.png
   :alt: layout of the SLP core

   The drawn SLP core (574 by 788 um), plotted by ``make plots`` from build/layout/slp_core.gds, the layout
   that the core run and the filter run extracted. The capacitor array with its ring of dummy units fills the
   upper part, the buses, the two switch rows and the resistor row lie below it, and ota_bq lies at the bottom.

Operation
---------

Power-up
~~~~~~~~

Grulow has no enable pin and no power-down mode. Its bias is set by the current into IREF, which an NMOS diode
takes and a cascoded PMOS mirror copies into 20 uA for each OTA, or 40 uA with RANGE high. Both OTAs'
common-mode loops act on the second-stage current sources, so they pull the outputs to VOCM while the supply
rises, even before the input pairs conduct. VOCM follows VDD/2 through the internal divider and its 5 pF bypass,
whose pole lies at 1.1 MHz. The mode decoder runs from VDDL, so the gates of Sin, Sfb, Sstep and Sout swing from
VSS to VDDL. RG and RGB swing from VSS to the bank rail, a second divider at 0.9 VDD.

The startup testbench applies IREF, VREF and the input common mode before the supply, holds TEST and STEP low, and
ramps VDD from 0 V in 1 us and in 100 us. A third start uses the 1 us ramp with the outputs of both stages clamped
at VDD - 0.2 V until the ramp ends. The three starts are made in the 2.5 MHz range (startup testbench) and again with RANGE tied
to VDD, so that it rises with the supply (startup_10m testbench). The start-up time runs from the end of the ramp until the differential
output and the output common mode against VOCM both stay within 1 mV of their final values. A final state more than
50 mV from the ideal one, or one still drifting over the last 4 us, counts as never settled, and so does a start
slower than the 14 us or so that each run lasts after its ramp. In the filter run (extracted core) the
slowest start in the 2.5 MHz range took 1.41 us (1 us ramp, ss_3v0_m40c), the 100 us ramp had settled before it
ended at every corner, and the slowest of eight mismatch samples took 0.97 us. With RANGE high the slowest start
took 0.56 us (held outputs, ss_3v0_m40c). At tt_3v3_27c the eight samples end with -4.4 to 6.5 mV of differential
offset and -9.6 to -0.6 mV of common-mode error against VOCM in the 2.5 MHz range (the start-up run
``signoff sim signoff/grulow.toml startup`` of commit d0a9ccf, whose start-up deck this revision keeps). The offset rows
of section Offset, rejection and overload judge the offset over 20 samples.

The chip testbench ramps VDD in 10 us, then runs normal mode, test mode with a step, and normal mode again in the
2.5 MHz range at tt_3v3_27c. In the filter run the 200 kHz gain from the input pins read 0.1534 dB both before
and after test mode (extracted core). Ramps slower than 100 us, a supply that dips, a power-up with TEST high
and the chip testbench's sequence in the 10 MHz range have not been simulated.

Range selection
~~~~~~~~~~~~~~~

RANGE is a static pin at VDD logic levels. It enters the mode decoder as TEST and STEP do, through a series NMOS
gated from VDDL that clamps the inner node, with a weak pull-down that holds an open pin low and a first stage with
hysteresis, so a dip of VDDL cannot turn the decoded level back. The decoder drives RG (high in the 10 MHz range)
and RGB from the bank rail, whose own divider and 19.2 pF keep the charge of the bank switches' gates off VDDL.
With RANGE high, RG and RGB open every bank switch, close every hold switch and switch on the bias's second branch,
which doubles the current into each OTA.

The range_change testbench holds the inputs at VOCM with no signal and drives RANGE through 50 ohm with 10 ns
edges, into the 10 MHz range at 1 us and back at 23 us in normal mode, raises TEST at 45 us, and repeats both edges
in test mode at 60 and 82 us. Each window lasts 22 us. In the filter run (extracted core) the outputs settled
within 1 mV of their final values, differential and common mode, within 0.35 to 0.72 us of a change into the 10 MHz
range or back in normal mode, and within 0.42 to 0.52 us into the 10 MHz range and 1.34 to 1.82 us back in test
mode. The slowest was the return to the 2.5 MHz range in test mode at ss_3v0_m40c. RG switched once for each RANGE
edge and TM once for the TEST edge at every corner, and VDDL dipped by 77 to 158 mV at the RANGE edges, within the
row's 300 mV, below which the decoder's hysteresis holds every pin's level. Changes of range under signal, and
RANGE edges slower than 10 ns, have not been simulated.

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
testbench drives the pin through 100 ohm to both ends of the range at every corner, in both ranges. In the
filter run the -3 dB frequency stayed within 2.011 to 3.062 MHz in the 2.5 MHz range and within 8.042 to
12.141 MHz in the 10 MHz range (extracted core, rows f3db_vocm_low, f3db_vocm_high and their 10 MHz rows). The
driving source must sink or source the divider's current, which reached 22.5 uA at ff_3v6_m40c, where rppd is at
its low corner, in the overdrive testbench of the filter run of the revision before the 10 MHz range. The
divider has not changed since. In the crossings run (``make crossings``, recorded in Corner crossings,
section VOCM overdrive), the func and step testbenches at ss_3v0_m40c with VOCM at 1.2 V and at 1.8 V gave
56.8 dB between the 500 kHz and 10 MHz tones and a step cutoff error of 1.13 %. That run was made on the
placement before the present one, before the 10 MHz range was added, and has not been repeated since.

Test mode
~~~~~~~~~

TEST and STEP are static pins at VDD logic levels, and a weak pull-down holds an open pin low. Each pin enters
the mode decoder through a series NMOS gated from VDDL. Test mode works in either range, and RANGE keeps its
meaning in it.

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
     - Test mode with the taps swapped. TOUT settles 0.275 V higher than with STEP low at tt_3v3_27c in the
       2.5 MHz range and 0.276 V higher in the 10 MHz range (filter run, step testbench, extracted core).

The ladder divides VREF at 5/8 and 3/8, and the taps drive the summing nodes through the 2.25 kohm step
resistors. The current from the summing nodes lifts the taps to 0.795 V and 0.507 V at tt_3v3_27c, and to
0.787 to 0.804 V and 0.498 to 0.515 V over the corners (filter run, step testbench, 2.5 MHz range). Toggling STEP
therefore steps the differential input by about 0.58 V. In normal mode the foot switch is off and VREF draws
1.0 pA (filter run, power testbench, tt_3v3_27c).

A tester uses the sequence that the step and chip testbenches simulate:

#. Power the filter with IREF and VREF applied, RANGE at the range under test, and the tester load (10 pF in
   parallel with 1 Mohm) on TOUT.
#. Drive TEST high with STEP low. The chip testbench waits 10 us before the next step.
#. Drive STEP high with an edge of 10 ns or faster from VSS to VDD. The step testbench uses a 10 ns edge and
   records TOUT from 1 us before the edge to 10 us after it in the 2.5 MHz range, and from 1 us before it to
   3 us after it in the 10 MHz range.
#. Run the extractor on the record, with the time of the STEP edge and, for the 10 MHz range, ``--range 10m``.

The edge matters in the 10 MHz range, where the step on TOUT rises from 10 to 90 % in 38 ns at tt_3v3_27c (filter
run, step testbench, extracted core), against 158 ns in the 2.5 MHz range. The row step_cutoff_10m was judged with
the 10 ns edge, and slower edges have not been simulated.

The extractor needs Python 3 with numpy and runs from the project's root::

    PYTHONPATH=python python3 -m grulow.cutoff tout.txt --after 4e-6
    PYTHONPATH=python python3 -m grulow.cutoff tout_10m.txt --after 4e-6 --range 10m

The record is in ngspice's wrdata form with ``wr_vecnames`` and ``wr_singlescale`` set, a line of two names
followed by time in seconds and TOUT in volts. Time must increase from line to line. The step testbench's record
at tt_3v3_27c in the 2.5 MHz range begins::

     time              v(tout)
     3.0005600000e-06  1.5070432362e+00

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
   * - ``--range 2m5`` or ``--range 10m``
     - The range whose prototype the record is fitted to, 2m5 when left out

The extractor prints ``fc_step_mhz`` (``fc_step_10m_mhz`` for the 10 MHz range), and ``fc_err_pct``
(``fc_err_10m_pct``) as well when a reference is given, and exits with 0. The first sample at or after the edge
gives the initial level and the mean of the last 10 % of the record the final level. Between them the record is
normalised, and its crossing times at 10 to 90 % in steps of 10 % are fitted by least squares to those of the
range's prototype (section Element values). The time scale of the fit gives the cutoff, and its offset absorbs
the switching delay. The extractor writes a message to standard error and exits with 1 for a record that is
missing, empty, garbled or not increasing in time, one with fewer than 20 samples in all or after the edge, a step
below 1 mV, an edge whose last 10 % moves by more than 1 % of the step, and an edge whose worst crossing misses
the prototype by more than 4 % of the 10 to 90 % time.

The sign-off step testbench runs the extractor with the normal-mode ac cutoff of the same circuit, corner and
range as its reference. In the filter run the estimate read 0.77 to 1.59 % below the ac cutoff in the 2.5 MHz
range and 0.44 to 0.70 % above it in the 10 MHz range (extracted core), for example 2.411 MHz against 2.447 MHz
and 9.893 MHz against 9.849 MHz at tt_3v3_27c.

Gate stress at 3.6 V
~~~~~~~~~~~~~~~~~~~~

The SG13G2 Process Specification, Rev. 1.2 (sections 2.4 and 2.5) rates HV transistors at 3.3 V of VGS, at
27 C and for gate lengths of at least 0.6 um (HV-NMOS) and 0.5 um (HV-PMOS). Every transistor of the IP is at
least that long, the switches, the bank and hold switches, the polarity gates, the ladder's foot switch and the
mode decoder included. The stress testbench reads each device's length and type as simulated, and the row
device_length counts the devices below their rated length, which must be none.

The gates of the switches Sin, Sfb, Sstep and Sout swing between VSS and VDDL, those of the bank and hold switches
between VSS and the bank rail, and the bodies of their PMOS are tied to VDD. A conducting PMOS therefore has up to
the full supply, 3.6 V at the top of the range, from gate to body. In inversion, though, the gate faces the
channel, not the body, and the channel sits at the potential of the switched node. The oxide then carries the
voltage from gate to channel, which lies between VGS and VGD, and the body's difference to the channel falls across
the junction below it. The stress testbench reads VGS, VGD and VDS of every transistor in both ranges, at both
modes' operating points and through a 1 us supply ramp, and the rows stress and stress_125c hold the largest of
them to 3.3 V at every corner, at the corner's own temperature and at 125 C. In the filter run the 3.6 V corners
read 3.24 V (extracted core), which is 0.9 VDD. The stress reader names the PMOS that drives RG in the mode
decoder, which holds the bank rail across its drain and source while RG is low. In the filter run of the revision
before the 10 MHz range the same 3.24 V, VDDL, stood across mode-decoder transistors and across the gate of the off
copy of Sout.
