* grulow noise in both ranges, normal mode
.include board.sp
.include ../cells/grulow.sp
XDUT inp inn outp outn vocm iref vref test step range tout vdd 0 grulow
.param range_on=0

VSUPPLY vdd 0 dc {vdd}
VTEST test 0 dc 0
VSTEP step 0 dc 0
VRANGE range 0 dc {vdd*range_on}
VINP source_p 0 dc {vdd/2} ac 1
VINN source_n 0 dc {vdd/2}

* operating points by ngspice's 10 us transient from the supplies switched on alone: on the extracted core its
* iteration, gmin stepping and source stepping fail after minutes, at each reset (see the failure notes)
.option noopiter gminsteps=0 srcsteps=0
.control
* spot noise and each device's share at 100 khz
noise v(outp,outn) vinp lin 3 99k 101k 1
setplot noise1
let vn_100k_nv = inoise_spectrum[1]*1e9
let vout_100k_nv = onoise_spectrum[1]*1e9
print vn_100k_nv vout_100k_nv
set wr_vecnames
set wr_singlescale
wrdata noise_shares_100k.txt all

* integrated output noise, 10 khz to 2.5 mhz
noise v(outp,outn) vinp dec 50 10k 2.5meg
setplot noise4
let vout_int_uv = onoise_total*1e6
let vin_int_uv = inoise_total*1e6
print vout_int_uv vin_int_uv

* input-referred density record, from the spectrum plot of the same run
setplot noise3
wrdata noise_curve.txt inoise_spectrum

* 10 mhz range, spot noise and shares at 400 khz
alterparam range_on=1
reset
noise v(outp,outn) vinp lin 3 399k 401k 1
setplot noise5
let vn_400k_nv = inoise_spectrum[1]*1e9
let vout_400k_nv = onoise_spectrum[1]*1e9
print vn_400k_nv vout_400k_nv
wrdata noise_shares_400k.txt all
.endc
