katcgboost core: small-signal gain, input impedance and boost path at code 16

.include spice/katcgboost.sp
.include benches/held_bias.inc
.include benches/code16.inc

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

* NODE PROBES
* differential test currents, off but for the node capacitance runs
iprobeop 0 outp dc 0 ac 0
iprobeon outn 0 dc 0 ac 0
iprobe3p 0 xdut.xcore.v3p dc 0 ac 0
iprobe3n xdut.xcore.v3n 0 dc 0 ac 0

.control
save v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) i(vrf)
+ v(xdut.xcore.v3p) v(xdut.xcore.v3n) v(xdut.xcore.g1p) v(xdut.xcore.g1n)

* SWEEP
ac dec 40 1meg 100g
let vin = v(inp) - v(inn)
let gain = mag((v(outp) - v(outn))/vin)
let boost = mag((v(xdut.xcore.v3p) - v(xdut.xcore.v3n))/vin)
let gain_peak_db = 20*log10(maximum(gain))
let boost_peak = maximum(boost)
let gain_3db = maximum(gain)/sqrt(2)
let boost_3db = boost_peak/sqrt(2)
let boost_peak_db = 20*log10(boost_peak)
echo "gain_peak_db = $&gain_peak_db"
echo "boost_peak_db = $&boost_peak_db"
meas ac f_gain_3db_hz when gain=gain_3db fall=last
meas ac f_boost_3db_hz when boost=boost_3db fall=last
meas ac gain_0g1 find gain at=0.1g
meas ac gain_0g8 find gain at=0.8g
meas ac gain_5g find gain at=5g
meas ac boost_gain_0g1 find boost at=0.1g
meas ac boost_gain_0g8 find boost at=0.8g
meas ac boost_gain_5g find boost at=5g
let gain_db_0g1 = db(gain_0g1)
let gain_db_0g8 = db(gain_0g8)
let gain_db_5g = db(gain_5g)
echo "gain_db_0g1 = $&gain_db_0g1"
echo "gain_db_0g8 = $&gain_db_0g8"
echo "gain_db_5g = $&gain_db_5g"

* AT THE TONE
ac lin 1 2.45g 2.45g
let vin = v(inp) - v(inn)
let zin = vin/(-i(vrf))
let gain_db = db((v(outp) - v(outn))/vin)
let zin_re = real(zin)
let zin_im = imag(zin)
let s11_db = db((zin - 100)/(zin + 100))
let boost_gain = mag((v(xdut.xcore.v3p) - v(xdut.xcore.v3n))/vin)
let boost_gain_db = db(boost_gain)
let cc_gain = mag((v(xdut.xcore.g1p) - v(xdut.xcore.g1n))/(v(xdut.xcore.v3p) - v(xdut.xcore.v3n)))
let cc_gain_phase_deg = 180/pi*cph((v(xdut.xcore.g1n) - v(xdut.xcore.g1p))/(v(xdut.xcore.v3p) - v(xdut.xcore.v3n)))
echo "gain_db = $&gain_db"
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"
echo "s11_db = $&s11_db"
echo "boost_gain = $&boost_gain"
echo "boost_gain_db = $&boost_gain_db"
echo "cc_gain = $&cc_gain"
echo "cc_gain_phase_deg = $&cc_gain_phase_deg"

* NODE CAPACITANCE
* Im Y/omega of one side under a differential test current, with the source quiet but in place.
* It holds every Miller term of the live circuit, C4 and Cc included.
alter vrf acmag = 0
alter iprobeop acmag = 1
alter iprobeon acmag = 1
ac lin 1 2.45g 2.45g
let y_out = 2/(v(outp) - v(outn))
let c_out_ff = 1e15*imag(y_out)/(2*pi*2.45e9)
let g_out_us = 1e6*real(y_out)
echo "c_out_ff = $&c_out_ff"
echo "g_out_us = $&g_out_us"
alter iprobeop acmag = 0
alter iprobeon acmag = 0
alter iprobe3p acmag = 1
alter iprobe3n acmag = 1
ac lin 1 2.45g 2.45g
let y_boost = 2/(v(xdut.xcore.v3p) - v(xdut.xcore.v3n))
let c_boost_ff = 1e15*imag(y_boost)/(2*pi*2.45e9)
let g_boost_us = 1e6*real(y_boost)
echo "c_boost_ff = $&c_boost_ff"
echo "g_boost_us = $&g_boost_us"
alter iprobe3p acmag = 0
alter iprobe3n acmag = 0
alter vrf acmag = 1

* OUTPUT LOAD
foreach load 25 50 75
  alter clp capacitance = {$load}f
  alter cln capacitance = {$load}f
  ac lin 1 2.45g 2.45g
  let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  echo "gain_db_c{$load} = $&gain_db"
end
alter clp capacitance = 50f
alter cln capacitance = 50f

* SOURCE RESISTANCE
* gain at the pins, and from the source voltage, which takes in the input match
foreach source 35 50 65
  alter rsp resistance = $source
  alter rsn resistance = $source
  ac lin 1 2.45g 2.45g
  let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  let gain_source_db = db((v(outp) - v(outn))/(v(sp) - v(sn)))
  echo "gain_db_rs{$source} = $&gain_db"
  echo "gain_source_db_rs{$source} = $&gain_source_db"
end
.endc
.end
