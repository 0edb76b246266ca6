Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the specification
added four cases (S1 to S4). Each case R1 to S4 was worked through the plan with a concrete failing condition.
The first circuit was then reviewed by reading its cells, benches and scripts and by running its benches at
corners outside the locked set, which gave the cases L1 to L7. The test or run named in the last column exists
in this repository and runs in CI unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_3v0_m40c the second-stage PMOS sources conduct near 0.9 V of supply while the input pairs are off,
       so both outputs follow VDD and the inputs sit above the pairs' common-mode ceiling. A CMFB on the first
       stage could not pull them down.
     - serious
     - The CMFB acts on the second-stage PMOS sources of both OTAs. The VOCM bypass returns to VSS.
     - startup bench (1 us and 100 us ramps, and a start with both outputs held at VDD - 0.2 V, VREF and the
       input common mode present before the ramp), row startup at every corner, row startup_mismatch
   * - R2
     - Rail-to-rail mode inverters and pin pull-downs put 3.6 V across sg13_hv gate oxide at ff_3v6_m40c.
     - serious
     - The mode decoder runs from VDDL, an rppd divider at 0.9 VDD (3.24 V at 3.6 V), the pins enter through
       series NMOS gated from VDDL, and every pull-down sits behind them.
     - stress bench, operating points in both modes and seven points of a 1 us supply ramp, row stress
       (at most 3.3 V) at every corner
   * - R3
     - One OTA sizing cannot give ota_in enough margin at ff_3v6_m40c and ota_bq enough bandwidth at
       ss_3v0_125c, and ota_bq needs 0.7 mA peak a side at full scale near 2.2 MHz.
     - serious
     - Two sizings of one topology. ota_in's Miller capacitor is set from its margin at the cold corners,
       ota_bq's second stage carries 1 mA a side.
     - loops bench, every loop's margin and crossover at every corner, on the extracted core for ota_bq,
       rows pm_*; thd bench prints the
       full-scale 2 MHz point (thd_2m_db) at every corner; row stage2_bq
   * - R4
     - The noise budget undercounted Rq and left out the loads' 1/f noise.
     - minor
     - Budget corrected. The first-stage loads are 2 um long with large gate area.
     - noise bench, each device's share at 100 kHz printed by its post at every corner, row noise_100k
   * - R5
     - In test mode each side drives about 0.3 mA into the ladder taps, and PMOS polarity gates at 0.45 to
       0.75 V never conduct and feed VDD from VREF.
     - minor
     - A 750 ohm ladder with an NMOS foot switch, off in normal mode. NMOS-only polarity gates.
     - step bench prints the tap voltages at every corner; startup bench with VREF present before the ramp
   * - R6
     - VOCM overdriven outside 1.2 V to VDD - 1.2 V takes the OTA inputs out of range.
     - minor
     - The overdrive range is stated as 1.2 V to VDD - 1.2 V.
     - overdrive bench, VOCM forced to 1.2 V and to VDD - 1.2 V, rows f3db_vocm_low and f3db_vocm_high at
       every corner; func and step benches with VOCM forced to 1.2 V and 1.8 V at ss_3v0_m40c, run once by
       ``make crossings`` and recorded in Corner crossings, section VOCM overdrive
   * - R7
     - No loop check covered test mode, where Sout puts the tester load on OUTP.
     - minor
     - The loops_modes bench repeats every loop in test mode with the tester load.
     - loops_modes bench, figures pm_*_test_deg and fc_*_test_mhz at every corner, recorded
   * - R8
     - The stretch row (50 uV integrated) is missed with the plan's values, near 60 uV.
     - minor
     - Stated. The impedance level stays.
     - noise bench, vout_int_uv at tt_3v3_27c, printed as a stretch row. The model's breakdown is not built
       yet.
   * - R9
     - The MIM area was understated.
     - minor
     - About 500 pF in all.
     - The LVS check of the drawn core gives its area, 377,310 um2, of which 230,546 um2 is MIM. That breaks
       the kit's recommended MIM.gR rule of 174,800 um2 a chip, which stands in signoff/pending.
   * - S1
     - With only the output CMFB, the first-stage output common mode depends on the PMOS tail matching the
       NMOS loads. A 2 % mirror error moves it enough to starve or overload the second stage.
     - serious
     - The first-stage load gates take the resistive midpoint of the first-stage outputs, and the second
       stage is ratioed to the loads at the same L. In a block bench run outside
       CI, and not kept, a 2 % tail error moved the second-stage current by 1.9 % and the output common mode
       by 2.6 mV.
     - rows power_mismatch, stage2_bq_mismatch, startup_mismatch and pm_*_mismatch over eight samples at
       tt_3v3_27c
   * - S2
     - A VDDL of VDD less a PMOS diode is about 2.1 V at ss_3v0_m40c, which leaves the transmission gates
       nearly off in test mode and with VOCM overdriven to 1.2 V.
     - serious
     - VDDL is an rppd divider at 0.9 VDD and also drives the gates of the always-on Sfb. A block bench run outside CI,
       and not kept, gave the tgate 55 ohm at most over its range at every corner.
     - overdrive bench, rows f3db_vocm_low and f3db_vocm_high at every corner, ss_3v0_m40c among them
   * - S3
     - A step row that compares the test-mode step with a test-mode .ac passes with a wrong Sfb, because both
       show the same lowered cutoff.
     - serious
     - The reference of fc_err_pct is the normal-mode .ac cutoff of the same circuit at the same corner.
     - step bench, ac in normal mode then the test-mode transient, row step_cutoff at every corner
   * - S4
     - No planned run holds the cutoff row with the extracted biquad core, where wiring can take 1.5 % off the
       slow corner.
     - serious
     - The sign-off configuration of the whole filter lists the drawn core with its layout, so every row,
       f3db first, is simulated with the extracted core. The core has its own kind-analog configuration.
     - every row of the whole filter runs with the drawn core extracted, at every corner; the slp_core
       configuration holds the biquad's pole-pair frequency on the extracted core alone
   * - L1
     - With fast transistors at 3.6 V and -40 C, rppd at wcs and cmim at bcs, ota_in's differential margin
       was 52.6 deg in normal mode and 51.2 deg in test mode. The nulling resistor's zero sat below the
       crossover, which the low Miller capacitance had lifted to 133 MHz.
     - serious
     - A fifth locked corner, ff_3v6_m40c_rhigh_clow. ota_in's nulling resistors were lowered from 600 to
       464 ohm, which moves the zero above the crossover. ota_in's least margin at the five corners is now
       65.3 deg, at that corner, and no current changed. With the drawn core extracted, the least margin of
       any loop is ota_bq's common-mode loop at 61.3 deg, also at that corner.
     - loops bench, rows pm_in_dm, pm_in_cm, pm_bq_dm, pm_bq_cm and their mismatch rows at every corner
   * - L2
     - The test-mode margins were recorded and held by no row.
     - minor
     - Rows of the project's own on the four test-mode margins, 55 deg at every corner.
     - loops_modes bench, rows pm_in_dm_test, pm_in_cm_test, pm_bq_dm_test and pm_bq_cm_test
   * - L3
     - The passband gain from the 50 ohm source was -0.23 to -0.32 dB, because Rin equalled Rf. The
       function_tt row measures from the pins and could not see it.
     - minor
     - Rin is 47 ohm below Rf. With the full 50 ohm the gain from the pins was 0.201 dB at tt_3v3_27c,
       outside the function_tt window of 0.2 dB, so the source resistance is split between the two. The
       gain from the source is -0.02 to -0.08 dB over the locked corners and the crossings, and from the pins
       0.186 dB at tt_3v3_27c.
     - ac bench, row passband (-0.1 to 0.1 dB) at every corner; chip bench, row function_tt
   * - L4
     - The distortion run gave 1.58 Vppd at the output, below the specified 1.6 Vppd.
     - minor
     - The source drives 0.415 V a side.
     - thd bench, row thd_level (at least 1.6 Vppd) at every corner at 3.0 V
   * - L5
     - Sout's off junctions loaded OUTP alone, about a tenth of the 2 pF load.
     - minor
     - An off copy of the switch, its gates at VSS and VDDL and its far side at VSS, loads OUTN the same way.
     - ac, thd and thd_mismatch rows with the copy in place
   * - L6
     - The held start clamped only the biquad outputs, not the input stage's, which is the state of R1.
     - minor
     - The held start clamps stage_p and stage_n as well as OUTP and OUTN at VDD - 0.2 V.
     - startup bench, rows startup and startup_mismatch
   * - L7
     - The VOCM bypass comment gave 350 Hz. The pole is at 350 kHz.
     - minor
     - Comment corrected. The bypass was later made 5 pF (pole at 1.1 MHz) so that VOCM follows a fast supply
       ramp, and the comment gives that value.
     - none

Review of the drawn core and the model
--------------------------------------

The landed filter, with its core drawn and extracted and its model, was reviewed again by a fresh sign-off run
in a clean clone, by reading the cells, the layout script, the benches, the stress reader and the documents, and
by reading the extracted netlist. That gave the cases M1 to M6. A review of the later plan for the 10 MHz range
added P6, which the prototype's poles answer now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The process specification rates sg13_hv at 3.3 V of VGS only from 0.6 um (NMOS) and 0.5 um (PMOS) of
       gate length. The mode decoder, the ladder's foot switch, the polarity gates and the transmission gates
       were 0.45 um and 0.4 um long and took up to 3.24 V. The stress row held every device to 3.3 V whatever
       its length, and never ran 3.6 V at 125 C.
     - serious
     - Every transistor is at least 0.6 um (NMOS) or 0.5 um (PMOS) long. The transmission gate became
       210 um by 0.6 um (NMOS) and 600 um by 0.5 um (PMOS), which keeps Sin at 51 ohm at ss_3v0_125c, and the
       foot switch 280 um by 0.6 um. The stress reader takes each device's length and type as simulated and
       counts those below their rated length.
     - stress bench, rows stress, stress_125c (each corner at 125 C) and device_length (no short device) at
       every corner; tests/test_stress.py, in which a 0.45 um NMOS at 3.24 V fails and a 0.6 um one passes
   * - M2
     - The input pair's end dummies in the core had every terminal on the first-stage outputs, which gave each
       output 575 um2 and 3.69 mm of junction against 292 um2 and 1.60 mm in the schematic.
     - minor
     - The pair's rows run dummy, AABB groups sharing one drain, dummy, so that every row ends on the tail, and
       each end dummy has all four terminals on the tail. The extraction now gives the outputs exactly the
       schematic's 292 um2 and 1.60 mm. The A and B centroids of the two rows together still coincide.
     - LVS of signoff/slp_core.toml; loops bench on the extracted core. The extraction still takes about
       8.5 deg from ota_bq's differential loop at ff_3v6_m40c_rhigh_clow, so that loss is not the dummies'.
   * - M3
     - MIM bottom plates sat on high-impedance nodes, Ca's whole bottom plate on passive_n, and the schematic
       blocks carried no bottom-plate load.
     - minor
     - Ca is two antiparallel halves. Cf and ota_in's Miller capacitors have their bottom plates on the OTA
       outputs. Every MIM outside the drawn core has its bottom plate in the wire loads, at 15 fF per
       1000 um2.
     - ac, thd, f3db_mismatch and thd_mismatch rows with the halves and the loads in place
   * - M4
     - No row held the switches' on-resistance budgets.
     - minor
     - A bench of each switch at its operating level, with the mode decoder's gate drive and the terminal
       levels that the filter gives it.
     - switches bench, rows ron_sin, ron_sfb and ron_sstep (at most 60 ohm) and ron_sout (at most 200 ohm) at
       every corner
   * - M5
     - Antennas were not checked on the drawn core, and the sign-off tool does not check them.
     - minor
     - The kit's KLayout antenna deck runs on the core's GDS as a command bench (python/grulow/antenna.py).
       It finds no violation.
     - antenna bench of signoff/slp_core.toml, row antenna (no violation); tests/test_antenna.py
   * - M6
     - The datasheet treated gate to body as the oxide stress of a conducting PMOS, and the README's table
       did not say, row by row, whether a figure came from the schematic or the extracted core.
     - minor
     - Both documents corrected.
     - none
   * - P6
     - The extractor's prototype poles were fixed in its own code, so a different placement would read 2.5 to
       5.4 % high.
     - minor
     - One table of the prototype's poles (python/grulow/prototype.py), read by the extractor, the model's
       synthesis, the placement search and their tests.
     - tests/test_cutoff.py, in which a step of a Q 1.3 placement reads 2.4 % wrong through the old table and
       within 0.3 % through its own

Review of the rated lengths and the placement candidate
-------------------------------------------------------

The repairs M1 to M6 and the model's first search of the pole placement were reviewed by reading the changes,
the extracted core and the search, and by running the thd and loops benches on the landed design and on a copy
of the cells scaled to the search's candidate. That gave the cases N1 to N5. The figures in the last column come
from the sign-off run `signoff run signoff/grulow.toml` of the revision that adopts the constrained placement,
with the redrawn core extracted, unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - With Ra at 450 ohm, Ca loads ota_in near the cutoff, and its full-scale peak output current of about
       0.74 mA a side nearly reaches its second-stage bias. The distortion at the input stage's output for a
       full-scale tone at 3 MHz rose from -66.0 to -54.0 dBc at ss_3v0_125c. The search held no OTA current.
     - minor
     - The search holds ota_in's peak output current for a 1.6 Vppd input to the landed design's (0.481 mA at
       tt_3v3_27c by the model). Raising ota_in's second stage was not possible within the power row. The
       adopted placement keeps Ra at 900 ohm, and the model gives 0.413 to 0.522 mA over the five locked
       corners against the landed 0.426 to 0.540 mA.
     - stage bench, row stage_thd (at most -60 dBc at every corner): -65.1 dBc at ss_3v0_125c, -72.2 dBc at
       best; `make placement`
   * - N2
     - The thd bench's full-scale 2 MHz point reached only about 1.22 Vppd at ss_3v0_125c, so ota_bq's
       full-scale current near 2.2 MHz was never exercised.
     - minor
     - The thd_band bench measures the gain at 2 MHz by a short .ac at the corner and sets the drive for 1.65 Vppd.
     - thd bench, rows thd_2m_level (at least 1.6 Vppd, 3.0 V) and thd_2m (at most -60 dBc, 3.0 V) at every
       corner: 1.649 to 1.650 Vppd, -68.3 dBc at ss_3v0_125c
   * - N3
     - The search rounded Ci and Cx to any whole unit, while the core's map keeps its centroids only with an
       even count in each group, and the 10 MHz range will split every group again.
     - minor
     - The search rounds Ci and Cx to pairs of units. The adopted placement has Ci 46 and Cx 54 units a side,
       redrawn in a 16 by 13 map that a half turn maps onto itself group by group. The layout script refuses
       a map that breaks this before it draws.
     - tests/test_placement.py (every sampled grid point rounds to even counts); tests/test_layout_map.py
       (half-turn symmetry, counts against the schematic, no e1 plate facing the other side); the layout
       script's centroid print, 0.0000 for all four groups
   * - N4
     - The bottom plates of Ci and Cx sit on the virtual grounds and e1, and moving them to the outputs was
       thought to cost ota_bq's common-mode margin.
     - minor
     - Kept on the virtual grounds and e1. The loops bench on the redrawn core, extracted, was run at
       ff_3v6_m40c_rhigh_clow and tt_3v3_27c once as drawn and once with the plates' share of the extracted
       capacitance to VSS (0.55 pF on each virtual ground, 0.645 pF on each e1) moved onto the outputs.
       Every margin of ota_bq moved by 0.3 deg or less (61.06 and 61.25 deg for the common-mode loop at
       ff_3v6_m40c_rhigh_clow), so the loops decide nothing. The plates stay where they are, because the
       array's routing keeps the outputs on the top metals and the two sides' plates see the substrate
       equally, so that a disturbance through them enters as common mode.
     - loops bench with `signoff sim`, both netlists, outside CI; rows pm_bq_dm and pm_bq_cm on the drawn
       core
   * - N5
     - The switches bench copied its levels from an operating point that nothing checked, and a wrong point
       would measure the switches at a kinder level.
     - minor
     - The bench prints the summing nodes against VOCM in normal mode, and TM and TMB against their rails in
       both modes.
     - switches bench, rows level_summing, level_tm and level_tmb (at most 100 mV) at every corner:
       4.50 mV (ss_3v0_125c) and below 0.001 mV

Review of the 10 MHz range plan
-------------------------------

The plan for the 10 MHz range was reviewed before any circuit work by reading it against the specification and
the landed circuit, by a nodal model of the landed filter and by running the extractor on synthetic steps. That
gave the cases P1 to P10. The figures in the last column come from the sign-off run `make signoff` of the
revision that lands the range, with the core drawn and extracted, except the switches, startup and stress rows,
which come from `signoff sim signoff/grulow.toml switches startup stress` on the same sources after their decks
were mended (Design failures, section Start-up time read against the ideal outputs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - At the plan's first switch budgets (Ci 70, Cx 55, Cf 100 and Ca 45 ohm) the bank switches lower the
       pair's Q and take the 2.5 MHz range's f3db down by about 5.7 %, to about 1.907 MHz at ss_3v0_125c.
     - serious
     - Every bank switch is sized from the model's sensitivity so that all banks together move f3db by at most
       1 % and the pair's Q by at most 2 % at every corner. The model carries each switch's on-resistance at
       the corner, and the 2.5 MHz range is centred with it (`make centring`).
     - rows bank_f3db_shift (at most 1 %): 0.25 to 0.85 % (ss_3v0_m40c); bank_q_shift (at most 2 %): 0.19 to
       0.64 % (ss_3v0_125c); ron_cf_bank, ron_ca_bank, ron_ci_bank and ron_cx_bank at the model's budgets of
       26, 17, 10.5 and 13 ohm; f3db 2.004 to 3.019 MHz over the six corners
   * - P2
     - An open bank held at a fixed voltage hangs from its other plate to that voltage: VOCM swings by 0.87 V
       peak, each RANGE edge dumps about 118 pC, and a start in the 10 MHz range loads VOCM with about 330 pF.
     - serious
     - An open bank is shorted across its own plates by a hold switch, and Ca's bank is two halves switched at
       opposite sides.
     - range_change bench, rows range_change (at most 20 us): 1.34 to 1.82 us (ss_3v0_m40c), normal and test
       mode; startup_10m (at most 20 us): 0.34 to 0.56 us (ss_3v0_m40c)
   * - P3
     - Four times the gain-bandwidth is beyond the OTAs' second stages, switching out part of a Miller
       capacitor is the planted fault, and more current alone lowers the nulling zero.
     - serious
     - The OTA currents are doubled by a RANGE-selected mirror ratio in the bias, with the Miller capacitors
       whole. The always-connected part of each capacitor is chosen by the model so that the 10 MHz range is
       centred on its own. The nulling resistors are not switched: their length moved pm_bq_dm_10m by 1.5 deg
       at most on the schematic (Design failures, section ota_bq's differential margin in the 10 MHz range).
     - loops rows in both ranges, normal and test mode: every margin met but pm_bq_dm_10m, 52.3 deg at
       ff_3v6_m40c_rhigh_clow, which stands on the pending list; f3db_10m 8.075 to 12.166 MHz; peak_10m 0.94 dB
       at most; model_f3db_10m 0.92 % at most
   * - P4
     - Bank gates of several to tens of pF charged from VDDL pull it down by 0.7 V or more, RANGE then reads low
       at ss_3v0_m40c, and the decoder oscillates near 1 to 2 MHz, taking TM with it.
     - serious
     - Every nmos bank gate, and the pmos bank gates of Ci and Cx in the core, are driven through their own
       200 kohm resistor, which gives edges of about a microsecond and keeps the channel's gate capacitance off
       the amplifiers' nodes. The pmos gates of Cf's and Ca's banks take RG directly. The pin inputs have
       hysteresis.
     - range_change bench at every corner, ss_3v0_m40c among them, with and without TEST: rows range_rg_normal
       and range_rg_test (two RG edges for two RANGE edges) and range_tm (one TM edge) met at every corner;
       range_vddl (at most 300 mV): 77 to 158 mV
   * - P5
     - The 10 MHz rows add about 57 CPU-minutes at six corners, at least 95 minutes on two cores against CI's
       limit of 120.
     - serious
     - Every bench runs both ranges from one deck at a corner, and the model bench makes both ranges' runs in
       one command. The stress bench takes its snapshots from one paused transient per range, and the start-up
       bench ends each run 14 us after its ramp.
     - CI timed in a clean clone with an empty HOME: 1,637 s (27.3 minutes) on 8 cores and 5,163 s
       (86.1 minutes) restricted to two cores, recorded in the README
   * - P6
     - The extractor's prototype poles were fixed in its code, so a lower-Q placement reads high.
     - minor
     - One table of prototype poles per range, shared by the model, the extractor and their tests.
     - extractor tests; rows step_cutoff (1.59 % at most) and step_cutoff_10m (0.70 % at most)
   * - P7
     - A 10 ns STEP edge makes the step estimate read 1.0 to 1.6 % low in the 10 MHz range.
     - minor
     - The tester's STEP edge is stated in the datasheet and used by the step bench.
     - row step_cutoff_10m with a 10 ns edge: 0.44 to 0.70 %
   * - P8
     - Cx's units are not divisible by four, and Cf's units are too coarse to centre either range within 1 %.
     - minor
     - Ci and Cx keep whole units of the core's array (12 of 46 and 14 of 54 always connected), chosen by the
       model's peaking and attenuation in the 10 MHz range, and Cf and Ca are scaled by the model to centre
       each range.
     - f3db 2.448 MHz and f3db_10m 9.851 MHz at tt_3v3_27c against window centres of 2.45 and 9.86 MHz
   * - P9
     - The 10 MHz range had no row for passband gain, peaking, start-up, stress or VOCM overdrive.
     - minor
     - passband_10m, peak_10m and startup_10m added; the stress and overdrive benches run both ranges.
     - ac, startup, stress and overdrive benches at every corner: passband_10m -0.015 to -0.049 dB,
       f3db_vocm_low_10m and f3db_vocm_high_10m 8.04 to 12.14 MHz, stress 3.24 V at most
   * - P10
     - The plan's element table, MIM total, VDDL description, slow-end margin and current budget were stale.
     - minor
     - Corrected in the plan.
     - none

Review of the rejection figures
-------------------------------

The figures that a chip team reads first (output offset, supply and common-mode rejection, input resistance and
overload recovery) were measured with the rejection and overload benches, and the weakest of them was traced to
the mismatch that sets it. The common-mode rejection at 10 kHz over the 20 mismatch samples read 45.1 dB at its
worst against a limit of 45 dB, and the supply rejection with the internal divider 50.8 dB against 50 dB
(`signoff sim signoff/grulow.toml rejection --corner tt_3v3_27c --samples 20`, extracted core, with Rin, Rf and
Rstep 2 um wide).

The conversion of common mode into a differential signal was split by resistor pair with `make split`, which
lowers each p-side resistor of the filter by 1 % in turn and reads the change of the differential output at
10 kHz per volt of input common mode and of supply (schematic, tt_3v3_27c, 2.5 MHz range). The same run reads
the ratio error of a pair of like strips for each geometry over its 60 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Pair
     - Common mode to differential output, % per % of the resistor
     - Supply to differential output, % per %, internal divider
     - Sigma of the pair's ratio, %
   * - Rin
     - 0.464
     - 0.231
     - 0.386 as a 2 um strip, 0.128 as a 6 um strip
   * - Rf
     - 0.473
     - 0.235
     - as Rin
   * - Ra, Rb
     - 0.010 each
     - 0.005 each
     - 0.811 for a 2 um core unit
   * - Rfb
     - 0.020
     - 0.010
     - as Ra
   * - Rq
     - below 0.0001
     - below 0.0001
     - as Ra

The input stage's ratio Rf/Rin sets both figures. Input common mode reaches the summing nodes through Rin and
leaves through Rf, and ota_in's common-mode loop holds its outputs at VOCM, so the core sees no common mode to
convert. Supply ripple moves VOCM by half its amplitude, which is why its conversion is half that of input common
mode. From the table the two pairs give 0.256 % of common mode at the output as 2 um strips (51.8 dB) and
0.085 % (61.4 dB) as 6 um strips. The 20 mismatch samples of the whole filter gave 0.277 % and 0.093 % as
rms values, so the resistors account for nearly all of the conversion and the OTAs' transistors for little.

Rin, Rf and Rstep were widened from 2 um to 6 um at the same resistance (50.671 um and 51.758 um long), nine times
the area, which adds about 1,650 um2 of strip over the two sides. The other figures moved as follows in the same
runs (extracted core, tt_3v3_27c, 20 samples, and for the distortion the eight samples of thd_mismatch at 3.0 V).

.. list-table::
   :header-rows: 1

   * - Figure, worst over the samples
     - Rin and Rf 2 um wide
     - 6 um wide
   * - cmrr_10k (at least 45 dB)
     - 45.1 dB
     - 54.5 dB
   * - psrr_10k, internal divider (at least 50 dB)
     - 50.8 dB
     - 59.6 dB
   * - psrr_10k_10m, cmrr_10k_10m
     - 50.8, 45.0 dB
     - 59.6, 54.6 dB
   * - offset, offset_10m (at most 10 mV)
     - 6.55, 7.22 mV
     - 6.55, 7.20 mV
   * - thd_mismatch (at most -60 dBc)
     - -80.4 dBc (the previous revision's CI sign-off run)
     - -81.3 dBc
   * - differential input resistance
     - 4.451 to 4.484 kohm
     - 4.462 to 4.472 kohm

The offset did not move, so the OTAs and not the resistors set it. thd_mismatch gained little because the
distortion at tt_3v3_27c without mismatch is now -82.5 dBc, near the worst sample's. The other two means that
were considered were left alone. A VOCM divider filtered at low frequency would improve the supply rejection
alone, and it would make VOCM lag a fast supply ramp, which the stress row at ss_3v6_m40c once failed on. More
common-mode loop gain in ota_in would not touch the ratio error that sets both rejections.

Planted faults
--------------

Each planted fault is a patch under tests/faults/ that the faults check of `signoff run` applies to a copy of
the project, which it then rebuilds. The fault must make the named row fail at one corner or more.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - Slip
     - Caught by, in the sign-off run
   * - fault_cx_same_side
     - Cx returns to its own side's output (K = +1) in the schematic and in the layout script.
     - row f3db of signoff/grulow.toml, 0.465 to 0.696 MHz at the six corners
   * - fault_half_miller
     - ota_in's Miller capacitors at half their area, 3.5 pF in place of 6.9 pF.
     - row pm_in_dm of signoff/grulow.toml, 43.9 to 52.1 deg at the six corners
   * - fault_ci_bank_phase
     - Ci's bank switches take the opposite phase of RANGE in the schematic and in the layout script, so Ci's
       bank is open in the 2.5 MHz range and joins each output to its virtual ground in the 10 MHz range.
     - row f3db of signoff/grulow.toml, 0.345 to 0.866 MHz at the six corners
   * - fault_layout_cx
     - Two CxP units at opposite corners of the capacitor map are drawn as CxN units, in the layout script
       alone. The pair keeps the map's half-turn symmetry, so the script still draws the core.
     - LVS of signoff/slp_core.toml

fault_half_miller also moves the model's figures for ota_in. The table below was made on the revision before
the switches were lengthened, whose ota_in margins were up to 6 deg higher, and was not made again. Its figures
without the fault come from that revision's sign-off run of signoff/grulow.toml, and those with it from
`signoff sim signoff/grulow.toml loops model --samples 0` at the six corners on a copy with the patch applied,
both with the drawn core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_in_dm (deg), without and with
     - ota_in unity-gain frequency in the model (MHz), without and with
     - ota_in gain-bandwidth in the model (MHz), without and with
   * - tt_3v3_27c
     - 77.8, 51.6
     - 61.4, 86.3
     - 64.8, 116.5
   * - ss_3v0_125c
     - 81.5, 57.5
     - 40.9, 61.5
     - 44.2, 79.6
   * - ss_3v0_m40c
     - 75.6, 50.5
     - 81.6, 102.2
     - 70.0, 127.5
   * - ff_3v6_m40c
     - 70.9, 45.0
     - 82.5, 110.1
     - 91.2, 163.6
   * - ff_3v6_m40c_rhigh_clow
     - 65.3, 42.7
     - 101.9, 120.5
     - 92.5, 166.6
   * - ss_3v6_m40c
     - 74.6, 50.1
     - 85.9, 105.5
     - 71.6, 130.7
