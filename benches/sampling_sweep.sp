* grulow driving a sampling adc, one case a run for the sweeps: a 2 pF capacitor per side, set to precharge*VDD/2
* from an ideal reference before each track phase (VSS when precharge = 0), connected to the filter through 50 ohm
* for the track time, half of each period. The input holds the full-scale level, 0.8 V differential, and the
* error is read at the end of the last five tracks, after 1 us of tracking. rser in series with each output and
* cfilt from the adc's input to VSS form the rc between the filter and the adc
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0
.param level=0.8
.param rser=1m cfilt=1f precharge=0
.param track=20n
.param period={2*track}
.param edge={period/400} gap={period/40} start=100n

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2 + level/2}
VINN source_n 0 dc {vdd/2 - level/2}
* the period, for the control section
VPERIOD period_level 0 dc {period}
RPERIOD period_level 0 1meg

RSERP outp adc_p {rser}
RSERN outn adc_n {rser}
CFILTP adc_p 0 {cfilt}
CFILTN adc_n 0 {cfilt}

VREFERENCE_ADC precharge_level 0 dc {precharge*vdd/2}
VTRACK track 0 dc 0 pulse(0 1 {start} {edge} {edge} {period/2 - edge} {period})
VDISCHARGE discharge 0 dc 0 pulse(0 1 {start + period/2 + gap} {edge} {edge} {period/2 - 2*gap - edge} {period})
STRACKP adc_p sample_p track 0 track_switch
STRACKN adc_n sample_n track 0 track_switch
SDISCHARGEP sample_p precharge_level discharge 0 discharge_switch
SDISCHARGEN sample_n precharge_level discharge 0 discharge_switch
CSAMPLEP sample_p 0 2p
CSAMPLEN sample_n 0 2p
.model track_switch sw vt=0.5 vh=0 ron=50 roff=1e12
.model discharge_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn sample_p sample_n
let lsb_mv = 1.6/4096*1e3
let t = @vperiod[dc]
let periods = floor(1u/t) + 5
let stop = 100n + periods*t
* the kick's own time scale sets the step, as in the sampling bench: 0.4 ns, and 0.1 ns in the 10 mhz range
let step = 0.4n
if @vrange[dc] > 0
  let step = 0.1n
end
tran $&step $&stop 0 $&step
let difference = v(outp) - v(outn)
let held = v(sample_p) - v(sample_n)
meas tran reference find difference at=99n
foreach j 1 2 3 4 5
  let at = 100n + (periods - $j)*t + t/2
  meas tran held_$j find held at=$&at
end
compose errors values held_1 held_2 held_3 held_4 held_5
let kick_mv = vecmax(abs(errors - reference))*1e3
let kick_lsb = kick_mv/lsb_mv
print kick_mv kick_lsb
.endc
