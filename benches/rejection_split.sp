* grulow common-mode and supply conversion split by resistor pair: each p-side resistor lowered by 1 % in turn, and the mismatch of each pair's geometry
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow

VSUPPLY vdd 0 dc {vdd} ac 0
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc 0
VINP source_p 0 dc {vdd/2} ac 0
VINN source_n 0 dc {vdd/2} ac 0

* each perturbing resistor is open until the control section sets it to 99 times the resistor it lowers by 1 %
RPERT_RIN inp xdut.xin.input_p 1e15
RPERT_RF xdut.stage_p xdut.xin.feedback_p 1e15
RPERT_RA xdut.stage_p xdut.passive_p 1e15
RPERT_RB xdut.passive_p xdut.xcore.e1_p 1e15
RPERT_RQ xdut.xcore.e1_p xdut.xcore.virtual_p 1e15
RPERT_RFB outp xdut.xcore.e1_p 1e15

* one divider of two like strips for each geometry, apart from the filter: 4 (v - 0.5) is the pair's ratio error
VDIVIDER divider_top 0 dc 1
XDIVIDER_RIN1 divider_top divider_rin 0 rppd w=6u l=50.671u b=0
XDIVIDER_RIN2 divider_rin 0 0 rppd w=6u l=50.671u b=0
XDIVIDER_STRIP1 divider_top divider_strip 0 rppd w=2u l=16.777u b=0
XDIVIDER_STRIP2 divider_strip 0 0 rppd w=2u l=16.777u b=0
XDIVIDER_UNIT1 divider_top divider_unit 0 rppd w=2u l=3.212u b=0
XDIVIDER_UNIT2 divider_unit 0 0 rppd w=2u l=3.212u b=0

.option noopiter gminsteps=0 srcsteps=0
.control
save outp outn divider_rin divider_strip divider_unit
op
let ratio_rin_pct = 400*(v(divider_rin) - 0.5)
let ratio_strip_pct = 400*(v(divider_strip) - 0.5)
let ratio_unit_pct = 400*(v(divider_unit) - 0.5)
print ratio_rin_pct ratio_strip_pct ratio_unit_pct

* differential output per volt of input common mode and of supply, each as a change from the unperturbed
* filter in percent per percent of the resistor
set names = ( base rin rf ra rb rq rfb )
set resistances = ( 0 2203 2250 900 900 450 1800 )
foreach index 1 2 3 4 5 6 7
  set name = $names[$index]
  if $index > 1
    alter rpert_{$name} = 99*$resistances[$index]
  end

  alter @vsupply[acmag] = 0
  alter @vinp[acmag] = 1
  alter @vinn[acmag] = 1
  ac lin 1 10k 10k
  let response = v(outp) - v(outn)
  let part = real(response)
  set cm_real = "$&part"
  let part = imag(response)
  set cm_imag = "$&part"
  alter @vsupply[acmag] = 1
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  ac lin 1 10k 10k
  let response = v(outp) - v(outn)
  let part = real(response)
  set supply_real = "$&part"
  let part = imag(response)
  set supply_imag = "$&part"

  if $index > 1
    let cm_per_{$name} = sqrt((($cm_real) - ($cm_base_real))^2 + (($cm_imag) - ($cm_base_imag))^2)*100
    let supply_per_{$name} = sqrt((($supply_real) - ($supply_base_real))^2 + (($supply_imag) - ($supply_base_imag))^2)*100
    print cm_per_{$name} supply_per_{$name}
    alter rpert_{$name} = 1e15
  else
    set cm_base_real = $cm_real
    set cm_base_imag = $cm_imag
    set supply_base_real = $supply_real
    set supply_base_imag = $supply_imag
  end
end
.endc
