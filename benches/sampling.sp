* grulow driving a sampling adc: a 2 pF capacitor per side, discharged to VSS before each track phase, connected
* to the filter through 50 ohm for half of each period, 40 ns (25 MS/s) in the 2.5 MHz range and 10 ns (100 MS/s)
* in the 10 MHz range, ten times each range's cutoff. The input holds the full-scale level, 1.6 Vppd's peak of
* 0.8 V differential, so that the error at the end of each track is the kick's alone. Each range runs without and
* with an RC between the filter and the adc: rser in series with each output and cfilt from the adc's input to VSS
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0
.param level=0.8
* without the rc, 1 mohm and 1 fF stand in for a direct connection
.param rser=1m cfilt=1f
.param period={range_on > 0.5 ? 10n : 40n}
.param edge={period/400} gap={period/40} start=100n

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2 + level/2}
VINN source_n 0 dc {vdd/2 - level/2}

* the rc between the filter and the adc
RSERP outp adc_p {rser}
RSERN outn adc_n {rser}
CFILTP adc_p 0 {cfilt}
CFILTN adc_n 0 {cfilt}

* the adc's sampling capacitors: tracking through 50 ohm, then discharged to vss, with a gap between the phases
VTRACK track 0 dc 0 pulse(0 1 {start} {edge} {edge} {period/2 - edge} {period})
VDISCHARGE discharge 0 dc 0 pulse(0 1 {start + period/2 + gap} {edge} {edge} {period/2 - 2*gap - edge} {period})
STRACKP adc_p sample_p track 0 track_switch
STRACKN adc_n sample_n track 0 track_switch
SDISCHARGEP sample_p 0 discharge 0 discharge_switch
SDISCHARGEN sample_n 0 discharge 0 discharge_switch
CSAMPLEP sample_p 0 2p
CSAMPLEN sample_n 0 2p
.model track_switch sw vt=0.5 vh=0 ron=50 roff=1e12
.model discharge_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn sample_p sample_n
* 12 bits over the 1.6 Vppd full scale
let lsb_mv = 1.6/4096*1e3

* 2.5 mhz range, direct: 25 periods, the error read at the end of the last five tracks
alterparam range_on=0
alterparam rser=1m
alterparam cfilt=1f
reset
tran 0.4n 1.1u 0 0.4n
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let held = v(sample_p) - v(sample_n)
meas tran reference find difference at=99n
meas tran common_before find common at=99n
meas tran common_low min common from=100n
meas tran common_high max common from=100n
foreach k 20 21 22 23 24
  let at = 100n + $k*40n + 40n/2
  meas tran held_$k find held at=$&at
end
compose errors values held_20 held_21 held_22 held_23 held_24
let kick_mv = vecmax(abs(errors - reference))*1e3
let kick_lsb = kick_mv/lsb_mv
let fall = common_before - common_low
let rise = common_high - common_before
let cm_kick_mv = (fall + rise + abs(fall - rise))/2*1e3
print kick_mv kick_lsb cm_kick_mv

* 2.5 mhz range, 50 ohm and 10 pf per side: 25 periods, the error read at the end of the last five tracks
alterparam range_on=0
alterparam rser=50
alterparam cfilt=10p
reset
tran 0.4n 1.1u 0 0.4n
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let held = v(sample_p) - v(sample_n)
meas tran reference_rc find difference at=99n
meas tran common_before_rc find common at=99n
meas tran common_low_rc min common from=100n
meas tran common_high_rc max common from=100n
foreach k 20 21 22 23 24
  let at = 100n + $k*40n + 40n/2
  meas tran held_rc_$k find held at=$&at
end
compose errors_rc values held_rc_20 held_rc_21 held_rc_22 held_rc_23 held_rc_24
let kick_rc_mv = vecmax(abs(errors_rc - reference_rc))*1e3
let kick_rc_lsb = kick_rc_mv/lsb_mv
let fall_rc = common_before_rc - common_low_rc
let rise_rc = common_high_rc - common_before_rc
let cm_kick_rc_mv = (fall_rc + rise_rc + abs(fall_rc - rise_rc))/2*1e3
print kick_rc_mv kick_rc_lsb cm_kick_rc_mv

* 10 mhz range, direct: 30 periods, the error read at the end of the last five tracks
alterparam range_on=1
alterparam rser=1m
alterparam cfilt=1f
reset
tran 0.1n 0.4u 0 0.1n
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let held = v(sample_p) - v(sample_n)
meas tran reference_10m find difference at=99n
meas tran common_before_10m find common at=99n
meas tran common_low_10m min common from=100n
meas tran common_high_10m max common from=100n
foreach k 25 26 27 28 29
  let at = 100n + $k*10n + 10n/2
  meas tran held_10m_$k find held at=$&at
end
compose errors_10m values held_10m_25 held_10m_26 held_10m_27 held_10m_28 held_10m_29
let kick_10m_mv = vecmax(abs(errors_10m - reference_10m))*1e3
let kick_10m_lsb = kick_10m_mv/lsb_mv
let fall_10m = common_before_10m - common_low_10m
let rise_10m = common_high_10m - common_before_10m
let cm_kick_10m_mv = (fall_10m + rise_10m + abs(fall_10m - rise_10m))/2*1e3
print kick_10m_mv kick_10m_lsb cm_kick_10m_mv

* 10 mhz range, 50 ohm and 10 pf per side: 30 periods, the error read at the end of the last five tracks
alterparam range_on=1
alterparam rser=50
alterparam cfilt=10p
reset
tran 0.1n 0.4u 0 0.1n
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let held = v(sample_p) - v(sample_n)
meas tran reference_rc_10m find difference at=99n
meas tran common_before_rc_10m find common at=99n
meas tran common_low_rc_10m min common from=100n
meas tran common_high_rc_10m max common from=100n
foreach k 25 26 27 28 29
  let at = 100n + $k*10n + 10n/2
  meas tran held_rc_10m_$k find held at=$&at
end
compose errors_rc_10m values held_rc_10m_25 held_rc_10m_26 held_rc_10m_27 held_rc_10m_28 held_rc_10m_29
let kick_rc_10m_mv = vecmax(abs(errors_rc_10m - reference_rc_10m))*1e3
let kick_rc_10m_lsb = kick_rc_10m_mv/lsb_mv
let fall_rc_10m = common_before_rc_10m - common_low_rc_10m
let rise_rc_10m = common_high_rc_10m - common_before_rc_10m
let cm_kick_rc_10m_mv = (fall_rc_10m + rise_rc_10m + abs(fall_rc_10m - rise_rc_10m))/2*1e3
print kick_rc_10m_mv kick_rc_10m_lsb cm_kick_rc_10m_mv
.endc
