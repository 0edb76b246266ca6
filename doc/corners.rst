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
schematics, the same netlists as the sign-off run, on the sources with the adopted pole placement and the
redrawn core, before the 10 MHz range. They were not made again with the range's banks and switches in, and
they cover the 2.5 MHz range only. Every row that the crossings print is met there, but for the two rows of the typical corner
named under Misses. In a corner name, rlow and rhigh mean rppd at bcs and wcs,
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
     - 3.028
     - 39.6
     - -0.073
     - 26.7
     - 65.1
     - 2.26
     - 0.34
     - 2.70
   * - ss_3v0_m40c_rlow_clow
     - 3.018
     - 39.0
     - -0.030
     - 19.2
     - 63.0
     - 1.46
     - 0.50
     - 2.70
   * - ss_3v0_m40c_rlow_chigh
     - 2.456
     - 45.7
     - -0.030
     - 19.2
     - 64.8
     - 1.39
     - 0.42
     - 2.76
   * - ss_3v0_m40c_rhigh_clow
     - 2.481
     - 45.3
     - -0.023
     - 20.4
     - 61.9
     - 0.85
     - 0.54
     - 2.77
   * - ss_3v0_125c_rlow_clow
     - 3.031
     - 39.7
     - -0.073
     - 27.2
     - 65.6
     - 2.37
     - 0.33
     - 2.70
   * - ss_3v0_125c_rlow_chigh
     - 2.456
     - 46.3
     - -0.073
     - 27.2
     - 67.8
     - 2.25
     - 0.45
     - 2.70
   * - ss_3v0_125c_rhigh_clow
     - 2.470
     - 45.9
     - -0.059
     - 28.7
     - 64.4
     - 1.55
     - 0.39
     - 2.70
   * - ff_3v6_m40c_rlow_chigh
     - 2.460
     - 45.6
     - -0.029
     - 18.8
     - 63.8
     - 1.39
     - 0.44
     - 3.24
   * - ff_3v6_m40c_rhigh_chigh
     - 2.026
     - 51.9
     - -0.022
     - 20.0
     - 62.3
     - 0.84
     - 0.52
     - 3.24
   * - ff_3v6_125c_rlow_clow
     - 3.027
     - 39.6
     - -0.071
     - 26.6
     - 64.6
     - 2.16
     - 0.35
     - 3.24
   * - ff_3v6_125c_rlow_chigh
     - 2.455
     - 46.2
     - -0.071
     - 26.6
     - 66.7
     - 2.07
     - 0.55
     - 3.24
   * - ff_3v6_125c_rhigh_clow
     - 2.468
     - 45.8
     - -0.057
     - 28.1
     - 63.4
     - 1.40
     - 0.48
     - 3.24
   * - ff_3v6_125c_rhigh_chigh
     - 2.007
     - 52.5
     - -0.057
     - 28.1
     - 65.2
     - 1.34
     - 0.69
     - 3.24

The second-stage current of ota_bq stayed within 0.975 to 1.033 mA. The least margin is every time the
biquad OTA's common-mode loop, which the extracted core's wiring brings closest to the limit. The step error is
largest, 2.37 %, where low rppd and low cmim put the cutoff near 3.03 MHz at 125 C.

Misses
------

- Stress. At ss_3v6_m40c the first run found 3.43 V from drain to source on ota_bq's second-stage sources,
  and 3.31 V on ota_in's, at the end of the 1 us supply ramp. VOCM, behind its 15 pF bypass, lagged the ramp,
  and the common-mode loops could not hold the outputs until it rose. The bypass is now 5 pF, and the corner
  has moved into the sign-off configuration, where every row is held at it. Its stress there is now 3.24 V.
- Passband gain. An earlier run of this target, with Rin 42 ohm below Rf and the core not yet drawn, gave
  -0.104 dB at ff_3v0_125c and at four more hot crossings, against the project's limit of -0.1 dB. Rin now sits
  47 ohm below Rf, and the run above gives -0.073 dB at worst.
- Supply power (13.6 to 17.3 mW) and the integrated output noise (37.6 to 64.2 uV) are printed against their
  limits at every crossing, and `make crossings` exits non-zero for them, but both rows are set at the typical
  corner only, so these figures judge nothing.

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
     - 52.05
     - 0.98
     - 2.024
   * - 1.8
     - 52.02
     - 0.98
     - 2.025

The ac response at both VOCM ends is held at every locked corner by the rows f3db_vocm_low and f3db_vocm_high
of the overdrive bench.
