Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic unless an entry says that
they come from the drawn core, extracted.

Cutoff at the edge of its window
--------------------------------

With the component values of the ideal-OTA synthesis, the first whole-filter ac run at tt_3v3_27c gave 2.473 MHz,
at the upper edge of the 2.45 MHz +-1 % centre. The synthesis was made at 2.5 MHz with ideal amplifiers, and
the real OTAs lower the cutoff by less than the rescaling assumed. Every filter capacitor was scaled by the same
factor, which leaves the pole ratios unchanged, and the ac bench then read 2.450 MHz.

Noise at 100 kHz above its limit at ss_3v0_125c
-----------------------------------------------

The first full sign-off run gave 30.67 nV/rtHz at ss_3v0_125c against the limit of 30. The per-device shares
that the noise bench records showed the resistors at about 54 % of the total, the OTAs' first-stage loads at
about 25 % (three quarters of it 1/f noise) and the input pairs at about 20 %.

- First attempt: every filter resistor lowered by 10 % and every filter capacitor raised to match, which gave
  29.87 nV/rtHz, too close to the limit.
- Second attempt: the first-stage loads of both OTAs, and the second-stage transistors ratioed to them, were
  taken from L = 1.5 um to 2 um at the same W/L, for 1.78 times the gate area. This gave 28.54 nV/rtHz.

The larger second-stage gates lowered ota_in's non-dominant pole, and its differential margin fell to 54 deg at
ss_3v0_m40c and ff_3v6_m40c, below the limit of 55. Its Miller capacitors were raised from 4.5 pF to 6.9 pF with
the nulling resistor kept at 600 ohm, which restored 61 deg at the worst corner. A larger nulling resistor made
the margin worse, because its zero lifted the crossover. The capacitors were then rescaled once more to hold the
typical cutoff at 2.45 MHz.

Step ladder of 1 kohm moved its taps by 0.11 V
----------------------------------------------

With 0.3 mA drawn into each tap in test mode, a 1 kohm ladder moved the taps by about 0.11 V, outside the
0.1 V allowed. The ladder was made 750 ohm from seven equal rppd units, and the taps moved by 95 mV at most.

Common-mode loop not seen at the OTA outputs
--------------------------------------------

A loop-gain probe at the OTA outputs gave a common-mode loop gain near zero, because the output common mode is
sensed inside the OTA, so a break at its pins leaves the CMFB loop closed. The loops bench breaks the
common-mode loop at the gate of the sense transistor instead, in copies of the OTA cells that the netlist
generator makes with that probe added.

Step bench stuck in test mode at ff_3v6_m40c
--------------------------------------------

The operating point of the step bench at ff_3v6_m40c did not converge by gmin or source stepping, and ngspice's
transient fallback evaluated the test pin's source at its transient value, so the normal-mode ac reference ran
in test mode and found no cutoff. The bench now switches modes by a parameter and a reset, so that the
operating point is the same whichever method finds it.

Input-stage margin with high rppd and low cmim
----------------------------------------------

With fast transistors at 3.6 V and -40 C, rppd at wcs and cmim at bcs, ota_in's differential margin was 52.6 deg
(51.2 deg in test mode), against the limit of 55. The low Miller capacitance lifted the crossover to 133 MHz,
and the high rppd moved the nulling resistor's zero down to below it, so the loop gain flattened out and crossed
where the second-stage poles take the phase. A larger Miller capacitor (8.2 pF) alone gave only 54.3 deg. The
nulling resistors were lowered from 600 to 464 ohm (l from 4.35 to 3.3 um), which puts the zero above the
crossover, and the margin at that corner rose to 65.3 deg with the crossover at 104 MHz. No current changed.

Gain from the pins outside the function window
----------------------------------------------

With Rin 50 ohm below Rf, so that the gain from the 50 ohm source was one, the chip bench measured 0.201 dB from
the input pins at tt_3v3_27c, outside the function_tt window of 0.2 dB, because the gain from the pins is then
Rf/Rin. With 42 ohm the crossings gave -0.104 dB from the source at ff_3v0_125c, below the passband row's
-0.1 dB, because the OTA's lower gain when hot takes a further 0.03 dB. Rin now sits 47 ohm below Rf, which
gives 0.187 dB from the pins at tt_3v3_27c and -0.081 dB from the source at the worst crossing.

Drain-source stress at the end of a fast ramp, slow and cold at 3.6 V
---------------------------------------------------------------------

At the crossing ss_3v6_m40c the stress bench found 3.46 V from drain to source on ota_bq's second-stage
sources (3.43 V with the drawn core extracted), in the snapshot at the end of the 1 us supply ramp. The 15 pF
VOCM bypass, with the divider's 30 kohm, made VOCM lag the ramp by 0.45 us, so it stood at 0.98 V when the
supply reached 3.6 V. With slow transistors at -40 C the NMOS pair of each common-mode loop is off at that
level, and the outputs sat at 0.17 V. The bypass is now 5 pF (pole at 1.1 MHz), VOCM reaches 1.47 V at the end
of the ramp, and the largest stress is 3.24 V at every locked corner and every crossing. The corner
ss_3v6_m40c is now part of the sign-off configuration, so every row holds there too.

Capacitor array with the two e1 plates side by side
---------------------------------------------------

The first map of the core's capacitor array placed units of both sides next to each other, so that the bottom
plates on e1_p and e1_n faced each other. After extraction, at tt_3v3_27c, the biquad's pair moved by -2.1 % in
frequency and +3 % in Q, because the coupling between the two e1 nodes adds to Cx. The map now gives Ci and Cx
of one side the same columns, with the sides alternating in pairs of columns, and the shift fell to -0.6 % and
+0.7 %.

Extracted core too slow to simulate
-----------------------------------

Magic gives each finger of a transistor and each unit capacitor as a device of its own, 534 transistors and 294
capacitors in the core. With that netlist one distortion run took 8 minutes against 40 s on the schematic, which
would have taken CI past its time. The whole filter's benches now read the extraction with the parallel fingers
merged into 30 devices, which sign-off matches against the schematic. The distortion run takes 3 minutes. At
tt_3v3_27c the merge moves ota_bq's differential margin from 72.2 to 74.0 deg and its common-mode margin from
63.9 to 64.1 deg.

GDS without rppd after a DRC check in Magic
-------------------------------------------

A DRC check in the Magic session before the GDS was written made Magic write the rppd resistors without pSD, and
LVS then found no resistors. The layout scripts write the GDS in a session with no DRC check.

Layout fault caught by the build instead of LVS
-----------------------------------------------

The planted layout fault first ran the whole `make build`, whose extraction step already refuses a layout that
does not match the schematic, so the fault failed in its build and counted as no catch. The fault now builds only
the GDS, and the LVS check of the core catches it.

Pole-pair window of the core's own row set from the wrong pair
--------------------------------------------------------------

The first row on the drawn core held the biquad's pair frequency to 0.940 times the cutoff window, 1.786 to
3.008 MHz, and missed at ff_3v6_m40c with 3.177 MHz extracted. The factor 0.940 belongs to the complex pair of
the passive pole and the biquad together, while the bench measures the biquad alone, from the core's inputs to
its outputs, whose pair sits at 1.066 times the cutoff (2.601 against 2.441 MHz on the schematic at
tt_3v3_27c). The window is now 1.066 times 1.9 to 3.2 MHz, 2.025 to 3.411 MHz.

Core's pair window after the placement change
---------------------------------------------

With the adopted placement the first run of signoff/slp_core.toml missed its f0 row at ff_3v6_m40c, 3.485 MHz
extracted against the 3.411 MHz that the landed placement's factor of 1.066 gives. The lower pair Q puts the
biquad's own pair at 1.166 times the cutoff (2.852 against 2.446 MHz on the schematic at tt_3v3_27c), so the
window that the cutoff window of 1.9 to 3.2 MHz allows is now 2.215 to 3.730 MHz. The factor is taken again from
the schematic whenever the placement changes.

Layout fault stopped by the map check
-------------------------------------

The layout script refuses a capacitor map that a half turn does not map onto itself, before it draws anything.
The planted layout fault, one CxP unit drawn as CxN, then stopped the build instead of reaching LVS, which the
faults check counts as no catch. The fault now draws two CxP units at opposite corners as CxN, a slip that keeps
the symmetry, and LVS catches the two units on the wrong side.

MIM area above the kit's recommended total for a chip
-----------------------------------------------------

The kit's DRC deck reports its recommended rule MIM.gR on the drawn core: 216,211 um2 of MIM with the adopted
placement (230,546 um2 before it), against 174,800 um2 for a whole chip. The 200 active units of Ci and Cx are
159,280 um2, the dummy ring and ota_bq's capacitors make up the rest, and the filter adds about 114,000 um2
outside the core. The noise row sets the impedance level and with it the capacitance, so no layout change can
meet the rule. It is not mended and stands in signoff/pending, for the chip's MIM budget to be agreed.


Model's second pole taken at the crossover
------------------------------------------

The first cut of the filter model fitted each OTA's second pole to the phase of its open-loop gain at the
unity-gain crossover. With the drawn core extracted at tt_3v3_27c it placed the -3 dB frequency at 2.257 MHz
against the transistors' 2.451 MHz, 7.9 % low. ota_bq's gain, taken from its gates to its outputs with the
biquad around it, falls at two poles per decade from about 2 to 10 MHz and recovers above, so its phase at the
47 MHz crossover says nothing of the 136 deg lag at 2.5 MHz, where the filter's poles sit. Both poles of each
OTA are now fitted to the magnitude and phase of the measured gain at 2.5 MHz. The model then gave 2.445 MHz,
0.27 % from the transistors, and is within 0.6 % at every corner.

Amplifier runs opened through an inductor
-----------------------------------------

The first block runs opened each OTA's loop at its gates with a 1e9 H inductor from the net and a 1 F capacitor
from the drive, so that the operating point still saw the loop. With the drawn core extracted, ngspice found the
operating point of these runs at ss_3v0_m40c and ff_3v6_m40c only through its transient fallback, which the
inductor and the capacitor defeat. At ff_3v6_m40c ota_bq's low-frequency gain read 1.2, and at ss_3v0_m40c
ota_in's gain never crossed one. The loops now stay closed through the zero-volt probe sources, as in the loops
bench. The gain is taken from the gates to the outputs, and the input-referred noise is the power of the OTA's
own devices at its output over the gain from a differential source at its gates, which is where its input noise
sits. Every corner then gave a result.

Integrated output noise above the stretch limit
-----------------------------------------------

The stretch row allows 50 uV from 10 kHz to 2.5 MHz at tt_3v3_27c, and the extracted core gives 59.25 uV. The
model's breakdown at that corner puts ota_bq at 45.6 % of the output noise power, Rq at 21.1 %, Rb at 9.9 %,
Rfb at 8.9 %, ota_in at 4.3 %, Rin at 3.9 %, Rf at 3.8 % and Ra at 2.6 %. Within ota_bq, its input pair gives
about 70 % at 2 MHz and its loads the rest. 50 uV needs 29 % less noise power, so ota_bq was attacked first.
Each attempt changed the schematic alone and was run with the schematic core at tt_3v3_27c, on which the
unchanged design gives 58.71 uV and 15.35 mW.

- First attempt: ota_bq's tail 1.31 times wider and its loads 1.31 times wider, so the second stage keeps its
  current. 56.85 uV, 15.72 mW.
- Second attempt: ota_bq's tail and loads 1.78 times wider, paid for by ota_in's tail 0.77 times as wide
  (ota_in's noise is 4.3 % of the total). 55.36 uV, 14.93 mW.
- Third attempt: the second, with ota_bq's input pair twice as wide to hold its gm/id at the larger current.
  53.47 uV, 14.94 mW. ota_bq's differential margin at ff_3v6_m40c_rhigh_clow fell from 72.5 to 56.2 deg on the
  schematic, and extraction takes about 8 deg from that loop, so the drawn core would miss the 55 deg row.

By the model, 50 uV from the third attempt needs ota_bq's noise power cut by a further 37 %. That takes about
0.45 mA more in its tail, 1.5 mW, for about 16.5 mW in all against the 16 mW allowed. The other way is to lower
the core's resistors (44 % of the noise) by 30 %, which needs 43 % more capacitance in a core that is already
above the kit's recommended MIM area. No attempt
was adopted, because none meets the row and the best one loses a margin row. The row stayed in signoff/pending
with the design's 59.25 uV until the fifth attempt below.

Fourth attempt: the pole placement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model searched the placement of the two real poles and the pair, the biquad's free ratios and the split of
the impedance between the stages (``make placement``, 6048 grid points, the 60 quietest judged at the five
locked corners with each corner's fitted OTAs and passives). Each candidate had to hold the cutoff window with
the model's own margin of the landed design at both ends, 38 dB at 10 MHz at ff_3v6_m40c, the passband from
the source within 0.1 dB, no more filter MIM than the landed 291,401 um2, the OTAs unchanged, and Ci and Cx in
whole units of the core's array. 59 candidates met every constraint. The quietest lowers the pair's Q and
raises both real poles:

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed design
     - Candidate
   * - placement, relative to f3db (real, real, pair, Q)
     - 0.903, 1.023, 0.940, 1.60
     - 1.256, 1.256, 0.966, 1.20
   * - elements that change
     - Cf 39.38 pF, Ra 900 ohm, Ca 95.64 pF, Rb 2 units, Ci 48 units
     - Cf 27.55 pF, Ra 450 ohm, Ca 85.43 pF, Rb 3 units, Ci 57 units
   * - integrated noise, model
     - 61.54 uV
     - 46.22 uV
   * - integrated noise, schematic, tt_3v3_27c
     - 58.71 uV
     - 44.69 uV
   * - f3db, schematic, five locked corners
     - 2.007 to 3.025 MHz
     - 2.022 to 3.036 MHz
   * - attenuation at 10 MHz, schematic, ff_3v6_m40c
     - 43.46 dB
     - 39.00 dB
   * - least loop margin, ff_3v6_m40c_rhigh_clow and tt_3v3_27c
     - 61.0 deg (ota_bq's common-mode loop, extracted core)
     - 64.0 deg (ota_bq's common-mode loop in test mode, schematic)

The schematic figures come from noise, ac, loops, thd (-108.1 dBc at 1.658 Vppd, ss_3v0_125c, 3.0 V) and model
runs of ``signoff sim`` with ``--schematic`` on a copy of the cells with the candidate's values. Power, step,
start-up, stress and mismatch were not run on it. It was not adopted, for two reasons that the next attempt
mends.

Fifth attempt: the placement constrained and adopted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fourth attempt's candidate has two faults, found by the design review (Review of the rated lengths and the
placement candidate). With Ra at 450 ohm, Ca loads ota_in near the cutoff, and ota_in's full-scale peak output
current is about 0.74 mA a side against a second-stage bias of about 0.71 mA, so the input stage distorts
full-scale signals just above the cutoff. Its Ci of 57 units also breaks
the half-turn symmetry of the core's array. The search now rounds Ci and Cx to even unit counts, so that every
group of the array keeps its centroid on the centre, and lets Cf and Ca take the centring. It holds ota_in's
peak output current for a 1.6 Vppd input between 0.5 and 20 MHz to the landed design's at tt_3v3_27c
(0.481 mA by the model), and the model's 100 kHz noise at ss_3v0_125c to 29 nV/rtHz. Raising ota_in's second
stage instead was not possible, because the 0.65 mW left under the power row gives about 0.1 mA a side where
the candidate needs about 0.38 mA more for the landed ratio of peak to bias.

The constrained search kept 58 of its 60 quietest points. The best keeps Ra at 900 ohm and the core's resistor
row, and lowers the pair's Q (model poles at tt_3v3_27c: real 1.18 and 1.26, pair 0.98 with Q 1.19, relative
to f3db). A finer grid of 22,680 points (Q in steps of 0.05, real poles in steps of 0.1, five values of Rf),
run once outside ``make placement``, found nothing quieter than 51.17 uV by the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed design
     - Adopted placement
   * - elements that change
     - Rin 1753 ohm, Rf 1800 ohm, Cf 39.38 pF, Ca 95.64 pF, Ci 48 units, Cx 62 units
     - Rin 2203 ohm, Rf 2250 ohm, Cf 23.24 pF, Ca 85.25 pF, Ci 46 units, Cx 54 units
   * - integrated noise, model, tt_3v3_27c
     - 61.43 uV
     - 51.16 uV
   * - ota_in's peak output current at full scale, model, over the five locked corners
     - 0.426 to 0.540 mA
     - 0.413 to 0.522 mA
   * - filter MIM, both sides
     - 291,401 um2
     - 247,046 um2
   * - integrated noise, schematic, tt_3v3_27c
     - 58.71 uV
     - 49.07 uV
   * - f3db, schematic, tt_3v3_27c
     - 2.451 MHz
     - 2.446 MHz

The model figures come from ``make placement``. The schematic figures come from the ac and noise benches run by
``signoff sim`` with ``--schematic`` at tt_3v3_27c. The search's centring put the cutoff at 2.447 MHz with the
redrawn core extracted, 0.1 % below the 2.45 MHz centre, so no further centring was made. The sign-off run of
signoff/grulow.toml with the redrawn core extracted gives 49.35 uV, so the stretch row is met and has left
signoff/pending. The extracted figures of every row are in the README's table of results.

Transmission gates below their rated length
-------------------------------------------

The switches, the ladder's foot switch, the polarity gates and the mode decoder were drawn at the kit's least
lengths (0.45 um NMOS, 0.4 um PMOS), below the 0.6 um and 0.5 um for which the process specification rates
3.3 V of VGS, and the stress row could not see it. Every such device was lengthened, and those with an
on-resistance budget widened, so the transmission gate is 210 um by 0.6 um and 600 um by 0.5 um (Sin 51 ohm at
ss_3v0_125c). Its larger junctions at the summing nodes cost ota_in's differential loop 1.0 deg at
ff_3v6_m40c_rhigh_clow and 4.2 deg at ss_3v0_125c, and its common-mode loop about 2 deg. The stress reader now
counts the devices below their rated length.

Input-pair dummies that could not leave the outputs
---------------------------------------------------

In the ABBA finger order of ota_bq's input pair every row ended on a drain strip, so an end dummy had to share
the diffusion of first_p or first_n, and Magic gave that whole diffusion to the dummy. Each first-stage output
carried twice the schematic's junction. The rows are now built of finger pairs that share one drain, with a
source strip at each end, so each end dummy sits wholly on the tail. The lighter outputs raised ota_bq's
crossover by 3.5 % and lowered its differential margin by 0.6 deg, so the 8.5 deg that extraction takes from that
loop at ff_3v6_m40c_rhigh_clow comes from the wiring.

Bank gate resistors on both switch polarities
---------------------------------------------

The first cut of the 10 MHz range drove the gates of every bank switch straight from RG and RGB. The channel's
gate capacitance then hung on the amplifiers' nodes through the stiff range lines, and ota_bq's loops lost 14 to
16 deg near their crossover. A resistor in series with every gate fixed the margins, but the stress row then read
3.349 V against 3.3 V, which was put down to the pmos gates lagging a 1 us supply ramp, and the resistors came
off the pmos gates. That left pm_bq_dm at 51.1 deg (schematic) and 49.2 deg (core extracted) at
ff_3v6_m40c_rhigh_clow. Later runs of the stress bench at ss_3v6_m40c (schematic) read 3.344 V with no pmos gate
resistor at all and 3.357 V and 3.364 V with 100 and 200 kohm ones: the miss was ota_bq's, not the gates' (next
note). The core's pmos bank gates now take 200 kohm each, as the nmos gates do, and pm_bq_dm reads 63.6 deg on the schematic
(`signoff sim signoff/grulow.toml loops --corner ff_3v6_m40c_rhigh_clow --samples 0 --schematic`).

Outputs held at VSS at the end of the supply ramp
-------------------------------------------------

The stress bench ramps the supply from 0 to 3.6 V between 1 and 2 us. With the banks in, ota_bq's outputs
were still at 0.26 V at 2 us (ss_3v6_m40c, schematic), so its output sources saw 3.34 V from drain to source;
with the core extracted the row read 3.376 V. Traced by a hand-made copy of the bench's deck that prints the
nodes along the ramp: the outputs float up to about 1.5 V while the OTA is off, the common-mode loop then pulls
them down hard at about 1.7 us, and the input pair, whose gates follow the outputs through the core, drops into
triode. Its drains then sit at the tail, the drivers' gates 0.2 to 0.8 V above their working level, and the
drivers hold the outputs at VSS until the load gates catch up through the 490 kohm midpoint resistors (0.5 us)
and the bias settles after the ramp. The landed 2.5 MHz design did the same and was out of it by 1.95 us. The
midpoint resistors are now 200 kohm: the outputs leave VSS by 1.9 us and read 1.44 V at 2 us, the stress row
reads 3.24 V (the VDDL divider's devices) at every corner with the core extracted, and pm_bq_dm moved by less
than 0.01 deg.

Bottom-plate lines under the other group's units
------------------------------------------------

With the pmos gate resistors, pm_bq_dm read 63.6 deg on the schematic but 55.6 deg with the core extracted, and
pm_bq_dm_test 54.9 deg. Removing groups of the extracted coupling capacitors from a copy of the netlist showed
where it went: without any, 65.6 deg; without those between Ci's nets (virtual ground and Ci's bank) and Cx's
(e1 and Cx's bank) on the same side, 60.3 deg. Those came to about 1.2 pF a side, 0.52 pF of it between the two
banks, from the metal4 column lines, which pass under the bottom plates of the other group's units in their
column. The column lines now run on metal2, three levels below the plates, with a via stack at each unit of
their own net: the coupling is 0.44 pF a side (0.21 pF between the banks), and pm_bq_dm reads 57.9 deg and
pm_bq_dm_test 56.8 deg with the core extracted.

ota_bq's differential margin in the 10 MHz range
------------------------------------------------

pm_bq_dm_10m, ota_bq's differential loop in the 10 MHz range at ff_3v6_m40c_rhigh_clow, is below 55 deg with
the core extracted. Attempts, each from `signoff sim signoff/grulow.toml loops --corner ff_3v6_m40c_rhigh_clow
--samples 0` unless stated:

1. Resistors on the pmos bank gates: 55.0 to 56.4 deg on the schematic, 50.8 deg extracted.
2. Bottom-plate column lines on metal2: 52.3 deg extracted.
3. ota_bq's Miller capacitors from 16 to 20 and 22 um a side, tried on a copy of the extracted netlist: 54.2
   and 54.9 deg; not taken, since neither reaches 55 deg and a larger Miller capacitor slows ota_bq in the
   locked range as well. Earlier trials on the schematic: pmos bank switches at half width, 57.6 deg (their
   on-resistance then nears the bank budget at ss_3v0_125c); ota_bq's nulling resistors 10 to 40 um long,
   55.1 to 56.5 deg.

With every extracted coupling capacitor removed the core would read 57.7 deg, so the wiring around the array
costs about 5.4 deg at a crossover near 100 MHz. In the sign-off run of this revision the row reads 52.3 deg
at ff_3v6_m40c_rhigh_clow, 53.1 deg at ss_3v6_m40c and 53.8 deg at ss_3v0_m40c, and stays on the pending list.

Operating points that took minutes on the extracted core
--------------------------------------------------------

With the banks in, ngspice's Newton iteration, gmin stepping and source stepping all failed on the whole filter's
operating point at ff_3v6_m40c_rhigh_clow, and its last resort, a transient from the supplies switched on, found
it. On the schematic that cost 11 s a point; on the extracted core 180 to 320 s, almost all of it in the
failing methods, and the loops bench, which finds 32 points, ran past 20 minutes at ff_3v6_m40c_rhigh_clow.
The landed 2.5 MHz design also reached its point there by the transient (schematic, same corner), on a smaller netlist. With the mode
decoder's outputs or VDDL forced by ideal sources the iteration converged, so the decoder's latching first
stages on a resistive rail are what the methods can't follow. Every bench now skips the three failing methods
by an option in its netlist (an optran command in the control section is undone by each reset), and ngspice's
transient of 10 us finds each point on the extracted core in about 8 s. The slowest node it has to
settle, a bank switch's nmos gate behind 200 kohm, has a time constant under 1.5 us.

Start-up time read against the ideal outputs
--------------------------------------------

The start-up bench took a start as settled once the outputs' common mode was within 10 mV of VOCM and their
difference within 10 mV of zero, so a mismatch sample's offset counted as an unsettled start. At tt_3v3_27c the
error left at the end of the run was 0.9 to 16.1 mV over the eight samples, and sample 6 (6.6 mV of
differential offset and 9.6 mV of common-mode error) read as never settled. The same samples on the revision
before the pmos gate resistors read 2.9 to 11.1 mV, so the miss was a matter of the draw. The bench now
measures the time to settle within 1 mV of the final outputs, as the range-change bench does, and counts a
final state more than 50 mV from the ideal one, or one still drifting over the last 4 us, as never settled.
Output offset is a figure of its own and is not judged here.

A switches deck broken by a scripted edit
-----------------------------------------

The edit that put the operating-point option into every bench wrote it, and a second control line, into the
middle of a comment in the switches bench. ngspice refused the nested control section, so every row of that
bench read no value in the sign-off run. The option now stands before the bench's one control section.

Rejection bench that measured one configuration four times
-----------------------------------------------------------

The first cut of the rejection bench set each ac run's range and VOCM source by altering the dc value of a
source that also carried the transient's pwl waveform. Every rejection then read the same to seven digits in
both ranges and with both VOCM sources, because ngspice's transient operating point takes each source's value at
zero time, not its dc value. Each control now has a pwl source for the transient in series with a dc source that
the ac runs alter, and the driven VOCM lifts the supply rejection to the common-mode output from 6.1 to 69.5 dB
at tt_3v3_27c, as it should.

Start-up run stopped by a time step at the decoder's switching
--------------------------------------------------------------

With Rin, Rf and Rstep widened to 6 um, the start-up bench's 100 us supply ramp in the 10 MHz range stopped with
"timestep too small" at node iref near 51 us at ff_3v6_m40c, ss_3v6_m40c and two mismatch samples, while the pin
decoders were switching at about 1.8 V of supply. No node was moving fast at the last accepted point, and the
same run passed with a largest step of 20 ns or 50 ns and stopped with 30 ns or 40 ns, so the stop is numerical
and not a circuit fault. The run now takes steps of at most 20 ns, which gave the earlier figures at every corner
and sample (startup 1.41 us at ss_3v0_m40c, startup_10m 0.56 us, startup_mismatch 0.97 us). Its 14 runs
took about 21 CPU-minutes in all.

Sampled error of a 25 MS/s ADC above one LSB
---------------------------------------------

The sampling bench connects a 2 pF capacitor per side, discharged to VSS, to the filter through 50 ohm for the
20 ns track phase of each 40 ns period, with the outputs held at the full-scale 0.8 V differential. The error
at the end of track in the sign-off run of commit 4bab8b4 (six corners, core extracted) read 2.23 to 4.27 LSB of 12 bits with no rc, and 0.52 to 7.09 LSB through 50 ohm and 10 pF per
side, 2.77 mV at ss_3v0_125c, against 1 LSB (0.39 mV). The kick pulls the outputs' common mode down by 240 to
290 mV, and the output impedance, 40 to 80 ohm differential near the cutoff and inductive, rings with the load,
so the held difference lies 0.1 % to 0.3 % above the level 20 ns later. Three attempts, each run by `make kick`
(2.5 MHz range, the error over the last five of 30 tracks):

1. The rc between the filter and the ADC: 50 and 100 ohm with 10 and 30 pF per side gave 0.51 to 2.82 mV at
   tt_3v3_27c and 2.74 to 4.45 mV at ss_3v0_125c. A larger capacitor lowers the ringing's frequency, so the
   error at the end of track grows.
2. The sampling capacitors re-referenced to VDD/2 before each track, as an ADC with a common-mode reference can
   do: 0.55 mV (tt_3v3_27c) and 1.02 mV (ss_3v0_125c) with no rc, 0.03 and 1.33 mV with 10 pF on the outputs,
   0.25 and 2.01 mV through 50 ohm and 10 pF. The common-mode kick goes, and the error falls by about a third.
3. 50 ohm and 100 pF per side, which holds the kick on the capacitor: 0.47 to 0.80 mV at the six corners with
   the capacitors discharged (2.05 LSB at ss_3v6_m40c), 0.04 to 0.75 mV re-referenced to VDD/2. The 0.05 mV at
   ss_3v0_125c is the ringing crossing zero at the end of track, not a settled output. Loop margins with this rc
   have not been run.

The error falls with the track time: with the capacitors discharged, 0.27 mV at tt_3v3_27c and 0.38 mV at
ss_3v0_125c for an 80 ns track, 10 and 13 mV for 10 ns (`make kick`). The row kick_rc stays pending with its
best figure. Reaching one LSB in 20 ns at every corner needs a faster output stage than the power row leaves,
or a slower ADC.

Sampled error that depended on the time step
--------------------------------------------

The first runs of the sampling bench's 2.5 MHz case at tt_3v3_27c read 0.76 mV of error at the end of track with
steps of at most 1 ns, 0.865 mV with 0.4 ns and 0.875 mV with 0.2 ns: the 50 ohm and 2 pF of the sampler settle
in about 100 ps, and a coarse step cut the kick short. In the 10 MHz case 0.1 ns and 0.05 ns differed by 0.3 %.
The bench and the sweep take steps of at most 0.4 ns in the 2.5 MHz range and 0.1 ns in the 10 MHz range, about
1 % from the finest step run. The error also took about 16 periods at 40 ns, and 20 at 10 ns, to settle to its
periodic value, so the bench reads the last five of 25 and of 30 tracks.

Mismatch runs that simulated every mode
---------------------------------------

Sign-off runs each bench of a mismatch row at every sample, and the loops, distortion and start-up benches ran
all their modes, tones and ranges there although their mismatch rows read only the normal mode, the 200 kHz tone
and the 2.5 MHz range. In a clean clone of commit 3718ad8, CI took 36 minutes on eight cores while other runs
shared the machine, and the sign-off run's bench runs added up to about 199 CPU-minutes, near 100 minutes on two
cores for that part alone. Each of these benches is now two, the part that a mismatch row reads and the rest
(loops and loops_modes, thd and thd_band, startup and startup_10m), with the same runs in the same order. The
bench runs of commit 4bab8b4, with the load and sampling benches added, came to about 133 CPU-minutes, and the
rows compared with the earlier run read the same figures.

ota_bq's margin with 10 pF per side
-----------------------------------

With 10 pF per side on the outputs in place of the board's 2 pF, ota_bq's differential loop in the sign-off run
of commit 4bab8b4 read 52.4 deg at ff_3v6_m40c_rhigh_clow, 54.1 at ss_3v6_m40c and 54.4 at ss_3v0_m40c (pm_load,
core extracted), and 50.2 to 51.0 deg at those corners in the 10 MHz range (pm_load_10m), against 55 deg. The
load lowers the second stage's output pole below the loop's crossover. Three attempts, each the load bench on a
copy of the sources (`signoff sim signoff/grulow.toml load`), none of them kept:

1. 20 ohm of rppd in series with each output, between the core and the pin, with the core extracted: 53.5 deg
   at ff_3v6_m40c_rhigh_clow, 55.0 at ss_3v6_m40c and 55.3 at ss_3v0_m40c (52.5, 52.5 and 53.1 in the 10 MHz
   range). The differential output impedance at 10 kHz rose from 2.5 to 45 ohm, which a sampling ADC pays for.
2. ota_bq's nulling resistors 1.5 times longer (3.9 kohm), on the schematic at ff_3v6_m40c_rhigh_clow: 55.95
   against 55.64 deg (51.45 against 51.73 in the 10 MHz range).
3. ota_bq's Miller capacitors from 0.39 to 0.6 and 0.79 pF, on the schematic at ff_3v6_m40c_rhigh_clow: 58.1
   and 60.1 deg against 55.6 (53.8 and 54.9 against 51.7 in the 10 MHz range). At 0.79 pF the ac bench kept its
   rows at ff_3v6_m40c_rhigh_clow and ss_3v0_125c (f3db 1.998 MHz, f3db_10m 8.006 against 8.062 MHz, peak_10m
   0.74 dB). Drawn in place, the larger capacitor ran into the OTA's upper rail and shorted OUTP to the virtual
   grounds in LVS, so it needs room in ota_bq's capacitor column, not yet made.

The wiring of the drawn core costs about 3.2 deg here (55.6 deg on the schematic against 52.4 extracted). pm_load
and pm_load_10m stay pending; the third attempt, drawn, is the likely repair.
