katcgboost core: small-signal gain, input impedance and boost path at code 16

.include spice/katcgboost.sp
.include benches/held_bias.inc
.include benches/code16.inc

xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog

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
