set root [pwd]
source [file join $root scripts rawfile.tcl]
source [file join $root scripts rfmeas.tcl]
source [file join $root scripts calibrate.tcl]
source [file join $root scripts modelfit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set temp $env(SIGNOFF_TEMP)
set osdi [file join $root build model katcgboost.osdi]
if {![file isfile $osdi]} {
    puts stderr "model: $osdi is missing (make model)"
    exit 1
}
set tone 2.45e9
set iref [expr {10e-6 * ($temp + 273.15) / 298.15}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc attempt {script} {
    if {[catch {uplevel 1 $script} message]} {
        fail $message
    }
    return $message
}

set common [format {.include "%s"
.include "%s"
.include "%s"
.param vdd=%s
} $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $vdd]

# CALIBRATION
set bits [calibrate::bits model $dir $root $common $vdd 2n]
set code [calibrate::code $bits]

# TRANSISTOR RUNS
# The code pins are driven through 1 kohm so that the DAC sweep can follow the small-signal runs
# in one session. The source resistors are noiseless, so .noise gives the circuit's own output noise.
set levels [lmap bit $bits {expr {$bit ? $vdd : 0}}]
set harmonic 100e6
# A 12 mV tone (about 2.4 mV across the pins) keeps a3 in its cubic region. Larger drives read it
# high, from fifth-order terms.
set harmonicDrive 12e-3
set settle 200e-9
set window [expr {5 / $harmonic}]
set deck "* model block runs\n$common"
append deck [format {.include "%s/spice/katcgboost.sp"
vsup vdd 0 {vdd}
iref vdd iref %s
vvcm vcm_ref 0 0.6
vrf sp sx dc 0 ac 1
vhd sx sn dc 0 sin(0 0 %s)
rsp sp ap 50 noisy=0
rsn sn an 50 noisy=0
rfp sp 0 1g noisy=0
rfn sn 0 1g noisy=0
ccp ap inp 10p
ccn an inn 10p
idif inn inp dc 0
icmp 0 inp dc 0 ac 0
icmn 0 inn dc 0 ac 0
clp outp 0 50f
cln outn 0 50f
vcode4 c4 0 dc %s
vcode3 c3 0 dc %s
vcode2 c2 0 dc %s
vcode1 c1 0 dc %s
vcode0 c0 0 dc %s
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k
xtck cmp_clk vdd 0 sg13g2_tielo
xdut vdd 0 inp inn outp outn iref vcm_ref code4 code3 code2 code1 code0 cmp_clk above katcgboost_analog
.control
op
write %s v(inp) v(inn) v(outp) v(outn) i(vsup)
ac lin 1 %s %s
write %s v(inp) v(inn) v(outp) v(outn) i(vrf)
ac dec 20 1e8 1e10
write %s v(inp) v(inn) v(outp) v(outn)
ac lin 3 %s %s
write %s v(inp) v(inn) v(outp) v(outn)
noise v(outp,outn) vrf lin 3 2.40e9 2.50e9 1
setplot previous
write %s onoise_spectrum
alter vrf acmag = 0
alter icmp acmag = 1
alter icmn acmag = 1
ac lin 1 1e3 1e3
write %s v(inp) v(inn)
dc idif -300u 300u 10u
write %s v(inp) v(inn) v(outp) v(outn)
alter @vhd[sin] = [ 0 %s %s ]
tran 50p %s %s 50p
linearize v(inp) v(inn) v(outp) v(outn)
write %s v(inp) v(inn) v(outp) v(outn)
setplot const
let vsupply = %s
let codes = vector(32)
let vocm = vector(32)
let code = 0
while code lt 32
  alter vcode4 dc = vsupply*(floor(code/16) - 2*floor(code/32))
  alter vcode3 dc = vsupply*(floor(code/8) - 2*floor(code/16))
  alter vcode2 dc = vsupply*(floor(code/4) - 2*floor(code/8))
  alter vcode1 dc = vsupply*(floor(code/2) - 2*floor(code/4))
  alter vcode0 dc = vsupply*(code - 2*floor(code/2))
  op
  set point = $curplot
  setplot const
  let vocm[code] = ({$point}.v(outp) + {$point}.v(outn))/2
  destroy $point
  let code = code + 1
end
write %s codes vocm
.endc
.end
} $root $iref $harmonic {*}$levels \
    [file join $dir op.raw] $tone $tone [file join $dir tone.raw] [file join $dir sweep.raw] \
    $harmonic [expr {3 * $harmonic}] [file join $dir harmonic_ac.raw] \
    [file join $dir noise.raw] [file join $dir common_mode.raw] [file join $dir transfer.raw] \
    $harmonicDrive $harmonic [expr {$settle + $window}] $settle [file join $dir harmonic.raw] $vdd \
    [file join $dir dac.raw]]
calibrate::writeFile [file join $dir blocks.sp] $deck
set log [calibrate::ngspice model [file join $dir blocks.sp]]

# FIT
proc differential {plus minus} {
    lmap a $plus b $minus {rfmeas::sub $a $b}
}

proc realDifference {plus minus} {
    lmap a $plus b $minus {expr {$a - $b}}
}

lassign [attempt {modelfit::vectors [file join $dir op.raw] "*" {v(inp) v(inn) i(vsup)}}] \
    inp inn supply
set vinCm [expr {([lindex $inp 0] + [lindex $inn 0]) / 2}]
set idd [expr {-[lindex $supply 0] - $iref}]

lassign [attempt {modelfit::vectors [file join $dir tone.raw] "AC*" \
    {v(inp) v(inn) v(outp) v(outn) i(vrf)}}] inp inn outp outn current
set vid [rfmeas::sub [lindex $inp 0] [lindex $inn 0]]
set transistorGain [attempt {rfmeas::db20 [rfmeas::div \
    [rfmeas::sub [lindex $outp 0] [lindex $outn 0]] $vid]}]
set input [attempt {modelfit::admittance [rfmeas::div [rfmeas::mul -1 [lindex $current 0]] $vid] $tone}]

lassign [attempt {modelfit::vectors [file join $dir sweep.raw] "AC*" \
    {frequency v(inp) v(inn) v(outp) v(outn)}}] freqs inp inn outp outn
set band {}
set responses {}
foreach f $freqs vi [differential $inp $inn] vo [differential $outp $outn] {
    set f [lindex $f 0]
    # above the high-pass corners of Cc and C2 through their bias resistors
    if {$f >= 3e8} {
        lappend band $f
        lappend responses [attempt {rfmeas::div $vo $vi}]
    }
}
# The pair and zero must follow the sweep to within 3% rms, or the model is not fit for use away
# from the tone, whatever its gain at 2.45 GHz.
set poles [attempt {modelfit::poles $band $responses 0.03}]

lassign [attempt {modelfit::vectors [file join $dir noise.raw] "*noise*" \
    {frequency onoise_spectrum}}] noiseFreqs onoise
set vnOut [attempt {rfmeas::at_frequency $noiseFreqs $onoise $tone}]

lassign [attempt {modelfit::vectors [file join $dir common_mode.raw] "AC*" {v(inp) v(inn)}}] \
    inp inn
set rinCm [expr {([lindex $inp 0 0] + [lindex $inn 0 0]) / 2}]

# CUBIC TERM
# The DC sweep is printed beside it but not used, because at DC Cc and C2 hold the gates of M1
# and M3 on their bias resistors and the boost is gone, so the DC gain is a fraction of the gain
# in band. The model takes the cubic term from the third harmonic of a 100 MHz tone instead,
# which lies above those corners and well below the first pole.
lassign [attempt {modelfit::vectors [file join $dir transfer.raw] "DC*" \
    {v(inp) v(inn) v(outp) v(outn)}}] inp inn outp outn
set transfer [attempt {modelfit::cubic [realDifference $inp $inn] [realDifference $outp $outn]}]

lassign [attempt {modelfit::vectors [file join $dir harmonic_ac.raw] "AC*" \
    {frequency v(inp) v(inn) v(outp) v(outn)}}] freqs inp inn outp outn
set response3 [attempt {rfmeas::div \
    [rfmeas::at_frequency $freqs [differential $outp $outn] [expr {3 * $harmonic}]] \
    [rfmeas::at_frequency $freqs [differential $inp $inn] [expr {3 * $harmonic}]]}]
lassign [attempt {modelfit::vectors [file join $dir harmonic.raw] "Transient*" \
    {time v(inp) v(inn) v(outp) v(outn)}}] times inp inn outp outn
lassign [attempt {modelfit::phasors $times [realDifference $inp $inn] $settle $window \
    [list $harmonic [expr {3 * $harmonic}]]}] vidTone vidThird
lassign [attempt {modelfit::phasors $times [realDifference $outp $outn] $settle $window \
    [list $harmonic [expr {3 * $harmonic}]]}] vodTone vodThird
set a3 [attempt {modelfit::thirdHarmonic $vidTone $vidThird $vodThird $response3}]

lassign [attempt {modelfit::vectors [file join $dir dac.raw] "*" {codes vocm}}] codes vocms
attempt {modelfit::fullSweep $codes $vocms}
# A straight line. The major carry into code 16 leads the residual, and it stays under a third of
# a step with or without a quadratic term.
set dac [attempt {modelfit::dac $codes $vocms 0}]

# COMPARATOR OFFSET
# The sensed common mode ramps through vcm_ref by 0.5 mV a decision, through the core's sense
# network, and the first decision that reads "above" gives the threshold to within 0.25 mV.
set deck "* model comparator offset\n$common"
append deck {vsup vdd 0 {vdd}
vtarget target 0 0.6
rtarget target vref 1k
vramp ramp 0 pwl(0 0.596 450n 0.596 4.45u 0.604)
xsense_p ramp vsense 0 rppd w=0.5u l=96u
xsense_n ramp vsense 0 rppd w=0.5u l=96u
xsense_cap 0 vsense cap_cmim w=25.8u l=25.8u
xsense_bottom vsense 0 cparasitic c=6f
vpulse clk_pulse 0 pulse({vdd} 0 200n 0.2n 0.2n 124.8n 250n)
rdrive clk_pulse clk_in 100
xclock clk clk_in vdd 0 sg13g2_inv_1
xcmp vdd 0 vsense vref clk above cm_comparator
cabove above 0 5f
.control
save v(above) v(vsense) v(vdd)
tran 1n 4.6u
let half = 0.5*v(vdd)[0]
meas tran t_flip when v(above)=$&half rise=1 from=450n
echo "t_flip = $&t_flip"
.endc
.end
}
calibrate::writeFile [file join $dir comparator.sp] $deck
set comparatorLog [calibrate::ngspice model [file join $dir comparator.sp]]
set flip [attempt {modelfit::figure $comparatorLog t_flip}]
# decisions on the rising clock edges at 200 ns + k 250 ns
set edge [expr {200e-9 + 250e-9 * floor(($flip - 200e-9) / 250e-9)}]
set threshold [expr {0.596 + 2e3 * ($edge - 450e-9) - 0.25e-3}]
set cmpOffset [expr {0.6 - $threshold}]
if {$edge < 451e-9} {
    fail "the comparator read above at the start of the ramp, an offset beyond 4 mV"
}

# MODEL
set parameters [list \
    gin [dict get $input gin] fin [dict get $input fin] cin [dict get $input cin] \
    vin_cm $vinCm rin_cm $rinCm \
    gain [dict get $poles gain] f0 [dict get $poles f0] q [dict get $poles q] \
    fz [dict get $poles fz] a3 $a3 vn_out $vnOut \
    cm_mid [dict get $dac mid] cm_step [dict get $dac step] \
    idd $idd cmp_offset $cmpOffset]
set instance "ncore vdd 0 inp inn outp outn vcm_ref code4 code3 code2 code1 code0 above katcgboost"
dict for {name value} $parameters {
    append instance [format " %s=%.6g" $name $value]
}

# Two tones a tenth of the model's input-referred IP3 in amplitude at the pins, so IM3 is 40 dB
# under the fundamentals, far above the transient's numerical floor and far below compression.
set ipAmplitude [expr {sqrt(4.0 / (3.0 * abs($a3)))}]
set toneAmplitude [expr {$ipAmplitude / 10.0}]
set toneWindow 200e-9
set toneSettle 20e-9
set step 4e-12
set source [format {vrf sp sm dc 0 ac 1 sin(0 {amplitude} %s)
vrf2 sm sn dc 0 sin(0 {amplitude} %s)
rsp sp ap 50
rsn sn an 50
rfp sp 0 1g
rfn sn 0 1g
ccp ap inp 10p
ccn an inn 10p
clp outp 0 50f
cln outn 0 50f} $tone [expr {$tone + 5e6}]]
proc modelDeck {amplitude control} {
    global vdd levels instance source osdi
    format {* Verilog-A model at the corner
.param vdd=%s
.param amplitude=%s
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.model katcgboost katcgboost_model
vsup vdd 0 {vdd}
vvcm vcm_ref 0 0.6
vcode4 code4 0 dc %s
vcode3 code3 0 dc %s
vcode2 code2 0 dc %s
vcode1 code1 0 dc %s
vcode0 code0 0 dc %s
%s
%s
.control
pre_osdi %s
%s.endc
.end
} $vdd $amplitude {*}$levels $instance $source $osdi $control
}

calibrate::writeFile [file join $dir model_ac.sp] [modelDeck 0 [format {op
let level = (v(outp) + v(outn))/2
echo "model_vocm = $&level"
ac lin 1 %s %s
let divider = mag((v(inp) - v(inn))/v(sp, sm))
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
echo "model_gain_db = $&gain"
echo "model_divider = $&divider"
} $tone $tone]]
set modelLog [calibrate::ngspice model [file join $dir model_ac.sp]]
set modelGain [attempt {modelfit::figure $modelLog model_gain_db}]
set modelVocm [attempt {modelfit::figure $modelLog model_vocm}]
set divider [attempt {modelfit::figure $modelLog model_divider}]

set amplitude [expr {$toneAmplitude / $divider}]
calibrate::writeFile [file join $dir model_two_tone.sp] [modelDeck $amplitude [format {tran %s %s %s %s
linearize v(outp) v(outn)
write %s v(outp) v(outn)
} $step [expr {$toneSettle + $toneWindow}] $toneSettle $step [file join $dir two_tone.raw]]]
calibrate::ngspice model [file join $dir model_two_tone.sp]

# TWO-TONE
lassign [attempt {modelfit::vectors [file join $dir two_tone.raw] "Transient*" \
    {time v(outp) v(outn)}}] times outp outn
set lines [attempt {modelfit::tones $times [realDifference $outp $outn] $toneSettle $toneWindow \
    [list [expr {$tone - 5e6}] $tone [expr {$tone + 5e6}] [expr {$tone + 10e6}]]}]
lassign $lines lowIm3 fundamental upper highIm3
set fundamentalDb [expr {20 * log10(($fundamental + $upper) / 2)}]
set im3Db [expr {20 * log10(($lowIm3 + $highIm3) / 2)}]
# available power of one tone from the 100 ohm source
set inputDbm [expr {10 * log10($amplitude ** 2 / (8 * 100.0) / 1e-3)}]
set iip3 [expr {$inputDbm + ($fundamentalDb - $im3Db) / 2}]
set iip3Cubic [expr {10 * log10(($ipAmplitude / $divider) ** 2 / (8 * 100.0) / 1e-3)}]

# REPORT
puts "code = $code"
dict for {name value} $parameters {
    puts [format "%s = %.6g" $name $value]
}
puts [format "fit_rms = %.4g" [dict get $poles rms]]
puts [format "a3_drive_mv = %.2f" [expr {1e3 * hypot([lindex $vidTone 0], [lindex $vidTone 1])}]]
puts [format "a3_dc = %.4g" [dict get $transfer a3]]
puts [format "gain_dc = %.4g" [dict get $transfer gain]]
puts [format "dac_residual_mv = %.3f" [expr {1e3 * [dict get $dac residual]}]]
puts [format "cmp_offset_mv = %.3f" [expr {1e3 * $cmpOffset}]]
puts [format "model_vocm = %.4f" $modelVocm]
puts [format "transistor_gain_db = %.3f" $transistorGain]
puts [format "model_gain_db = %.3f" $modelGain]
puts [format "gain_error_db = %.3f" [expr {abs($modelGain - $transistorGain)}]]
puts [format "tone_dbm = %.2f" $inputDbm]
puts [format "im3_dbc = %.2f" [expr {$im3Db - $fundamentalDb}]]
puts [format "iip3_cubic_dbm = %.2f" $iip3Cubic]
puts [format "iip3_dbm = %.2f" $iip3]
