Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the specification
added four cases (S1 to S4). Each case below was worked through the plan with a concrete failing condition.
The test or run named in the last column exists in this repository and runs in CI unless it says otherwise.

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
     - loops bench, every loop's margin and crossover at every corner, rows pm_*; thd bench prints the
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
       every corner. The func and step benches with VOCM forced are not built yet
       (signoff/pending).
   * - R7
     - No loop check covered test mode, where Sout puts the tester load on OUTP.
     - minor
     - The loops bench repeats every loop in test mode with the tester load.
     - loops bench, figures pm_*_test_deg and fc_*_test_mhz at every corner, recorded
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
     - The SLP core's area from its LVS is not built yet (signoff/pending).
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
     - A kind-analog configuration for slp_core whose ac bench places the extracted core in the whole filter,
       with f3db held to 1.9 to 3.2 MHz at every corner.
     - not built yet (signoff/pending, slp_core)
