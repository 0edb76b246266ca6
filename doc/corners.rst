Corner crossings
================

The locked corners hold slow transistors with high passives at 3.0 V and fast transistors with low passives at
3.6 V, plus fast transistors at 3.6 V with high rppd and low cmim. The ranges of the specification allow more
combinations than these, so each block's shortest benches were run once at the crossings between them, outside
CI. Slow transistors at 3.6 V and -40 C were among the crossings at first, and moved into the sign-off
configuration once the stress case below was mended, so that every row is held there in CI. The corners are defined in corners/crossings.toml, which adds them to the sign-off configuration, and the
runs are made by ``make crossings``:

.. code-block:: sh

   signoff sim corners/crossings.toml ac noise loops power step stress startup \
       --corner <the thirteen crossings> --samples 0 --out build/crossings
   signoff sim signoff/grulow.toml func step --corner ss_3v0_m40c --samples 0 \
       --at vocm_level=1.2,1.8 --out build/crossings_vocm

The figures below come from that run of the whole filter with the drawn core extracted and the other blocks as
schematics, the same netlists as the sign-off run. In a corner name, rlow and rhigh mean rppd at bcs and wcs,
and clow and chigh mean cmim at bcs and wcs.

Crossings
---------

The benches ac, noise, loops, power, step, stress and startup cover every block: the two OTAs and their loops,
the bias and its start-up, the mode decoder and the switches in test mode, the step ladder, and the passives.
The margin column gives the least of the eight loop margins, normal and test mode.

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
   * - ff_3v0_125c
     - 3.010
     - 44.4
     - -0.083
     - 26.0
     - 65.5
     - 1.73
     - 0.34
     - 2.70
   * - ss_3v0_m40c_rlow_clow
     - 3.018
     - 43.7
     - -0.040
     - 18.7
     - 63.3
     - 1.35
     - 0.50
     - 2.70
   * - ss_3v0_m40c_rlow_chigh
     - 2.461
     - 50.5
     - -0.040
     - 18.7
     - 65.0
     - 1.39
     - 0.42
     - 2.74
   * - ss_3v0_m40c_rhigh_clow
     - 2.488
     - 50.1
     - -0.024
     - 19.8
     - 62.2
     - 0.94
     - 0.53
     - 2.79
   * - ss_3v0_125c_rlow_clow
     - 3.010
     - 44.5
     - -0.083
     - 26.6
     - 66.0
     - 1.80
     - 0.32
     - 2.70
   * - ss_3v0_125c_rlow_chigh
     - 2.448
     - 51.0
     - -0.083
     - 26.6
     - 68.2
     - 1.91
     - 0.45
     - 2.70
   * - ss_3v0_125c_rhigh_clow
     - 2.467
     - 50.7
     - -0.059
     - 27.9
     - 64.8
     - 1.39
     - 0.38
     - 2.70
   * - ff_3v6_m40c_rlow_chigh
     - 2.466
     - 50.3
     - -0.040
     - 18.3
     - 64.0
     - 1.35
     - 0.45
     - 3.24
   * - ff_3v6_m40c_rhigh_chigh
     - 2.035
     - 56.8
     - -0.023
     - 19.4
     - 62.4
     - 0.97
     - 0.52
     - 3.24
   * - ff_3v6_125c_rlow_clow
     - 3.010
     - 44.3
     - -0.082
     - 25.9
     - 64.9
     - 1.66
     - 0.35
     - 3.24
   * - ff_3v6_125c_rlow_chigh
     - 2.450
     - 50.9
     - -0.082
     - 26.0
     - 67.0
     - 1.78
     - 0.58
     - 3.24
   * - ff_3v6_125c_rhigh_clow
     - 2.467
     - 50.6
     - -0.058
     - 27.3
     - 63.7
     - 1.27
     - 0.51
     - 3.24
   * - ff_3v6_125c_rhigh_chigh
     - 2.010
     - 57.2
     - -0.058
     - 27.4
     - 65.4
     - 1.35
     - 0.72
     - 3.24

The second-stage current of ota_bq stayed within 0.975 to 1.033 mA. The least margin is every time the
biquad OTA's common-mode loop, which the extracted core's wiring brings closest to the limit.

Misses
------

- Stress. At ss_3v6_m40c the first run found 3.43 V from drain to source on ota_bq's second-stage sources,
  and 3.31 V on ota_in's, at the end of the 1 us supply ramp. VOCM, behind its 15 pF bypass, lagged the ramp,
  and the common-mode loops could not hold the outputs until it rose. The bypass is now 5 pF, and the corner
  has moved into the sign-off configuration, where every row is held at it. Its stress there is now 3.24 V.
- Passband gain. An earlier run of this target, with Rin 42 ohm below Rf and the core not yet drawn, gave
  -0.104 dB at ff_3v0_125c and at four more hot crossings, against the project's limit of -0.1 dB. Rin now sits
  47 ohm below Rf, and the run above gives -0.083 dB at worst.
- Supply power (13.6 to 17.3 mW) and the integrated output noise (42 to 78 uV) are printed against their limits
  at every crossing, but both rows are set at the typical corner only, so these figures judge nothing.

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
     - 56.76
     - 1.13
     - 2.035
   * - 1.8
     - 56.78
     - 1.13
     - 2.033

The ac response at both VOCM ends is held at every locked corner by the rows f3db_vocm_low and f3db_vocm_high
of the overdrive bench.
