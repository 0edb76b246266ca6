* grulow offset, supply and common-mode rejection and differential input resistance in both ranges, vocm from the internal divider and driven
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow

VSUPPLY vdd 0 dc {vdd} ac 0
VTEST test 0 dc 0
VSTEP step 0 dc 0

* ngspice's transient operating point takes each source's waveform at zero time, not its dc value, so each
* control has a pwl source for the transient in series with a dc source that the ac runs alter
VRANGE range range_level dc 0 pwl(0 0 9u 0 9.01u {vdd})
VRANGE_LEVEL range_level 0 dc 0

* 10 mv on each input for the input resistance, in each range
VINP source_p 0 dc {vdd/2} ac 0 pwl(0 {vdd/2} 3u {vdd/2} 3.01u {vdd/2 + 10m} 5u {vdd/2 + 10m} 5.01u {vdd/2}
+ 18u {vdd/2} 18.01u {vdd/2 + 10m})
VINN source_n 0 dc {vdd/2} ac 0 pwl(0 {vdd/2} 3u {vdd/2} 3.01u {vdd/2 - 10m} 5u {vdd/2 - 10m} 5.01u {vdd/2}
+ 18u {vdd/2} 18.01u {vdd/2 - 10m})

* vocm driven by the adc's common-mode reference, vdd/2 held free of supply ripple, through 100 ohm
VFORCE vocm_force 0 dc {vdd/2}
VDRIVE drive drive_level dc 0 pwl(0 0 6u 0 6.01u 1 15u 1 15.01u 0)
VDRIVE_LEVEL drive_level 0 dc 0
SFORCE vocm_force vocm drive 0 vocm_switch
.model vocm_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
set wr_singlescale
set wr_vecnames

* offsets and input resistance from one transient: 2.5 mhz range with the divider, then driven, then the
* 10 mhz range driven, then with the divider. Each offset is the mean of the last microsecond of its
* interval, and the drift sums their changes from the microsecond before
save outp outn inp inn i(vinp) i(vinn)
tran 20n 19.5u
let difference = v(outp) - v(outn)
let input_difference = v(inp) - v(inn)
let input_current = (i(vinn) - i(vinp))/2
meas tran offset_int avg difference from=2u to=3u
meas tran before_int avg difference from=1u to=2u
meas tran offset_ext avg difference from=8u to=9u
meas tran before_ext avg difference from=7u to=8u
meas tran offset_ext_10m avg difference from=14u to=15u
meas tran before_ext_10m avg difference from=13u to=14u
meas tran offset_int_10m avg difference from=17u to=18u
meas tran before_int_10m avg difference from=16u to=17u
let offset_int_mv = offset_int*1e3
let offset_ext_mv = offset_ext*1e3
let offset_int_10m_mv = offset_int_10m*1e3
let offset_ext_10m_mv = offset_ext_10m*1e3
let offset_mv = (abs(offset_int) + abs(offset_ext) + abs(abs(offset_int) - abs(offset_ext)))/2*1e3
let offset_10m_mv = (abs(offset_int_10m) + abs(offset_ext_10m) + abs(abs(offset_int_10m) - abs(offset_ext_10m)))/2*1e3
let drift = abs(offset_int - before_int) + abs(offset_ext - before_ext)
let drift_10m = abs(offset_int_10m - before_int_10m) + abs(offset_ext_10m - before_ext_10m)
let offset_drift_uv = (drift + drift_10m)*1e6
print offset_int_mv offset_ext_mv offset_int_10m_mv offset_ext_10m_mv offset_mv offset_10m_mv offset_drift_uv

meas tran input_base avg input_difference from=2u to=3u
meas tran current_base avg input_current from=2u to=3u
meas tran input_step avg input_difference from=4.5u to=5u
meas tran current_step avg input_current from=4.5u to=5u
meas tran input_base_10m avg input_difference from=17u to=18u
meas tran current_base_10m avg input_current from=17u to=18u
meas tran input_step_10m avg input_difference from=19u to=19.5u
meas tran current_step_10m avg input_current from=19u to=19.5u
let rin_kohm = (input_step - input_base)/(current_step - current_base)/1e3
let rin_10m_kohm = (input_step_10m - input_base_10m)/(current_step_10m - current_base_10m)/1e3
print rin_kohm rin_10m_kohm

* rejections, each as the attenuation from its source to the output in db: the supply to the differential and
* to the common-mode output, and the inputs' common mode to the differential output
destroy all
save outp outn
let supply_level = @vsupply[dc]
foreach range 0 1
  set suffix = ""
  if $range > 0
    alter vrange_level dc = $&supply_level
    set suffix = "_10m"
  end
  foreach driven 0 1
    set vocm = "int"
    if $driven > 0
      set vocm = "ext"
    end
    alter vdrive_level dc = $driven

    alter @vsupply[acmag] = 1
    alter @vinp[acmag] = 0
    alter @vinn[acmag] = 0
    ac dec 10 1k 10meg
    let psrr = -db(v(outp) - v(outn))
    let psrr_cm = -db((v(outp) + v(outn))/2)
    meas ac psrr_{$vocm}_10k{$suffix}_db find psrr at=10k
    meas ac psrr_{$vocm}_100k{$suffix}_db find psrr at=100k
    meas ac psrr_{$vocm}_1m{$suffix}_db find psrr at=1meg
    meas ac psrr_cm_{$vocm}_10k{$suffix}_db find psrr_cm at=10k
    meas ac psrr_cm_{$vocm}_100k{$suffix}_db find psrr_cm at=100k
    meas ac psrr_cm_{$vocm}_1m{$suffix}_db find psrr_cm at=1meg
    wrdata psrr_{$vocm}{$suffix}.txt psrr psrr_cm

    alter @vsupply[acmag] = 0
    alter @vinp[acmag] = 1
    alter @vinn[acmag] = 1
    ac dec 10 1k 10meg
    let cmrr = -db(v(outp) - v(outn))
    meas ac cmrr_{$vocm}_10k{$suffix}_db find cmrr at=10k
    meas ac cmrr_{$vocm}_100k{$suffix}_db find cmrr at=100k
    meas ac cmrr_{$vocm}_1m{$suffix}_db find cmrr at=1meg
    wrdata cmrr_{$vocm}{$suffix}.txt cmrr

    * the rows take the common-mode rejection with the worse of the two vocm sources
    let cmrr_now = cmrr_{$vocm}_10k{$suffix}_db
    if $driven > 0
      let cmrr_10k{$suffix}_db = ($cmrr_first + cmrr_now - abs($cmrr_first - cmrr_now))/2
      print cmrr_10k{$suffix}_db
    else
      set cmrr_first = "$&cmrr_now"
    end
  end
end
.endc
