Corner crossings
================

The locked corners hold slow transistors with high passives at 3.0 V and fast transistors with low passives at
3.6 V, plus fast transistors at 3.6 V with high rppd and low cmim. The ranges of the specification allow more
combinations than these, so each block's shortest benches were run once at the crossings between them, outside
CI. The corners are defined in corners/crossings.toml, which adds them to the sign-off configuration, and the
runs are made by ``make crossings``:

.. code-block:: sh

   signoff sim corners/crossings.toml ac noise loops power step stress startup \
       --corner <the fourteen crossings> --samples 0 --out build/crossings
   signoff sim signoff/grulow.toml func step --corner ss_3v0_m40c --samples 0 \
       --at vocm_level=1.2,1.8 --out build/crossings_vocm

Every figure below comes from the schematic, with the drawn core not yet in place. In a corner name, rlow and
rhigh mean rppd at bcs and wcs, and clow and chigh mean cmim at bcs and wcs.

Crossings
---------

The benches ac, noise, loops, power, step, stress and startup cover every block: the two OTAs and their loops,
the bias and its start-up, the mode decoder and the switches in test mode, the step ladder, and the passives.
The cutoff, attenuation and passband gain are from a second ac run made after the input resistors were
changed (see below). The margin column gives the least of the eight loop margins, normal and test mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db (MHz)
     - 10 MHz (dB)
     - Passband (dB)
     - Noise (nV/rtHz)
     - Least margin (deg)
     - Step error (%)
     - Start-up (us)
     - Stress (V)
   * - ss_3v6_m40c
     - 2.028
     - 56.9
     - -0.021
     - 19.8
     - 66.4
     - 1.04
     - 0.62
     - 3.46
   * - ff_3v0_125c
     - 2.992
     - 44.4
     - -0.081
     - 26.1
     - 68.0
     - 1.75
     - 0.46
     - 2.70
   * - ss_3v0_m40c_rlow_clow
     - 3.005
     - 43.8
     - -0.038
     - 18.8
     - 67.0
     - 1.34
     - 0.38
     - 2.88
   * - ss_3v0_m40c_rlow_chigh
     - 2.450
     - 50.6
     - -0.038
     - 18.8
     - 68.9
     - 1.36
     - 0.47
     - 2.92
   * - ss_3v0_m40c_rhigh_clow
     - 2.480
     - 50.2
     - -0.022
     - 19.9
     - 66.4
     - 0.97
     - 0.49
     - 2.92
   * - ss_3v0_125c_rlow_clow
     - 2.990
     - 44.5
     - -0.080
     - 26.6
     - 69.3
     - 1.81
     - 0.42
     - 2.70
   * - ss_3v0_125c_rlow_chigh
     - 2.432
     - 51.1
     - -0.080
     - 26.7
     - 71.4
     - 1.89
     - 0.53
     - 2.70
   * - ss_3v0_125c_rhigh_clow
     - 2.454
     - 50.8
     - -0.057
     - 28.0
     - 68.5
     - 1.42
     - 0.50
     - 2.70
   * - ff_3v6_m40c_rlow_chigh
     - 2.457
     - 50.4
     - -0.037
     - 18.3
     - 66.4
     - 1.36
     - 0.58
     - 3.24
   * - ff_3v6_m40c_rhigh_chigh
     - 2.029
     - 56.9
     - -0.020
     - 19.5
     - 65.6
     - 0.99
     - 0.72
     - 3.24
   * - ff_3v6_125c_rlow_clow
     - 2.993
     - 44.3
     - -0.079
     - 26.0
     - 67.1
     - 1.68
     - 0.51
     - 3.24
   * - ff_3v6_125c_rlow_chigh
     - 2.436
     - 51.0
     - -0.079
     - 26.0
     - 69.1
     - 1.77
     - 0.62
     - 3.24
   * - ff_3v6_125c_rhigh_clow
     - 2.457
     - 50.7
     - -0.055
     - 27.4
     - 66.3
     - 1.31
     - 0.63
     - 3.24
   * - ff_3v6_125c_rhigh_chigh
     - 2.002
     - 57.3
     - -0.055
     - 27.4
     - 68.2
     - 1.37
     - 0.76
     - 3.24

The second-stage current of ota_bq stayed within 0.975 to 1.033 mA. The least margin is every time the
biquad OTA's common-mode loop in test mode, with the tester load on OUTP.

Misses
------

- Stress. At ss_3v6_m40c the source transistors of ota_bq's second stage see 3.46 V from drain to source at the
  end of the 1 us supply ramp, when the supply has reached 3.6 V and the outputs have not yet risen to VOCM.
  Every operating point and every other ramp snapshot stays within 3.3 V. The case is listed in signoff/pending.
- Passband gain. The first run, with Rin 42 ohm below Rf, gave -0.104 dB at ff_3v0_125c and at four more hot
  crossings, against the project's limit of -0.1 dB. Rin was moved to 47 ohm below Rf, and the second ac run
  gave -0.081 dB at worst. The crossings are kept as rows of the second run above.
- Supply power (13.6 to 17.3 mW) and the integrated output noise (42 to 77 uV) were printed against their
  limits at every crossing, but both rows are set at the typical corner only, so these figures judge nothing.

VOCM overdrive
--------------

With VOCM forced through 100 ohm at ss_3v0_m40c, the func and step benches gave:

.. list-table::
   :header-rows: 1

   * - VOCM (V)
     - 500 kHz against 10 MHz (dB)
     - Step error (%)
     - Normal-mode f3db (MHz)
   * - 1.2
     - 56.85
     - 1.14
     - 2.028
   * - 1.8
     - 56.87
     - 1.14
     - 2.026

The ac response at both VOCM ends is held at every locked corner by the rows f3db_vocm_low and f3db_vocm_high
of the overdrive bench.
